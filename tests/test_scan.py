# Margin scan against the model

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import scan  # noqa: E402
import training  # noqa: E402
from swetra import ami, pda, prbs, spice  # noqa: E402

CASE = ROOT / "tests/cases/scan_logic.log"
CASE_DEPTHS = tuple(range(8, -9, -1))
STEP = 0.5e-12
WORDS = 256


def case_text():
    return CASE.read_text()


# Pulse of main cursor MAIN_V and one post-cursor POST_V, flat over the middle of each UI
MAIN_V = 0.100
POST_V = 0.012


def two_cursor_pulse():
    ui = training.UI_PS * 1e-12
    time = STEP * np.arange(int(6 * ui / STEP)) - 0.5e-12 * training.EDGE_PS
    pulse = np.where((time >= 0) & (time < ui), MAIN_V, 0.0)
    return np.where((time >= ui) & (time < 2 * ui), POST_V, pulse)


def count_contexts(levels, now, before):
    """Symbols of level now that follow a symbol of level before, over one period, by hand."""
    return sum(1 for index in range(len(levels))
               if levels[index] == now and levels[index - 1] == before)


def flat_scan(words=WORDS):
    steps = {(depth, step): scan.Step(step, words, 0, True)
             for depth in CASE_DEPTHS for step in scan.STEPS}
    return scan.Scan(words, CASE_DEPTHS, 0, 0, {}, steps)


def point_values(**changes):
    delays = {f"pi_delay_ps_w{weight}": 3.9 * weight for weight in range(16)}
    values = {"ui_ps": training.UI_PS, "ck_phase_ps": 31.25, "clk_insertion_ps": 0.0,
              "aperture_ps": 0.0, "ctle_vsat_mv": 1e6, "ctle_knee": 2.0, "sample_gain": 1.0,
              "noise_mv": 0.0, "kick_mv": 0.0, **delays}
    values.update(changes)
    return values


# Rate and word count

def test_rate_bound_is_three_over_eight_decisions_a_word():
    print("a pass over N words bounds the worst centre slicer at 3/(8N) per decision")
    assert scan.rate_bound(256) == pytest.approx(-math.log(0.05) / 2048)
    assert scan.rate_bound(256) == pytest.approx(1.463e-3, rel=1e-3)
    assert scan.rate_bound(512) == pytest.approx(scan.rate_bound(256) / 2)
    for bad in (0, -4, 2.5, True, None):
        with pytest.raises(ValueError):
            scan.rate_bound(bad)


# Parsing

def test_case_parses_with_its_trained_point():
    print("the hand-written scan reads with every depth and step")
    found = scan.parse(case_text())
    assert (found.words, found.code, found.setting) == (256, 3, 60)
    assert found.trims["b0mid"] == 130 and found.trims["b3hi"] == 196
    assert len(found.steps) == 17 * 16
    assert found.steps[(0, 4)] == scan.Step(0, 256, 0, True)
    assert found.steps[(0, 5)] == scan.Step(1, 256, 96, False)


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "step line dropped": ("scan depth=0 step=4 setting=0 words=256 msb_errors=0 pass=1\n", ""),
    "mask dropped": ("scan_mask depth=-8 mask=0x0000\n", ""),
    "number garbled": ("scan depth=0 step=5 setting=1 words=256 msb_errors=96",
                       "scan depth=0 step=5 setting=1 words=256 msb_errors=9x6"),
    "field missing": ("scan depth=2 step=3 setting=63 words=256 msb_errors=0 pass=1",
                      "scan depth=2 step=3 setting=63 msb_errors=0 pass=1"),
    "wrong setting": ("scan depth=1 step=2 setting=62 ", "scan depth=1 step=2 setting=61 "),
    "pass with errors": ("scan depth=0 step=13 setting=9 words=256 msb_errors=0 pass=1",
                         "scan depth=0 step=13 setting=9 words=256 msb_errors=2 pass=1"),
    "mask disagrees": ("scan_mask depth=0 mask=0xE01F", "scan_mask depth=0 mask=0xE00F"),
    "no words": ("scan depth=-3 step=0 setting=60 words=256", "scan depth=-3 step=0 setting=60 words=0"),
    "trim missing": ("trim_b2lo = 75\n", ""),
    "phase missing": ("train_phase = 60\n", ""),
    "word count missing": ("scan_words = 256\n", ""),
    "depth range missing": ("scan_depth_max = 8\n", ""),
    "depth range wider than the lines": ("scan_depth_max = 8\n", "scan_depth_max = 9\n"),
    "depth range narrower than the lines": ("scan_depth_max = 8\n", "scan_depth_max = 7\n"),
    "depth outside the scan": ("scan_mask depth=-8 mask=0x0000",
                               "scan_mask depth=-8 mask=0x0000\nscan_mask depth=-9 mask=0x0000"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_missing_or_garbled_scan_fails(name):
    print(f"a scan with its {name} is refused")
    text = replaced(case_text(), *GARBLED[name])
    with pytest.raises(ValueError):
        scan.parse(text)


def test_depths_run_from_the_deepest_raise_to_the_deepest_cut():
    print("the depths of a scan go from +limit to -limit, and a bad limit is refused")
    assert scan.depths_to(2) == (2, 1, 0, -1, -2)
    assert len(scan.depths_to(16)) == 33 and scan.depths_to(16)[0] == 16
    for bad in (0, -3, 2.5, True, "8"):
        with pytest.raises(ValueError):
            scan.depths_to(bad)


def test_repeated_step_and_empty_output_fail():
    print("a step given twice, or no scan at all, is refused")
    line = "scan depth=0 step=4 setting=0 words=256 msb_errors=0 pass=1\n"
    with pytest.raises(ValueError):
        scan.parse(replaced(case_text(), line, line + line))
    with pytest.raises(ValueError):
        scan.parse("")
    with pytest.raises(ValueError):
        scan.parse("logic_bench: --mode must be cases, train or calibrate\n")


# Probe words

def test_probe_moves_centre_words_both_ways_and_clamps():
    print("a positive depth moves centre words up the signed axis, a negative one down")
    trims = dict(zip(training.SLICERS, [70, 130, 200, 60, 3, 190, 75, 128, 205, 66, 1, 196]))
    up = scan.probed_trims(trims, 3)
    down = scan.probed_trims(trims, -3)
    assert up[1] == 133 and down[1] == 0
    assert up[4] == 0 and down[4] == 6
    assert up[7] == 131 and down[7] == 2
    assert up[10] == 129 and down[10] == 4
    for index in (0, 2, 3, 5, 6, 8, 9, 11):
        assert up[index] == down[index] == list(trims.values())[index]
    assert scan.moved_word(250, 9) == 255
    assert scan.moved_word(125, -9) == 127


def test_model_thresholds_follow_the_depth_sign(tmp_path):
    print("the model's centre thresholds rise with a positive depth and fall with a negative one")
    if not scan.LANE_CHECK.is_file():
        pytest.fail(f"{scan.LANE_CHECK} is missing; run make model")
    values = training.ami_defaults()
    values.update({f"offset_mv_{name}": 1.5 * index - 8.0
                   for index, name in enumerate(training.SLICERS)})
    parameters = tmp_path / "parameters.tree"
    parameters.write_text(ami.parameter_string(values) + "\n")
    channel = tmp_path / "impulse.txt"
    channel.write_text("# step_s 1e-12\n1.0\n")
    trims = {name: 128 for name in training.SLICERS}
    table = scan.model_thresholds(parameters, channel, 3, trims, CASE_DEPTHS)
    centre = table[:, scan.CENTRES]

    # words 0 and 128 both carry no trim current, so that one move is flat
    moves = np.diff(centre, axis=0)
    assert np.all(moves <= 0) and np.count_nonzero(moves == 0) <= 4
    trained = centre[CASE_DEPTHS.index(0)]
    assert np.all(centre[0] - trained > 8.0) and np.all(trained - centre[-1] > 8.0)
    outer = np.delete(table, scan.CENTRES, axis=1)
    assert np.all(outer == outer[0])
    print(f"  depth +8 moves {np.min(centre[0] - trained):.2f} mV, "
          f"depth -8 {np.min(trained - centre[-1]):.2f} mV")

    # a garbled parameter file fails
    parameters.write_text("(swetra_rx (ui_ps sixty))\n")
    with pytest.raises(spice.SimulationError):
        scan.model_thresholds(parameters, channel, 3, trims, CASE_DEPTHS)


# Expected counts

def test_samples_take_the_main_cursor_and_its_post_cursor():
    print("each sample is the main cursor times its symbol plus the post-cursor times the one before")
    levels = scan.pattern_levels()
    samples = scan.context_samples(two_cursor_pulse(), STEP, 31.25, levels)
    assert samples == pytest.approx(MAIN_V * levels + POST_V * np.roll(levels, 1))

    # a UI later the same symbols are aimed at
    later = scan.context_samples(two_cursor_pulse(), STEP, 31.25 + training.UI_PS, levels)
    assert later == pytest.approx(samples)


def test_pattern_is_the_logic_bench_prbs7():
    print("the pattern is one period of PRBS7 bit pairs in Gray levels")
    levels = scan.pattern_levels()
    assert levels.size == 127
    assert sorted(set(levels.tolist())) == [-3, -1, 1, 3]
    assert list(levels[:4]) == [-3, -3, -3, 3]
    assert (levels > 0).sum() == 64


def test_noise_free_context_below_threshold_gives_exactly_its_share():
    print("one context of +1 symbols below the centre threshold fails in exactly its share")
    levels = scan.pattern_levels()
    samples_mv = 1e3 * (MAIN_V * levels + POST_V * np.roll(levels, 1))

    # +1 after -3 is the lowest +1 context, at 64 mV; +1 after -1 sits at 88 mV
    threshold = 70.0
    thresholds = [-1e3, threshold, 1e3] * 4
    rates = scan.error_rates(samples_mv, levels, thresholds, 0.0, 0.0)
    share = count_contexts(levels.tolist(), 1, -3) / 127
    assert share > 0
    assert rates.mean(axis=1) == pytest.approx([share] * 4)

    # through the whole step: four banks, eight decisions a word
    found = flat_scan()
    point = point_values()
    table = np.tile(thresholds, (len(CASE_DEPTHS), 1))
    counts = scan.expected_counts(found, point, two_cursor_pulse(), STEP, table)
    assert counts[(0, 0)] == pytest.approx(4 * 8 * WORDS * share)
    print(f"  share {share * 127:.0f} of 127 contexts, {counts[(0, 0)]:.2f} errors in {WORDS} words")


def test_count_takes_the_alignment_with_fewer_errors():
    print("where two cursors are nearly equal the count is that of the better alignment")
    ui = training.UI_PS * 1e-12
    time = STEP * np.arange(int(6 * ui / STEP)) - 0.5e-12 * training.EDGE_PS
    pulse = np.where((time >= 0) & (time < ui), 0.100, 0.0)
    pulse = np.where((time >= ui) & (time < 2 * ui), 0.101, pulse)
    levels = scan.pattern_levels().tolist()

    # Aimed at the larger cursor a +1 or -1 fails when the next symbol is three times it
    # and opposite; aimed at the smaller one it also fails after an opposite +1 or -1
    later = (count_contexts(levels, -3, 1) + count_contexts(levels, 3, -1)) / 127
    earlier = (count_contexts(levels, 1, -3) + count_contexts(levels, -1, 3)
               + count_contexts(levels, 1, -1) + count_contexts(levels, -1, 1)) / 127
    assert 0 < later < earlier
    table = np.tile([-1e3, 0.0, 1e3] * 4, (len(CASE_DEPTHS), 1))
    counts = scan.expected_counts(flat_scan(), point_values(), pulse, STEP, table)
    assert counts[(0, 0)] == pytest.approx(4 * 8 * WORDS * later)


def test_probe_signs_fail_the_opposite_symbols():
    print("a raised threshold fails +1 symbols, a lowered one -1 symbols, each its own share")
    levels = scan.pattern_levels()
    samples_mv = 1e3 * (MAIN_V * levels + POST_V * np.roll(levels, 1))
    raised = scan.error_rates(samples_mv, levels, [-1e3, 70.0, 1e3] * 4, 0.0, 0.0)
    lowered = scan.error_rates(samples_mv, levels, [-1e3, -70.0, 1e3] * 4, 0.0, 0.0)
    assert raised[0].mean() == pytest.approx(count_contexts(levels.tolist(), 1, -3) / 127)
    assert lowered[0].mean() == pytest.approx(count_contexts(levels.tolist(), -1, 3) / 127)
    assert np.all(raised[:, levels < 0] == 0) and np.all(lowered[:, levels > 0] == 0)

    # between 64 and 88 mV only the +1-after--3 context fails; past 88 mV more do
    deeper = scan.error_rates(samples_mv, levels, [-1e3, 90.0, 1e3] * 4, 0.0, 0.0)
    assert deeper[0].mean() > raised[0].mean()


def test_noise_gives_the_gaussian_tail():
    print("with noise, a context at threshold + 2 sigma fails with the Gaussian tail")
    levels = np.array([1, -1] * 8)
    samples = np.where(levels > 0, 10.0, -30.0)
    rates = scan.error_rates(samples, levels, [-1e3, 6.0, 1e3] * 4, 2.0, 0.0)
    assert rates[0, 0] == pytest.approx(0.02275, rel=1e-3)
    assert rates[0, 1] == pytest.approx(0.0, abs=1e-60)
    doubled = scan.error_rates(samples, levels, [-1e3, 6.0, 1e3] * 4, 4.0, 0.0)
    assert doubled[0, 0] == pytest.approx(0.15866, rel=1e-3)


def test_kick_follows_the_previous_decision():
    print("the kick adds the previous sample's decisions, signed as the model adds them")
    levels = np.array([3, 1, -3, 1])
    samples = np.array([200.0, 5.0, -200.0, 5.0])
    thresholds = [-100.0, 0.0, 100.0] * 4

    # a +1 after a +3 is kicked up by the whole kick, after a -3 down by it
    rates = scan.error_rates(samples, levels, [-100.0, 5.5, 100.0] * 4, 0.0, 1.0)
    assert rates[0, 1] == 0.0 and rates[0, 3] == 1.0
    rates = scan.error_rates(samples, levels, [-100.0, 4.5, 100.0] * 4, 0.0, -1.0)
    assert rates[0, 1] == 1.0 and rates[0, 3] == 0.0
    with pytest.raises(ValueError):
        scan.error_rates(samples, levels, thresholds, -1.0, 0.0)


# Comparison and margins

def test_comparison_counts_each_regime():
    print("steps well below and well above one expected error are compared apart")
    found = scan.parse(case_text())
    expected = {key: (0.01 if step.passed else 2.0 * step.errors) if step.errors != 96
                else 1.0 for key, step in found.steps.items()}
    expected[(0, 0)] = 50.0
    figures = scan.compare(found, expected)
    low = sum(1 for key, step in found.steps.items() if step.passed and key != (0, 0))
    assert figures["scan_low_steps"] == low and figures["scan_low_failed"] == 0
    assert figures["scan_low_expected_errors"] == pytest.approx(0.01 * low)
    assert figures["scan_high_passed"] == 1
    assert figures["scan_high_ratio_max"] == pytest.approx(0.5)
    assert figures["scan_high_ratio_min"] == 0.0
    largest = max(step.errors for step in found.steps.values() if step.errors != 96)
    assert figures["scan_high_sigma_max"] == pytest.approx(-math.sqrt(largest / 2))
    assert figures["scan_steps"] == 272
    assert (figures["scan_low_steps"] + figures["scan_high_steps"] + figures["scan_between_steps"]
            == 272)


def test_timing_margin_counts_each_side_in_both_orders():
    print("passing steps before and after the trained one are counted apart")
    row = [True, True, True, True, True, False] + [False] * 7 + [True, True, True]
    assert scan.timing_margin(row) == (3, 4)
    mirrored = [row[0]] + row[:0:-1]
    assert scan.timing_margin(mirrored) == (4, 3)
    assert scan.timing_margin([False] + [True] * 15) == (-1, -1)
    assert scan.timing_margin([True] * 16) == (15, 15)
    with pytest.raises(ValueError):
        scan.timing_margin([True] * 15)


def test_voltage_margin_counts_each_side_in_both_orders():
    print("the deepest passing probe above and below are counted apart")
    passes = {depth: -5 <= depth <= 6 for depth in CASE_DEPTHS}
    assert scan.voltage_margin(passes) == (6, 5)
    assert scan.voltage_margin({-depth: passed for depth, passed in passes.items()}) == (5, 6)

    # a pass beyond a failing depth does not count
    passes[3] = False
    assert scan.voltage_margin(passes) == (2, 5)
    passes[0] = False
    assert scan.voltage_margin(passes) == (-1, -1)


def test_margins_take_the_smallest_centre_move_and_the_walked_ps():
    print("a margin in mV is the smallest move of the four centre thresholds")
    found = scan.parse(case_text())
    thresholds = np.zeros((len(CASE_DEPTHS), 12))
    for row, depth in enumerate(CASE_DEPTHS):
        thresholds[row, scan.CENTRES] = depth * np.array([2.0, 2.5, 1.5, 2.2])
    thresholds[:, 0] = 99.0
    passed = {key: step.passed for key, step in found.steps.items()}
    point = point_values()
    figures = scan.margins(found, point, thresholds, passed, "scan")
    assert figures["scan_voltage_above_words"] == 6 and figures["scan_voltage_below_words"] == 5
    assert figures["scan_voltage_above_mv"] == pytest.approx(9.0)
    assert figures["scan_voltage_below_mv"] == pytest.approx(7.5)

    # swap the slicers' steps and the smallest moves with them
    thresholds[:, scan.CENTRES] = thresholds[:, scan.CENTRES][:, ::-1]
    assert scan.margins(found, point, thresholds, passed, "scan")["scan_voltage_above_mv"] \
        == pytest.approx(9.0)

    # 3.9 ps a weight and 62.5 ps at a quadrant change, across the wrap from 63 to 0
    assert figures["scan_timing_after_steps"] == 4
    assert figures["scan_timing_before_steps"] == 3
    assert figures["scan_timing_before_ps"] == pytest.approx(3 * 3.9)
    quadrant = training.UI_PS - 15 * 3.9
    assert figures["scan_timing_after_ps"] == pytest.approx(3 * 3.9 + quadrant)


def test_table_round_trips_and_refuses_garbled_rows(tmp_path):
    print("the scan table reads back, and a short or garbled one fails")
    found = scan.parse(case_text())
    expected = {key: 0.5 + step.errors for key, step in found.steps.items()}
    path = scan.write_table(tmp_path / "scan.csv", found, expected, "tt")
    assert path.read_text().startswith("# generated by benches/scan.py")
    rows = scan.read_table(path)
    assert rows[(0, 5)] == (1, 256, 96, False, pytest.approx(96.5))
    lines = path.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        scan.read_table(tmp_path / "short.csv")
    (tmp_path / "bad.csv").write_text("\n".join(lines[:-1] + [lines[-1].replace(",", ";")]) + "\n")
    with pytest.raises(ValueError):
        scan.read_table(tmp_path / "bad.csv")
    with pytest.raises(FileNotFoundError):
        scan.read_table(tmp_path / "missing.csv")


# The model's own lane against the expectation

@pytest.fixture(scope="module")
def model():
    print("\nbuilding the model with make model")
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail("make model failed:\n" + build.stdout + build.stderr)
    return ami.load()


def lane_msb_errors(folder, values, impulse, trims, setting, pulse, cycles):
    """Msb errors of the model's lane over whole PRBS7 rounds of the four banks, by hand."""
    parameters = folder / "parameters.tree"
    parameters.write_text(ami.parameter_string(values) + "\n")
    channel = folder / "impulse.txt"
    channel.write_text(f"# step_s {STEP:.12e}\n" + "".join(f"{value:.12g}\n" for value in impulse))
    symbols = prbs.gray_symbols(prbs.prbs7(2 * 8 * cycles))
    commands = (f"latency\nphase {setting}\ncontrols 0 {values['ctle_code']} "
                + " ".join(str(trims[name]) for name in training.SLICERS) + "\n"
                + "".join("cycle " + " ".join(map(str, symbols[8 * cycle:8 * cycle + 8])) + "\n"
                          for cycle in range(cycles)))
    result = subprocess.run([str(scan.LANE_CHECK), str(parameters), str(channel)], input=commands,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    latency = int(lines[0].split()[1])
    words = [int(line.split()[1]) for line in lines[1:]][latency:]
    msb = np.array([(word >> (2 * index)) & 1 for word in words for index in range(8)])

    # Sample n is aimed at symbol n - main, counted over whole rounds from word 64 on
    instant = 1e-12 * training.sample_instant_ps({**values, "pi_setting": setting})
    time = STEP * np.arange(pulse.size) - 0.5e-12 * training.EDGE_PS
    ui = 1e-12 * training.UI_PS
    reach = np.arange(-40, 40)
    main = int(reach[np.argmax(np.interp(instant + reach * ui, time, pulse, left=0, right=0))])
    first = 8 * 64
    rounds = (msb.size - first) // (4 * 127)
    counted = np.arange(first, first + 4 * 127 * rounds)
    wanted = (symbols[counted - main] > 0).astype(int)
    return int(np.count_nonzero(msb[counted] != wanted)), len(counted), parameters, channel


@pytest.mark.parametrize("side", ["raised", "lowered"])
def test_expected_count_matches_the_model_lane(model, tmp_path, side):
    print(f"centre thresholds {side} into the eye: the lane's msb errors match the expectation")
    values = training.ami_defaults()
    values.update(noise_mv=2.5, kick_mv=1.5, ck_phase_ps=40.0, seed=11)
    impulse = np.exp(-np.arange(400) * STEP / 20e-12)
    impulse *= 0.8 / impulse.sum()
    code, setting = int(values["ctle_code"]), 21
    pulse = training.slicer_pulse(model, impulse, STEP, values, code)
    levels = scan.pattern_levels()
    instant = training.sample_instant_ps({**values, "pi_setting": setting})
    compress = pda.compressor(**training.limiter(values))
    compared = 1e3 * values["sample_gain"] * compress(scan.context_samples(pulse, STEP, instant,
                                                                           levels))

    # Put every centre threshold 1 mV inside the nearest +1 or -1 context
    target = (compared[levels == 1].min() + 1.0 if side == "raised"
              else compared[levels == -1].max() - 1.0)
    trims = {name: 128 for name in training.SLICERS}
    trims.update({name: 128 + 60 for name in training.SLICERS if name.endswith("hi")})
    trims.update({name: 60 for name in training.SLICERS if name.endswith("lo")})
    zero = values["trim_mv_w128"]
    values.update({f"offset_mv_b{bank}mid": target - zero + 0.3 * bank for bank in range(4)})

    errors, decisions, parameters, channel = lane_msb_errors(tmp_path, values, impulse, trims,
                                                             setting, pulse, 3000)
    thresholds = scan.model_thresholds(parameters, channel, code, trims, depths=[0])[0]
    rates = scan.error_rates(compared, levels, thresholds, values["noise_mv"], values["kick_mv"])
    expected = decisions / 4 * rates.mean(axis=1).sum()
    print(f"  {errors} msb errors in {decisions} decisions, {expected:.1f} expected")
    assert expected > 100
    assert abs(errors - expected) < 5 * math.sqrt(expected)
    assert 0.85 < errors / expected < 1.15


# Plot

def test_plot_writes_a_small_png_and_refuses_other_files(tmp_path):
    print("the scan plot writes a small PNG from a scan table and refuses anything else")
    found = scan.parse(case_text())
    expected = {key: 0.01 if step.passed else 1.2 * step.errors for key, step in found.steps.items()}
    table = scan.write_table(tmp_path / "scan.csv", found, expected, "ss_hot")
    output = tmp_path / "scan.png"
    script = ROOT / "benches/plot_scan.py"
    result = subprocess.run([sys.executable, str(script), str(table), str(output), "--run", "test"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:4] == b"\x89PNG" and output.stat().st_size < 150_000
    other = tmp_path / "other.csv"
    other.write_text("phase_ps,margin_mv\n1,2\n")
    result = subprocess.run([sys.executable, str(script), str(other), str(tmp_path / "x.png"),
                             "--run", "test"], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and not (tmp_path / "x.png").exists()
