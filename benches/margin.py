# Voltage margin at 1e-12 from the model
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from swetra import spice, stateye  # noqa: E402
import training  # noqa: E402

SLICER_NOISE_DECK = ROOT / "benches/slicer_noise.sp"
FRONTEND_NOISE_DECK = ROOT / "benches/frontend_noise.sp"
SPARSE_MARK = "Using SPARSE 1.3 as Direct Linear Solver"
KLU_MARK = "Using KLU"

# Transmitter common mode at the pads
PAD_COMMON_MODE = 0.55

# Jitter of the bench phases, stated as assumptions. The interpolators' own random
# jitter is measured in each run and added to RJ_RMS_PS.
RJ_RMS_PS = 0.5
DJ_PP_PS = 3.0

# Noise is integrated on a log grid this dense, fine enough for the window's sinc lobes
DENSE_POINTS = 6000


def say(text):
    print(text, flush=True)


def used_sparse(log, deck):
    """Refuse a .noise run that did not use Sparse 1.3 for every analysis."""
    if KLU_MARK in log or SPARSE_MARK not in log:
        raise spice.SimulationError(f"{deck} did not run on Sparse 1.3, so its .noise is void")


def window_rms(frequency, density, window):
    """RMS of a noise density (V^2/Hz, one-sided) through a box integrator of `window` s.

    The box window's power response is sinc^2(pi f T). The density is interpolated
    in log-log between its points, so the sweep need not resolve the sinc lobes.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise ValueError("noise sweep is malformed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise sweep holds NaN or infinite values")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise ValueError("noise sweep frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise density is not positive")
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"window of {window} s is not positive")
    dense = np.geomspace(frequency[0], frequency[-1], DENSE_POINTS)
    spectrum = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(density)))
    weight = np.sinc(dense * window) ** 2
    return math.sqrt(np.trapezoid(spectrum * weight, dense))


def slicer_noise(header, cells, folder, common_mode, window):
    """Input-referred rms noise of the slicer at the start of evaluation, in volts."""
    log = spice.run_bench(SLICER_NOISE_DECK, folder, [header, cells],
                          {"common_mode": f"{common_mode:.5f}"},
                          outputs=("slicer_gm", "slicer_onoise"))
    used_sparse(log, SLICER_NOISE_DECK.name)
    (centre,) = spice.need(spice.figures(log), "noise_input_cm_v")
    if abs(centre - common_mode) > 1e-3:
        raise spice.SimulationError(f"slicer noise inputs sat at {centre:.4f} V, "
                                    f"not {common_mode:.4f} V")
    frequency, (current,) = spice.read_vectors(Path(folder) / "slicer_onoise", 1)
    gain_frequency, (gm,) = spice.read_vectors(Path(folder) / "slicer_gm", 1,
                                               complex_values=True)
    if not np.allclose(frequency, gain_frequency, rtol=1e-9):
        raise spice.SimulationError("slicer noise and gain sweeps differ")
    return window_rms(frequency, current ** 2 / np.abs(gm) ** 2, window)


def ctle_noise(header, cells, folder, code, window):
    """RMS noise at the CTLE output, pads and slicers included, in volts."""
    log = spice.run_bench(FRONTEND_NOISE_DECK, folder, [header, cells],
                          {"common_mode": PAD_COMMON_MODE, "ctle_code": code},
                          outputs=("ctle_gain", "ctle_onoise"))
    used_sparse(log, FRONTEND_NOISE_DECK.name)
    (simulated_code,) = spice.need(spice.figures(log), "noise_ctle_code")
    if round(simulated_code) != code:
        raise spice.SimulationError(f"front-end noise ran at code {simulated_code}, not {code}")
    frequency, (volts,) = spice.read_vectors(Path(folder) / "ctle_onoise", 1)
    return window_rms(frequency, volts ** 2, window)


def random_jitter_ps(interp_ps, stated_ps=RJ_RMS_PS):
    """Random jitter of the sampling phase, the stated and the interpolators' in rms sum."""
    for name, value in (("interpolator jitter", interp_ps), ("stated jitter", stated_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} of {value!r} is not a number")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} of {value} ps is not a finite rms")
    return math.hypot(stated_ps, interp_ps)


def sample_ps(phase):
    """A phase of the statistical eye as the sampling instant after a symbol's mid-rise, ps."""
    return 1e12 * phase - training.EDGE_PS / 2


def margin_at(eye, instant_ps):
    """Worst margin of the three eyes at a sampling instant after a symbol's mid-rise."""
    phase = 1e-12 * (instant_ps + training.EDGE_PS / 2)
    if not (math.isfinite(phase) and eye.phases[0] <= phase <= eye.phases[-1]):
        raise ValueError(f"sampling instant {instant_ps:.1f} ps is outside the statistical eye")
    return float(np.interp(phase, eye.phases, eye.margins.min(axis=0)))


def nearest_instant(eye, instant_ps):
    """A sampling instant moved by whole UIs to within half a UI of the eye's best phase.

    Every UI of the pulse response holds the same eye, so a setting several UIs on
    samples the same place of it.
    """
    if not math.isfinite(instant_ps):
        raise ValueError(f"sampling instant {instant_ps} is not finite")
    best = sample_ps(eye.phase)
    return best + (instant_ps - best + training.UI_PS / 2) % training.UI_PS - training.UI_PS / 2


def write_bathtub(path, eye, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    worst = eye.margins.min(axis=0)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/margin.py: statistical eye of the model at {corner}, "
                     f"an estimate, at {eye.target:g}\n")
        writer = csv.writer(handle)
        writer.writerow(["phase_ps", "lower_mv", "centre_mv", "upper_mv", "margin_mv"])
        for index, phase in enumerate(eye.phases):
            writer.writerow([f"{sample_ps(phase):.4f}",
                             *(f"{1e3 * opening:.4f}" for opening in eye.openings[:, index]),
                             f"{1e3 * worst[index]:.4f}"])
    return path


def eye_terms(header, cells, folder, model_values, figures):
    """Noise, jitter, residual offset and kick of the statistical eye at the model's CTLE code.

    Voltages are in volts and jitter in ps. The interpolators' jitter comes from the
    quadrant run of the same bench (interp_jitter_rms_ps).
    """
    folder = Path(folder)
    code = int(model_values["ctle_code"])
    if "interp_jitter_rms_ps" not in figures:
        raise ValueError("no interpolator jitter in this run's figures")
    interp_rj = figures["interp_jitter_rms_ps"]
    rj = random_jitter_ps(interp_rj)
    say(f"random jitter {rj:.3f} ps rms: {RJ_RMS_PS} ps stated for the bench phases and "
        f"{interp_rj:.3f} ps of the interpolator and buffer")

    # Box window of the slicer, centred on its aperture
    window = 2e-12 * figures["aperture_ps"]
    say(f"noise through the slicer's {1e12 * window:.2f} ps window, twice its aperture centre")
    say("  slicer .noise at the start of evaluation, inputs at the CTLE output common mode")
    slicer = slicer_noise(header, cells, folder, 1e-3 * figures["ctle_outcm_mv"], window)
    say(f"  pad termination and CTLE .noise at code {code} with twelve slicers")
    ctle = ctle_noise(header, cells, folder, code, window)

    # The slicer compares sample_gain times the CTLE output, its noise included
    noise = math.hypot(slicer, model_values["sample_gain"] * ctle)
    return {
        "code": code,
        "noise": noise,
        "slicer": slicer,
        "ctle": ctle,
        "window": window,
        "offset": 1e-3 * (figures["trim_step_mv"] / 2 + figures["cal_residual_mv"]),
        "kick": 1e-3 * abs(figures["kick_mv"]),
        "rj_ps": rj,
        "interp_rj_ps": interp_rj,
    }


def analyse_code(model, response, step, model_values, terms, code, **grid):
    """Statistical eye of the model at one CTLE code with the noise, jitter, offset and kick."""
    pulse = training.slicer_pulse(model, response, step, model_values, code)
    return stateye.analyse(pulse, step, 1e-12 * training.UI_PS, noise_rms=terms["noise"],
                           rj_rms=1e-12 * terms["rj_ps"], dj_pp=1e-12 * DJ_PP_PS,
                           offset=terms["offset"], kick=terms["kick"],
                           gain=model_values["sample_gain"], **training.limiter(model_values),
                           **grid)


def corner_name(header):
    """Corner named on the first line of a sign-off header."""
    return Path(header).read_text().split("\n", 1)[0].lstrip("* ").strip()


def statistical_eye(model, response, step, model_values, terms, folder, corner):
    """Statistical eye at 1e-12 of the model at the code of terms, and its printed terms."""
    code = terms["code"]
    if int(model_values["ctle_code"]) != code:
        raise ValueError(f"noise was simulated at code {code}, not at the model's code "
                         f"{model_values['ctle_code']}")
    say(f"statistical eye at code {code}: noise {1e3 * terms['noise']:.2f} mV rms, "
        f"RJ {terms['rj_ps']:.3f} ps rms, DJ {DJ_PP_PS} ps peak to peak")
    eye = analyse_code(model, response, step, model_values, terms, code)
    path = write_bathtub(Path(folder) / "bathtub.csv", eye, corner)
    say(f"  best phase {sample_ps(eye.phase):.1f} ps, margin {1e3 * eye.margin:.2f} mV on eye "
        f"{eye.worst_eye}, bathtub in {path}")
    printed = {
        "margin_noise_mv": 1e3 * terms["noise"],
        "margin_slicer_noise_mv": 1e3 * terms["slicer"],
        "margin_ctle_noise_mv": 1e3 * terms["ctle"],
        "margin_window_ps": 1e12 * terms["window"],
        "margin_rj_ps": terms["rj_ps"],
        "margin_rj_stated_ps": RJ_RMS_PS,
        "margin_rj_interp_ps": terms["interp_rj_ps"],
        "margin_dj_ps": DJ_PP_PS,
        "margin_offset_mv": 1e3 * terms["offset"],
        "margin_kick_mv": 1e3 * terms["kick"],
    }
    return eye, printed


def estimate(eye, terms, instant_ps):
    """Margin at 1e-12 at a sampling instant and at the eye's best phase, with the terms."""
    found = margin_at(eye, instant_ps)
    say(f"  margin {1e3 * found:.2f} mV at {instant_ps:.1f} ps")
    return {
        "margin_1e12_mv": 1e3 * found,
        "margin_1e12_best_mv": 1e3 * eye.margin,
        "margin_phase_ps": sample_ps(eye.phase),
        **terms,
        "margin_width_1e12_ps": 1e12 * eye.width,
    }


def terms_at_code(header, cells, folder, model_values, terms, code):
    """Terms of eye_terms at another CTLE code, keeping the slicer's noise and window."""
    say(f"  pad termination and CTLE .noise at code {code} with twelve slicers")
    ctle = ctle_noise(header, cells, Path(folder), code, terms["window"])
    noise = math.hypot(terms["slicer"], model_values["sample_gain"] * ctle)
    return {**terms, "code": code, "ctle": ctle, "noise": noise}


def spread_figures(points):
    """Figures of the training at spread skews, with the worst margin and distance.

    Each point holds skew_ps and done, and a finished one also its code, setting,
    margin_mv, best_error_ps and word_clocks. The worst figures are left out unless
    every skew trained, so that a row on them has no value.
    """
    if not points:
        raise ValueError("no skews were trained")
    figures = {"skews_count": len(points)}
    finished = []
    for index, point in enumerate(points):
        skew = point["skew_ps"]
        if not math.isfinite(skew):
            raise ValueError(f"skew {index} is not finite")
        figures[f"skew{index}_ps"] = skew
        if not point["done"]:
            continue
        numbers = [point[name] for name in ("code", "setting", "margin_mv", "best_error_ps",
                                            "word_clocks")]
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"skew {index} has a figure that is not finite")
        if point["best_error_ps"] < 0:
            raise ValueError(f"skew {index} has a negative distance from the best phase")
        figures.update({
            f"skew{index}_code": point["code"],
            f"skew{index}_setting": point["setting"],
            f"skew{index}_margin_mv": point["margin_mv"],
            f"skew{index}_best_error_ps": point["best_error_ps"],
        })
        finished.append(point)
    figures["skews_trained"] = len(finished)
    if len(finished) == len(points):
        figures["skews_margin_min_mv"] = min(point["margin_mv"] for point in finished)
        figures["skews_best_error_max_ps"] = max(point["best_error_ps"] for point in finished)
        figures["skews_train_word_clocks_max"] = max(point["word_clocks"] for point in finished)
    return figures
