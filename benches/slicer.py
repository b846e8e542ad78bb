# Slicer bench
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from swetra import measure as waveform  # noqa: E402
from swetra import spice  # noqa: E402

TRIM_DECK = ROOT / "benches/slicer_trim.sp"
THRESHOLD_DECK = ROOT / "benches/slicer_threshold.sp"
RACE_DECK = ROOT / "benches/slicer_race.sp"
KICK_DECK = ROOT / "benches/slicer_kick.sp"
DELAY_DECK = ROOT / "benches/slicer_delay.sp"
LATCH_DECK = ROOT / "benches/slicer_latch.sp"

# A trim code is the 8-bit word on code7..code0: 128 * sign + magnitude
MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
BOLTZMANN = 1.380649e-23
NOISE_GAMMA = 1.0
APERTURE_PS = 20.0


def word(sign, magnitude):
    if sign not in (0, 1) or not 0 <= magnitude <= 127:
        raise ValueError(f"no trim code with sign {sign} and magnitude {magnitude}")
    return 128 * sign + magnitude


def signed_position(code):
    """Place a word on the signed axis ..., -1, -0, +0, +1, ... as an integer."""
    if not 0 <= code <= 255:
        raise ValueError(f"trim code {code} is outside 0..255")
    magnitude = code % 128
    return magnitude if code >= 128 else -magnitude - 1


def code_at_position(position):
    return word(1, position) if position >= 0 else word(0, -position - 1)


def trim_figures(transfer):
    """Span, step, mean step and offset from thresholds in mV keyed by word."""
    for needed in (word(0, 127), word(0, 0), word(1, 0), word(1, 127)):
        if needed not in transfer:
            raise ValueError(f"transfer table lacks code {needed}")
    values = {signed_position(code): float(mv) for code, mv in transfer.items()}
    if not all(math.isfinite(mv) for mv in values.values()):
        raise ValueError("transfer table holds a non-finite threshold")
    positions = sorted(values)

    # Steps only between codes that are neighbours on the signed axis
    steps = [values[b] - values[a] for a, b in zip(positions, positions[1:]) if b == a + 1]
    if not steps:
        raise ValueError("transfer table holds no adjacent codes")
    low, high = positions[0], positions[-1]
    return {
        "trim_span_mv": min(values[127] - values[0], values[-1] - values[-128]),
        "trim_step_mv": max(abs(step) for step in steps),
        "trim_min_step_mv": min(steps),
        "trim_lsb_mv": (values[high] - values[low]) / (high - low),
        "trim_offset0_mv": values[0],
    }


def code_for_threshold(transfer, target_mv):
    """Word whose threshold is nearest target_mv, interpolated between measured words."""
    if len(transfer) < 2:
        raise ValueError("transfer table needs at least two codes")
    points = sorted((signed_position(code), float(mv)) for code, mv in transfer.items())
    positions = np.array([point[0] for point in points], dtype=float)
    thresholds = np.array([point[1] for point in points])
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("transfer table holds a non-finite threshold")
    every = np.arange(positions[0], positions[-1] + 1)
    estimate = np.interp(every, positions, thresholds)
    return code_at_position(int(every[np.argmin(np.abs(estimate - target_mv))]))


def kick_figures(time_on, diff_on, time_off, diff_off, opens, closes):
    """Error of the slicer-input difference over the next bank's window, in mV."""
    if not closes > opens:
        raise ValueError("next bank's window is empty")
    error = np.asarray(diff_on) - np.interp(time_on, time_off, diff_off)
    window = (time_on >= opens) & (time_on <= closes)
    aperture = (time_on >= opens) & (time_on <= opens + APERTURE_PS * 1e-12)
    if window.sum() < 10 or aperture.sum() < 5:
        raise ValueError("too few points inside the next bank's window")
    return {
        "kick_mv": 1e3 * abs(np.trapezoid(error[aperture], time_on[aperture])
                             / np.ptp(time_on[aperture])),
        "kick_window_mv": 1e3 * abs(np.trapezoid(error[window], time_on[window])
                                    / np.ptp(time_on[window])),
        "kick_peak_mv": 1e3 * np.max(np.abs(error[window])),
    }


def precharge_margin(time, outp, outn, supply, closes, opens):
    """Time in ps from both outputs last rising above 95 % of the supply to the next opening."""
    if not opens > closes:
        raise ValueError("next window opens before this one closes")
    time = np.asarray(time)
    lowest = np.minimum(np.asarray(outp), np.asarray(outn))
    level = 0.95 * supply
    span = (time >= closes) & (time <= opens)
    if span.sum() < 10:
        raise ValueError("too few points between the window's close and the next opening")
    below = np.flatnonzero(span & (lowest < level))
    if below.size == 0:
        raise ValueError("neither output was low after the window closed")

    # Outputs still low at the next opening have no margin at all
    last = below[-1]
    if time[last] >= time[span][-1]:
        return -math.inf
    recovered = time[last] + (level - lowest[last]) * (time[last + 1] - time[last]) / (
        lowest[last + 1] - lowest[last])
    return 1e12 * (opens - recovered)


def delay_equation(values, input_v):
    """T_SA = C |Vthp| / I + tau ln(dv / dv0) at one input, in ps."""
    integrate_ps = values["c_ff"] * values["vthp"] / values["arm_ua"] * 1e3
    tau_ps = values["c_regen_ff"] / values["gm_regen_us"] * 1e3
    start_v = values["gm_in_us"] * input_v * values["vthp"] / values["arm_ua"]
    swing_v = values["supply"] / 2
    return integrate_ps, tau_ps, integrate_ps + tau_ps * max(0.0, math.log(swing_v / start_v))



def header_temperature(header):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{header} gives no .temp")
    return float(match.group(1))


def run_deck(deck, header, cells, folder, params=None, outputs=()):
    return spice.figures(spice.run_bench(deck, folder, [header, cells], params, outputs))


def threshold_mv(header, cells, folder, code):
    """Threshold in mV of the slicer with its trim at one word, by bisection."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    signed_position(code)
    values = run_deck(THRESHOLD_DECK, header, cells, folder, {"word": int(code)})
    return spice.need(values, "threshold_mv")[0]


def trim_transfer(header, cells, folder):
    """Thresholds in mV keyed by word for the magnitudes in MAGNITUDES at both signs."""
    values = run_deck(TRIM_DECK, header, cells, folder)
    names = [f"threshold_{word(sign, magnitude)}" for sign in (0, 1) for magnitude in MAGNITUDES]
    return {int(name.split("_")[1]): value
            for name, value in zip(names, spice.need(values, *names))}


def measure(header, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}

    # Trim transfer
    print("slicer: trim thresholds at every major carry, both ends and both signs", flush=True)
    transfer = trim_transfer(header, cells, folder)
    results.update(trim_figures(transfer))

    # Race to a held latch output
    print("slicer: race from the window start to a held latch output, 58 ps window", flush=True)
    values = run_deck(RACE_DECK, header, cells, folder, outputs=("race_outputs.dat",))
    race, window, first, held = spice.need(values, "race_ps", "window_ps", "first_q", "held_min")
    if not 57.0 <= window <= 59.0:
        raise spice.SimulationError(f"race window is {window:.1f} ps, not 58 ps")
    # A latch that took the wrong first decision or lost the second has no race time
    results["race_ps"] = race if first < 0.1 and held > 0.9 else math.inf
    results["race_window_ps"] = window

    # Precharge after the first window, before the second opens
    time, (outp, outn, cka, ckb) = spice.read_vectors(folder / "race_outputs.dat", 4)
    supply = spice.need(values, "supply")[0]
    closes = waveform.crossing_time(time, cka, supply / 2, rising=False)
    opens = waveform.crossing_time(time, ckb, supply / 2, rising=True, after=closes)
    results["precharge_margin_ps"] = precharge_margin(time, outp, outn, supply, closes, opens)

    # Kick of bank 0 onto bank 1
    print("slicer: kick of one bank on the next, twelve slicers on the CTLE", flush=True)
    values = run_deck(KICK_DECK, header, cells, folder, outputs=("kick_on.dat", "kick_off.dat"))
    supply = spice.need(values, "supply")[0]
    time_on, (cp_on, cn_on, phase1, phase2, _) = spice.read_vectors(folder / "kick_on.dat", 5)
    time_off, (cp_off, cn_off, _, _, _) = spice.read_vectors(folder / "kick_off.dat", 5)
    opens = waveform.crossing_time(time_on, phase2, supply / 2, rising=True)
    closes = waveform.crossing_time(time_on, phase1, supply / 2, rising=False, after=opens)
    results.update(kick_figures(time_on, cp_on - cn_on, time_off, cp_off - cn_off, opens, closes))

    # Delay equation against simulation
    print("slicer: sense-amplifier delay, equation against simulation", flush=True)
    values = run_deck(DELAY_DECK, header, cells, folder)
    names = ("supply", "arm_ua", "vthp", "gm_in_us", "c_ff", "gm_regen_us", "c_regen_ff",
             "delay_5m", "delay_50m")
    values = dict(zip(names, spice.need(values, *names)))
    integrate_ps, tau_ps, equation_ps = delay_equation(values, 5e-3)
    results["c_vthp_over_i_ps"] = integrate_ps
    results["tsa_tau_ps"] = tau_ps
    results["tsa_equation_ps"] = equation_ps
    results["tsa_sim_ps"] = values["delay_5m"]
    results["tsa_error_pct"] = 100 * (equation_ps - values["delay_5m"]) / values["delay_5m"]
    results["tsa_equation_50mv_ps"] = delay_equation(values, 50e-3)[2]
    results["tsa_sim_50mv_ps"] = values["delay_50m"]

    # Input-referred noise estimate from the operating point
    kelvin = header_temperature(header) + 273.15
    integration = (integrate_ps + tau_ps) * 1e-12
    gm = values["gm_in_us"] * 1e-6
    results["noise_estimate_mv"] = 1e3 * math.sqrt(
        4 * BOLTZMANN * kelvin * NOISE_GAMMA / (gm * integration))

    # Shortest held set pulse
    print("slicer: shortest set pulse that the latch holds", flush=True)
    values = run_deck(LATCH_DECK, header, cells, folder)
    results["latch_min_pulse_ps"] = spice.need(values, "latch_min_pulse_ps")[0]
    return results



if __name__ == "__main__":
    spice.development_main("slicer", measure)
