# Clocking bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clocking  # noqa: E402

VDD = 0.7
STEP = 0.25e-12


def square(period, high, delay, stop, edge=4e-12):
    """A clock with linear edges, high for `high` seconds out of each period."""
    time = np.arange(0.0, stop, STEP)
    phase = (time - delay) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, VDD * (rising - falling)


def clock_data(highs, delays, insertion=15e-12, stop=1100e-12):
    data = {}
    for phase, (high, delay) in enumerate(zip(highs, delays)):
        start = phase * clocking.UI + 3e-12
        time, source = square(clocking.PERIOD, 125e-12, start, stop)
        _, buffered = square(clocking.PERIOD, high, start + insertion + delay, stop)
        data["time"] = time
        data[f"v(ckin{phase})"] = source
        data[f"v(ph{phase})"] = buffered

        # a 10 fF load charged over each rising edge
        current = np.zeros_like(time)
        current[1:] = 10e-15 * np.maximum(np.diff(buffered), 0) / STEP
        data[f"i(vload{phase})"] = current
        data[f"i(vslice{phase})"] = 0.5 * current
    return data


def test_clock_figures_known_answer():
    print("clock figures on a known duty, skew and load")
    figures = clocking.clock_figures(clock_data([120e-12] * 3 + [125e-12], [0, 0, 3e-12, 0]), VDD)
    assert figures["clk_insertion0_ps"] == pytest.approx(15.0, abs=0.3)
    assert figures["clk_insertion2_ps"] == pytest.approx(18.0, abs=0.3)
    assert figures["clk_duty_pct"] == pytest.approx(48.0, abs=0.2)

    # phase 3 falls 5 ps after the others, so the falling edges set the skew
    assert figures["clk_skew_ps"] == pytest.approx(5.0, abs=0.3)
    assert figures["clk_load0_ff"] == pytest.approx(10.0, rel=0.05)
    assert figures["clk_slicer_load0_ff"] == pytest.approx(5.0, rel=0.05)


def test_rising_skew_alone():
    print("skew of rising edges with equal duty")
    figures = clocking.clock_figures(clock_data([125e-12] * 4, [0, 0, 0, 3e-12]), VDD)
    assert figures["clk_skew_ps"] == pytest.approx(3.0, abs=0.3)
    # bank 2 opens 3 ps late on the rise of phase 3
    assert figures["clk_window_ps"] == pytest.approx(59.5, abs=0.3)


def test_duty_skips_the_start_from_zero():
    print("duty with distorted early periods, as after uic and the interpolators' settling")
    data = clock_data([125e-12] * 4, [0, 0, 0, 0])
    time = data["time"]
    first = (time > 310e-12) & (time < 400e-12)
    data["v(ph0)"] = np.where(first, 0.0, data["v(ph0)"])
    figures = clocking.clock_figures(data, VDD)
    assert figures["clk_duty0_pct"] == pytest.approx(50.0, abs=0.2)


def test_settled_duty_of_high_and_low_pulses():
    print("duty from the first settled pulse, high or low, in a 900 ps run")
    for phase, high in ((0, 120e-12), (3, 130e-12)):
        data = clock_data([high] * 4, [0, 0, 0, 0], stop=900e-12)
        duty = clocking.settled_duty(data["time"], data[f"v(ckin{phase})"],
                                     data[f"v(ph{phase})"], VDD / 2, clocking.PERIOD)
        assert duty == pytest.approx(100 * high / clocking.PERIOD, abs=0.2)

    # a pulse from an edge before the settling time is not counted
    data = clock_data([125e-12] * 4, [0, 0, 0, 0], stop=900e-12)
    time = data["time"]
    early = (time > 455e-12) & (time < 490e-12)
    data["v(ph0)"] = np.where(early, VDD, data["v(ph0)"])
    duty = clocking.settled_duty(time, data["v(ckin0)"], data["v(ph0)"], VDD / 2,
                                 clocking.PERIOD)
    assert duty == pytest.approx(50.0, abs=0.2)


def test_settled_duty_needs_a_whole_pulse():
    print("duty of a run that stops inside the first settled pulse")
    data = clock_data([125e-12] * 4, [0, 0, 0, 0], stop=560e-12)
    with pytest.raises(ValueError):
        clocking.settled_duty(data["time"], data["v(ckin0)"], data["v(ph0)"], VDD / 2,
                              clocking.PERIOD)
    with pytest.raises(ValueError):
        clocking.settled_duty(data["time"], np.zeros_like(data["time"]), data["v(ph0)"],
                              VDD / 2, clocking.PERIOD)


def test_window_across_the_period():
    print("window when the falls wrap past the period")
    figures = clocking.clock_figures(clock_data([127.5e-12] * 4, [0, 0, 0, 0], insertion=130e-12),
                                     VDD)
    assert figures["clk_window_ps"] == pytest.approx(65.0, abs=0.3)
    assert figures["clk_duty_pct"] == pytest.approx(51.0, abs=0.1)


def test_worst_duty_either_order():
    print("worst duty picked in both orders")
    assert clocking.worst_from_half([49.5, 51.2, 50.1]) == 51.2
    assert clocking.worst_from_half([51.2, 49.5, 50.1]) == 51.2
    assert clocking.worst_from_half([50.3, 48.6]) == 48.6
    assert clocking.worst_from_half([48.6, 50.3]) == 48.6
    with pytest.raises(ValueError):
        clocking.worst_from_half([])


def test_skew_either_order():
    print("skew in both orders")
    assert clocking.skew([1e-12, 4e-12, 2e-12]) == pytest.approx(3e-12)
    assert clocking.skew([4e-12, 1e-12, 2e-12]) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        clocking.skew([1e-12])


def test_alignment_finds_offset_and_counts_errors():
    print("word alignment and error count")
    symbols = clocking.stimulus_symbols(48)
    words = symbols[12:12 + 24].reshape(3, 8, 2).astype(float)
    (errors, start), runner_up = clocking.best_alignment(words, symbols)
    assert (errors, start) == (0, 12)
    assert runner_up[0] > 10

    # a swapped msb and lsb shows up as errors
    swapped = words[:, :, ::-1]
    (errors, _), _ = clocking.best_alignment(swapped, symbols)
    assert errors > 0

    # symbols in reverse order within the word
    reversed_order = words[:, ::-1, :]
    (errors, _), _ = clocking.best_alignment(reversed_order, symbols)
    assert errors > 0


def test_alignment_rejects_bad_input():
    print("garbled words fail")
    symbols = clocking.stimulus_symbols(16)
    with pytest.raises(ValueError):
        clocking.best_alignment(np.zeros((2, 8)), symbols)
    with pytest.raises(ValueError):
        clocking.best_alignment(np.zeros((0, 8, 2)), symbols)
    with pytest.raises(ValueError):
        clocking.best_alignment(np.zeros((3, 8, 2)), symbols)


def test_margins_known_answer():
    print("setup and hold against a capture edge")
    time = np.arange(0.0, 1000e-12, STEP)
    first = np.where((time > 300e-12) & (time < 800e-12), VDD, 0.0)
    second = np.where(time > 320e-12, VDD, 0.0)
    setup, hold = clocking.margins(time, [first, second], [450e-12], VDD)
    assert setup == pytest.approx(130e-12, abs=1e-12)
    assert hold == pytest.approx(350e-12, abs=1e-12)

    # the same in the other order
    setup, hold = clocking.margins(time, [second, first], [450e-12], VDD)
    assert setup == pytest.approx(130e-12, abs=1e-12)
    with pytest.raises(ValueError):
        clocking.margins(time, [np.zeros_like(time)], [450e-12], VDD)


def test_decoder_truth():
    print("Gray decode of every thermometer input")
    table = {code: clocking.decoder_expected(code) for code in range(8)}
    assert table[0] == (0, 0)
    assert table[1] == (0, 1)
    assert table[3] == (1, 1)
    assert table[7] == (1, 0)
    assert table[5] == (0, 0)
    assert table[2] == (1, 0)


def test_missing_data_fails(tmp_path):
    print("a header without a supply fails")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n1 2 3\n")
    with pytest.raises(clocking.spice.SimulationError):
        clocking.supply_voltage(garbled)
