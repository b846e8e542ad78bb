# IBIS-AMI model tests

import math
import shutil
import subprocess
import sys
from ctypes import CDLL, byref, c_char_p, c_double, c_long, c_void_p
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.parser import parse_ibis_file

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "model")]

import make_ami  # noqa: E402
import slicer  # noqa: E402
import training  # noqa: E402
from swetra import ami, fit, prbs  # noqa: E402

CASE_LOG = ROOT / "tests/cases/model_blocks_tt.log"
LANE_CHECK = ROOT / "build/model/lane_check"
UI = 62.5e-12
STEP = UI / 64
EDGE = 10e-12
LEVEL_V = 0.075
KICK_MV = 10.0
SETTINGS = list(make_ami.settings())


@pytest.fixture(scope="module")
def model():
    print("\nbuilding the model with make model")
    if shutil.which("g++") is None:
        pytest.fail("g++ is missing, so the model cannot be built")
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail("make model failed:\n" + build.stdout + build.stderr)
    return ami.load()


def figures(**overrides):
    values = make_ami.read_log(CASE_LOG)
    values.update(make_ami.interpolator_delays(values)[0])
    values.update(noise_mv=0.0, kick_mv=0.0)
    values.update(overrides)
    return values


def term_gain(values):
    return 2 * values["rterm_ohm"] / (values["rterm_ohm"] + 100)


def flat_impulse(length=4096):
    impulse = np.zeros(length)
    impulse[0] = 1.0
    return impulse


def pad_wave(levels, step=STEP, tail=8):
    """Far-end waveform in volts, symbol n rising through its 50 % point at n UI."""
    time = np.arange(int((len(levels) + tail) * UI / step)) * step
    wave = np.zeros_like(time)
    previous = 0.0
    for index, level in enumerate(levels):
        ramp = np.clip((time - index * UI) / EDGE + 0.5, 0.0, 1.0)
        wave += (level - previous) * LEVEL_V * ramp
        previous = level
    wave -= previous * LEVEL_V * np.clip((time - len(levels) * UI) / EDGE + 0.5, 0.0, 1.0)
    return wave


def step_response(model, values):
    out = ami.init(model, flat_impulse(2048), STEP, values)
    return np.arange(out.size) * STEP, np.cumsum(out)


def raw_init(text, row=64):
    """AMI_Init straight through ctypes, for strings the wrapper would refuse."""
    library = CDLL(str(ami.LIBRARY))
    impulse = (c_double * row)(1.0)
    parameters_out, handle, message = c_char_p(), c_void_p(), c_char_p()
    status = library.AMI_Init(impulse, c_long(row), c_long(0), c_double(STEP), c_double(UI),
                              c_char_p(text.encode()), byref(parameters_out), byref(handle),
                              byref(message))
    text = (message.value or b"").decode()
    if handle.value:
        library.AMI_Close(handle)
    return status, text


# AMI_Init

def test_flat_channel_gives_the_dc_gain(model):
    print("a flat channel gives H_term(0) times the CTLE gain at code 0 and code 5")
    for code, rterm in ((0, 105.0), (5, 92.0)):
        values = figures(rterm_ohm=rterm, ctle_code=code)
        out = ami.init(model, flat_impulse(), STEP, values)
        expected = term_gain(values) * values[f"ctle_gain_{code}"]
        print(f"  code {code}, {rterm} ohm: sum {out.sum():.5f}, expected {expected:.5f}")
        assert out.sum() == pytest.approx(expected, rel=0.02)


def test_cal_gives_the_leakage_gain(model):
    print("with cal asserted the impulse response sums to H_term(0) times cal_gain")
    values = figures(cal=1, rterm_ohm=110.0)
    out = ami.init(model, flat_impulse(), STEP, values)
    assert out.sum() == pytest.approx(term_gain(values) * values["cal_gain"], rel=0.02)


def test_single_pole_time_constant(model):
    print("one pole at 5 GHz, zero and second pole far out: 63 % time is 1/(2 pi fp1)")
    values = figures(cpad_ff=0.0, ctle_zero_ghz_0=1e6, ctle_pole1_ghz_0=5.0, ctle_pole2_ghz_0=1e6)
    time, step = step_response(model, values)
    final = step[-1]
    assert final == pytest.approx(values["ctle_gain_0"], rel=1e-3)
    crossing = np.interp(1 - math.exp(-1), step / final, time)
    tau = 1 / (2 * math.pi * 5e9)
    print(f"  63 % time {1e12 * crossing:.2f} ps, 1/(2 pi fp1) {1e12 * tau:.2f} ps")
    assert crossing == pytest.approx(tau, rel=0.02)


def test_zero_and_pole_are_not_swapped(model):
    print("zero at 2 GHz below a pole at 8 GHz steps to 4x the DC gain, swapped to 1/4")
    values = figures(cpad_ff=0.0, ctle_zero_ghz_0=2.0, ctle_pole1_ghz_0=8.0, ctle_pole2_ghz_0=1e6)
    _, step = step_response(model, values)
    # s(t) / s(inf) = 1 + 3 exp(-t / tau) for a zero a quarter of the pole's frequency
    first = 1 + 3 * math.exp(-2 * math.pi * 8e9 * STEP)
    print(f"  first step {step[1] / step[-1]:.3f} of the final value, {first:.3f} expected")
    assert step[1] / step[-1] == pytest.approx(first, rel=0.01)

    values.update(ctle_zero_ghz_0=8.0, ctle_pole1_ghz_0=2.0)
    _, step = step_response(model, values)
    print(f"  swapped: first step {step[1] / step[-1]:.3f} of the final value")
    assert step[1] / step[-1] < 0.3
    assert step.max() <= step[-1] * (1 + 1e-9)


# AMI_GetWave

def compressed(values, linear_mv):
    """The Python form of the model's compression, mV in and out."""
    return 1e3 * fit.compression(1e-3 * np.asarray(linear_mv), 1e-3 * values["ctle_vsat_mv"],
                                 values["ctle_knee"])


def test_dc_wave_is_compressed(model):
    print("a DC pad level comes out as the limiter of H_term(0) gain x, as in swetra.fit")
    values = figures(rterm_ohm=110.0)
    for level in (0.2, -0.12, 0.03):
        out, _ = ami.getwave(model, np.full(3000, level), STEP, values)
        linear = 1e3 * term_gain(values) * values["ctle_gain_0"] * level
        expected = compressed(values, linear)
        print(f"  {1e3 * level:+.0f} mV in: {1e3 * out[-1]:+.3f} mV out, expected {expected:+.3f}")
        assert 1e3 * out[-1] == pytest.approx(expected, rel=1e-6)

    # the outer level is compressed by more than 5 %
    linear = 1e3 * term_gain(values) * values["ctle_gain_0"] * 0.2
    assert 1e3 * ami.getwave(model, np.full(3000, 0.2), STEP, values)[0][-1] < 0.95 * linear


@pytest.mark.parametrize("knee", [0.5, 1.0, 1.35, 8.0])
def test_compression_agrees_with_python_on_both_sides_of_vsat(model, knee):
    print(f"C++ and Python limiters at 60 mV, knee {knee}, below and beyond vsat")
    values = figures(rterm_ohm=100.0, ctle_vsat_mv=60.0, ctle_knee=knee)
    gain = term_gain(values) * values["ctle_gain_0"]
    for level in (0.01, -0.05, 0.2, -0.25):
        out, _ = ami.getwave(model, np.full(3000, level), STEP, values)
        expected = compressed(values, 1e3 * gain * level)
        print(f"  {1e3 * gain * level:+7.2f} mV linear: C++ {1e3 * out[-1]:+.4f} mV, "
              f"Python {expected:+.4f} mV")
        assert 1e3 * out[-1] == pytest.approx(expected, rel=1e-6)

    # At the knee's own point, |v| = vsat, the output is vsat / 2^(1 / (2 knee))
    out, _ = ami.getwave(model, np.full(3000, 0.06 / gain), STEP, values)
    assert 1e3 * out[-1] == pytest.approx(60.0 * 2 ** (-1 / (2 * knee)), rel=1e-6)


def test_cal_wave_is_linear(model):
    print("with cal asserted a DC pad level reaches the slicers times cal_gain, uncompressed")
    values = figures(cal=1, ctle_vsat_mv=1.0, ctle_knee=0.5)
    out, _ = ami.getwave(model, np.full(3000, 0.2), STEP, values)
    assert out[-1] == pytest.approx(0.2 * values["cal_gain"], rel=1e-6)


def kick_difference(model, levels, kick_mv):
    values = figures(ck_phase_ps=0.0, kick_mv=kick_mv)
    wave = pad_wave(levels)
    with_kick, times = ami.getwave(model, wave, STEP, values)
    without, same_times = ami.getwave(model, wave, STEP, dict(values, kick_mv=0.0))
    assert np.array_equal(times, same_times)
    return 1e3 * (with_kick - without), times


def test_kick_sign_and_timing(model):
    print("an outer decision moves the next UI of the output by the kick, from its instant on")
    levels = [-1] * 6 + [3] + [-1] * 6 + [-3] + [-1] * 3 + [3, -3, 3] + [-1] * 4
    for kick in (KICK_MV, -KICK_MV):
        difference, times = kick_difference(model, levels, kick)
        first = 1e-12 * (0.0 + 25 + 15)
        assert times[0] == pytest.approx(first)
        assert np.diff(times) == pytest.approx(np.full(times.size - 1, UI))

        # Every trim is word 0 (about -2 mV), so only negative symbols decide all zeros
        grid = np.arange(difference.size) * STEP
        sample = np.floor((grid - first) / UI + 1e-9).astype(int)
        decided = np.array([levels[index] if index < len(levels) else 0 for index in
                            range(times.size)])
        expected = np.where(decided >= 0, kick, -kick)[np.clip(sample, 0, None)]
        expected[grid < first] = 0.0
        sent = grid < first + len(levels) * UI
        assert np.max(np.abs(difference - expected)[sent]) < 1e-9

        # the +3 after a -1 and the -3 after a +3
        up = first + 6 * UI
        before, after = np.searchsorted(grid, up) - 1, np.searchsorted(grid, up)
        print(f"  kick {kick:+.0f} mV: {difference[before]:+.1f} mV before the +3 instant, "
              f"{difference[after]:+.1f} mV after it")
        assert difference[after] - difference[before] == pytest.approx(2 * kick)
        down = first + 18 * UI
        before, after = np.searchsorted(grid, down) - 1, np.searchsorted(grid, down)
        assert difference[after] - difference[before] == pytest.approx(-2 * kick)
        expires = np.searchsorted(grid, up + UI)
        assert difference[expires] == pytest.approx(-kick)


def test_sampling_instants_skip_the_first_half_ui(model):
    print("instants are first_sample + m UI, skipping those within half a UI of the start")
    values = figures(ck_phase_ps=-20.0)
    _, times = ami.getwave(model, np.zeros(5000), STEP, values)
    first = 1e-12 * (-20.0 + 25 + 15)
    assert first < UI / 2
    assert times[0] == pytest.approx(first + UI)
    assert times.size == int(((5000 - 1) * STEP - first) // UI)
    assert np.all(np.diff(times) == pytest.approx(UI))


# Lane

def write_lane_inputs(folder, values, impulse=(1.0,), step=STEP):
    parameters = folder / "parameters.tree"
    parameters.write_text(ami.parameter_string(values) + "\n")
    channel = folder / "impulse.txt"
    channel.write_text(f"# step_s {step:.12e}\n" + "".join(f"{value:.12g}\n" for value in impulse))
    return parameters, channel


def run_lane(parameters, channel, commands, expect_failure=False):
    result = subprocess.run([str(LANE_CHECK), str(parameters), str(channel)], input=commands,
                            capture_output=True, text=True, timeout=60)
    if expect_failure:
        assert result.returncode != 0, "the lane driver accepted a bad input"
        return result.stderr
    assert result.returncode == 0, result.stderr
    words, samples, latency = [], [], None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "latency":
            latency = int(fields[1])
        else:
            words.append(int(fields[1]))
            samples.append([float(field) for field in fields[2:]])
    return latency, words, np.array(samples)


def controls_line(trims, cal=0, code=0):
    return f"controls {cal} {code} " + " ".join(str(trim) for trim in trims) + "\n"


def cycle_lines(levels):
    return "".join("cycle " + " ".join(str(int(level)) for level in levels[start:start + 8]) + "\n"
                   for start in range(0, len(levels), 8))


def walk_lines(levels, settings):
    """One cycle line a word, each after a phase line with that word's setting."""
    return "".join(f"phase {setting}\n" + line
                   for setting, line in zip(settings, cycle_lines(levels).splitlines(True)))


def transfer(values):
    return {int(name[len("trim_mv_w"):]): value for name, value in values.items()
            if name.startswith("trim_mv_w")}


def decode(word):
    return [prbs.GRAY_LEVELS[((word >> (2 * j)) & 1, (word >> (2 * j + 1)) & 1)]
            for j in range(8)]


def data_trims(values):
    table = transfer(values)
    words = [slicer.code_for_threshold(table, target) for target in (-90.0, 0.0, 90.0)]
    return words * 4


def test_lane_bit_order_and_latency(model, tmp_path):
    print("known symbols come out on dout as Gray pairs, symbol j on bits 2j and 2j+1")
    levels = list(prbs.gray_symbols(prbs.prbs7(2 * 8 * 40)))
    known = [-3, -1, 1, 3, 3, 1, -1, -3]
    levels[8 * 20:8 * 21] = known
    for phase, offset in ((0.0, 0), (250.0, 4)):
        values = figures(ck_phase_ps=phase)
        parameters, channel = write_lane_inputs(tmp_path, values)
        commands = "latency\n" + controls_line(data_trims(values)) + cycle_lines(levels)
        latency, words, _ = run_lane(parameters, channel, commands)
        print(f"  ck_phase_ps {phase}: latency {latency} cycles, "
              f"sample m decides symbol m + {offset}")

        # 64 symbols in hand for sixteen forward wraps, and the taps that lead the first
        # sample, 5 at 0 ps and 9 at 250 ps: 69 and 73 symbols, so 9 and 10 cycles
        assert latency == (9 if offset == 0 else 10)
        assert all(word == 0 for word in words[:latency])

        # word c holds samples 8 (c - latency) onwards
        received = [level for word in words[latency:] for level in decode(word)]
        sent = levels[offset:offset + len(received)]
        assert received[:len(sent)] == sent
    values = figures(ck_phase_ps=0.0)
    parameters, channel = write_lane_inputs(tmp_path, values)
    latency, words, _ = run_lane(parameters, channel, "latency\n"
                                 + controls_line(data_trims(values)) + cycle_lines(levels))
    expected = sum(1 << bit for bit in (3, 4, 5, 6, 8, 10, 11, 13))
    assert words[20 + latency] == expected


def test_lane_offset_beyond_trim_span_is_constant(model, tmp_path):
    print("an offset beyond the trim span holds its slicer's decision at both end codes")
    values = figures(offset_mv_b0mid=400.0, offset_mv_b1lo=-400.0)
    parameters, channel = write_lane_inputs(tmp_path, values)
    levels = list(prbs.gray_symbols(prbs.prbs7(2 * 8 * 20)))
    results = {}
    for end in (127, 255):
        commands = "latency\n" + controls_line([end] * 12, cal=1) + cycle_lines(levels)
        latency, words, _ = run_lane(parameters, channel, commands)
        results[end] = words[latency + 2:]

    # bank 0 centre stuck at 0, bank 1 lower stuck at 1, bank 2 free
    for end, words in results.items():
        for word in words:
            bits = [(word >> bit) & 1 for bit in range(16)]
            assert bits[0] == bits[8] == 0
            assert bits[3] == bits[11] == (0 if end == 127 else 1)
            assert bits[4] == bits[12] == (1 if end == 127 else 0)
    print("  bank 0 centre reads 0 and bank 1 lower reads 1 at words 127 and 255")


def test_lane_decides_against_the_model_transfer(model, tmp_path):
    print("a slicer decides against the threshold that the transfer gives its word")
    base = figures(trim_gain_low=1.0, trim_gain_high=1.0)
    words = {2: 10, 3: 140}
    assert not set(words.values()) & set(transfer(base))
    expected = model_thresholds(tmp_path, base, [[words.get(slot // 3, 0) for slot in range(12)]])[0]

    levels = [1] * 8 * 16
    parameters, channel = write_lane_inputs(tmp_path, base)
    trims = [0] * 12
    _, _, samples = run_lane(parameters, channel, controls_line(trims) + cycle_lines(levels))
    settled = samples[-1]
    for margin in (0.3, -0.3):
        values = dict(base)
        trims = [0] * 12
        for bank, word in words.items():
            sample = base["sample_gain"] * compressed(base, settled[bank])
            values[f"offset_mv_b{bank}mid"] = sample - expected[3 * bank + 1] + margin
            trims[3 * bank + 1] = word
        parameters, channel = write_lane_inputs(tmp_path, values)
        _, words_out, _ = run_lane(parameters, channel, controls_line(trims) + cycle_lines(levels))
        for bank in words:
            msb = (words_out[-1] >> (2 * bank)) & 1
            print(f"  bank {bank} word {words[bank]}, threshold {margin:+.1f} mV from the "
                  f"sample: centre decides {msb}")
            assert msb == (0 if margin > 0 else 1)


def test_lane_sample_gain_scales_the_data_sample_only(model, tmp_path):
    print("the sampling gain scales the compressed data sample, not the cal path")
    base = figures()
    levels = [1] * 8 * 16
    trims = [0] * 12
    parameters, channel = write_lane_inputs(tmp_path, base)
    _, _, samples = run_lane(parameters, channel, controls_line(trims) + cycle_lines(levels))
    sample = compressed(base, samples[-1][0])
    zero = transfer(base)[0]

    # threshold at three quarters of the sample: a gain of 1 decides 1, a gain of 0.5 decides 0
    for gain, expected in ((1.0, 1), (0.5, 0), (0.8, 1), (0.7, 0)):
        values = dict(base, sample_gain=gain, offset_mv_b0mid=0.75 * sample - zero)
        parameters, channel = write_lane_inputs(tmp_path, values)
        _, words, _ = run_lane(parameters, channel, controls_line(trims) + cycle_lines(levels))
        print(f"  sample_gain {gain}: bank 0 centre decides {words[-1] & 1}")
        assert words[-1] & 1 == expected

    # with cal asserted the linear cal sample is compared as it is
    _, _, cal_samples = run_lane(*write_lane_inputs(tmp_path, base),
                                 controls_line(trims, cal=1) + cycle_lines(levels))
    cal_sample = cal_samples[-1][0]
    for gain in (1.0, 0.5):
        values = dict(base, sample_gain=gain, offset_mv_b0mid=0.75 * cal_sample - zero)
        parameters, channel = write_lane_inputs(tmp_path, values)
        _, words, _ = run_lane(parameters, channel, controls_line(trims, cal=1)
                               + cycle_lines(levels))
        assert words[-1] & 1 == 1

    # a gain that is not positive fails
    for gain in (0.0, -0.5):
        parameters, channel = write_lane_inputs(tmp_path, dict(base, sample_gain=gain))
        run_lane(parameters, channel, controls_line(trims) + cycle_lines(levels),
                 expect_failure=True)


def test_lane_noise_is_seeded_and_sized(model, tmp_path):
    print("slicer noise repeats with its seed and has the stated sigma")
    levels = [0] * 8 * 500
    trims = [slicer.word(1, 0)] * 12
    counts = []
    for seed in (7, 7, 8):
        values = figures(noise_mv=3.0, seed=seed)
        for bank in range(4):
            values[f"offset_mv_b{bank}mid"] = 3.0 - transfer(values)[slicer.word(1, 0)]
        parameters, channel = write_lane_inputs(tmp_path, values)
        latency, words, _ = run_lane(parameters, channel, "latency\n"
                                     + controls_line(trims, cal=1) + cycle_lines(levels))
        counts.append(words[latency:])
    assert counts[0] == counts[1]
    assert counts[0] != counts[2]
    ones = np.mean([(word >> (2 * j)) & 1 for word in counts[0] for j in range(8)])
    print(f"  centre slicers 1 sigma above the input: {ones:.3f} ones, 0.159 expected")
    assert ones == pytest.approx(0.1587, abs=0.02)


def test_lane_getwave_and_init_agree(model, tmp_path):
    print("Lane, AMI_GetWave and AMI_Init give the same samples for the same symbols")
    values = figures(ck_phase_ps=0.0, ctle_code=6)
    channel = np.exp(-np.arange(600) * STEP / 20e-12)
    channel *= 0.8 / channel.sum()
    levels = [0] * 8 + list(prbs.gray_symbols(prbs.prbs7(2 * 8 * 12)))

    # lane samples, one word a call
    parameters, impulse = write_lane_inputs(tmp_path, values, channel)
    latency, _, samples = run_lane(parameters, impulse, "latency\n"
                                   + controls_line([0] * 12, code=6) + cycle_lines(levels))
    lane = samples[latency:].ravel()

    # the same symbols through the channel, then AMI_Init's response and AMI_GetWave
    far_end = pad_wave(levels)
    pad = np.convolve(far_end, channel)[:far_end.size]
    grid = np.arange(pad.size) * STEP
    linear = 1e3 * np.convolve(far_end, ami.init(model, channel, STEP, values))[:pad.size]
    out, times = ami.getwave(model, pad, STEP, values)
    count = min(lane.size, times.size)
    from_init = np.interp(times[:count], grid, linear)
    from_getwave = 1e3 * np.interp(times[:count], grid, out)
    init_error = np.max(np.abs(from_init - lane[:count]))
    getwave_error = np.max(np.abs(from_getwave - compressed(values, lane[:count])))
    print(f"  {count} samples up to {np.max(np.abs(lane)):.1f} mV: AMI_Init within "
          f"{1e3 * init_error:.2f} uV, AMI_GetWave within {1e3 * getwave_error:.2f} uV")
    assert init_error < 1e-3
    assert getwave_error < 0.01


# Phase interpolator

# Uneven steps, so that a swapped weight or a step taken twice shows
UNEVEN_DELAYS_PS = [11.0, 14.0, 18.5, 21.0, 26.0, 29.5, 33.0, 36.0, 41.0, 44.5, 47.0, 52.0, 55.0,
                    58.5, 62.0, 66.0]


def uneven(**overrides):
    values = figures(**{f"pi_delay_ps_w{weight}": delay
                        for weight, delay in enumerate(UNEVEN_DELAYS_PS)})
    values.update(overrides)
    return values


def shift_ps(setting):
    quadrant, weight = divmod(setting, 16)
    return 62.5 * quadrant + UNEVEN_DELAYS_PS[weight] - UNEVEN_DELAYS_PS[0]


def first_instant(model, setting, **overrides):
    _, times = ami.getwave(model, np.zeros(2000), STEP, uneven(pi_setting=setting, **overrides))
    return times[0]


def test_interpolator_moves_the_ami_instants(model):
    print("AMI_GetWave samples at ck1 + clk_buf + aperture + the interpolator's shift")
    base = 1e-12 * (40.0 + 25 + 15)
    for setting in (0, 3, 21, 63):
        instant = first_instant(model, setting)
        print(f"  setting {setting}: first instant {1e12 * instant:.3f} ps, "
              f"{1e12 * base + shift_ps(setting):.3f} ps expected")
        assert instant == pytest.approx(base + 1e-12 * shift_ps(setting), abs=1e-18)

    # one quadrant more is exactly one UI
    for setting in (5, 37):
        move = first_instant(model, setting + 16) - first_instant(model, setting)
        assert move == pytest.approx(UI, abs=1e-18)

    # one step is the step between the two weights, and the rest of the UI into a quadrant
    for setting, step_ps in ((3, 5.0), (8, 3.5), (15, 7.5), (47, 7.5)):
        move = first_instant(model, setting + 1) - first_instant(model, setting)
        print(f"  setting {setting} to {setting + 1}: {1e12 * move:.3f} ps, {step_ps} ps expected")
        assert move == pytest.approx(1e-12 * step_ps, abs=1e-18)


def lane_samples(tmp_path, values, levels, settings):
    """Linear samples by sample number, from the lane walked through the settings."""
    parameters, channel = write_lane_inputs(tmp_path, values, LANE_CHANNEL)
    latency, _, samples = run_lane(parameters, channel,
                                   "latency\n" + walk_lines(levels, settings))
    return samples[latency:].ravel()


# Channel with a slow tail, so that every tap of the pulse differs
LANE_CHANNEL = np.exp(-np.arange(400) * STEP / 30e-12)
LANE_CHANNEL *= 0.8 / LANE_CHANNEL.sum()


def test_interpolator_moves_the_lane_instants(model, tmp_path):
    print("the lane at a setting samples where a lane with ck1 moved by the shift samples")
    levels = list(prbs.gray_symbols(prbs.prbs7(2 * 8 * 30)))
    words = len(levels) // 8
    values = uneven(ctle_code=5)
    at_zero = lane_samples(tmp_path, values, levels, [0] * words)
    for setting in (1, 4, 15, 16, 29, 63):
        moved = lane_samples(tmp_path, values, levels, [setting] * words)
        direct = lane_samples(tmp_path, dict(values, ck_phase_ps=40.0 + shift_ps(setting)),
                              levels, [0] * words)
        count = min(moved.size, direct.size)
        assert np.max(np.abs(moved[:count] - direct[:count])) < 1e-9
    print("  settings 1, 4, 15, 16, 29 and 63 match ck1 moved by their shifts")

    # a quadrant later, sample m takes what sample m + 1 took at the quadrant before
    for setting in (0, 5, 37):
        earlier = at_zero if setting == 0 else lane_samples(tmp_path, values, levels,
                                                            [setting] * words)
        later = lane_samples(tmp_path, values, levels, [setting + 16] * words)
        count = min(later.size, earlier.size - 1)
        assert np.max(np.abs(later[:count] - earlier[1:count + 1])) < 1e-9
    print("  a quadrant more moves every sample by one symbol")


def test_interpolator_wrap_moves_one_step_on(model, tmp_path):
    print("across the wrap the lane samples one step later, four symbols on, both ways")
    levels = list(prbs.gray_symbols(prbs.prbs7(2 * 8 * 110)))
    words = len(levels) // 8
    values = uneven(ctle_code=5)

    # forward from 0 to 63, then on to 0 and stay there
    walk = list(range(64)) + [0] * (words - 64)
    walked = lane_samples(tmp_path, values, levels, walk)
    direct = lane_samples(tmp_path, dict(values, ck_phase_ps=40.0 + 250.0), levels, [0] * words)
    check_after_move(walked, direct, tmp_path, values, 64)

    # backward from 0 to 63, then on down to 60 and stay there
    walk = [0] * 20 + [63, 62, 61] + [60] * (words - 23)
    walked = lane_samples(tmp_path, values, levels, walk)
    direct = lane_samples(tmp_path, dict(values, ck_phase_ps=40.0 - 250.0), levels, [60] * words)
    check_after_move(walked, direct, tmp_path, values, 23)


def check_after_move(walked, direct, tmp_path, values, moved_word):
    """Samples after the word of the last move agree with the lane set there from the start."""
    parameters, channel = write_lane_inputs(tmp_path, values, LANE_CHANNEL)
    latency, _, _ = run_lane(parameters, channel, "latency\n")
    first = 8 * (moved_word - latency)
    count = min(walked.size, direct.size)
    difference = np.max(np.abs(walked[first:count] - direct[first:count]))
    before = np.max(np.abs(walked[:first] - direct[:first]))
    print(f"  {count - first} samples after the move within {difference:.1e} mV, "
          f"{before:.1f} mV apart before it")
    assert difference < 1e-9
    assert before > 1.0


def test_interpolator_jumps_fail(model, tmp_path):
    print("a move of more than one step, or a setting outside 0..63, stops the lane")
    values = uneven()
    parameters, channel = write_lane_inputs(tmp_path, values)
    levels = [1] * 8 * 3
    for settings in ([0, 1, 0], [63, 0, 63], [0, 63, 62], [20, 20, 21]):
        run_lane(parameters, channel, walk_lines(levels, settings))
    for settings in ([0, 2, 3], [10, 12, 12], [0, 62, 61], [1, 63, 62], [5, 5, 40]):
        error = run_lane(parameters, channel, walk_lines(levels, settings), expect_failure=True)
        assert "more than one step" in error
    print(f"  e.g. {error.strip()}")
    for setting in (64, -1):
        error = run_lane(parameters, channel, walk_lines(levels, [setting] * 3),
                         expect_failure=True)
        assert "outside 0..63" in error

    # sixteen whole periods either way are held in reserve, and no more
    for sign in (1, -1):
        walk = [(sign * step) % 64 for step in range(64 * 16 + 1)]
        run_lane(parameters, channel, walk_lines([0] * 8 * len(walk), walk))
        walk = [(sign * step) % 64 for step in range(64 * 17 + 1)]
        error = run_lane(parameters, channel, walk_lines([0] * 8 * len(walk), walk),
                         expect_failure=True)
        assert "16 periods" in error


def test_garbled_or_missing_interpolator_figures_fail(model, tmp_path):
    print("a missing, flat, falling or over-wide interpolator delay, or a bad setting, fails")
    good = uneven()
    cases = {}
    for weight in (0, 9, 15):
        values = dict(good)
        del values[f"pi_delay_ps_w{weight}"]
        cases[f"weight {weight} missing"] = values
    cases["flat step"] = uneven(pi_delay_ps_w6=UNEVEN_DELAYS_PS[5])
    cases["swapped pair"] = uneven(pi_delay_ps_w7=UNEVEN_DELAYS_PS[8],
                                   pi_delay_ps_w8=UNEVEN_DELAYS_PS[7])
    cases["span of one UI"] = uneven(pi_delay_ps_w15=UNEVEN_DELAYS_PS[0] + 62.5)
    cases["weight 16"] = uneven(pi_delay_ps_w16=70.0)
    for label, values in cases.items():
        parameters, channel = write_lane_inputs(tmp_path, values)
        message = run_lane(parameters, channel, "latency\n", expect_failure=True)
        print(f"  {label}: {message.strip()}")
        with pytest.raises(RuntimeError, match="AMI_Init failed"):
            ami.init(model, flat_impulse(64), STEP, values)
    for setting in (64, -1, 2.5):
        with pytest.raises(RuntimeError, match="AMI_Init failed"):
            ami.init(model, flat_impulse(64), STEP, uneven(pi_setting=setting))
    text = ami.parameter_string(good)
    assert "(pi_delay_ps_w3 21.0)" in text
    for garbled in ("nan", "inf", "2l.0", "21.0.5"):
        status, message = raw_init(text.replace("(pi_delay_ps_w3 21.0)",
                                                f"(pi_delay_ps_w3 {garbled})"))
        assert status == 0 and "not a finite number" in message


# Bad inputs

# Trim transfer

def superposed(currents, p, q, zero, sign):
    """Thresholds by magnitude of one sign whose bits add through the map y + p y^2 + q y^3."""
    from scipy.optimize import brentq
    step = 1 if sign else -1
    table = {}
    for magnitude in range(128):
        total = sum(current for bit, current in enumerate(currents) if magnitude >> bit & 1)
        move = brentq(lambda y: y + p * y * y + q * y ** 3 - total, 0.0, 2 * total + 1.0,
                      xtol=1e-13) if total else 0.0
        table[128 * sign + magnitude] = zero + step * move
    return table


# Zero, each bit alone and each run of ones from bit 0
BASE_MAGNITUDES = sorted({0} | {1 << bit for bit in range(7)} | {(1 << bit) - 1 for bit in range(1, 8)})

# Bit currents with carry errors, and a map that compresses one sign and expands the other
KNOWN_SIDES = {
    0: ([1.71, 3.62, 7.1, 14.6, 28.4, 57.9, 115.0], 4e-4, 9e-7, -0.05),
    1: ([1.66, 3.49, 6.8, 14.1, 29.0, 56.5, 117.5], -5e-4, -4e-7, 0.06),
}


def known_transfer():
    table = {}
    for sign, (currents, p, q, zero) in KNOWN_SIDES.items():
        table.update(superposed(currents, p, q, zero, sign))
    return table


def transfer_values(table, words=None, **changes):
    values = {name: value for name, value in figures().items()
              if not name.startswith("trim_mv_w")}
    chosen = [slicer.word(sign, magnitude) for sign in (0, 1) for magnitude in BASE_MAGNITUDES]
    for word in chosen if words is None else words:
        values[f"trim_mv_w{word}"] = table[word]
    values.update(trim_gain_low_mv=-40.0, trim_gain_low=1.0, trim_gain_high_mv=40.0,
                  trim_gain_high=1.0)
    values.update(changes)
    return values


def model_thresholds(tmp_path, values, trim_sets):
    """Thresholds of the twelve slicers for each set of twelve words, from the lane driver."""
    parameters, channel = write_lane_inputs(tmp_path, values)
    commands = "".join(controls_line(trims) + "thresholds\n" for trims in trim_sets)
    result = subprocess.run([str(LANE_CHECK), str(parameters), str(channel)], input=commands,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("thresholds")]
    assert len(rows) == len(trim_sets)
    return np.array(rows, dtype=float)


def every_word(tmp_path, values):
    words = list(range(256)) + [128] * 8
    sets = [words[start:start + 12] for start in range(0, 264, 12)]
    rows = model_thresholds(tmp_path, values, sets)
    return {word: value for trims, row in zip(sets, rows) for word, value in zip(trims, row)}


def test_trim_transfer_reproduces_bit_currents_through_a_cubic_map(model, tmp_path):
    print("a transfer built from chosen bit currents and current maps is reproduced at every word")
    table = known_transfer()
    modelled = every_word(tmp_path, transfer_values(table))
    errors = [abs(modelled[word] - table[word]) for word in range(256)]
    print(f"  largest error over the 256 words: {max(errors):.2e} mV")
    assert max(errors) < 1e-6

    # linear interpolation between the measured words misses by a millivolt or more
    measured = {word: table[word] for word in transfer(transfer_values(table))}
    positions = sorted((slicer.signed_position(word), value) for word, value in measured.items())
    axis, thresholds = zip(*positions)
    linear = max(abs(np.interp(slicer.signed_position(word), axis, thresholds) - table[word])
                 for word in range(256))
    print(f"  linear interpolation would miss by {linear:.2f} mV")
    assert linear > 1.0


def test_trim_transfer_interpolates_what_measured_words_leave(model, tmp_path):
    print("a measured word off the superposition is kept, and its remainder is interpolated")
    table = known_transfer()
    words = [word for word in transfer(transfer_values(table))] + [80, 128 + 96]
    shifted = dict(table)
    shifted[80] -= 0.8
    shifted[128 + 96] += 0.6
    modelled = every_word(tmp_path, transfer_values(shifted, words))
    for magnitude in (64, 70, 80, 100, 127):
        share = ((magnitude - 64) / 16) if magnitude <= 80 else (127 - magnitude) / 47
        assert modelled[magnitude] == pytest.approx(table[magnitude] - 0.8 * share, abs=1e-6)
    for magnitude in (64, 90, 96, 110, 127):
        share = ((magnitude - 64) / 32) if magnitude <= 96 else (127 - magnitude) / 31
        assert modelled[128 + magnitude] == pytest.approx(table[128 + magnitude] + 0.6 * share,
                                                          abs=1e-6)
    print("  words 80 and 224 kept, the remainder falls linearly to the next measured word")


def test_trim_gain_is_quadratic_in_the_offset_and_held_beyond(model, tmp_path):
    print("the trim's reach scales with the offset through both gain points")
    table = known_transfer()
    low, high = (-50.0, 1.10), (40.0, 0.95)
    values = transfer_values(table, trim_gain_low_mv=low[0], trim_gain_low=low[1],
                             trim_gain_high_mv=high[0], trim_gain_high=high[1])
    offsets = [-80.0, -50.0, -20.0, -5.0, 0.0, 5.0, 15.0, 30.0, 40.0, 90.0, -50.0, 40.0]
    words = [200, 10, 192, 64, 255, 127, 60, 160, 30, 250, 128, 0]
    for index, (offset_mv, name) in enumerate(zip(offsets, make_ami.SLICERS)):
        values[f"offset_mv_b{name[0]}{name[1]}"] = offset_mv

    # solve 1 + a x + b x^2 through the points by hand
    matrix = np.array([[low[0], low[0] ** 2], [high[0], high[0] ** 2]])
    linear, quadratic = np.linalg.solve(matrix, [low[1] - 1, high[1] - 1])
    row = model_thresholds(tmp_path, values, [words])[0]
    for offset_mv, word, threshold in zip(offsets, words, row):
        held = min(max(offset_mv, low[0]), high[0])
        gain = 1 + linear * held + quadratic * held ** 2
        assert threshold == pytest.approx(offset_mv + gain * table[word], abs=1e-6)
    print(f"  gain {low[1]:.3f} held below {low[0]:g} mV and {high[1]:.3f} above {high[0]:g} mV, "
          f"{1 + linear * 15 + quadratic * 225:.4f} at 15 mV")


def test_garbled_or_missing_trim_figures_fail(model, tmp_path):
    print("a missing or garbled trim word or gain point fails")
    table = known_transfer()
    good = transfer_values(table)
    cases = {}
    for word in (31, 128 + 4, 0, 255):
        values = dict(good)
        del values[f"trim_mv_w{word}"]
        cases[f"word {word} missing"] = values
    for name in training.TRIM_GAIN:
        values = dict(good)
        del values[name]
        cases[f"{name} missing"] = values
    cases["bit 3 against the end word"] = transfer_values(table, trim_mv_w136=-1.0)
    cases["flat side"] = transfer_values(table, **{f"trim_mv_w{word}": 0.0
                                                   for word in transfer(good) if word < 128})
    cases["runs of ones far short of their bits"] = transfer_values(
        table, trim_mv_w255=0.3 * table[255], trim_mv_w191=0.3 * table[191])
    cases["low point above zero"] = transfer_values(table, trim_gain_low_mv=5.0)
    cases["high point below zero"] = transfer_values(table, trim_gain_high_mv=-5.0)
    cases["gain of zero"] = transfer_values(table, trim_gain_high=0.0)
    for label, values in cases.items():
        parameters, channel = write_lane_inputs(tmp_path, values)
        message = run_lane(parameters, channel, controls_line([128] * 12) + "thresholds\n",
                           expect_failure=True)
        print(f"  {label}: {message.strip()}")
        with pytest.raises(RuntimeError, match="AMI_Init failed"):
            ami.init(model, flat_impulse(64), STEP, values)


def test_garbled_parameter_strings_fail(model):
    print("garbled parameter trees are refused by AMI_Init with a message")
    good = ami.parameter_string(figures())
    status, message = raw_init(good)
    assert status == 1, message
    broken = [
        good[:-1],
        good.replace("(ui_ps 62.5)", "(ui_ps 6x2.5)"),
        good.replace("(ui_ps 62.5)", '(ui_ps "62.5")'),
        good.replace("(ui_ps 62.5)", "(ui_ps)"),
        good.replace("(ui_ps 62.5)", "(ui_ps 62.5) (ui_ps 62.5)"),
        good.replace("swetra_rx", "other_rx", 1),
        good + " (extra 1)",
        good.replace("(ui_ps 62.5)", "(ui_ps nan)"),
        "",
    ]
    for text in broken:
        status, message = raw_init(text)
        assert status == 0 and message.startswith("swetra_rx:"), text[:60]
    print(f"  {len(broken)} garbled trees refused, e.g. '{raw_init(broken[1])[1]}'")


def test_missing_or_bad_parameters_fail(model):
    print("a missing figure, a missing end word, an unknown name or a bad control fails")
    cases = []
    for name in ("ctle_vsat_mv", "ctle_knee", "kick_mv", "ck_phase_ps", "trim_mv_w255",
                 "trim_mv_w127", "trim_mv_w31", "trim_mv_w160", "trim_gain_high"):
        values = figures()
        del values[name]
        cases.append(values)
    cases += [figures(ctle_gian_0=0.6), figures(trim_b0lo=256), figures(ctle_code=8),
              figures(cal=2), figures(seed=1.5), figures(ctle_pole1_ghz_3=-1.0),
              figures(ctle_knee=0.0), figures(ctle_knee=-1.35)]
    for values in cases:
        with pytest.raises(RuntimeError, match="AMI_Init failed"):
            ami.init(model, flat_impulse(64), STEP, values)
    status, message = raw_init(ami.parameter_string(figures(ui_ps=70.0)))
    assert status == 0 and "disagrees" in message
    with pytest.raises(RuntimeError, match="UI/8"):
        ami.init(model, flat_impulse(64), UI / 4, figures())


def test_wrapper_checks_its_inputs(model):
    print("the wrapper refuses NaN, a bad step, non-numbers and a missing library")
    with pytest.raises(ValueError):
        ami.init(model, [1.0, math.nan], STEP, figures())
    with pytest.raises(ValueError):
        ami.getwave(model, np.zeros(10), 0.0, figures())
    with pytest.raises(ValueError):
        ami.parameter_string({"cal": True})
    with pytest.raises(ValueError):
        ami.parameter_string({"bad name": 1.0})
    with pytest.raises(ValueError):
        ami.getwave(model, np.zeros(10), STEP, {"cal": 0})
    with pytest.raises(FileNotFoundError):
        ami.load(ROOT / "model/nothing.so")


def test_garbled_impulse_and_tree_files_fail(model, tmp_path):
    print("the lane refuses a garbled impulse file or parameter file")
    values = figures()
    parameters, channel = write_lane_inputs(tmp_path, values)
    run_lane(parameters, channel, "latency\n")
    impulses = ["# step_s 1e-12\n0.5\nabc\n", "# step_s 1e-12\n0.5 0.2\n", "# step 1e-12\n1\n",
                "# step_s -1e-12\n1\n", "# step_s 1e-12\n", "1\n0\n", "# step_s 1e-12\n1\ninf\n"]
    for text in impulses:
        channel.write_text(text)
        error = run_lane(parameters, channel, "latency\n", expect_failure=True)
        assert "lane_check:" in error
    print(f"  {len(impulses)} impulse files refused, e.g. {error.strip()}")
    run_lane(parameters, tmp_path / "missing.txt", "latency\n", expect_failure=True)
    channel.write_text("# step_s 1e-12\n1\n")
    parameters.write_text("(swetra_rx (ui_ps 62.5)\n")
    run_lane(parameters, channel, "latency\n", expect_failure=True)
    parameters.write_text(ami.parameter_string(values))
    run_lane(parameters, channel, "cycle 1 1 1 2 1 1 1 1\n", expect_failure=True)


# Parameter and IBIS files

def test_generated_ami_reads_and_drives_the_model(model, tmp_path):
    print("the generated .ami parses cleanly and its defaults drive the model")
    output = tmp_path / "swetra_rx.ami"
    result = subprocess.run([sys.executable, str(ROOT / "model/make_ami.py"), "--log",
                             str(CASE_LOG), "--output", str(output)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.splitlines()[0] == ("| Generated by model/make_ami.py from "
                                    "tests/cases/model_blocks_tt.log; do not edit")
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(text)
    assert errors == [] and warnings == []
    assert root == "swetra_rx"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert specific["kick_mv"].pvalue == pytest.approx(12.5)

    # The model's own defaults must match the .ami's, with and without those names
    defaults = {name: value for name, value in AMIParamConfigurator(text).input_ami_params.items()
                if name != "root_name"}
    trimmed = {name: value for name, value in defaults.items() if name not in SETTINGS}
    assert len(trimmed) < len(defaults)
    channel = np.exp(-np.arange(600) * STEP / 20e-12)
    channel /= channel.sum()
    full = ami.init(model, channel, STEP, defaults)
    assert np.array_equal(full, ami.init(model, channel, STEP, trimmed))
    wave = pad_wave(list(prbs.gray_symbols(prbs.prbs7(160))))
    assert np.array_equal(ami.getwave(model, wave, STEP, defaults)[0],
                          ami.getwave(model, wave, STEP, trimmed)[0])


def test_make_ami_takes_measured_interpolator_delays(tmp_path):
    print("a log without interpolator delays gives the nominal ramp, a log with them its own")
    lines = CASE_LOG.read_text().splitlines()
    nominal = make_ami.render(make_ami.read_log(CASE_LOG), CASE_LOG.name)
    note = nominal.splitlines()[1]
    assert note.startswith("| pi_delay_ps_w0 to pi_delay_ps_w15 are a nominal ramp")
    assert "not measured" in note
    defaults = AMIParamConfigurator(nominal).input_ami_params
    assert [defaults[f"pi_delay_ps_w{weight}"] for weight in range(16)] == pytest.approx(
        [62.5 / 16 * weight for weight in range(16)])
    assert defaults["pi_setting"] == 0

    # measured delays, and a garbled set of them
    measured = lines + [f"ami_pi_delay_ps_w{weight} = {delay}"
                        for weight, delay in enumerate(UNEVEN_DELAYS_PS)]
    path = tmp_path / "measured.log"
    path.write_text("\n".join(measured + ["ami_pi_setting = 21"]) + "\n")
    text = make_ami.render(make_ami.read_log(path), path.name)
    assert "nominal ramp" not in text and "not measured" not in text
    defaults = AMIParamConfigurator(text).input_ami_params
    assert [defaults[f"pi_delay_ps_w{weight}"] for weight in range(16)] == UNEVEN_DELAYS_PS
    assert defaults["pi_setting"] == 21
    def replaced(weight, value):
        return [line for line in measured if not line.startswith(f"ami_pi_delay_ps_w{weight} ")] \
            + ([f"ami_pi_delay_ps_w{weight} = {value}"] if value is not None else [])

    cases = {"one missing": replaced(9, None), "falling": replaced(3, 10.0),
             "over a UI": replaced(15, 74.0)}
    for name, case in cases.items():
        path = tmp_path / "garbled.log"
        path.write_text("\n".join(case) + "\n")
        with pytest.raises(ValueError, match="interpolator"):
            make_ami.render(make_ami.read_log(path), path.name)
        print(f"  {name}: refused")


def test_make_ami_defaults_are_the_trained_point(tmp_path):
    print("the trained code, setting and skew of a blocks log become the .ami defaults")
    lines = [line for line in CASE_LOG.read_text().splitlines()
             if not line.startswith("ami_ck_phase_ps")]
    trained = ["ami_ctle_code = 5", "ami_pi_setting = 12", "ami_ck_phase_ps = 27.752"]
    path = tmp_path / "trained.log"
    path.write_text("\n".join(lines + trained) + "\n")
    defaults = AMIParamConfigurator(make_ami.render(make_ami.read_log(path), path.name)
                                    ).input_ami_params
    assert (defaults["ctle_code"], defaults["pi_setting"]) == (5, 12)
    assert defaults["ck_phase_ps"] == pytest.approx(27.752)

    # a blocks run whose training did not finish prints no trained point, and is refused
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="ck_phase_ps"):
        make_ami.render(make_ami.read_log(path), path.name)
    print("  a log without the trained point is refused")


def test_make_ami_refuses_bad_logs(tmp_path):
    print("a log without a figure, with a garbled or unknown figure, or missing, fails")
    lines = CASE_LOG.read_text().splitlines()
    cases = {
        "missing": [line for line in lines if not line.startswith("ami_kick_mv")],
        "garbled": lines + ["ami_seed = 1.2.3"],
        "unknown": lines + ["ami_kick_ps = 3"],
        "unread": lines + ["ami_Kick = 3"],
        "twice": lines + ["ami_kick_mv = 12.5"],
        "infinite": lines + ["ami_seed = inf"],
    }
    for name, case in cases.items():
        path = tmp_path / f"{name}.log"
        path.write_text("\n".join(case) + "\n")
        with pytest.raises(ValueError):
            make_ami.render(make_ami.read_log(path), path)
    with pytest.raises(FileNotFoundError):
        make_ami.read_log(tmp_path / "absent.log")


def test_ibs_reads_in_pyibis_ami():
    print("the .ibs parses in pyibis-ami with one Input model and the padp/padn pair")
    status, data = parse_ibis_file((ROOT / "model/swetra_rx.ibs").read_text())
    assert status == "Success!"
    assert data["warnings"] == []
    receiver = data["models"]["swetra_rx"]
    assert receiver.mtype == "Input"
    assert receiver.ccomp[0] == pytest.approx(150e-15)
    assert receiver.zin == pytest.approx(50.0, rel=1e-3)
    (executable,) = receiver._ami_executables
    assert (executable.os, executable.bits) == ("linux", "64")
    assert (executable.dll, executable.ami) == ("swetra_rx.so", "swetra_rx.ami")
    pins = data["components"]["swetra"]._pins
    assert set(pins) == {"padp(padp)", "padn(padn)"}
