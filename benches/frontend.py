# Front-end bench
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from swetra import fit  # noqa: E402
from swetra import measure as waveform  # noqa: E402
from swetra import spice  # noqa: E402

AC_DECK = ROOT / "benches/frontend_ac.sp"
DC_DECK = ROOT / "benches/frontend_dc.sp"
SAMPLING_DECK = ROOT / "benches/frontend_sampling.sp"
CODES = range(8)

# Sampling gain: the second clock period is measured, and the undisturbed output is
# averaged over a span that ends just before each window opens
PERIOD = 250e-12
BEFORE_SPAN = (8e-12, 2e-12)

# The gain moves by about 1 % from code 0 to code 7, so the middle code stands for all
SAMPLING_CODE = 4

# Transmitter levels at a matched pad, taken with no channel loss
OUTER_MV = 225.0
INNER_MV = 75.0



def time_constant(freq, impedance):
    """Single-pole time constant from the -3 dB point of an impedance sweep."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if freq.size < 2 or magnitude.size != freq.size or not np.all(np.diff(freq) > 0):
        raise ValueError("impedance sweep is malformed")
    if magnitude[0] <= 0:
        raise ValueError("impedance is zero at the first frequency")
    ratio = magnitude / magnitude[0]
    below = np.flatnonzero(ratio < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("impedance never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise ValueError("impedance is already 3 dB down at the first frequency")

    # Interpolate the corner on a log-frequency axis
    level = 20 * math.log10(1 / math.sqrt(2))
    upper, lower = 20 * np.log10(ratio[index - 1]), 20 * np.log10(ratio[index])
    fraction = (upper - level) / (upper - lower)
    log_corner = math.log10(freq[index - 1]) + fraction * (math.log10(freq[index]) - math.log10(freq[index - 1]))
    return 1 / (2 * math.pi * 10 ** log_corner)


def at_input(vin, values, target):
    """Interpolate a DC transfer column at a differential input in volts."""
    vin = np.asarray(vin, dtype=float)
    order = np.argsort(vin)
    if not vin[order][0] <= target <= vin[order][-1]:
        raise ValueError(f"input {target:g} V is outside the sweep")
    return float(np.interp(target, vin[order], np.asarray(values, dtype=float)[order]))


def worst_residual(vin, vout, level):
    """Largest |vout| at +level and -level of a differential input."""
    return max(abs(at_input(vin, vout, sign * level)) for sign in (1, -1))


def lowest_at_levels(vin, columns, level):
    """Smallest value of any column at +level and -level of a differential input."""
    return min(at_input(vin, column, sign * level) for column in columns for sign in (1, -1))


def compression_pct(vin, vout, gain, level):
    """Worst shortfall of |vout| against a linear gain at +level and -level."""
    if gain <= 0 or level <= 0:
        raise ValueError("gain and level must be positive")
    return 100 * max(1 - abs(at_input(vin, vout, sign * level)) / (gain * level) for sign in (1, -1))


def sampling_gains(time, diff, phases, aperture, start=PERIOD):
    """Slicer-input difference at each bank's sampling instant over its value just before.

    Bank k opens on the rise of phase k+1. With a constant input, the ratio is the gain
    that the evaluating slicers' own charge leaves at the instant they sample.
    """
    time = waveform.as_vector("time", time)
    diff = waveform.as_vector("diff", diff)
    if diff.size != time.size or len(phases) != 4:
        raise ValueError("sampling run needs one difference and four phases on one time axis")
    if not (math.isfinite(aperture) and 0 < aperture < PERIOD / 4):
        raise ValueError(f"aperture of {aperture:g} s is outside the window")
    gains = []
    for bank in range(4):
        phase = waveform.as_vector(f"phase {bank + 1}", phases[(bank + 1) % 4])
        if phase.size != time.size:
            raise ValueError("phases and time differ in length")
        opening = waveform.crossing_time(time, phase, 0.5 * phase.max(), True, start)
        if opening + aperture > time[-1]:
            raise ValueError(f"bank {bank} samples after the run ends")
        span = (time >= opening - BEFORE_SPAN[0]) & (time <= opening - BEFORE_SPAN[1])
        if span.sum() < 3:
            raise ValueError(f"too few points before bank {bank} opens")
        before = float(np.mean(diff[span]))
        if abs(before) < 1e-3:
            raise ValueError(f"slicer input of {1e3 * before:.2f} mV before bank {bank} opens "
                             "is too small to take a gain from")
        gains.append(float(np.interp(opening + aperture, time, diff)) / before)
    return gains


def sampling(header, cells, folder, aperture_ps, code=SAMPLING_CODE):
    """Gain and common-mode swing of the slicer input, twelve clocked slicers on the CTLE."""
    print(f"frontend: sampling gain under twelve clocked slicers at code {code}", flush=True)
    folder = Path(folder)
    spice.run_bench(SAMPLING_DECK, folder, [header, cells],
                    {"level": 2 * INNER_MV / 1e3, "code": code}, outputs=("sampling.dat",))
    time, (outp, outn, *phases) = spice.read_vectors(folder / "sampling.dat", 8)
    gains = sampling_gains(time, outp - outn, phases[:4], 1e-12 * aperture_ps)

    # Common mode of the slicer inputs over the measured period, every bank opening once
    swing = waveform.common_mode_swing(time, outp, outn, PERIOD, 2 * PERIOD)
    return {"sample_gain": float(np.mean(gains)), "sample_gain_min": min(gains),
            "sample_gain_max": max(gains), "sample_cm_pp_mv": 1e3 * swing}


def peak_output(vout):
    """Largest |vout| of a run, overshoot included."""
    vout = waveform.as_vector("vout", vout)
    return float(np.max(np.abs(vout)))


def measure(header, cells, folder, steps=True):
    """Front-end figures; without steps, only the AC and DC runs that the model is fitted to."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}

    # AC runs, every code
    print("frontend: AC sweep of pad_term and CTLE at codes 0 to 7", flush=True)
    ac_outputs = [f"gain_code{code:03b}" for code in CODES] + ["zin", "zout"]
    values = spice.figures(spice.run_bench(AC_DECK, folder, [header, cells], outputs=ac_outputs))
    results["ctle_outcm_mv"], results["ctle_power_uw"] = spice.need(
        values, "ctle_outcm_mv", "ctle_power_uw")
    for code in CODES:
        freq, (gain,) = spice.read_vectors(folder / f"gain_code{code:03b}", 1, complex_values=True)
        dc_db = 20 * math.log10(abs(gain[0]))
        peaking = waveform.peaking_db(freq, gain)
        results[f"ctle_peaking_code{code}_db"] = peaking
        results[f"ctle_gain_8g_code{code}_db"] = dc_db + peaking
        if code == 0:
            results["ctle_dc_gain_code0_db"] = dc_db
        if code == 7:
            results["ctle_dc_gain_db"] = dc_db
            results["ctle_peaking_db"] = peaking

    # Pad and output impedance
    freq, (zin,) = spice.read_vectors(folder / "zin", 1, complex_values=True)
    results["return_loss_db"] = waveform.return_loss_db(freq, zin).db
    freq, (zout,) = spice.read_vectors(folder / "zout", 1, complex_values=True)
    results["ctle_tau_ps"] = 1e12 * time_constant(freq, zout)

    # DC transfer with cal released
    if steps:
        print("frontend: DC transfer, cal residual and outer-level steps at code 7", flush=True)
    else:
        print("frontend: DC transfer and cal residual at code 7", flush=True)
    spice.run_bench(DC_DECK, folder, [header, cells], {"steps": int(steps)},
                    outputs=["transfer_run", "transfer_cal", "step"])
    outer, inner = OUTER_MV / 1e3, INNER_MV / 1e3
    _, (vin, vout, tailp, tailn) = spice.read_vectors(folder / "transfer_run", 4)
    results["ctle_tail_vds_dc_mv"] = 1e3 * lowest_at_levels(vin, (tailp, tailn), outer)
    results["ctle_compression_pct"] = compression_pct(
        vin, vout, 10 ** (results["ctle_dc_gain_db"] / 20), outer)

    # Residual with cal asserted
    _, (vin, vout, _, _) = spice.read_vectors(folder / "transfer_cal", 4)
    results["cal_residual_mv"] = 1e3 * worst_residual(vin, vout, inner)

    if not steps:
        return results

    # Tail headroom through outer-level steps
    _, (vin, vout, tailp, tailn) = spice.read_vectors(folder / "step", 4)
    if vin.max() < 0.9 * outer or vin.min() > -0.9 * outer:
        raise spice.SimulationError("outer-level steps did not reach both signs")
    results["ctle_tail_vds_mv"] = 1e3 * min(tailp.min(), tailn.min())
    results["ctle_peak_out_mv"] = 1e3 * peak_output(vout)
    return results


def model_fit(folder, cal_residual_mv):
    """The model's fit of the pad and CTLE to the files of one measure() run, and its figures."""
    values, fits = fit.parameters(folder, cal_residual_mv)
    peaking = [values[f"ctle_{name}_7"] for name in ("gain", "zero_ghz", "pole1_ghz", "pole2_ghz")]
    return {
        "model_ctle_fit_error_db": max(fits[f"code{code}"].error_db for code in CODES),
        "model_pad_fit_error_pct": 100 * fits["pad"].error,
        "model_compression_fit_error_mv": fits["compression"].error_mv,
        "model_return_loss_db": fit.pad_return_loss_db(values["rterm_ohm"], values["cpad_ff"]),
        "model_ctle_peaking_db": fit.ctle_peaking_db(*peaking),
    }



if __name__ == "__main__":
    spice.development_main("frontend", measure)
