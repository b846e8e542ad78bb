# Phase interpolator bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import interp  # noqa: E402
from swetra import spice  # noqa: E402

VDD = 0.7
GRID = 0.25e-12
PERIOD = interp.PERIOD


def clock(time, phase, high=125e-12, edge=4e-12):
    """A clock with linear edges rising through mid-supply at phase, modulo the period."""
    offset = (time - phase + edge / 2) % PERIOD
    rising = np.clip(offset / edge, 0, 1)
    falling = np.clip((offset - high) / edge, 0, 1)
    return VDD * (rising - falling)


WALK = list(range(64)) + [0]


def walk_data(delays, settings=WALK, high=125e-12, supply=10e-6, pin=2e-6, latency=50e-12,
              outputs=1, late=None):
    """Waveforms of a walk whose output rises delays[n] after ck0 while setting n holds.

    The output takes up each setting latency after its change, as the interpolator
    and its buffer do some 50 ps or more after the setting pins. With outputs=4, output
    k rises k UI after output 0, and `late` = (output, seconds) delays one of them.
    """
    stop = float(np.sum(interp.holds(settings))) + interp.WINDOW_EXTRA
    time = np.arange(0.0, stop, GRID)
    changes = interp.change_times(settings)
    held = np.clip(np.searchsorted(changes, time - latency, side="right") - 1, 0,
                   len(settings) - 1)
    data = {"time": time, "v(ck0)": clock(time, 0.0), "i(vpi)": np.full(time.shape, -supply)}
    for output in range(outputs):
        shift = output * interp.UI + (late[1] if late and late[0] == output else 0.0)
        volts = np.zeros_like(time)
        for index, delay in enumerate(delays):
            chosen = held == index
            volts[chosen] = clock(time[chosen], delay + shift, high)
        data[f"v(ph{output})"] = volts

    # 10 fF charged over each rise of output 0, and a steady current into pin 0
    charging = np.zeros_like(time)
    charging[1:] = 10e-15 * np.maximum(np.diff(data["v(ph0)"]), 0) / GRID
    data["i(vload0)"] = charging
    for number in range(4):
        data[f"i(vpin{number})"] = np.full(time.shape, -pin if number == 0 else 0.0)
    return data


def test_setting_bits_known_answers():
    print("setting pins of a few settings")
    assert interp.setting_bits(0) == (0, 0, 0, 0, 0, 0)
    assert interp.setting_bits(15) == (0, 0, 1, 1, 1, 1)
    assert interp.setting_bits(16) == (0, 1, 0, 0, 0, 0)
    assert interp.setting_bits(37) == (1, 0, 0, 1, 0, 1)
    assert interp.setting_bits(63) == (1, 1, 1, 1, 1, 1)


@pytest.mark.parametrize("setting", [-1, 64, 2.0, True, "3", None])
def test_setting_bits_rejects_bad_settings(setting):
    print(f"setting {setting!r} refused")
    with pytest.raises(ValueError):
        interp.setting_bits(setting)


def test_write_settings_changes_only_the_bits_that_move(tmp_path):
    print("PWL of a walk across the first quadrant boundary")
    path = interp.write_settings(tmp_path / "settings.sp", [15, 16])
    lines = {line.split()[0]: line for line in path.read_text().splitlines()[1:]}
    assert set(lines) == {"vq1", "vq0", "vw3", "vw2", "vw1", "vw0"}

    # q1 holds, q0 rises and every weight bit falls, each over one flop edge
    assert lines["vq1"].count("p {") == 1
    change = 1e12 * interp.change_times([15, 16])[1]
    edge = 1e12 * interp.SETTING_EDGE
    assert f"{change - edge / 2:.2f}p {{vdd*0}} {change + edge / 2:.2f}p {{vdd*1}}" in lines["vq0"]
    assert f"{change - edge / 2:.2f}p {{vdd*1}} {change + edge / 2:.2f}p {{vdd*0}}" in lines["vw0"]


def test_holds_of_a_walk():
    print("holds at the start, between weights and at each quadrant change")
    found = interp.holds(WALK) / PERIOD
    assert found[0] == interp.START_HOLD_PERIODS
    assert found[1] == found[15] == found[63] == interp.HOLD_PERIODS
    assert found[16] == found[32] == found[48] == interp.QUADRANT_HOLD_PERIODS
    assert found[64] == interp.QUADRANT_HOLD_PERIODS
    assert interp.QUADRANT_HOLD_PERIODS > interp.HOLD_PERIODS

    # every change after the first setting falls at the same point of the bench period
    phases = (interp.change_times(WALK)[1:] / PERIOD) % 1
    assert np.ptp(phases) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        interp.holds([])
    with pytest.raises(ValueError):
        interp.holds([0, 64])


def test_windows_end_at_the_next_change():
    print("each window is the last period of its setting's hold")
    settings = [14, 15, 16, 17]
    spans = interp.windows(settings)
    changes = list(interp.change_times(settings)[1:]) + [float(np.sum(interp.holds(settings)))]
    for (start, stop), change in zip(spans, changes):
        assert stop == pytest.approx(change)
        assert stop - start == pytest.approx(PERIOD + interp.WINDOW_EXTRA)


def test_write_load_bank_or_capacitor(tmp_path):
    print("clock load file for the bank's gates or a capacitor")
    bank = interp.write_load(tmp_path / "bank.sp").read_text()
    assert f".include {interp.BANK_LOAD}" in bank
    assert interp.BANK_LOAD.is_file()
    assert ".subckt bank_load ck vdd" in interp.BANK_LOAD.read_text()
    lumped = interp.write_load(tmp_path / "lumped.sp", 19.4e-15).read_text()
    assert ".subckt bank_load ck vdd" in lumped and "1.9400e-14" in lumped
    for garbled in (0.0, -1e-15, 2e-12, "19f", float("nan")):
        with pytest.raises(ValueError):
            interp.write_load(tmp_path / "garbled.sp", garbled)


def test_unwrapped_delays_follow_the_walk_round_the_period():
    print("delays unwrapped across the period")
    reference = 3e-12
    delays = np.array([200e-12, 230e-12, 260e-12, 290e-12, 320e-12])
    found = interp.unwrapped_delays(reference + delays, reference)
    assert found == pytest.approx(delays, abs=1e-15)

    # a step back is kept as one
    found = interp.unwrapped_delays(reference + np.array([100e-12, 90e-12]), reference)
    assert np.diff(found)[0] == pytest.approx(-10e-12, abs=1e-15)


def test_steps_and_deviation_known_answers():
    print("steps and deviation of a line with one bent setting")
    line = interp.STEP * np.arange(65) + 90e-12
    assert interp.deviation(line) == pytest.approx(0.0, abs=1e-16)
    bent = line.copy()
    bent[20] += 6.5e-12
    # the mean of the residuals moves by 6.5 / 65 ps, the bent point keeps the rest
    assert interp.deviation(bent) == pytest.approx(6.5e-12 * 64 / 65, rel=1e-9)
    found = interp.steps(bent)
    assert found.max() == pytest.approx(interp.STEP + 6.5e-12)
    assert found.min() == pytest.approx(interp.STEP - 6.5e-12)

    # a line of twice the slope sits far from the one of one period a walk
    assert interp.deviation(2 * line) > 100e-12


@pytest.mark.parametrize("function", [interp.steps, interp.deviation])
@pytest.mark.parametrize("values", [None, [], [1e-12], [1e-12, float("nan")], "garbled"])
def test_step_figures_reject_garbled_input(function, values):
    print(f"{function.__name__} refuses {values!r}")
    with pytest.raises(ValueError):
        function(values)


@pytest.mark.parametrize("late, spread", [(0, 3e-12), (3, 3e-12), (1, 2e-12)])
def test_spacing_spread_either_order(late, spread):
    print(f"output {late} late by {1e12 * spread:g} ps")
    times = 40e-12 + interp.UI * np.arange(4)
    times[late] += spread
    assert interp.spacing_spread(times) == pytest.approx(spread, abs=1e-16)


def test_spacing_spread_across_the_period():
    print("outputs that wrap past the period")
    times = (230e-12 + interp.UI * np.arange(4)) % PERIOD
    times[2] -= 1e-12
    assert interp.spacing_spread(times) == pytest.approx(1e-12, abs=1e-16)
    with pytest.raises(ValueError):
        interp.spacing_spread([1e-12])


def test_duty_known_answers():
    print("duty of one rise and one fall")
    assert interp.duty(10e-12, 135e-12) == pytest.approx(50.0)
    assert interp.duty(200e-12, 320e-12) == pytest.approx(48.0)

    # a fall before the rise in the window comes from the period before
    assert interp.duty(200e-12, 80e-12) == pytest.approx(52.0)
    with pytest.raises(ValueError):
        interp.duty(0.0, 300e-12)


def test_settled_edges_take_the_last_edges_of_each_window():
    print("settled edges of a clock at a known phase")
    time = np.arange(0.0, 1.5e-9, GRID)
    volts = clock(time, 70e-12, high=120e-12)
    found = interp.settled_edges(time, volts, VDD / 2, [(250e-12, 510e-12), (750e-12, 1010e-12)])
    assert found[0] == pytest.approx([320e-12, 440e-12], abs=0.05e-12)
    assert found[1] == pytest.approx([820e-12, 940e-12], abs=0.05e-12)
    with pytest.raises(ValueError):
        interp.settled_edges(time, np.zeros_like(time), VDD / 2, [(250e-12, 510e-12)])


@pytest.mark.parametrize("short_high", [True, False])
def test_shortest_pulse_finds_a_short_high_or_low(short_high):
    print("shortest pulse, " + ("high" if short_high else "low") + " time shortened")
    time = np.arange(0.0, 2e-9, GRID)
    volts = clock(time, 20e-12)

    # the high time from 770 ps ends at 845 ps, or the low time from 895 ps at 935 ps
    if short_high:
        volts = np.where((time > 845e-12) & (time < 900e-12), 0.0, volts)
    else:
        volts = np.where((time > 935e-12) & (time < 1025e-12), VDD, volts)
    expected = 75e-12 if short_high else 40e-12
    assert interp.shortest_pulse(time, volts, VDD / 2, 100e-12) == pytest.approx(expected,
                                                                                 abs=0.5e-12)
    with pytest.raises(ValueError):
        interp.shortest_pulse(time, volts, VDD / 2, 1.95e-9)


def test_pin_energy_counts_only_inward_current():
    print("pin energy of a known inward current")
    time = np.arange(0.0, 1e-9, GRID)
    inward = np.where((time // 125e-12) % 2 == 0, 20e-6, -20e-6)
    energy = interp.pin_energy_per_bit(time, {"ck0": inward}, VDD, 32e9, 0.0, 1e-9)
    assert energy == pytest.approx(VDD * 10e-6 / 32e9, rel=0.01)
    with pytest.raises(ValueError):
        interp.pin_energy_per_bit(time, {"ck0": -np.abs(inward)}, VDD, 32e9, 0.0, 1e-9)
    with pytest.raises(ValueError):
        interp.pin_energy_per_bit(time, {"ck0": inward}, VDD, 32e9, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        interp.pin_energy_per_bit(time, {"ck0": inward[:-1]}, VDD, 32e9, 0.0, 1e-9)


def test_four_energy_sums_the_rotated_settings():
    print("energy of four from one instance's walk")
    single = np.arange(64, dtype=float)
    four = interp.four_energy(single)
    assert four[0] == 0 + 16 + 32 + 48
    assert four[20] == 20 + 36 + 52 + 4
    with pytest.raises(ValueError):
        interp.four_energy(single[:63])


def test_spacing_figures_either_output_late():
    print("spacing of four outputs with one of them late")
    settings = [9, 54]
    delays = np.array([120e-12, 200e-12])
    for late in ((0, 0.5e-12), (3, 0.5e-12), (2, -0.8e-12)):
        data = walk_data(delays, settings, outputs=4, late=late)
        figures = interp.spacing_figures(data, VDD, settings)
        assert figures["interp_spacing_ps"] == pytest.approx(1e12 * abs(late[1]), abs=0.05)
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(ValueError):
        interp.spacing_figures(short, VDD, settings)


def test_walk_figures_of_a_known_walk():
    print("figures of a synthetic walk with one bent step")
    delays = 90e-12 + interp.STEP * np.arange(65)
    delays[30] += 1.5e-12
    data = walk_data(delays % PERIOD, high=124e-12)
    figures, found = interp.walk_figures(data, VDD, WALK)
    assert found == pytest.approx(delays, abs=0.1e-12)
    assert figures["interp_step_max_ps"] == pytest.approx(1e12 * interp.STEP + 1.5, abs=0.1)
    assert figures["interp_step_min_ps"] == pytest.approx(1e12 * interp.STEP - 1.5, abs=0.1)
    assert figures["interp_deviation_ps"] == pytest.approx(1.5 * 64 / 65, abs=0.1)
    assert figures["interp_duty_pct"] == pytest.approx(49.6, abs=0.05)
    assert figures["interp_range_ps"] == pytest.approx(250.0, abs=0.1)
    assert figures["interp_load_ff"] == pytest.approx(10.0, rel=0.05)

    # 10 uA of supply and 2 uA into one pin, four instances alike
    assert figures["interp_supply_pj_per_bit"] == pytest.approx(4 * 1e12 * VDD * 10e-6 / 32e9,
                                                                rel=0.01)
    assert figures["interp_pin_pj_per_bit"] == pytest.approx(4 * 1e12 * VDD * 2e-6 / 32e9,
                                                             rel=0.01)


def test_walk_figures_reject_a_missing_or_short_walk():
    print("walks that cannot be judged")
    delays = 90e-12 + interp.STEP * np.arange(65)
    data = walk_data(delays % PERIOD)
    with pytest.raises(ValueError):
        interp.walk_figures(data, VDD, list(range(1, 64)) + [0, 1])
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(ValueError):
        interp.walk_figures(short, VDD, WALK)
    for name in ("i(vpi)", "i(vload0)", "i(vpin2)"):
        missing = dict(data)
        del missing[name]
        with pytest.raises(KeyError):
            interp.walk_figures(missing, VDD, WALK)


# Jitter from device noise and from the supply

NOISE = {"slow_a": 0.7e-3, "mix": 2e-3, "pi": 9e-3, "mid": 4e-3, "ph": 1.7e-3}

# Edge of each node of a synthetic walk: time of its crossing before the output's rise,
# the duration of its full swing, and whether it rises
EDGES = {
    "v(xpi0.slow_a)": (-60e-12, 100e-12, True),
    "v(xpi0.slow_b)": (2.5e-12, 50e-12, True),
    "v(xpi0.mix)": (-30e-12, 80e-12, False),
    "v(pi0)": (-14e-12, 12e-12, True),
    "v(xbuf0.mid)": (-6e-12, 8e-12, False),
    "v(ph0)": (0.0, 10e-12, True),
}
QUADRANT = list(range(17))
RISE = 90e-12


def node_walk(edges=EDGES, settings=QUADRANT):
    """Waveforms of a walk whose nodes keep one edge each at every setting."""
    stop = float(np.sum(interp.holds(settings))) + interp.WINDOW_EXTRA
    time = np.arange(0.0, stop, GRID)
    data = {"time": time}
    for column, (offset, duration, rising) in edges.items():
        volts = clock(time, RISE + offset, edge=duration)
        data[column] = volts if rising else VDD - volts
    return data


def expected_jitter(setting):
    """RMS jitter in ps of the synthetic walk at one setting, term by term."""
    slope = {column: VDD / duration for column, (_, duration, _) in EDGES.items()}
    quadrant, weight = divmod(setting, 16)
    lead = ("v(xpi0.slow_a)", "v(xpi0.slow_b)")[quadrant]
    terms = [(16 - weight) / 16 * NOISE["slow_a"] / slope[lead]]
    if weight:
        terms.append(weight / 16 * NOISE["slow_a"] / slope["v(xpi0.slow_b)"])
    for name, column in (("mix", "v(xpi0.mix)"), ("pi", "v(pi0)"), ("mid", "v(xbuf0.mid)"),
                         ("ph", "v(ph0)")):
        terms.append(NOISE[name] / slope[column])
    return 1e12 * np.sqrt(np.sum(np.square(terms)))


@pytest.mark.parametrize("rising", [True, False])
def test_edge_slope_of_a_known_ramp(rising):
    print("slope of a " + ("rising" if rising else "falling") + " ramp of 35 mV/ps")
    time = np.arange(0.0, 1e-9, GRID)
    volts = clock(time, 300e-12, edge=20e-12)
    if not rising:
        volts = VDD - volts
    centre, slope = interp.edge_slope(time, volts, VDD / 2, rising, 290e-12, 0.07)
    assert centre == pytest.approx(300e-12, abs=0.01e-12)
    assert slope == pytest.approx(35e9, rel=1e-3)

    # the edge of the other direction lies 125 ps away, outside a reach of 50 ps
    with pytest.raises(ValueError):
        interp.edge_slope(time, volts, VDD / 2, not rising, 290e-12, 0.07, 50e-12)


def test_edge_jitter_known_answer():
    print("jitter of known noise over known slopes, each term and their sum")
    slopes = {"lead": 10e9, "trail": 20e9, "mix": 8e9, "pi": 30e9, "mid": 40e9, "ph": 12e9}
    noise = {"slow_a": 1e-3, "mix": 2e-3, "pi": 3e-3, "mid": 4e-3, "ph": 1.2e-3}
    total, terms = interp.edge_jitter(noise, slopes, 0.75)
    assert 1e12 * terms["lead"] == pytest.approx(0.075)
    assert 1e12 * terms["trail"] == pytest.approx(0.0125)
    assert 1e12 * terms["mix"] == pytest.approx(0.25)
    assert 1e12 * total == pytest.approx(np.sqrt(0.075 ** 2 + 0.0125 ** 2 + 0.25 ** 2
                                                 + 3 * 0.1 ** 2), rel=1e-9)

    # a whole leading share needs no trailing slope
    without_trail = {name: value for name, value in slopes.items() if name != "trail"}
    total, terms = interp.edge_jitter(noise, without_trail, 1.0)
    assert terms["trail"] == 0.0
    assert 1e12 * terms["lead"] == pytest.approx(0.1)


@pytest.mark.parametrize("change", [
    {"noise": {"mix": 0.0}},
    {"noise": {"pi": float("nan")}},
    {"slopes": {"ph": -1e10}},
    {"slopes": {"mid": None}},
    {"share": 1.5},
    {"share": "half"},
])
def test_edge_jitter_refuses_garbled_input(change):
    print(f"jitter with {change}")
    slopes = {"lead": 10e9, "trail": 20e9, "mix": 8e9, "pi": 30e9, "mid": 40e9, "ph": 12e9}
    noise = dict(NOISE)
    noise.update(change.get("noise", {}))
    slopes.update(change.get("slopes", {}))
    slopes = {name: value for name, value in slopes.items() if value is not None}
    with pytest.raises(ValueError):
        interp.edge_jitter(noise, slopes, change.get("share", 0.5))


def test_walk_jitter_of_known_edges():
    print("jitter of a synthetic quadrant walk with known slopes at every node")
    totals, terms = interp.walk_jitter(node_walk(), VDD, QUADRANT, NOISE)
    expected = [expected_jitter(setting) for setting in QUADRANT]
    assert 1e12 * totals == pytest.approx(expected, rel=1e-3)
    assert 1e12 * terms[0]["mix"] == pytest.approx(1e12 * 2e-3 * 80e-12 / VDD, rel=1e-3)
    assert 1e12 * terms[16]["lead"] == pytest.approx(1e12 * 0.7e-3 * 50e-12 / VDD, rel=1e-3)

    figures = interp.jitter_figures(totals, terms, NOISE, QUADRANT)
    assert figures["interp_jitter_rms_ps"] == pytest.approx(max(expected), rel=1e-3)
    assert figures["interp_jitter_setting"] == int(np.argmax(expected))
    assert figures["interp_noise_pi_mv"] == pytest.approx(9.0)


@pytest.mark.parametrize("order", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_jitter_figures_take_the_worst_setting(order):
    print(f"worst of jitters {order}")
    totals = 1e-12 * np.array(order)
    terms = [{"mix": value} for value in totals]
    figures = interp.jitter_figures(totals, terms, NOISE, [5, 6, 7])
    worst = int(np.argmax(order))
    assert figures["interp_jitter_rms_ps"] == pytest.approx(3.0)
    assert figures["interp_jitter_best_rms_ps"] == pytest.approx(1.0)
    assert figures["interp_jitter_setting"] == 5 + worst
    assert figures["interp_jitter_mix_ps"] == pytest.approx(3.0)


def test_walk_jitter_refuses_a_swapped_edge_or_missing_node():
    print("walks whose jitter cannot be taken")
    swapped = dict(EDGES)
    swapped["v(xpi0.mix)"] = (-30e-12, 80e-12, True)
    with pytest.raises(ValueError):
        interp.walk_jitter(node_walk(swapped), VDD, QUADRANT, NOISE)
    data = node_walk()
    del data["v(xbuf0.mid)"]
    with pytest.raises(ValueError):
        interp.walk_jitter(data, VDD, QUADRANT, NOISE)
    short = {name: values[: len(values) // 2] for name, values in node_walk().items()}
    with pytest.raises(ValueError):
        interp.walk_jitter(short, VDD, QUADRANT, NOISE)
    with pytest.raises(ValueError):
        interp.walk_jitter(node_walk(), VDD, list(range(1, 18)), NOISE)


def noise_log(levels=None, noise=None):
    levels = {node: VDD / 2 for node in NOISE} | (levels or {})
    noise = NOISE | (noise or {})
    lines = [f"noise_level_{node} = {levels[node]}" for node in levels]
    lines += [f"noise_rms_{node} = {noise[node]}" for node in noise]
    return "\n".join(lines) + "\n"


def test_noise_figures_from_the_deck_log():
    print("noise of each stage read from a deck's log")
    assert interp.noise_figures(noise_log(), VDD) == pytest.approx(NOISE)
    for bad in (noise_log(levels={"mix": 0.30}), noise_log(noise={"ph": 0.0}),
                noise_log(noise={"pi": "nan"}), noise_log().replace("noise_rms_mid", "noise_mid"),
                "simulation interrupted\n"):
        with pytest.raises(spice.SimulationError):
            interp.noise_figures(bad, VDD)


@pytest.mark.parametrize("high_first", [True, False])
def test_supply_sensitivity_sign_and_size(high_first):
    print("delay per mV from pairs 0.4 ps apart at 10 mV either side of the supply")
    step = 10e-3
    time = np.arange(0.0, 1.01e-9, GRID)
    late, early = (30.2e-12, 29.8e-12) if high_first else (29.8e-12, 30.2e-12)
    data = {"time": time, "v(src0)": clock(time, 0.0),
            "v(ph_high)": clock(time, late) * (VDD + step) / VDD,
            "v(ph_low)": clock(time, early) * (VDD - step) / VDD}
    expected = 0.02 if high_first else -0.02
    assert interp.supply_figures(data, VDD, step) == pytest.approx(expected, abs=1e-4)

    del data["v(ph_low)"]
    with pytest.raises(ValueError):
        interp.supply_figures(data, VDD, step)
    short = {"time": time[:2000], "v(src0)": clock(time[:2000], 0.0),
             "v(ph_high)": clock(time[:2000], late), "v(ph_low)": clock(time[:2000], early)}
    with pytest.raises(ValueError):
        interp.supply_figures(short, VDD, step)


def test_stage_noise_needs_the_sparse_solver(tmp_path, monkeypatch):
    print("noise runs on Sparse 1.3 and on KLU")
    sparse = "Using SPARSE 1.3 as Direct Linear Solver\n" + noise_log()
    monkeypatch.setattr(interp.spice, "run_bench", lambda *args, **kwargs: sparse)
    assert interp.stage_noise("header", "cells", tmp_path, VDD) == pytest.approx(NOISE)
    monkeypatch.setattr(interp.spice, "run_bench",
                        lambda *args, **kwargs: "Using KLU as Direct Linear Solver\n" + noise_log())
    with pytest.raises(spice.SimulationError):
        interp.stage_noise("header", "cells", tmp_path, VDD)
