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
EDGES_DECK = ROOT / "benches/offset_edges.sp"
SAVED = ROOT / "benches/offset_saved.inc"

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

# A guessed search runs the deck only at the midpoints near its guess and takes the other
# decisions from the guess, so it ends on the deck's own cell in fewer runs. The bounds in
# mV come from the guesses' misses over the locked corners at both wire loads, and a
# miss past its bound costs runs, never a different cell.
ZERO_BOUND_MV = 0.3             # zero-magnitude words
FIRST_STEP_BOUND_MV = 0.5       # first step, from the model's default transfer
TRIM_BOUND_MV = 0.15            # later steps, plus a share of the move
TRIM_BOUND_SHARE = 0.005
MIRROR_BOUND_MV = 0.15          # sign 1, mirrored from sign 0
SKEW_BOUND_MV = 0.15            # skewed slicers at +0
FIRST_GAIN_BOUND_SHARE = 0.02   # skewed slicers at the cancelling word, share of its reach
MIRRORED_GAIN_BOUND_SHARE = 0.01
RAW_BOUND_MV = 0.15
RESIDUAL_BOUND_MV = 0.15

# One run of the threshold deck decides at one input when its bracket is this narrow
POINT_HALF_WIDTH_V = 1e-12

# One slicer of the named seed's draw, forced to 3.3 sigma of delvtrand each way: the one
# with the largest draw of that sign
FORCED_DELVTRAND_MV = 36.0

# Model parameters that calibration leaves unused (the CTLE path) or that only scale and
# shape the cal leakage of a PRBS with zero mean (termination, pad and sampling phase)
DEFAULTED = ("rterm_ohm", "cpad_ff", "clk_insertion_ps", "aperture_ps", "ck_phase_ps",
             "pi_setting", "pi_delay_ps_w*", "ctle_vsat_mv", "ctle_knee", "ctle_code",
             "ctle_gain_*", "ctle_zero_ghz_*", "ctle_pole1_ghz_*", "ctle_pole2_ghz_*")


# Runs of the threshold deck since the bench started, and whether deck_volts was checked
deck_runs = 0
edges_checked = False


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


def bracket_params(low_mv, high_mv):
    return {"low": f"{low_mv:.4f}m", "high": f"{high_mv:.4f}m",
            "resolution": f"{RESOLUTION_MV:g}m"}


def spice_decimal(text):
    """A decimal number as ngspice's control language parses it, fraction rounded apart."""
    sign, digits = (-1.0, text[1:]) if text.startswith("-") else (1.0, text.lstrip("+"))
    whole, _, fraction = digits.partition(".")
    if not (whole + fraction).isdigit():
        raise ValueError(f"{text!r} is not a decimal number")
    value = 0.0
    for digit in whole:
        value = value * 10.0 + int(digit)
    if fraction:
        numerator = 0.0
        for digit in fraction:
            numerator = numerator * 10.0 + int(digit)
        value += numerator * math.pow(10, -len(fraction))
    return sign * value


def deck_volts(value_mv):
    """A bracket edge in V as the threshold deck reads it from the bench's parameter text.

    .param scales the text in double precision, and .csparam prints the result with 16
    digits and parses it again in the control language, which can move the last bit.
    """
    mantissa, _, exponent = f"{float(f'{value_mv:.4f}') * 1e-3:.15e}".partition("e")
    return spice_decimal(mantissa) * math.pow(10.0, spice_decimal(exponent))


def deck_edges(folder, tried):
    """Edges (low, high) in V of up to three brackets and the resolution, as read by ngspice."""
    if not 1 <= len(tried) <= 3:
        raise ValueError(f"{len(tried)} brackets to read, not one to three")
    params = {}
    for index, (low_mv, high_mv) in enumerate(list(tried) + [tried[-1]] * (3 - len(tried))):
        edges = bracket_params(low_mv, high_mv)
        params[f"low{index}"], params[f"high{index}"] = edges["low"], edges["high"]
    params["resolution"] = bracket_params(0.0, 0.0)["resolution"]
    figures = spice.figures(spice.run_bench(EDGES_DECK, folder, [], params))
    values = spice.need(figures, *[f"{side}{index}" for index in range(3)
                                   for side in ("low", "high")], "resolution")
    return [tuple(values[2 * index:2 * index + 2]) for index in range(len(tried))], values[-1]


def check_deck_volts(folder):
    """Fail unless deck_volts reads bracket edges exactly as this ngspice does.

    The edges are ones whose last bit a plain parse gets wrong, both signs.
    """
    tried = [(-2.6438, 4.8562), (-78.0269, 62.352), (202.4814, -350.0)]
    edges, resolution = deck_edges(folder, tried)
    expected = [(deck_volts(low), deck_volts(high)) for low, high in tried]
    if edges != expected or resolution != deck_volts(RESOLUTION_MV):
        raise spice.SimulationError(f"ngspice reads bracket edges as {edges} and "
                                    f"{resolution!r}, not as deck_volts gives them")


def point_decision(figures):
    """True when the one run of a point bracket decided high, from the deck's figures."""
    low_moved, high_moved, runs = spice.need(figures, "low_moved", "high_moved", "runs")
    if runs != 1 or sorted((low_moved, high_moved)) != [0, 1]:
        raise spice.SimulationError(f"a point run gave {runs:g} runs and edge flags "
                                    f"{low_moved:g} and {high_moved:g}")
    return high_moved == 1


class Decisions:
    """Decisions of one slicer at one word, each input run once and kept.

    run(vid) runs the threshold deck at vid (V) and returns True for a high decision.
    """

    def __init__(self, run):
        self.run = run
        self.known = {}

    def __call__(self, vid):
        if vid not in self.known:
            self.known[vid] = self.run(vid)
        return self.known[vid]


def deck_decisions(header, cells, folder, word, mismatch):
    """Decisions of the threshold deck for a slicer with delvtrand mismatch (V) at a word."""
    def run(vid):
        global deck_runs
        params = {"mismatch": f"{mismatch:.6e}", **word_bits(word),
                  "low": repr(vid - POINT_HALF_WIDTH_V), "high": repr(vid + POINT_HALF_WIDTH_V),
                  "resolution": repr(1.5 * POINT_HALF_WIDTH_V)}
        log = spice.run_bench(THRESHOLD_DECK, folder, [header, cells, SAVED], params)
        deck_runs += 1
        return point_decision(spice.figures(log))
    return Decisions(run)


def replay(decisions, low, high, resolution, guess):
    """The deck's bisection of one bracket (V), replayed with decisions near a guess.

    The deck moves lo and hi by the decision at each midpoint, which it runs at the
    midpoint's text with six digits. A midpoint further than the bound from the guessed
    threshold takes its decision from the guess. A guessed midpoint that ends as an edge of
    the final cell is run too, and a wrong one widens the bound past it and starts again,
    so the final cell is the deck's own. Returns the deck's figures for the bracket.
    """
    centre, bound = 1e-3 * guess[0], 1e-3 * guess[1]
    while True:
        lo, hi, guessed = low, high, set()
        while hi - lo > resolution:
            mid = (lo + hi) / 2
            vid = float(f"{mid:g}")
            if vid in decisions.known or abs(vid - centre) <= bound:
                above = decisions(vid)
            else:
                above = vid > centre
                guessed.add(mid)
            if above:
                hi = mid
            else:
                lo = mid

        # check the guessed edges of the final cell
        wrong = [edge for edge, above in ((lo, False), (hi, True))
                 if edge in guessed and decisions(float(f"{edge:g}")) != above]
        if not wrong:
            return {"threshold_mv": float(f"{1000 * (lo + hi) / 2:g}"),
                    "low_moved": float(lo > low), "high_moved": float(hi < high)}
        bound = max(2 * bound, abs(wrong[0] - centre) + 2 * (hi - lo))


def threshold_mv(header, cells, folder, word, mismatch, centre_mv, span_mv, guess=None):
    """Threshold in mV of a slicer with delvtrand mismatch (V) at a word, by bisection.

    A search whose bracket kept an edge widens, and one that keeps an edge across the
    widest bracket fails. With guess, a (threshold, bound) pair in mV, each bracket is
    replayed from single decisions near the guess and ends on the same threshold.
    """
    global deck_runs, edges_checked
    tried = brackets(centre_mv, span_mv)
    if guess is not None:
        if not edges_checked:
            check_deck_volts(folder)
            edges_checked = True
        decisions = deck_decisions(header, cells, folder, word, mismatch)
    for low_mv, high_mv in tried:
        if guess is None:
            params = {"mismatch": f"{mismatch:.6e}", **word_bits(word),
                      **bracket_params(low_mv, high_mv)}
            figures = spice.figures(spice.run_bench(THRESHOLD_DECK, folder, [header, cells],
                                                    params))
            deck_runs += int(figures.get("runs", 0))
        else:
            figures = replay(decisions, deck_volts(low_mv), deck_volts(high_mv),
                             deck_volts(RESOLUTION_MV), guess)
        threshold = bracket_result(figures, low_mv, high_mv)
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


def trim_guess(shape, transfer, sign, magnitude):
    """Guessed threshold and bound in mV of the nominal slicer at a word, from the words before.

    shape holds the thresholds of the model's default transfer at the magnitudes of sign 0.
    Sign 0 takes the shape's move scaled to the word below; sign 1 mirrors the move of sign 0
    and adds the last word's miss of its mirror.
    """
    magnitudes = slicer.MAGNITUDES
    below = magnitudes[magnitudes.index(magnitude) - 1] if magnitude else None
    if magnitude == 0:
        return (shape[0] if sign == 0 else transfer[0]), ZERO_BOUND_MV
    if sign == 1:
        zero = transfer[ZERO_WORD]
        miss = transfer[ZERO_WORD + below] - zero + transfer[below] - transfer[0]
        return zero - (transfer[magnitude] - transfer[0]) + miss, MIRROR_BOUND_MV
    if below == 0:
        return transfer[0] + shape[magnitude] - shape[0], FIRST_STEP_BOUND_MV
    move = ((shape[magnitude] - shape[0]) * (transfer[below] - transfer[0])
            / (shape[below] - shape[0]))
    return transfer[0] + move, TRIM_BOUND_MV + TRIM_BOUND_SHARE * abs(move)


def trim_transfer(header, cells, folder, shape):
    """Thresholds in mV of the nominal slicer keyed by word, at slicer.MAGNITUDES of both signs.

    Each sign climbs in magnitude, so the last threshold and mean step predict the next and
    set its bracket. Each search is guessed from shape (see trim_guess).
    """
    folder = Path(folder)
    transfer = {}
    for sign in (0, 1):
        last_magnitude, last_mv, lsb_mv, zero_mv = 0, 0.0, FIRST_LSB_MV, 0.0
        for magnitude in slicer.MAGNITUDES:
            code = slicer.word(sign, magnitude)
            centre, span = trim_bracket(last_mv, lsb_mv, magnitude - last_magnitude, sign)
            transfer[code] = threshold_mv(header, cells, folder / f"word{code}", code, 0.0,
                                          centre, span,
                                          trim_guess(shape, transfer, sign, magnitude))
            # a trim that did not move still gets a bracket, which then widens
            if magnitude:
                lsb_mv = max(abs(transfer[code] - zero_mv) / magnitude, 0.1)
            else:
                zero_mv = transfer[code]
            last_magnitude, last_mv = magnitude, transfer[code]
    return transfer


def trim_gain(header, cells, folder, transfer, prior=None):
    """Gain points of the model and the offset per mV of delvtrand, from two skewed slicers.

    Each slicer is skewed by slicer.GAIN_DELVTRAND_MV on Ninp, one each way, and measured
    at +0 and at the word that cancels its offset. With prior, gain points such as the
    model's defaults, each search is guessed: at +0 the threshold moves against delvtrand
    (the second mirrors the first), and the first cancelling word moves by the prior's gain
    on that side, the second by the prior's sum of gains less the first.
    """
    folder = Path(folder)
    zero = transfer[ZERO_WORD]
    skewed = []
    first = None
    for delvtrand in (slicer.GAIN_DELVTRAND_MV, -slicer.GAIN_DELVTRAND_MV):
        volts = 1e-3 * delvtrand
        label = "plus" if delvtrand > 0 else "minus"
        guess = None
        if first is None:
            centre, span = zero, SKEW_SPAN * abs(delvtrand) + TRIM_MARGIN_MV
            if prior:
                guess = (zero - delvtrand, SKEW_BOUND_MV)
        else:
            centre, span = 2 * zero - first[0], TRIM_MARGIN_MV
            if prior:
                guess = (centre, SKEW_BOUND_MV)
        moved = threshold_mv(header, cells, folder / f"{label}_zero", ZERO_WORD, volts, centre,
                             span, guess)
        word = slicer.cancelling_word(moved - zero)
        reach = transfer[word] - zero
        if first is None:
            centre, span = moved + reach, TRIM_MARGIN_MV + FIRST_GAIN_SPAN * abs(reach)
            if prior:
                gain = prior["trim_gain_low" if moved < zero else "trim_gain_high"]
                guess = (moved + gain * reach, FIRST_GAIN_BOUND_SHARE * abs(reach))
        else:
            centre = moved + (2 - first[1]) * reach
            span = TRIM_MARGIN_MV + MIRRORED_GAIN_SPAN * abs(reach)
            if prior:
                gain = prior["trim_gain_low"] + prior["trim_gain_high"] - first[1]
                guess = (moved + gain * reach, MIRRORED_GAIN_BOUND_SHARE * abs(reach))
        trimmed = threshold_mv(header, cells, folder / f"{label}_word{word}", word, volts,
                               centre, span, guess)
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


def raw_offset(header, cells, folder, nominal, volts, slope=None, miss=None):
    """Raw offset in mV of one slicer with delvtrand volts, against the nominal +0 threshold.

    With miss, in mV, the search is guessed at its bracket's centre plus that miss.
    """
    centre, span = raw_bracket(1e3 * volts, slope)
    guess = None if miss is None else (nominal + centre + miss, RAW_BOUND_MV)
    return threshold_mv(header, cells, folder, ZERO_WORD, volts, nominal + centre, span,
                        guess) - nominal


def raw_thresholds(header, cells, folder, mismatch, slope=None, nominal=None, guessed=False):
    """Nominal threshold at ZERO_WORD and raw offsets in mV by slicer name.

    With the skews' slope, each bracket is centred on its predicted offset. A nominal
    threshold from the trim transfer is taken as it is, so that the model's threshold of
    a slicer at ZERO_WORD is the one measured. When guessed, each search is guessed at its
    prediction plus the last slicer's miss of its own.
    """
    folder = Path(folder)
    if nominal is None:
        nominal = threshold_mv(header, cells, folder / "nominal", ZERO_WORD, 0.0, 0.0,
                               RAW_SPAN_MV)
    say(f"  nominal slicer at word {ZERO_WORD}: {nominal:+.2f} mV")
    raw = {}
    miss = 0.0 if guessed else None
    for name, volts in mismatch.items():
        raw[name] = raw_offset(header, cells, folder / name, nominal, volts, slope, miss)
        if guessed:
            miss = raw[name] - raw_bracket(1e3 * volts, slope)[0]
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


def model_values(transfer, cal_residual_mv, raw, slicer_figures, defaults=None):
    """Parameters of the model for calibration at this corner, the rest at the .ami defaults."""
    if defaults is None:
        defaults = training.ami_defaults()
    values = {name: value for name, value in defaults.items()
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


def residuals(header, cells, folder, names, words, mismatch, modelled, miss=0.0):
    """Thresholds in mV on the transistors at the calibrated words, bracketed on the model's.

    Each search is guessed at the model's threshold plus the last slicer's miss of its own,
    starting from miss.
    """
    measured = {}
    for name in names:
        guess = (modelled[name] + miss, RESIDUAL_BOUND_MV)
        measured[name] = threshold_mv(header, cells, Path(folder) / name, words[name],
                                      mismatch[name], modelled[name], RESIDUAL_SPAN_MV, guess)
        miss = measured[name] - modelled[name]
        say(f"  {name}: word {words[name]}, model {modelled[name]:+6.2f} mV, transistors "
            f"{measured[name]:+6.2f} mV")
    return measured


def forced_case(header, cells, folder, case, base):
    """Calibrate with one slicer forced and measure again only what the forcing changed.

    base holds the main case's mismatch, nominal, raw offsets, words, residuals, slope,
    model parameters and channel, and the last misses of its raw and residual searches; a
    slicer whose word moved is measured again too.
    """
    name, volts = case
    folder = Path(folder)
    mismatch = {**base["mismatch"], name: volts}
    raw = dict(base["raw"])
    raw[name] = raw_offset(header, cells, folder / "raw", base["nominal"], volts, base["slope"],
                           base["raw_miss"])
    say(f"  {name} forced to delvtrand {1e3 * volts:+.1f} mV: raw offset {raw[name]:+.2f} mV")
    model = {**base["model"], f"offset_mv_{name}": raw[name]}
    words, modelled = calibrate(model, base["channel"], folder / "calibrate")
    moved = [other for other in training.SLICERS
             if other == name or words[other] != base["words"][other]]
    measured = residuals(header, cells, folder / "residual", moved, words, mismatch, modelled,
                         base["residual_miss"])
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
    counted = deck_runs
    values = {}

    def done(stage):
        nonlocal counted
        stages.done(stage)
        if deck_runs > counted:
            say(f"offset: {stage} took {deck_runs - counted} runs of the threshold deck")
        counted = deck_runs

    # Measure the nominal trim transfer, its gain with offset, kick and noise for the model
    say(f"offset: trim thresholds of the nominal slicer at every major carry, both signs, "
        f"bisected to {RESOLUTION_MV:g} mV")
    defaults = training.ami_defaults()
    shape = {magnitude: defaults[f"trim_mv_w{magnitude}"] for magnitude in slicer.MAGNITUDES}
    transfer = trim_transfer(header, cells, folder / "trim", shape)
    for word in sorted(transfer):
        values[f"trim_mv_w{word}"] = transfer[word]
    done("trim transfer")
    say(f"offset: trim gain of slicers skewed by {slicer.GAIN_DELVTRAND_MV:g} mV of delvtrand "
        f"each way, cancelled at magnitude {slicer.GAIN_MAGNITUDE}")
    prior = dict(zip(training.TRIM_GAIN, spice.need(defaults, *training.TRIM_GAIN)))
    gain, skew_slope = trim_gain(header, cells, folder / "gain", transfer, prior)
    values.update(gain)
    done("trim gain")
    say("offset: kick of one bank on the next and the noise estimate, for the model")
    slicer_figures = {**slicer.kick(header, cells, folder / "kick"),
                      **slicer.noise(header, cells, folder / "delay"), **gain}
    values["kick_signed_mv"] = slicer_figures["kick_signed_mv"]
    values["noise_estimate_mv"] = slicer_figures["noise_estimate_mv"]
    done("kick and noise")

    # Draw the mismatch and measure the raw offsets
    mismatch = mismatch_volts()
    say(f"offset: delvtrand on Ninp of {MISMATCH_SIGMA_MV:g} mV sigma, normal draws of seed "
        f"{training.MISMATCH_SEED} in the order " + " ".join(training.SLICERS))
    say(f"offset: raw thresholds at word {ZERO_WORD}, bracketed around {skew_slope:+.3f} mV "
        f"per mV of delvtrand (the skews' slope), bisected to {RESOLUTION_MV:g} mV")
    nominal, raw = raw_thresholds(header, cells, folder / "raw", mismatch, skew_slope,
                                  transfer[ZERO_WORD], guessed=True)
    done("raw offsets")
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
    done("cal leakage")

    # Calibrate with the logic around the model
    model = model_values(transfer, cal_residual, raw, slicer_figures, defaults)
    say("offset: logic calibration around the model with this corner's trim transfer and "
        "gain, cal leakage, kick, noise and raw offsets")
    say("offset: " + ", ".join(DEFAULTED) + " at the .ami defaults, since calibration leaves "
        "them unused or applies them only to the cal leakage, whose mean is zero")
    _, _, channel_path = training.channel_response(folder)
    words, modelled = calibrate(model, channel_path, folder / "calibrate")
    values.update({f"cal_trim_{name}": word for name, word in words.items()})
    done("channel and calibration")

    # Measure the residuals on the transistors at the calibrated words
    say(f"offset: residual thresholds at the calibrated words, bracket +-{RESIDUAL_SPAN_MV:g} mV "
        "around the model's threshold there")
    residual = residuals(header, cells, folder / "residual", training.SLICERS, words, mismatch,
                         modelled)
    done("residuals")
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
    last = training.SLICERS[-1]
    base = {"mismatch": mismatch, "nominal": nominal, "raw": raw, "words": words,
            "residual": residual, "slope": skew_slope, "model": model, "channel": channel_path,
            "raw_miss": raw[last] - raw_bracket(1e3 * mismatch[last], skew_slope)[0],
            "residual_miss": residual[last] - modelled[last]}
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
        done(f"forced {label}")
    values["forced_model_difference_mv"] = max(differences)
    say(f"offset: forced slicers, model and transistors at most "
        f"{values['forced_model_difference_mv']:.2f} mV apart")
    return values


if __name__ == "__main__":
    spice.development_main("offset", measure)
