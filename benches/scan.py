# Margin scan against the model
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from swetra import ami, pda, prbs, spice  # noqa: E402
import slicer  # noqa: E402
import training  # noqa: E402

# Thresholds come from the model's own transfer through its lane driver, built with the
# model, so that no second copy of the transfer can drift from it
LANE_CHECK = ROOT / "build/model/lane_check"

# Steps of one UI, and the deepest probe of the blocks bench's scan in trim words
STEPS = tuple(range(16))
SCAN_DEPTH = 16
CENTRES = [3 * bank + 1 for bank in range(4)]

# Words a step of the blocks bench's scan
SCAN_WORDS = 512

# Each bank's centre slicer decides 8 msb symbols a word, and a step passes only when
# all four are error-free. -ln(0.05) = 3.0 errors bound the rate at 95 % confidence.
DECISIONS_PER_WORD = 8
CONFIDENCE_ERRORS = -math.log(0.05)

# Cursors against which an expected count is taken, from the main one
ALIGNMENTS = (-1, 0, 1)

# Steps whose expected count lies between these are not judged
LOW_COUNT = 0.1
HIGH_COUNT = 10.0

# A step passes with even odds where the expected count is ln 2
EVEN_COUNT = math.log(2.0)

STEP_LINE = re.compile(r"^scan depth=([-+]?\d+) step=(\d+) setting=(\d+) words=(\d+) "
                       r"msb_errors=(\d+) pass=([01])$")
MASK_LINE = re.compile(r"^scan_mask depth=([-+]?\d+) mask=0x([0-9A-Fa-f]{1,4})$")


def say(text):
    print(text, flush=True)


def depths_to(limit):
    """Probe depths of a scan to limit words each way, deepest raise first."""
    if isinstance(limit, bool) or not isinstance(limit, (int, np.integer)) or limit < 1:
        raise ValueError(f"scan depth must be a positive whole number of words, got {limit!r}")
    return tuple(range(limit, -limit - 1, -1))


def rate_bound(words):
    """Error rate a decision of the worst centre slicer stays under when a step passes, 95 %."""
    if isinstance(words, bool) or not isinstance(words, (int, np.integer)) or words < 1:
        raise ValueError(f"word count must be a positive integer, got {words!r}")
    return CONFIDENCE_ERRORS / (DECISIONS_PER_WORD * words)


@dataclass(frozen=True)
class Step:
    setting: int
    words: int
    errors: int
    passed: bool


@dataclass(frozen=True)
class Scan:
    words: int
    depths: tuple
    code: int
    setting: int
    trims: dict
    steps: dict


def parse(text):
    """Steps, masks and trained point of a logic bench scan; anything missing or garbled fails."""
    steps = {}
    masks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(("scan ", "scan_mask")):
            continue
        found = STEP_LINE.match(line)
        if found:
            depth, step, setting, words, errors, passed = (int(group) for group in found.groups())
            if (depth, step) in steps:
                raise ValueError(f"line {number}: depth {depth} step {step} appears twice")
            steps[(depth, step)] = Step(setting, words, errors, passed == 1)
            continue
        found = MASK_LINE.match(line)
        if found:
            depth = int(found.group(1))
            if depth in masks:
                raise ValueError(f"line {number}: mask of depth {depth} appears twice")
            masks[depth] = int(found.group(2), 16)
            continue
        raise ValueError(f"line {number} is not a scan line: {line!r}")

    # Trained point, as train mode prints it
    figures = spice.figures(text)
    names = ["scan_words", "scan_depth_max", "train_ctle_code", "train_phase",
             *[f"trim_{name}" for name in training.SLICERS]]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("scan output lacks " + ", ".join(missing))
    for name in names:
        if not float(figures[name]).is_integer():
            raise ValueError(f"{name} = {figures[name]} is not a whole number")
    words = int(figures["scan_words"])
    code = int(figures["train_ctle_code"])
    setting = int(figures["train_phase"])
    trims = {name: int(figures[f"trim_{name}"]) for name in training.SLICERS}
    if words < 1:
        raise ValueError(f"scan_words = {words} is not positive")
    depths = depths_to(int(figures["scan_depth_max"]))
    if code not in training.CODES or setting not in training.SETTINGS:
        raise ValueError(f"trained point code {code}, setting {setting} is out of range")
    for name, word in trims.items():
        if not 0 <= word <= 255:
            raise ValueError(f"trim_{name} = {word} is not a trim word")

    # Every depth and step exactly once, each agreeing with its mask
    for depth in depths:
        if depth not in masks:
            raise ValueError(f"no scan_mask line for depth {depth}")
        for step in STEPS:
            if (depth, step) not in steps:
                raise ValueError(f"no scan line for depth {depth} step {step}")
            found = steps[(depth, step)]
            if found.setting != (setting + step) % len(training.SETTINGS):
                raise ValueError(f"depth {depth} step {step} sits at setting {found.setting}, "
                                 f"not {(setting + step) % len(training.SETTINGS)}")
            if found.words < 1:
                raise ValueError(f"depth {depth} step {step} judged no words")
            if found.passed and found.errors:
                raise ValueError(f"depth {depth} step {step} passes with {found.errors} errors")
            if bool(masks[depth] >> step & 1) != found.passed:
                raise ValueError(f"mask of depth {depth} disagrees with its step {step}")
    extra = sorted(set(depth for depth, _ in steps) - set(depths))
    if extra or set(masks) - set(depths):
        raise ValueError(f"scan holds depths beyond {depths[0]} words: {extra or sorted(masks)}")
    return Scan(words, depths, code, setting, trims, steps)


# Thresholds

def moved_word(word, positions):
    """Trim word moved along the signed trim axis, clamped at its ends."""
    position = slicer.signed_position(word) + positions
    return slicer.code_at_position(min(max(position, -128), 127))


def probed_trims(trims, depth):
    """Twelve words in bank and level order with every centre slicer moved by depth."""
    words = [trims[name] for name in training.SLICERS]
    for index in CENTRES:
        words[index] = moved_word(words[index], depth)
    return words


def model_thresholds(parameters, channel, code, trims, depths):
    """Thresholds in mV of the twelve slicers at each depth, from the model's own transfer.

    parameters is a parameter file with the slicers' offsets. Returns an array of shape
    (depths, 12).
    """
    if not LANE_CHECK.is_file():
        raise spice.SimulationError(f"{LANE_CHECK} is missing; build it with 'make model'")
    controls = [(code, probed_trims(trims, depth)) for depth in depths]
    try:
        rows = ami.lane_thresholds(LANE_CHECK, parameters, channel, controls, timeout=120)
    except RuntimeError as error:
        raise spice.SimulationError(f"model thresholds failed: {error}") from error
    table = np.array(rows, dtype=float)
    if table.shape != (len(depths), len(training.SLICERS)) or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"model thresholds came back as {table.shape}, not "
                                    f"{len(depths)} rows of twelve finite values")
    return table


# Expected counts

def cursors(pulse, step_s, instant_ps):
    """Cursor numbers, their pulse values and the main cursor at a sampling instant.

    pulse is the slicer-input response to a +1 symbol whose rise is half done at 0, its
    axis starting half an edge earlier, and instant_ps is bank 0's sampling instant after
    that point. The main cursor is where the pulse is largest.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite vector")
    if not (math.isfinite(instant_ps) and step_s > 0):
        raise ValueError("instant and step must be finite and the step positive")
    ui = 1e-12 * training.UI_PS
    time = step_s * np.arange(pulse.size) - 0.5e-12 * training.EDGE_PS
    instant = 1e-12 * instant_ps
    numbers = np.arange(math.floor((time[0] - instant) / ui) - 1,
                        math.ceil((time[-1] - instant) / ui) + 2)
    taps = np.interp(instant + numbers * ui, time, pulse, left=0.0, right=0.0)
    return numbers, taps, int(numbers[int(np.argmax(taps))])


def context_samples(pulse, step_s, instant_ps, levels, shift=0):
    """Linear slicer input in volts aimed at each symbol of a periodic pattern.

    Each sample is taken against the main cursor, or shift cursors after it.
    """
    levels = np.asarray(levels, dtype=float)
    numbers, taps, main = cursors(pulse, step_s, instant_ps)
    main += shift

    # Sample aimed at symbol j sums the cursors m of symbol j + main - m
    period = levels.size
    index = (np.arange(period)[:, np.newaxis] + main - numbers[np.newaxis, :]) % period
    return (levels[index] * taps[np.newaxis, :]).sum(axis=1)


def above(inputs, threshold, noise):
    """Chance that a slicer decides high, the model's Gaussian noise of rms noise added."""
    if noise == 0:
        return (inputs > threshold).astype(float)
    return ndtr((inputs - threshold) / noise)


def error_rates(samples_mv, levels, thresholds, noise_mv, kick_mv):
    """Msb error chance of each bank's centre slicer at each symbol, shape (4, period).

    samples_mv are the slicer inputs as compared, after compression and sampling gain.
    thresholds holds the twelve thresholds in mV in bank and level order. The kick of
    the sample before comes from that sample's expected count of high decisions.
    """
    samples_mv = np.asarray(samples_mv, dtype=float)
    levels = np.asarray(levels)
    thresholds = np.asarray(thresholds, dtype=float).reshape(4, 3)
    if samples_mv.shape != levels.shape:
        raise ValueError("samples and levels differ in length")
    if not (math.isfinite(noise_mv) and noise_mv >= 0 and math.isfinite(kick_mv)):
        raise ValueError("noise must be finite and not negative, and the kick finite")
    previous = np.roll(samples_mv, 1)
    rates = np.empty((4, samples_mv.size))
    for bank in range(4):
        ones = sum(above(previous, level, noise_mv) for level in thresholds[(bank - 1) % 4])
        inputs = samples_mv + kick_mv * (ones - 1.5) / 1.5
        high = above(inputs, thresholds[bank, 1], noise_mv)
        rates[bank] = np.where(levels > 0, 1.0 - high, high)
    return rates


def pattern_levels():
    """PAM4 levels of one period of the PRBS7 symbols as the logic bench sends them."""
    bits = prbs.prbs7(2 * prbs.PRBS7_PERIOD)
    return prbs.gray_symbols(bits)


def expected_counts(scan, point, pulse, step_s, thresholds):
    """Expected msb errors of every step of the scan on the model, by (depth, step).

    point holds the model's parameters at the trained code; thresholds the twelve
    thresholds of each depth in the order of scan.depths.
    """
    levels = pattern_levels()
    compress = pda.compressor(**training.limiter(point))
    counts = {}
    for step in STEPS:
        setting = (scan.setting + step) % len(training.SETTINGS)
        instant = training.sample_instant_ps({**point, "pi_setting": setting})

        # The logic bench counts at the alignment with the fewest errors, which near the
        # edge of the eye can be the cursor beside the main one
        aligned = [1e3 * point["sample_gain"]
                   * compress(context_samples(pulse, step_s, instant, levels, shift))
                   for shift in ALIGNMENTS]
        for depth, row in zip(scan.depths, thresholds):
            rates = [error_rates(compared, levels, row, point["noise_mv"], point["kick_mv"])
                     for compared in aligned]
            words = scan.steps[(depth, step)].words
            counts[(depth, step)] = DECISIONS_PER_WORD * words * min(
                float(rate.mean(axis=1).sum()) for rate in rates)
    return counts


# Comparison and margins

def every_step(depths):
    return [(depth, step) for depth in depths for step in STEPS]


def compare(scan, expected):
    """Measured counts against expected ones, in the two regimes where the model decides."""
    low = [key for key in every_step(scan.depths) if expected[key] <= LOW_COUNT]
    high = [key for key in every_step(scan.depths) if expected[key] >= HIGH_COUNT]
    ratios = [scan.steps[key].errors / expected[key] for key in high]
    deviations = [(scan.steps[key].errors - expected[key]) / math.sqrt(expected[key])
                  for key in high]
    return {
        "scan_steps": len(scan.steps),
        "scan_low_steps": len(low),
        "scan_low_failed": sum(not scan.steps[key].passed for key in low),
        "scan_low_errors_max": max((scan.steps[key].errors for key in low), default=0),
        "scan_low_expected_errors": sum(expected[key] for key in low),
        "scan_high_steps": len(high),
        "scan_high_passed": sum(scan.steps[key].passed for key in high),
        "scan_high_ratio_min": min(ratios, default=math.nan),
        "scan_high_ratio_max": max(ratios, default=math.nan),
        "scan_high_sigma_max": max(deviations, key=abs, default=math.nan),
        "scan_between_steps": len(scan.steps) - len(low) - len(high),
    }


def timing_margin(passes):
    """Passing steps before and after the trained one, or (-1, -1) when it fails itself."""
    passes = [bool(value) for value in passes]
    if len(passes) != len(STEPS):
        raise ValueError(f"a row holds {len(passes)} steps, not {len(STEPS)}")
    if not passes[0]:
        return -1, -1
    if all(passes):
        return len(STEPS) - 1, len(STEPS) - 1
    after = 0
    while passes[after + 1]:
        after += 1
    before = 0
    while passes[-1 - before]:
        before += 1
    return before, after


def voltage_margin(passes):
    """Deepest probe above and below, in words, to which the trained step passes at every depth.

    passes maps each depth to the trained step's result; (-1, -1) when depth 0 fails.
    """
    if not passes[0]:
        return -1, -1
    up = 0
    while passes.get(up + 1, False):
        up += 1
    down = 0
    while passes.get(-down - 1, False):
        down += 1
    return up, down


def walk_ps(values, start, steps):
    """Move of the sampling instant in ps over that many single forward steps from start."""
    total = 0.0
    for index in range(steps):
        here = (start + index) % len(training.SETTINGS)
        there = (here + 1) % len(training.SETTINGS)
        move = (training.interpolator_shift_ps({**values, "pi_setting": there})
                - training.interpolator_shift_ps({**values, "pi_setting": here}))
        total += move % training.PERIOD_PS
    return total


def margins(scan, point, thresholds, passed, prefix):
    """Timing margin at depth 0 and voltage margin at the trained step, both sides.

    A millivolt margin is the smallest move of the four centre thresholds to that depth.
    """
    before, after = timing_margin([passed[(0, step)] for step in STEPS])
    up, down = voltage_margin({depth: passed[(depth, 0)] for depth in scan.depths})
    centre = np.asarray(thresholds)[:, CENTRES]
    trained = centre[scan.depths.index(0)]

    def millivolts(depth):
        if depth == 0:
            return 0.0
        return float(np.min(np.abs(centre[scan.depths.index(depth)] - trained)))

    def picoseconds(count, start):
        return walk_ps(point, start, count) if count > 0 else 0.0

    settings = len(training.SETTINGS)
    return {
        f"{prefix}_timing_before_steps": before,
        f"{prefix}_timing_after_steps": after,
        f"{prefix}_timing_before_ps": picoseconds(before, (scan.setting - before) % settings),
        f"{prefix}_timing_after_ps": picoseconds(after, scan.setting),
        f"{prefix}_voltage_above_words": up,
        f"{prefix}_voltage_below_words": down,
        f"{prefix}_voltage_above_mv": millivolts(max(up, 0)),
        f"{prefix}_voltage_below_mv": millivolts(-max(down, 0)),
    }


def write_table(path, scan, expected, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by benches/scan.py: margin scan of the logic on the model at {corner}, "
             "with the model's expected msb errors",
             "depth,step,setting,words,msb_errors,pass,expected_errors"]
    for depth, step in every_step(scan.depths):
        found = scan.steps[(depth, step)]
        lines.append(f"{depth},{step},{found.setting},{found.words},{found.errors},"
                     f"{int(found.passed)},{expected[(depth, step)]:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path):
    """Rows of a scan table by (depth, step): setting, words, errors, pass, expected count."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    rows = {}
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines or lines[0] != "depth,step,setting,words,msb_errors,pass,expected_errors":
        raise ValueError(f"{path} has no scan table header")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 7:
            raise ValueError(f"{path}: {line!r} is not a scan row")
        depth, step, setting, words, errors, passed = (int(field) for field in fields[:6])
        expected = float(fields[6])
        if not math.isfinite(expected) or expected < 0:
            raise ValueError(f"{path}: expected count {fields[6]} is not a count")
        rows[(depth, step)] = (setting, words, errors, passed == 1, expected)
    deepest = max((abs(depth) for depth, _ in rows), default=0)
    if deepest < 1 or sorted(rows) != sorted(every_step(depths_to(deepest))):
        raise ValueError(f"{path} does not hold every depth and step of a scan exactly once")
    return rows


def run(point, parameters, channel, model_run, folder, corner, words=SCAN_WORDS,
        depth=SCAN_DEPTH):
    """Margin scan by the logic on the model, compared step by step with its expected counts.

    point holds the model's parameters at the trained code and setting, and parameters
    the parameter file that training ran on, with the slicers' offsets.
    """
    model, response, step_s, _ = model_run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"margin scan of the trained point on the model, depths +{depth} to -{depth} trim words, "
        f"{words} words a step, pass bounds the worst centre slicer at "
        f"{rate_bound(words):.2e} per decision (95 %)")
    arguments = ["--mode", "scan", "--params", str(parameters), "--channel", str(channel),
                 "--words", str(words), "--depth-max", str(depth)]
    text, _ = training.run_logic_bench(arguments, folder, "scan")
    scan = parse(text)
    if scan.words != words:
        raise spice.SimulationError(f"the scan judged {scan.words} words a step, not {words}")
    if scan.depths != depths_to(depth):
        raise spice.SimulationError(f"the scan went to {scan.depths[0]} words each way, not {depth}")
    same = scan.code == int(point["ctle_code"]) and scan.setting == int(point["pi_setting"])
    if not same:
        say(f"  the scan trained to code {scan.code} setting {scan.setting}, not the training "
            f"run's code {int(point['ctle_code'])} setting {int(point['pi_setting'])}; "
            "the model is taken at the scan's own point")

    # Model's expectation at the scan's own trained point
    at_scan = {**point, "ctle_code": scan.code, "pi_setting": scan.setting}
    pulse = training.slicer_pulse(model, response, step_s, at_scan, scan.code)
    thresholds = model_thresholds(parameters, channel, scan.code, scan.trims, scan.depths)
    expected = expected_counts(scan, at_scan, pulse, step_s, thresholds)
    table = write_table(folder / "scan.csv", scan, expected, corner)

    figures = {"scan_words": words, "scan_rate_bound": rate_bound(words),
               "scan_same_point": int(same)}
    figures.update(compare(scan, expected))
    measured = {key: found.passed for key, found in scan.steps.items()}
    predicted = {key: count < EVEN_COUNT for key, count in expected.items()}
    figures.update(margins(scan, at_scan, thresholds, measured, "scan"))
    figures.update(margins(scan, at_scan, thresholds, predicted, "scan_model"))
    say(f"  expected count at most {LOW_COUNT:g}: {figures['scan_low_steps']} steps, "
        f"{figures['scan_low_failed']} failed, largest count {figures['scan_low_errors_max']}, "
        f"{figures['scan_low_expected_errors']:.3f} errors expected over them")
    say(f"  expected count at least {HIGH_COUNT:g}: {figures['scan_high_steps']} steps, "
        f"{figures['scan_high_passed']} passed, measured over expected "
        f"{figures['scan_high_ratio_min']:.3f} to {figures['scan_high_ratio_max']:.3f}")
    say(f"  timing margin {figures['scan_timing_before_steps']} steps before and "
        f"{figures['scan_timing_after_steps']} after, voltage margin "
        f"{figures['scan_voltage_above_words']} words above and "
        f"{figures['scan_voltage_below_words']} below (the model expects "
        f"{figures['scan_model_timing_before_steps']}, {figures['scan_model_timing_after_steps']}, "
        f"{figures['scan_model_voltage_above_words']} and "
        f"{figures['scan_model_voltage_below_words']}), table in {table}")
    return figures
