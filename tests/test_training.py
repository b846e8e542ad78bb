# Model and logic run helpers

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import training  # noqa: E402


def test_seeded_offsets_are_fixed_and_of_the_stated_sigma():
    print("the named seed gives the same twelve offsets every time")
    first = training.seeded_offsets()
    assert first == training.seeded_offsets()
    assert list(first) == [f"offset_mv_b{bank}{level}" for bank in range(4)
                           for level in ("lo", "mid", "hi")]
    many = np.array(list(training.seeded_offsets(seed=3, sigma_mv=11.0).values())
                    + list(training.seeded_offsets(seed=4, sigma_mv=11.0).values()))
    assert 5.0 < many.std() < 20.0
    assert training.seeded_offsets(seed=training.MISMATCH_SEED + 1) != first


def test_symbol_shape_holds_one_ui_of_the_level():
    print("a symbol is one UI of 75 mV between its 50 % points")
    step = 62.5e-12 / 64
    shape = training.symbol_shape(step)
    assert shape.sum() * step == pytest.approx(0.075 * 62.5e-12, rel=1e-3)
    assert shape.max() == pytest.approx(0.075)
    half = np.flatnonzero(shape >= 0.0375)
    assert half[0] * step == pytest.approx(5e-12, abs=step)


# Interpolator delays with uneven steps, ps
DELAYS_PS = [11.0, 14.0, 18.5, 21.0, 26.0, 29.5, 33.0, 36.0, 41.0, 44.5, 47.0, 52.0, 55.0, 58.5,
             62.0, 66.0]


def interpolator(setting, **values):
    delays = {f"pi_delay_ps_w{weight}": delay for weight, delay in enumerate(DELAYS_PS)}
    return {"ui_ps": 62.5, "pi_setting": setting, **delays, **values}


def test_ck_phase_takes_off_the_buffer_and_the_aperture():
    print("ck1 leads the sampling instant by the clk_buf delay and the aperture")
    values = interpolator(0, clk_insertion_ps=15.0, aperture_ps=8.0)
    assert training.ck_phase_ps(95.0, values) == pytest.approx(95.0 - 15.0 - 8.0)
    swapped = interpolator(0, clk_insertion_ps=8.0, aperture_ps=15.0)
    assert training.ck_phase_ps(95.0, swapped) == pytest.approx(72.0)

    # and back to the sampling instant
    placed = {**values, "ck_phase_ps": training.ck_phase_ps(81.5, values)}
    assert training.sample_instant_ps(placed) == pytest.approx(81.5)


def test_sampling_instant_follows_the_interpolator():
    print("a quadrant adds one UI to the sampling instant, a step adds its own delay")
    base = {"ck_phase_ps": 30.0, "clk_insertion_ps": 15.0, "aperture_ps": 8.0}
    at = {setting: training.sample_instant_ps(interpolator(setting, **base))
          for setting in range(64)}
    assert at[0] == pytest.approx(53.0)
    assert at[5] == pytest.approx(53.0 + 29.5 - 11.0)
    for setting in (0, 7, 31, 47):
        assert at[setting + 16] - at[setting] == pytest.approx(62.5)
    assert at[4] - at[3] == pytest.approx(5.0)
    assert at[16] - at[15] == pytest.approx(62.5 - 55.0)
    assert at[63] == pytest.approx(53.0 + 3 * 62.5 + 55.0)
    print(f"  setting 63 samples at {at[63]:.1f} ps, setting 0 at {at[0]:.1f} ps")

    # ck_phase_ps undoes it at every setting
    for setting in (0, 9, 40, 63):
        values = interpolator(setting, clk_insertion_ps=15.0, aperture_ps=8.0)
        placed = {**values, "ck_phase_ps": training.ck_phase_ps(140.0, values)}
        assert training.sample_instant_ps(placed) == pytest.approx(140.0)


def test_sampling_instant_needs_the_setting_and_every_delay():
    print("a missing setting or delay, or a setting outside 0..63, fails")
    base = {"ck_phase_ps": 30.0, "clk_insertion_ps": 15.0, "aperture_ps": 8.0}
    values = interpolator(3, **base)
    del values["pi_setting"]
    with pytest.raises(KeyError):
        training.sample_instant_ps(values)
    for weight in (0, 3, 15):
        values = interpolator(3, **base)
        del values[f"pi_delay_ps_w{weight}"]
        with pytest.raises(training.spice.SimulationError):
            training.sample_instant_ps(values)
    for setting in (64, -1, 2.5):
        with pytest.raises(ValueError):
            training.sample_instant_ps(interpolator(setting, **base))


def test_seeded_skew_is_fixed_and_within_one_period():
    print("the named seed gives the same ck1 skew every time, within [0, 250) ps")
    first = training.seeded_skew_ps()
    assert first == training.seeded_skew_ps(seed=training.SKEW_SEED)
    assert 0.0 <= first < 250.0
    assert training.seeded_skew_ps(seed=training.SKEW_SEED + 1) != first
    draws = np.array([training.seeded_skew_ps(seed=seed) for seed in range(400)])
    assert draws.min() >= 0.0 and draws.max() < 250.0
    assert draws.min() < 10.0 and draws.max() > 240.0
    assert np.mean(draws) == pytest.approx(125.0, abs=12.0)
    print(f"  seed {training.SKEW_SEED}: {first:.2f} ps; 400 seeds from {draws.min():.2f} "
          f"to {draws.max():.2f} ps")


def fake_fits():
    fits = {f"code{code}": SimpleNamespace(error_db=0.1) for code in training.CODES}
    fits["pad"] = SimpleNamespace(error=0.01)
    fits["compression"] = SimpleNamespace(error_mv=0.2)
    return fits


def block_figures():
    figures = {"cal_residual_mv": 1.0, "kick_signed_mv": 0.1, "noise_estimate_mv": 1.2,
               "clk_insertion1_ps": 17.0, "aperture_ps": 4.6, "sample_gain": 0.92,
               "trim_gain_low_mv": -55.0, "trim_gain_low": 1.1, "trim_gain_high_mv": 55.0,
               "trim_gain_high": 0.9}
    figures.update({f"pi_delay_ps_w{weight}": delay for weight, delay in enumerate(DELAYS_PS)})
    return figures


def test_model_values_take_the_interpolator_delays(monkeypatch):
    print("the model takes the sixteen interpolator delays from the block figures")
    monkeypatch.setattr(training.fit, "parameters", lambda folder, residual: ({}, fake_fits()))
    values, _ = training.model_values(block_figures(), {0: -1.0}, "frontend")
    assert [values[f"pi_delay_ps_w{weight}"] for weight in range(16)] == DELAYS_PS
    assert "pi_setting" not in values
    for weight in (0, 7, 15):
        figures = block_figures()
        del figures[f"pi_delay_ps_w{weight}"]
        with pytest.raises(training.spice.SimulationError, match=f"pi_delay_ps_w{weight}"):
            training.model_values(figures, {0: -1.0}, "frontend")


# Figures of the logic bench in train mode, with the eye search's
TRAIN_LOG = """train_word_clocks = 12873
train_done = 1
wake_word_clocks = 301
wake_done = 1
""" + "".join(f"trim_{name} = {100 + index}\n"
          for index, name in enumerate(training.SLICERS)) + """\
train_ctle_code = 4
train_phase = 37
""" + "".join(f"eye_run_code{code} = {code + 3}\n" for code in range(8)) + """\
eye_timeout = 0
"""


def fake_bench(folder, text):
    """A bench that prints text and keeps its arguments in arguments.txt."""
    log = folder / "bench_output.txt"
    log.write_text(text)
    bench = folder / "fake_bench"
    bench.write_text(f'#!/bin/sh\necho "$@" > {folder / "arguments.txt"}\ncat {log}\n')
    bench.chmod(0o755)
    return bench


def test_train_reads_the_eye_search_figures(tmp_path, monkeypatch):
    print("train() returns the chosen code, the setting and every run of the eye search")
    monkeypatch.setattr(training, "LOGIC_BENCH", fake_bench(tmp_path, TRAIN_LOG))
    figures = training.train({"ui_ps": 62.5}, tmp_path / "channel.imp", tmp_path / "run")
    assert figures["train_ctle_code"] == 4 and figures["train_phase"] == 37
    assert [figures[f"eye_run_code{code}"] for code in range(8)] == [3, 4, 5, 6, 7, 8, 9, 10]
    assert figures["eye_timeout"] == 0
    assert figures["trim_b3hi"] == 111

    # each new figure is required
    for name in ("train_ctle_code", "train_phase", "eye_run_code0", "eye_run_code7",
                 "eye_timeout"):
        text = "".join(line + "\n" for line in TRAIN_LOG.splitlines()
                       if not line.startswith(name + " "))
        monkeypatch.setattr(training, "LOGIC_BENCH", fake_bench(tmp_path, text))
        with pytest.raises(training.spice.SimulationError, match=name):
            training.train({"ui_ps": 62.5}, tmp_path / "channel.imp", tmp_path / "run")
    print("  a log without any one of them fails")


def test_training_at_the_seeded_skew_leaves_code_and_setting_to_the_logic(tmp_path, monkeypatch):
    print("train_at_skew() writes the seeded skew and the offsets, and no code or setting")
    monkeypatch.setattr(training, "LOGIC_BENCH", fake_bench(tmp_path, TRAIN_LOG))
    values = {"ui_ps": 62.5, "ctle_code": 5, "pi_setting": 21, "ck_phase_ps": 3.0}
    skew, figures = training.train_at_skew(values, {"offset_mv_b0lo": -4.5},
                                           tmp_path / "channel.imp", tmp_path / "run")
    assert skew == pytest.approx(training.seeded_skew_ps())
    assert figures["train_ctle_code"] == 4 and figures["train_phase"] == 37
    written = (tmp_path / "run" / "train.params").read_text()
    assert float(re.search(r"\(ck_phase_ps ([-+0-9.e]+)\)", written).group(1)) == pytest.approx(skew)
    assert "(offset_mv_b0lo -4.5)" in written
    assert "ctle_code" not in written and "pi_setting" not in written
    assert "--fixed-phase" not in (tmp_path / "arguments.txt").read_text().split()
    assert values["ck_phase_ps"] == 3.0 and values["ctle_code"] == 5
    print("  the caller's values are left as they were")


def finished(**changes):
    figures = {"train_done": 1.0, "eye_timeout": 0.0, "train_ctle_code": 4.0, "train_phase": 37.0}
    figures.update(changes)
    return figures


def test_trained_point_takes_the_code_setting_and_skew():
    print("the trained point carries the chosen code and setting, and the skew as ck1's phase")
    point = training.trained_point({"ui_ps": 62.5, "ctle_code": 2}, finished(), 41.5)
    assert point["ctle_code"] == 4 and point["pi_setting"] == 37
    assert point["ck_phase_ps"] == pytest.approx(41.5) and point["ui_ps"] == 62.5
    swapped = training.trained_point({}, finished(train_ctle_code=3.0, train_phase=4.0), 41.5)
    assert (swapped["ctle_code"], swapped["pi_setting"]) == (3, 4)


@pytest.mark.parametrize("changes", [
    {"train_done": 0.0}, {"eye_timeout": 1.0}, {"train_ctle_code": 8.0}, {"train_phase": 64.0},
    {"train_phase": -1.0},
])
def test_unfinished_training_has_no_trained_point(changes):
    print(f"a training with {changes} has no trained point")
    with pytest.raises(training.spice.SimulationError):
        training.trained_point({}, finished(**changes), 41.5)


def test_missing_logic_bench_fails(tmp_path, monkeypatch):
    print("a missing Verilator binary fails the run")
    monkeypatch.setattr(training, "LOGIC_BENCH", tmp_path / "absent")
    with pytest.raises(training.spice.SimulationError):
        training.run_logic_bench(["--mode", "cases"], tmp_path, "cases")
