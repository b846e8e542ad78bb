# Slicer bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import slicer  # noqa: E402
from swetra import spice  # noqa: E402


def linear_transfer(lsb_mv, offset_mv=0.0, magnitudes=slicer.MAGNITUDES):
    table = {}
    for magnitude in magnitudes:
        table[slicer.word(1, magnitude)] = offset_mv + lsb_mv * magnitude
        table[slicer.word(0, magnitude)] = offset_mv - lsb_mv * magnitude
    return table


def test_signed_axis_order():
    print("signed axis of the trim words")
    assert slicer.signed_position(slicer.word(1, 0)) == 0
    assert slicer.signed_position(slicer.word(0, 0)) == -1
    assert slicer.signed_position(slicer.word(0, 127)) == -128
    for position in (-128, -2, -1, 0, 1, 127):
        assert slicer.signed_position(slicer.code_at_position(position)) == position
    with pytest.raises(ValueError):
        slicer.signed_position(256)


def test_trim_figures_known_answer():
    print("trim figures of a linear transfer")
    figures = slicer.trim_figures(linear_transfer(2.5, offset_mv=1.0))
    assert figures["trim_span_mv"] == pytest.approx(127 * 2.5)
    assert figures["trim_step_mv"] == pytest.approx(2.5)
    assert figures["trim_offset0_mv"] == pytest.approx(1.0)
    # -0 and +0 share a threshold here, so the mean step is 254 steps over 255
    assert figures["trim_lsb_mv"] == pytest.approx(2.5 * 254 / 255)


def test_trim_figures_pick_the_worse_side_and_step():
    print("trim span and step from the worse side")
    table = linear_transfer(2.0)
    table[slicer.word(1, 127)] = 300.0
    table[slicer.word(1, 64)] = 140.0
    figures = slicer.trim_figures(table)
    assert figures["trim_span_mv"] == pytest.approx(254.0)
    assert figures["trim_step_mv"] == pytest.approx(140.0 - 126.0)
    table = linear_transfer(2.0)
    table[slicer.word(0, 127)] = -300.0
    table[slicer.word(0, 8)] = -25.0
    figures = slicer.trim_figures(table)
    assert figures["trim_span_mv"] == pytest.approx(254.0)
    assert figures["trim_step_mv"] == pytest.approx(25.0 - 14.0)


def test_trim_figures_catch_a_reversed_step():
    print("reversed trim step")
    table = linear_transfer(2.0)
    table[slicer.word(1, 32)] = 60.0
    assert slicer.trim_figures(table)["trim_min_step_mv"] == pytest.approx(60.0 - 62.0)


def test_trim_figures_reject_missing_or_garbled_tables():
    print("trim table missing a code or garbled")
    table = linear_transfer(2.0)
    del table[slicer.word(0, 127)]
    with pytest.raises(ValueError):
        slicer.trim_figures(table)
    table = linear_transfer(2.0)
    table[slicer.word(1, 3)] = math.nan
    with pytest.raises(ValueError):
        slicer.trim_figures(table)


def test_code_for_threshold_interpolates_and_keeps_the_sign():
    print("trim word for a threshold")
    table = linear_transfer(2.5)
    assert slicer.code_for_threshold(table, 100.0) == slicer.word(1, 40)
    assert slicer.code_for_threshold(table, -100.0) == slicer.word(0, 40)
    assert slicer.code_for_threshold(table, 5.0) == slicer.word(1, 2)
    assert slicer.code_for_threshold(table, 1000.0) == slicer.word(1, 127)
    with pytest.raises(ValueError):
        slicer.code_for_threshold({slicer.word(1, 0): 0.0}, 10.0)


def test_trim_deck_measures_every_magnitude():
    print("the trim deck climbs through exactly the magnitudes that the bench reads")
    lines = [line.split() for line in slicer.TRIM_DECK.read_text().splitlines()]
    lists = [words[2:] for words in lines if words[:2] == ["foreach", "magnitude"]]
    assert lists == [[str(magnitude) for magnitude in slicer.MAGNITUDES]]


def test_cancelling_word_takes_the_other_side():
    print("an offset is cancelled from the side that moves the threshold against it")
    assert slicer.cancelling_word(12.0) == slicer.word(0, slicer.GAIN_MAGNITUDE)
    assert slicer.cancelling_word(-0.5) == slicer.word(1, slicer.GAIN_MAGNITUDE)
    for garbled in (0.0, math.nan):
        with pytest.raises(ValueError):
            slicer.cancelling_word(garbled)


def skewed_slicers(transfer, low=(-55.0, 1.08), high=(55.2, 0.95)):
    cases = []
    for offset_mv, gain in (low, high):
        zero = transfer[128] + offset_mv
        word = slicer.cancelling_word(offset_mv)
        cases.append({128: zero, word: zero + gain * (transfer[word] - transfer[128])})
    return cases


def test_trim_gain_known_answer_in_either_order():
    print("offset and gain of two skewed slicers, listed either way round")
    transfer = {128: 0.1, 192: 118.1, 64: -117.9, 0: -0.2}
    expected = {"trim_gain_low_mv": -55.0, "trim_gain_low": 1.08,
                "trim_gain_high_mv": 55.2, "trim_gain_high": 0.95}
    cases = skewed_slicers(transfer)
    for order in (cases, cases[::-1]):
        gain = slicer.trim_gain(transfer, order)
        assert gain == pytest.approx(expected)
    print(f"  {gain}")


def test_trim_gain_refuses_garbled_skews():
    print("skews of one sign, a word that does not cancel, a missing or odd threshold fail")
    transfer = {128: 0.1, 192: 118.1, 64: -117.9, 0: -0.2}
    good = skewed_slicers(transfer)
    cases = [
        skewed_slicers(transfer, high=(-20.0, 1.03)),
        [good[0], {128: good[1][128], 192: 50.0}],
        [good[0], {64: good[1][64]}],
        [good[0], {**good[1], 192: 40.0}],
        [good[0], {128: math.nan, 64: good[1][64]}],
        [good[0], {128: good[1][128], 64: good[1][128] + 10.0}],
        good[:1],
    ]
    for skewed in cases:
        with pytest.raises(ValueError):
            slicer.trim_gain(transfer, skewed)
    with pytest.raises(ValueError):
        slicer.trim_gain({128: 0.1, 192: 118.1}, good)


def test_kick_figures_known_answer():
    print("kick over the next bank's window, both signs")
    time = np.arange(0, 200e-12, 0.5e-12)
    base = np.full_like(time, 0.15)
    bump = np.where((time >= 100e-12) & (time < 110e-12), 0.004, 0.0)
    figures = slicer.kick_figures(time, base + bump, time, base, 100e-12, 160e-12)
    assert figures["kick_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["kick_signed_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["kick_window_mv"] == pytest.approx(4.0 * 10 / 60, rel=0.05)
    assert figures["kick_peak_mv"] == pytest.approx(4.0)
    figures = slicer.kick_figures(time, base - bump, time, base, 100e-12, 160e-12)
    assert figures["kick_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["kick_signed_mv"] == pytest.approx(-2.0, rel=0.05)
    with pytest.raises(ValueError):
        slicer.kick_figures(time, base, time, base, 160e-12, 100e-12)


def test_all_high_needs_every_level():
    print("bank decision read from every latch")
    time = np.arange(0, 100e-12, 1e-12)
    high = np.full_like(time, 0.68)
    low = np.where(time < 50e-12, 0.7, 0.1)
    assert slicer.all_high(time, [high, high, high], 80e-12, 0.7)
    assert not slicer.all_high(time, [high, low, high], 80e-12, 0.7)
    assert not slicer.all_high(time, [low, high, high], 80e-12, 0.7)
    with pytest.raises(ValueError):
        slicer.all_high(time, [high], 200e-12, 0.7)
    with pytest.raises(ValueError):
        slicer.all_high(time, [], 80e-12, 0.7)


DELAY_TERMS = {"c_ff": 2.0, "vthp": 0.2, "arm_ua": 100.0, "c_regen_ff": 4.0,
               "gm_regen_us": 400.0, "gm_in_us": 500.0, "supply": 0.7}


def test_delay_equation_known_answer():
    print("delay equation terms")
    values = dict(DELAY_TERMS)
    terms = slicer.delay_equation(values, 5e-3)
    assert terms["integrate_ps"] == pytest.approx(4.0)
    assert terms["tau_ps"] == pytest.approx(10.0)
    assert terms["start_mv"] == pytest.approx(5.0)
    assert terms["swing_mv"] == pytest.approx(350.0)
    assert terms["total_ps"] == pytest.approx(4.0 + 10.0 * math.log(350.0 / 5.0))
    assert slicer.delay_equation(values, 50e-3)["start_mv"] == pytest.approx(50.0)
    assert slicer.delay_equation(values, 50e-3)["total_ps"] < terms["total_ps"]


def test_delay_equation_rejects_missing_terms():
    print("delay equation with a missing or zero term")
    values = dict(DELAY_TERMS)
    with pytest.raises(ValueError):
        slicer.delay_equation({**values, "gm_regen_us": 0.0}, 5e-3)
    del values["vthp"]
    with pytest.raises(ValueError):
        slicer.delay_equation(values, 5e-3)


def test_noise_estimate_known_answer(tmp_path):
    print("noise estimate over the small-input integration, at the header's temperature")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=0.7\n")
    values = dict(DELAY_TERMS)
    kelvin = 300.15
    expected = 1e3 * math.sqrt(4 * slicer.BOLTZMANN * kelvin / (500e-6 * 14e-12))
    assert slicer.noise_estimate_mv(header, values) == pytest.approx(expected)
    assert slicer.noise_estimate_mv(header, {**values, "gm_in_us": 2000.0}) == pytest.approx(
        expected / 2)


def test_noise_estimate_needs_its_terms_and_temperature(tmp_path):
    print("noise estimate without a term or without .temp")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    values = dict(DELAY_TERMS)
    with pytest.raises(spice.SimulationError):
        slicer.noise_estimate_mv(header, values)
    header.write_text("* tt\n.temp 27\n")
    del values["gm_in_us"]
    with pytest.raises(ValueError):
        slicer.noise_estimate_mv(header, values)


def test_equation_swing_is_half_the_supply():
    print("regeneration swing of the delay equation")
    assert slicer.equation_swing(0.7) == pytest.approx(0.35)
    assert slicer.equation_swing(0.665) == pytest.approx(0.3325)
    with pytest.raises(ValueError):
        slicer.equation_swing(0.0)


def delay_waves(time):
    """Window opens at 25 ps, outn falls over 40 ps, q rises from 50 to 60 ps."""
    ckb = 0.7 * np.clip((time - 20e-12) / 10e-12, 0, 1)
    outp = np.full_like(time, 0.7)
    outn = 0.7 * (1 - np.clip((time - 25e-12) / 40e-12, 0, 1))
    q = 0.7 * np.clip((time - 50e-12) / 10e-12, 0, 1)
    return ckb, outp, outn, q


def test_sense_delays_known_answer():
    print("sense delays to the equation's swing and to q")
    time = np.arange(0, 100e-12, 0.25e-12)
    ckb, outp, outn, q = delay_waves(time)
    resolved, held = slicer.sense_delays(time, ckb, outp, outn, q, 0.7)
    assert resolved == pytest.approx(20.0, abs=0.1)
    assert held == pytest.approx(30.0, abs=0.1)

    # the same with the outputs swapped, since the split is taken as a magnitude
    resolved, _ = slicer.sense_delays(time, ckb, outn, outp, q, 0.7)
    assert resolved == pytest.approx(20.0, abs=0.1)


def test_sense_delays_reject_a_missing_edge():
    print("sense delays with q falling or a garbled output")
    time = np.arange(0, 100e-12, 0.25e-12)
    ckb, outp, outn, q = delay_waves(time)
    with pytest.raises(ValueError):
        slicer.sense_delays(time, ckb, outp, outn, 0.7 - q, 0.7)
    with pytest.raises(ValueError):
        slicer.sense_delays(time, ckb, outp, np.full_like(time, 0.7), q, 0.7)
    garbled = outn.copy()
    garbled[40] = math.nan
    with pytest.raises(ValueError):
        slicer.sense_delays(time, ckb, outp, garbled, q, 0.7)


def phase_waves(time, tau_ps=3.0):
    """Window opens at 25 ps and the cut falls through half the supply at 35 ps.

    The outputs fall together to 0.2 V by the cut while their difference climbs to
    10 mV, then the difference grows as exp(t / tau) from the cut.
    """
    ckb = 0.7 * np.clip((time - 20e-12) / 10e-12, 0, 1)
    cut = 0.7 * (1 - np.clip((time - 30e-12) / 10e-12, 0, 1))
    integrate = np.clip((time - 25e-12) / 10e-12, 0, 1)
    common = 0.7 - 0.5 * integrate
    growth = np.exp(np.clip(time - 35e-12, 0, None) / (tau_ps * 1e-12))
    split = np.minimum(0.010 * integrate * growth, 0.7)
    return ckb, cut, common + split / 2, common - split / 2


def test_sense_phases_known_answer():
    print("integration to the cut and regeneration after it, two time constants")
    time = np.arange(0, 100e-12, 0.25e-12)
    for tau_ps in (3.0, 1.5):
        ckb, cut, outp, outn = phase_waves(time, tau_ps)
        phases = slicer.sense_phases(time, ckb, cut, outp, outn, 0.7)
        assert phases["integration_ps"] == pytest.approx(10.0, abs=0.05)
        assert phases["cut_dv_mv"] == pytest.approx(10.0, rel=0.01)
        assert phases["cut_fall_mv"] == pytest.approx(500.0, rel=0.01)
        assert phases["regeneration_ps"] == pytest.approx(tau_ps * math.log(35.0), abs=0.05)
        assert phases["fit_tau_ps"] == pytest.approx(tau_ps, rel=0.01)
        print(f"  tau {tau_ps:g} ps: {phases}")

    # the difference is a magnitude, so the outputs may come either way round
    swapped = slicer.sense_phases(time, ckb, cut, outn, outp, 0.7)
    assert swapped == pytest.approx(phases)


def test_sense_phases_reject_a_missing_cut_or_growth():
    print("no cut, a rising cut, a shrinking difference or a garbled output")
    time = np.arange(0, 100e-12, 0.25e-12)
    ckb, cut, outp, outn = phase_waves(time)
    with pytest.raises(ValueError):
        slicer.sense_phases(time, ckb, np.full_like(time, 0.7), outp, outn, 0.7)
    with pytest.raises(ValueError):
        slicer.sense_phases(time, ckb, 0.7 - cut, outp, outn, 0.7)
    common = (outp + outn) / 2
    fading = 0.010 * np.exp(-np.clip(time - 35e-12, 0, None) / 3e-12)
    with pytest.raises(ValueError):
        slicer.sense_phases(time, ckb, cut, common + fading / 2, common - fading / 2, 0.7)
    garbled = outn.copy()
    garbled[200] = math.nan
    with pytest.raises(ValueError):
        slicer.sense_phases(time, ckb, cut, outp, garbled, 0.7)
    with pytest.raises(ValueError):
        slicer.sense_phases(time[:170], ckb[:170], cut[:170], outp[:170], outn[:170], 0.7)


CUT_TERMS = {"arm_ua": 100.0, "gm_in_us": 500.0, "balanced": 0.2, "c_diff_ff": 2.0,
             "g_diff_us": 1000.0, "supply": 0.7}


def test_cut_equation_known_answer():
    print("delay equation with the integration term")
    terms = slicer.cut_equation(CUT_TERMS, 5e-3, 10.0)
    assert terms["fall_mv"] == pytest.approx(500.0)
    assert terms["start_mv"] == pytest.approx(12.5)
    assert terms["tau_ps"] == pytest.approx(2.0)
    assert terms["regeneration_ps"] == pytest.approx(2.0 * math.log(350.0 / 12.5))
    assert terms["total_ps"] == pytest.approx(10.0 + 2.0 * math.log(28.0))
    large = slicer.cut_equation(CUT_TERMS, 50e-3, 10.0)
    assert large["start_mv"] == pytest.approx(125.0)
    assert large["total_ps"] < terms["total_ps"]


def test_cut_equation_rejects_missing_or_wrong_terms():
    print("delay equation without regeneration, a missing term or a level above the supply")
    with pytest.raises(ValueError):
        slicer.cut_equation({**CUT_TERMS, "g_diff_us": -50.0}, 5e-3, 10.0)
    with pytest.raises(ValueError):
        slicer.cut_equation({**CUT_TERMS, "balanced": 0.7}, 5e-3, 10.0)
    with pytest.raises(ValueError):
        slicer.cut_equation(CUT_TERMS, 5e-3, 0.0)
    values = dict(CUT_TERMS)
    del values["c_diff_ff"]
    with pytest.raises(ValueError):
        slicer.cut_equation(values, 5e-3, 10.0)


def test_delay_deck_writes_the_vectors_that_the_bench_reads():
    print("the delay deck writes ckb, the outputs, q and the cut node in that order")
    lines = [line.split() for line in slicer.DELAY_DECK.read_text().splitlines()]
    written = [words[1:] for words in lines if words[:1] == ["wrdata"]]
    assert written == [[f"delay_{label}.dat", "v(ckb)", "v(outp)", "v(outn)", "v(q)",
                        "v(xslicer.cut)"] for label in ("5m", "50m")]


def test_split_runs_cuts_at_each_restart():
    print("appended runs cut apart")
    first = np.arange(0, 50e-12, 1e-12)
    second = np.arange(0, 80e-12, 1e-12)
    time = np.concatenate([first, second])
    runs = slicer.split_runs(time, [2 * time, -time])
    assert [run[0].size for run in runs] == [first.size, second.size]
    assert np.array_equal(runs[1][1][1], -second)
    with pytest.raises(ValueError):
        slicer.split_runs(np.concatenate([first, first[:3]]), [np.zeros(first.size + 3)])
    with pytest.raises(ValueError):
        slicer.split_runs(time, [time[:-1]])


def hold_waves(sign=1, switch_ps=10.0, q_dip=0.6, winner_dip=0.5):
    """One hold run: window 25 to 87.5 ps, next opening at 275 ps."""
    time = np.arange(0, 285e-12, 0.5e-12)
    ckb = 0.7 * (np.clip((time - 20e-12) / 10e-12, 0, 1)
                 - np.clip((time - 145e-12) / 10e-12, 0, 1)
                 + np.clip((time - 270e-12) / 10e-12, 0, 1))
    cka = 0.7 * (1 - np.clip((time - 82.5e-12) / 10e-12, 0, 1)
                 + np.clip((time - 207.5e-12) / 10e-12, 0, 1))
    change = np.clip((time - (25 + switch_ps) * 1e-12) / 10e-12, 0, 1)
    vin = sign * (0.005 - 0.305 * change)
    winner = 0.7 - (0.7 - winner_dip) * np.exp(-(((time - 40e-12) / 3e-12) ** 2))
    loser = 0.7 * (1 - np.clip((time - 30e-12) / 20e-12, 0, 1) * (time < 90e-12))
    decided = np.clip((time - 45e-12) / 10e-12, 0, 1)
    dip = (0.7 - q_dip) * np.exp(-(((time - 120e-12) / 10e-12) ** 2))
    q = 0.7 * decided - dip
    if sign < 0:
        return time, cka, ckb, vin, loser, winner, 0.7 - q
    return time, cka, ckb, vin, winner, loser, q


def test_hold_run_known_answer():
    print("one hold run of each sign")
    run = slicer.hold_run(*hold_waves(), 0.7)
    assert run["sign"] == 1
    assert run["switch_ps"] == pytest.approx(10.0 + 10.0 * 5 / 305, abs=0.1)
    assert run["q_low"] == pytest.approx(0.6 / 0.7, abs=0.01)
    assert run["winner_low"] == pytest.approx(0.5, abs=0.005)
    assert run["final_mv"] == pytest.approx(-300.0)
    run = slicer.hold_run(*hold_waves(sign=-1, q_dip=0.65), 0.7)
    assert run["sign"] == -1
    assert run["q_high"] == pytest.approx(0.05 / 0.7, abs=0.01)
    assert run["winner_low"] == pytest.approx(0.5, abs=0.005)
    time, cka, ckb, vin, outp, outn, q = hold_waves()
    run = slicer.hold_run(time, cka, ckb, np.full_like(time, 0.005), outp, outn, q, 0.7)
    assert run["switch_ps"] is None


def test_hold_run_rejects_a_run_cut_short():
    print("hold run that stops before the latch has settled")
    time, cka, ckb, vin, outp, outn, q = hold_waves()
    short = time < 130e-12
    with pytest.raises(ValueError):
        slicer.hold_run(time[short], cka[short], ckb[short], vin[short], outp[short],
                        outn[short], q[short], 0.7)


def test_hold_run_reads_q_only_while_the_latch_settles():
    print("hold run with a dip in q after the settling span")
    time, cka, ckb, vin, outp, outn, q = hold_waves(q_dip=0.7)
    late = 0.7 * 0.5 * np.exp(-(((time - 200e-12) / 5e-12) ** 2))
    run = slicer.hold_run(time, cka, ckb, vin, outp, outn, q - late, 0.7)
    assert run["q_low"] == pytest.approx(1.0, abs=0.01)
    early = 0.7 * 0.5 * np.exp(-(((time - 140e-12) / 5e-12) ** 2))
    run = slicer.hold_run(time, cka, ckb, vin, outp, outn, q - early, 0.7)
    assert run["q_low"] == pytest.approx(0.5, abs=0.01)


def hold_records(flipped_at=None, low_q=0.95, low_winner=0.45):
    records = []
    for sign in (1, -1):
        for switch in (None, *slicer.SWITCH_PS):
            record = {"sign": sign, "switch_ps": None if switch is None else switch + 0.2,
                      "q_low": 0.99 if sign > 0 else 0.0, "q_high": 1.0 if sign > 0 else 0.02,
                      "winner_low": 0.5}
            records.append(record)
    records[2]["q_low"] = low_q
    records[9]["winner_low"] = low_winner
    if flipped_at is not None:
        records[flipped_at]["q_high" if records[flipped_at]["sign"] < 0 else "q_low"] = (
            0.9 if records[flipped_at]["sign"] < 0 else 0.1)
    return records


def test_hold_figures_known_answer():
    print("hold figures over both signs")
    figures = slicer.hold_figures(hold_records(), 0.36, 0.35)
    assert figures["hold_flips"] == 0
    assert figures["hold_runs"] == 12
    assert figures["hold_q_min"] == pytest.approx(0.95)
    assert figures["hold_q_max"] == pytest.approx(0.02)
    assert figures["hold_winner_min_mv"] == pytest.approx(450.0)
    assert figures["latch_threshold_mv"] == pytest.approx(360.0)

    # the low winner is on the negative side, so it meets the set threshold
    assert figures["hold_margin_mv"] == pytest.approx(450.0 - 360.0)


def test_hold_figures_count_flips_of_either_sign_in_any_order():
    print("hold flips of either sign, runs in both orders")
    assert slicer.hold_figures(hold_records(flipped_at=3), 0.36, 0.35)["hold_flips"] == 1
    assert slicer.hold_figures(hold_records(flipped_at=8), 0.36, 0.35)["hold_flips"] == 1
    records = hold_records(flipped_at=0)
    assert slicer.hold_figures(records, 0.36, 0.35)["hold_flips"] == 1
    assert slicer.hold_figures(records[::-1], 0.36, 0.35)["hold_flips"] == 1
    figures = slicer.hold_figures(hold_records(low_q=0.7)[::-1], 0.35, 0.36)
    assert figures["hold_q_min"] == pytest.approx(0.7)
    assert figures["hold_margin_mv"] == pytest.approx(450.0 - 350.0)


def test_hold_figures_read_levels_from_held_decisions_only():
    print("a flipped run leaves the latch levels and the margin alone")
    records = hold_records(flipped_at=9, low_winner=0.45)
    records[9]["winner_low"] = 0.02
    figures = slicer.hold_figures(records, 0.36, 0.35)
    assert figures["hold_flips"] == 1
    assert figures["hold_q_max"] == pytest.approx(0.02)
    assert figures["hold_winner_min_mv"] == pytest.approx(500.0)
    for record in records:
        record["q_low" if record["sign"] > 0 else "q_high"] = 0.5 - 0.4 * record["sign"]
    figures = slicer.hold_figures(records, 0.36, 0.35)
    assert figures["hold_flips"] == 12
    assert math.isnan(figures["hold_q_min"]) and math.isnan(figures["hold_margin_mv"])


def test_hold_figures_reject_missing_runs():
    print("hold figures with a run missing or at the wrong time")
    records = hold_records()
    with pytest.raises(ValueError):
        slicer.hold_figures(records[1:], 0.36, 0.35)
    with pytest.raises(ValueError):
        slicer.hold_figures(records[:-1], 0.36, 0.35)
    records[4]["switch_ps"] = 35.0
    with pytest.raises(ValueError):
        slicer.hold_figures(records, 0.36, 0.35)


def test_aperture_centre_known_answer():
    print("aperture centre from the bisection bracket")
    values = {"decision_early": 0.45, "decision_late": -0.46,
              "aperture_low_ps": 7.25, "aperture_high_ps": 7.5}
    assert slicer.aperture_centre(values) == pytest.approx(7.375)


def test_aperture_centre_rejects_an_open_bracket():
    print("aperture bracket without a flip, too wide or missing")
    values = {"decision_early": 0.45, "decision_late": -0.46,
              "aperture_low_ps": 7.25, "aperture_high_ps": 7.5}
    with pytest.raises(ValueError):
        slicer.aperture_centre({**values, "decision_late": 0.46})
    with pytest.raises(ValueError):
        slicer.aperture_centre({**values, "decision_early": -0.45})
    with pytest.raises(ValueError):
        slicer.aperture_centre({**values, "aperture_high_ps": 8.0})
    del values["aperture_low_ps"]
    with pytest.raises(slicer.spice.SimulationError):
        slicer.aperture_centre(values)


def precharge_waves(time, low_until_ps, which="outp"):
    """One output low from 0 until low_until_ps, then back at 0.7 V; the other stays high."""
    low = np.where(time < low_until_ps * 1e-12, 0.05, 0.7)
    high = np.full_like(time, 0.7)
    return (low, high) if which == "outp" else (high, low)


def test_precharge_margin_known_answer():
    print("precharge margin of one output")
    time = np.arange(0, 300e-12, 0.5e-12)
    outp, outn = precharge_waves(time, 150.0)
    margin = slicer.precharge_margin(time, outp, outn, 0.7, 100e-12, 250e-12)
    assert margin == pytest.approx(100.0, abs=0.5)


def test_precharge_margin_picks_the_later_output_in_both_orders():
    print("precharge margin from the later output")
    time = np.arange(0, 300e-12, 0.5e-12)
    early = np.where(time < 120e-12, 0.05, 0.7)
    late = np.where(time < 180e-12, 0.05, 0.7)
    assert slicer.precharge_margin(time, early, late, 0.7, 100e-12, 250e-12) == pytest.approx(
        70.0, abs=0.5)
    assert slicer.precharge_margin(time, late, early, 0.7, 100e-12, 250e-12) == pytest.approx(
        70.0, abs=0.5)


def test_precharge_margin_fails_an_output_still_low():
    print("output still low at the next opening")
    time = np.arange(0, 300e-12, 0.5e-12)
    outp, outn = precharge_waves(time, 280.0, which="outn")
    assert slicer.precharge_margin(time, outp, outn, 0.7, 100e-12, 250e-12) == -math.inf


def test_precharge_margin_rejects_missing_or_garbled_input():
    print("precharge margin with garbled input")
    time = np.arange(0, 300e-12, 0.5e-12)
    high = np.full_like(time, 0.7)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time, high, high, 0.7, 100e-12, 250e-12)
    outp, outn = precharge_waves(time, 150.0)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time, outp, outn, 0.7, 250e-12, 100e-12)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time[:5], outp[:5], outn[:5], 0.7, 0.0, 2e-12)


def test_nodesets_take_node_voltages_only():
    print("nodesets from the first point of a transient")
    vectors = {"time": np.array([0.0, 1e-12]), "cka": np.array([0.7, 0.69]),
               "n.xlatch.nholdn#di": np.array([1.5e-8, 0.0]),
               "xtrim.gatep5": np.array([-4.58293e-08, 0.1]),
               "vdd#branch": np.array([-4.9e-06, 0.0]), "q": np.array([0.0, 0.7])}
    lines = slicer.nodesets(vectors).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [".nodeset v(cka)=0.7", ".nodeset v(xtrim.gatep5)=-4.58293e-08",
                         ".nodeset v(q)=0"]


def test_nodesets_fail_without_a_usable_node_voltage():
    print("nodesets from a run with no node voltage, then with a non-finite one")
    with pytest.raises(spice.SimulationError):
        slicer.nodesets({"time": np.array([0.0]), "vdd#branch": np.array([-4.9e-06])})
    with pytest.raises(spice.SimulationError):
        slicer.nodesets({"time": np.array([0.0]), "q": np.array([np.nan])})
