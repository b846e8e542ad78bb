# Slicer offset bench
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from swetra import fit, spice  # noqa: E402
import frontend  # noqa: E402
import slicer  # noqa: E402
import training  # noqa: E402

THRESHOLD_DECK = ROOT / "benches/offset_threshold.sp"
CAL_DECK = ROOT / "benches/offset_cal.sp"

# Zero magnitude, positive sign: the word that calibration starts every slicer from
ZERO_WORD = 128

# Raw offsets are bracketed at 5 sigma and residuals around the model's prediction. A
# bracket that keeps an edge is searched again four times as wide, then across the
# trim's whole reach.
MISMATCH_SIGMA_MV = training.OFFSET_SIGMA_MV
RAW_SPAN_MV = 60.0
RESIDUAL_SPAN_MV = 3.75
WIDENING = 4.0
WIDE_SPAN_MV = 350.0
RESOLUTION_MV = 0.25

# Trim brackets: a margin plus a tenth of the move predicted from the last step
FIRST_LSB_MV = 3.0
TRIM_MARGIN_MV = 1.5

# Brackets of a skewed slicer: the first +0 search spans the skew and a quarter more, the
# first cancelled word a fifth of the nominal move (the gain moves some 10 % at 55 mV).
# The second skew mirrors the first and keeps a twentieth.
SKEW_SPAN = 1.25
FIRST_GAIN_SPAN = 0.2
MIRRORED_GAIN_SPAN = 0.05

# Raw offsets are bracketed around the skews' slope, with a twentieth of the offset
RAW_SPAN_SHARE = 0.05

# One slicer of the named seed's draw, forced to 3.3 sigma of delvtrand each way: the one
# with the largest draw of that sign
FORCED_DELVTRAND_MV = 36.0

# Model parameters that calibration leaves unused (the CTLE path) or that only scale and
# shape the cal leakage of a PRBS with zero mean (termination, pad and sampling phase)
DEFAULTED = ("rterm_ohm", "cpad_ff", "clk_insertion_ps", "aperture_ps", "ck_phase_ps",
             "pi_setting", "pi_delay_ps_w*", "ctle_vsat_mv", "ctle_knee", "ctle_code",
             "ctle_gain_*", "ctle_zero_ghz_*", "ctle_pole1_ghz_*", "ctle_pole2_ghz_*")


def say(text):
    print(text, flush=True)


def mismatch_volts(seed=training.MISMATCH_SEED, sigma_mv=MISMATCH_SIGMA_MV):
    """delvtrand of each slicer's Ninp in volts, by slicer name, in bank and level order."""
    draws = training.seeded_offsets(seed=seed, sigma_mv=sigma_mv)
    return {name: 1e-3 * draws[f"offset_mv_{name}"] for name in training.SLICERS}


def word_bits(word):
    """Code pin levels bit0..bit7 of a trim word, 1 for high."""
    if isinstance(word, bool) or int(word) != word or not 0 <= word <= 255:
        raise ValueError(f"trim word {word!r} is outside 0..255")
    return {f"bit{bit}": (int(word) >> bit) & 1 for bit in range(8)}


def bracket_result(figures, low_mv, high_mv):
    """Threshold in mV of one bisection, or None when the bracket kept an edge."""
    threshold, low_moved, high_moved = spice.need(figures, "threshold_mv", "low_moved",
                                                  "high_moved")
    if low_moved not in (0, 1) or high_moved not in (0, 1):
        raise spice.SimulationError(f"edge flags {low_moved:g} and {high_moved:g} are not 0 or 1")
    if not (math.isfinite(threshold) and low_mv <= threshold <= high_mv):
        raise spice.SimulationError(f"threshold {threshold:g} mV lies outside its bracket "
                                    f"{low_mv:g} to {high_mv:g} mV")
    if not (low_moved and high_moved):
        return None
    return threshold


def brackets(centre_mv, span_mv):
    """Brackets (low, high) in mV that a threshold search tries in turn."""
    if not (math.isfinite(centre_mv) and span_mv > 0):
        raise ValueError(f"no bracket of {span_mv} mV around {centre_mv} mV")
    tried = [(centre_mv - span_mv, centre_mv + span_mv)]
    if WIDENING * span_mv < WIDE_SPAN_MV:
        tried.append((centre_mv - WIDENING * span_mv, centre_mv + WIDENING * span_mv))
    if span_mv < WIDE_SPAN_MV:
        tried.append((-WIDE_SPAN_MV, WIDE_SPAN_MV))
    return tried


def threshold_mv(header, cells, folder, word, mismatch, centre_mv, span_mv):
    """Threshold in mV of a slicer with delvtrand mismatch (V) at a word, by bisection.

    A search whose bracket kept an edge widens, and one that keeps an edge across the
    widest bracket fails.
    """
    for low_mv, high_mv in brackets(centre_mv, span_mv):
        params = {"mismatch": f"{mismatch:.6e}", **word_bits(word), "low": f"{low_mv:.4f}m",
                  "high": f"{high_mv:.4f}m", "resolution": f"{RESOLUTION_MV:g}m"}
        log = spice.run_bench(THRESHOLD_DECK, folder, [header, cells], params)
        threshold = bracket_result(spice.figures(log), low_mv, high_mv)
        if threshold is not None:
            return threshold
        say(f"  word {word}, delvtrand {1e3 * mismatch:+.2f} mV: the threshold lies outside "
            f"{low_mv:.1f} to {high_mv:.1f} mV")
    raise spice.SimulationError(f"no threshold within {WIDE_SPAN_MV:g} mV for word {word} "
                                f"and delvtrand {1e3 * mismatch:+.2f} mV")


def trim_bracket(last_mv, lsb_mv, step, sign):
    """Centre and half width in mV of the bracket for a word step magnitudes past the last."""
    if sign not in (0, 1) or step < 0 or not lsb_mv > 0:
        raise ValueError(f"no trim bracket for sign {sign}, step {step} and LSB {lsb_mv} mV")
    move = step * lsb_mv
    return last_mv + (move if sign else -move), TRIM_MARGIN_MV + 0.1 * move


def trim_transfer(header, cells, folder):
    """Thresholds in mV of the nominal slicer keyed by word, at slicer.MAGNITUDES of both signs.

    Each sign climbs in magnitude, so the last threshold and mean step predict the next.
    """
    folder = Path(folder)
    transfer = {}
    for sign in (0, 1):
        last_magnitude, last_mv, lsb_mv, zero_mv = 0, 0.0, FIRST_LSB_MV, 0.0
        for magnitude in slicer.MAGNITUDES:
            code = slicer.word(sign, magnitude)
            centre, span = trim_bracket(last_mv, lsb_mv, magnitude - last_magnitude, sign)
            transfer[code] = threshold_mv(header, cells, folder / f"word{code}", code, 0.0,
                                          centre, span)
            # a trim that did not move still gets a bracket, which then widens
            if magnitude:
                lsb_mv = max(abs(transfer[code] - zero_mv) / magnitude, 0.1)
            else:
                zero_mv = transfer[code]
            last_magnitude, last_mv = magnitude, transfer[code]
    return transfer


def trim_gain(header, cells, folder, transfer):
    """Gain points of the model and the offset per mV of delvtrand, from two skewed slicers.

    Each slicer is skewed by slicer.GAIN_DELVTRAND_MV on Ninp, one each way, and measured
    at +0 and at the word that cancels its offset.
    """
    folder = Path(folder)
    zero = transfer[ZERO_WORD]
    skewed = []
    first = None
    for delvtrand in (slicer.GAIN_DELVTRAND_MV, -slicer.GAIN_DELVTRAND_MV):
        volts = 1e-3 * delvtrand
        label = "plus" if delvtrand > 0 else "minus"
        if first is None:
            centre, span = zero, SKEW_SPAN * abs(delvtrand) + TRIM_MARGIN_MV
        else:
            centre, span = 2 * zero - first[0], TRIM_MARGIN_MV
        moved = threshold_mv(header, cells, folder / f"{label}_zero", ZERO_WORD, volts, centre,
                             span)
        word = slicer.cancelling_word(moved - zero)
        reach = transfer[word] - zero
        if first is None:
            centre, span = moved + reach, TRIM_MARGIN_MV + FIRST_GAIN_SPAN * abs(reach)
        else:
            centre = moved + (2 - first[1]) * reach
            span = TRIM_MARGIN_MV + MIRRORED_GAIN_SPAN * abs(reach)
        trimmed = threshold_mv(header, cells, folder / f"{label}_word{word}", word, volts,
                               centre, span)
        skewed.append({ZERO_WORD: moved, word: trimmed})
        first = (moved, (trimmed - moved) / reach)
        say(f"  delvtrand {delvtrand:+.0f} mV: {moved:+.2f} mV at word {ZERO_WORD}, "
            f"{trimmed:+.2f} mV at word {word}, gain {first[1]:.4f}")
    gain = slicer.trim_gain(transfer, skewed)
    slope = float(np.mean([(points[ZERO_WORD] - zero) / delvtrand for points, delvtrand in
                           zip(skewed, (slicer.GAIN_DELVTRAND_MV, -slicer.GAIN_DELVTRAND_MV))]))
    return gain, slope


def raw_bracket(delvtrand_mv, slope):
    """Centre and half width in mV of a raw offset's bracket, from the skews' slope."""
    if slope is None:
        return 0.0, RAW_SPAN_MV
    if not (math.isfinite(delvtrand_mv) and math.isfinite(slope)):
        raise ValueError(f"no raw bracket for delvtrand {delvtrand_mv} mV and slope {slope}")
    predicted = slope * delvtrand_mv
    return predicted, TRIM_MARGIN_MV + RAW_SPAN_SHARE * abs(predicted)


def raw_offset(header, cells, folder, nominal, volts, slope=None):
    """Raw offset in mV of one slicer with delvtrand volts, against the nominal +0 threshold."""
    centre, span = raw_bracket(1e3 * volts, slope)
    return threshold_mv(header, cells, folder, ZERO_WORD, volts, nominal + centre, span) - nominal


def raw_thresholds(header, cells, folder, mismatch, slope=None, nominal=None):
    """Nominal threshold at ZERO_WORD and raw offsets in mV by slicer name.

    With the skews' slope, each bracket is centred on its predicted offset. A nominal
    threshold from the trim transfer is taken as it is, so that the model's threshold of
    a slicer at ZERO_WORD is the one measured.
    """
    folder = Path(folder)
    if nominal is None:
        nominal = threshold_mv(header, cells, folder / "nominal", ZERO_WORD, 0.0, 0.0,
                               RAW_SPAN_MV)
    say(f"  nominal slicer at word {ZERO_WORD}: {nominal:+.2f} mV")
    raw = {}
    for name, volts in mismatch.items():
        raw[name] = raw_offset(header, cells, folder / name, nominal, volts, slope)
        say(f"  {name}: delvtrand {1e3 * volts:+6.2f} mV, raw offset {raw[name]:+6.2f} mV")
    return nominal, raw


def raw_offsets(header, cells, folder, slope=None, nominal=None):
    """delvtrand in volts and raw offset in mV of the twelve slicers, by slicer name.

    A raw offset is the threshold at the zero-magnitude word less that of the slicer
    without mismatch, and it adds to the threshold as the model's offset_mv does.
    """
    mismatch = mismatch_volts()
    _, raw = raw_thresholds(header, cells, folder, mismatch, slope, nominal)
    return mismatch, raw


def offset_slope(mismatch_mv, raw_mv):
    """Fitted slope of raw offset against delvtrand, both in mV, through every point."""
    x = np.asarray(mismatch_mv, dtype=float)
    y = np.asarray(raw_mv, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("the slope needs at least three pairs of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the slope's points must be finite")
    if np.ptp(x) == 0:
        raise ValueError("every delvtrand is the same, so there is no slope")
    return float(np.polyfit(x, y, 1)[0])


def worst(values):
    """Name and magnitude of the largest |value| in a dict."""
    if not values:
        raise ValueError("no values to pick the worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def cal_leakage_mv(header, cells, folder):
    """CTLE output with cal asserted at the inner level at the pads, worst of both signs, mV."""
    spice.run_bench(CAL_DECK, folder, [header, cells], outputs=("transfer_cal",))
    _, (vin, vout, _, _) = spice.read_vectors(Path(folder) / "transfer_cal", 4)
    return 1e3 * frontend.worst_residual(vin, vout, fit.INNER_MV / 1e3)


def calibration_words(figures):
    """Words and model thresholds in mV of the twelve slicers at the end of calibration.

    Any failure of the step raises.
    """
    names = [f"cal_trim_{name}" for name in training.SLICERS]
    flags = [f"range_{name}" for name in training.SLICERS]
    modelled = [f"model_threshold_{name}" for name in training.SLICERS]
    done, timeout, *rest = spice.need(figures, "cal_done", "timeout", *names, *flags,
                                      *modelled)
    words, ranges = rest[:len(names)], rest[len(names):2 * len(names)]
    thresholds = rest[2 * len(names):]
    out = [name for name, flag in zip(training.SLICERS, ranges) if flag]
    if out:
        raise spice.SimulationError("calibration flagged out of range: " + ", ".join(out))
    if done != 1 or timeout:
        raise spice.SimulationError("calibration on the model did not finish")
    for name, word in zip(names, words):
        if word != int(word) or not 0 <= word <= 255:
            raise spice.SimulationError(f"{name} = {word:g} is not a trim word")
    for name, threshold in zip(modelled, thresholds):
        if not math.isfinite(threshold):
            raise spice.SimulationError(f"{name} is not finite")
    return ({name: int(word) for name, word in zip(training.SLICERS, words)},
            dict(zip(training.SLICERS, thresholds)))


def model_values(transfer, cal_residual_mv, raw, slicer_figures):
    """Parameters of the model for calibration at this corner, the rest at the .ami defaults."""
    values = {name: value for name, value in training.ami_defaults().items()
              if not name.startswith(("trim_mv_w", "trim_b", "trim_gain_", "offset_mv_"))}
    values.update({f"trim_mv_w{word}": float(mv) for word, mv in transfer.items()})
    values.update(zip(training.TRIM_GAIN, spice.need(slicer_figures, *training.TRIM_GAIN)))
    values["cal_gain"] = fit.cal_gain(cal_residual_mv)
    values["kick_mv"] = slicer_figures["kick_signed_mv"]
    values["noise_mv"] = slicer_figures["noise_estimate_mv"]
    values["seed"] = training.NOISE_SEED
    values.update({f"offset_mv_{name}": mv for name, mv in raw.items()})
    return values


def calibrate(values, channel_path, folder):
    """Run the logic's calibration around the model; its twelve words and model thresholds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = training.write_parameters(folder / "calibrate.params", values)
    _, figures = training.run_logic_bench(
        ["--mode", "calibrate", "--params", str(params), "--channel", str(channel_path)],
        folder, "calibrate")
    words, modelled = calibration_words(figures)
    say(f"  calibration ended after {figures['cal_word_clocks']:.0f} word clocks")
    return words, modelled


def forced_slicers(mismatch, delvtrand_mv=FORCED_DELVTRAND_MV):
    """Slicer and delvtrand in volts of each forced case: the largest draw of each sign."""
    if not mismatch:
        raise ValueError("no draw to force")
    cases = {}
    for label, sign in (("plus", 1), ("minus", -1)):
        name = max(mismatch, key=lambda key: sign * mismatch[key])
        if not sign * mismatch[name] > 0:
            raise ValueError(f"the draw holds no delvtrand of sign {sign:+d}")
        cases[label] = (name, sign * 1e-3 * delvtrand_mv)
    return cases


def largest_difference(measured, modelled):
    """Largest |measured - modelled| in mV over the names of measured."""
    missing = [name for name in measured if name not in modelled]
    if not measured or missing:
        raise ValueError("no model threshold for " + (", ".join(missing) or "any slicer"))
    return worst({name: measured[name] - modelled[name] for name in measured})[1]


def residuals(header, cells, folder, names, words, mismatch, modelled):
    """Thresholds in mV on the transistors at the calibrated words, bracketed on the model's."""
    measured = {}
    for name in names:
        measured[name] = threshold_mv(header, cells, Path(folder) / name, words[name],
                                      mismatch[name], modelled[name], RESIDUAL_SPAN_MV)
        say(f"  {name}: word {words[name]}, model {modelled[name]:+6.2f} mV, transistors "
            f"{measured[name]:+6.2f} mV")
    return measured


def forced_case(header, cells, folder, case, base):
    """Calibrate with one slicer forced and measure again only what the forcing changed.

    base holds the main case's mismatch, nominal, raw offsets, words, residuals, slope,
    model parameters and channel; a slicer whose word moved is measured again too.
    """
    name, volts = case
    folder = Path(folder)
    mismatch = {**base["mismatch"], name: volts}
    raw = dict(base["raw"])
    raw[name] = raw_offset(header, cells, folder / "raw", base["nominal"], volts, base["slope"])
    say(f"  {name} forced to delvtrand {1e3 * volts:+.1f} mV: raw offset {raw[name]:+.2f} mV")
    model = {**base["model"], f"offset_mv_{name}": raw[name]}
    words, modelled = calibrate(model, base["channel"], folder / "calibrate")
    moved = [other for other in training.SLICERS
             if other == name or words[other] != base["words"][other]]
    measured = residuals(header, cells, folder / "residual", moved, words, mismatch, modelled)
    return {"slicer": name, "raw": raw[name], "word": words[name], "residual": measured[name],
            "modelled": modelled[name],
            "difference": largest_difference(measured, modelled),
            "residual_worst": worst({other: measured.get(other, base["residual"][other])
                                     for other in training.SLICERS})[1]}


def measure(header, cells, folder):
    """Raw offsets and residuals after calibration of twelve mismatched transistor slicers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stages = spice.Stages("offset")
    values = {}

    # Measure the nominal trim transfer, its gain with offset, kick and noise for the model
    say(f"offset: trim thresholds of the nominal slicer at every major carry, both signs, "
        f"bisected to {RESOLUTION_MV:g} mV")
    transfer = trim_transfer(header, cells, folder / "trim")
    for word in sorted(transfer):
        values[f"trim_mv_w{word}"] = transfer[word]
    stages.done("trim transfer")
    say(f"offset: trim gain of slicers skewed by {slicer.GAIN_DELVTRAND_MV:g} mV of delvtrand "
        f"each way, cancelled at magnitude {slicer.GAIN_MAGNITUDE}")
    gain, skew_slope = trim_gain(header, cells, folder / "gain", transfer)
    values.update(gain)
    stages.done("trim gain")
    say("offset: kick of one bank on the next and the noise estimate, for the model")
    slicer_figures = {**slicer.kick(header, cells, folder / "kick"),
                      **slicer.noise(header, cells, folder / "delay"), **gain}
    values["kick_signed_mv"] = slicer_figures["kick_signed_mv"]
    values["noise_estimate_mv"] = slicer_figures["noise_estimate_mv"]
    stages.done("kick and noise")

    # Draw the mismatch and measure the raw offsets
    mismatch = mismatch_volts()
    say(f"offset: delvtrand on Ninp of {MISMATCH_SIGMA_MV:g} mV sigma, normal draws of seed "
        f"{training.MISMATCH_SEED} in the order " + " ".join(training.SLICERS))
    say(f"offset: raw thresholds at word {ZERO_WORD}, bracketed around {skew_slope:+.3f} mV "
        f"per mV of delvtrand (the skews' slope), bisected to {RESOLUTION_MV:g} mV")
    nominal, raw = raw_thresholds(header, cells, folder / "raw", mismatch, skew_slope,
                                  transfer[ZERO_WORD])
    stages.done("raw offsets")
    values["mismatch_sigma_mv"] = MISMATCH_SIGMA_MV
    values["mismatch_seed"] = training.MISMATCH_SEED
    values["nominal_zero_word_mv"] = nominal
    for name in training.SLICERS:
        values[f"mismatch_mv_{name}"] = 1e3 * mismatch[name]
    for name in training.SLICERS:
        values[f"raw_mv_{name}"] = raw[name]
    slope = offset_slope([0.0] + [1e3 * mismatch[name] for name in training.SLICERS],
                         [0.0] + [raw[name] for name in training.SLICERS])
    values["offset_per_vt"] = slope
    values["offset_sigma_mv"] = abs(slope) * MISMATCH_SIGMA_MV
    say(f"offset: {slope:+.3f} mV of threshold per mV of delvtrand, so the stated sigma gives "
        f"{abs(slope) * MISMATCH_SIGMA_MV:.2f} mV of threshold")

    # Measure the cal leakage of this corner
    say("offset: cal leakage of the CTLE at the inner level")
    cal_residual = cal_leakage_mv(header, cells, folder / "cal")
    values["cal_residual_mv"] = cal_residual
    stages.done("cal leakage")

    # Calibrate with the logic around the model
    model = model_values(transfer, cal_residual, raw, slicer_figures)
    say("offset: logic calibration around the model with this corner's trim transfer and "
        "gain, cal leakage, kick, noise and raw offsets")
    say("offset: " + ", ".join(DEFAULTED) + " at the .ami defaults, since calibration leaves "
        "them unused or applies them only to the cal leakage, whose mean is zero")
    _, _, channel_path = training.channel_response(folder)
    words, modelled = calibrate(model, channel_path, folder / "calibrate")
    values.update({f"cal_trim_{name}": word for name, word in words.items()})
    stages.done("channel and calibration")

    # Measure the residuals on the transistors at the calibrated words
    say(f"offset: residual thresholds at the calibrated words, bracket +-{RESIDUAL_SPAN_MV:g} mV "
        "around the model's threshold there")
    residual = residuals(header, cells, folder / "residual", training.SLICERS, words, mismatch,
                         modelled)
    stages.done("residuals")
    for name in training.SLICERS:
        values[f"residual_mv_{name}"] = residual[name]
        values[f"model_residual_mv_{name}"] = modelled[name]

    # Pick the worst of each
    raw_name, values["raw_mv"] = worst(raw)
    residual_name, values["residual_mv"] = worst(residual)
    _, values["model_residual_mv"] = worst(modelled)
    values["model_difference_mv"] = largest_difference(residual, modelled)
    say(f"offset: worst raw offset {values['raw_mv']:.2f} mV ({raw_name}), worst residual "
        f"{values['residual_mv']:.2f} mV ({residual_name}), model and transistors at most "
        f"{values['model_difference_mv']:.2f} mV apart")

    # Force one slicer beyond 3 sigma each way and calibrate again
    base = {"mismatch": mismatch, "nominal": nominal, "raw": raw, "words": words,
            "residual": residual, "slope": skew_slope, "model": model, "channel": channel_path}
    differences = []
    for label, case in forced_slicers(mismatch).items():
        say(f"offset: {case[0]} forced to {1e3 * case[1]:+.0f} mV of delvtrand "
            f"({1e3 * abs(case[1]) / MISMATCH_SIGMA_MV:.1f} sigma), calibrated on the model "
            "again, and every slicer whose word moved measured again")
        forced = forced_case(header, cells, folder / f"forced_{label}", case, base)
        values[f"forced_{label}_delvtrand_mv"] = 1e3 * case[1]
        values[f"forced_{label}_raw_mv"] = forced["raw"]
        values[f"forced_{label}_word"] = forced["word"]
        values[f"forced_{label}_residual_mv"] = forced["residual"]
        values[f"forced_{label}_model_residual_mv"] = forced["modelled"]
        values[f"forced_{label}_residual_worst_mv"] = forced["residual_worst"]
        differences.append(forced["difference"])
        stages.done(f"forced {label}")
    values["forced_model_difference_mv"] = max(differences)
    say(f"offset: forced slicers, model and transistors at most "
        f"{values['forced_model_difference_mv']:.2f} mV apart")
    return values


if __name__ == "__main__":
    spice.development_main("offset", measure)
