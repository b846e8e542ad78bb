# Offset bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import offset  # noqa: E402
import training  # noqa: E402
from swetra import spice  # noqa: E402

CASES = ROOT / "tests/cases"


def calibration_log(**changes):
    figures = {"cal_done": 1, "timeout": 0, "cal_word_clocks": 881}
    for index, name in enumerate(training.SLICERS):
        figures[f"cal_trim_{name}"] = 128 + index
        figures[f"range_{name}"] = 0
        figures[f"model_threshold_{name}"] = 0.1 * index - 0.5
    figures.update(changes)
    return figures


def test_mismatch_is_the_named_seed_at_the_stated_sigma():
    print("delvtrand of the twelve slicers from the named seed")
    mismatch = offset.mismatch_volts()
    assert list(mismatch) == training.SLICERS
    draws = np.random.default_rng(training.MISMATCH_SEED).standard_normal(12)
    assert np.allclose(list(mismatch.values()), 11e-3 * draws)
    assert mismatch == offset.mismatch_volts()
    assert offset.mismatch_volts(seed=training.MISMATCH_SEED + 1) != mismatch


def test_word_bits_known_answers():
    print("code pins of trim words")
    assert offset.word_bits(128) == {**{f"bit{bit}": 0 for bit in range(7)}, "bit7": 1}
    assert offset.word_bits(5) == {"bit0": 1, "bit1": 0, "bit2": 1, **{f"bit{bit}": 0
                                                                      for bit in range(3, 8)}}
    assert offset.word_bits(255) == {f"bit{bit}": 1 for bit in range(8)}
    for garbled in (-1, 256, 3.5, True):
        with pytest.raises(ValueError):
            offset.word_bits(garbled)


def test_brackets_widen_up_to_the_trim_reach():
    print("a search widens four times, then across the whole reach")
    assert offset.brackets(2.0, 4.0) == [(-2.0, 6.0), (-14.0, 18.0), (-350.0, 350.0)]
    assert offset.brackets(0.0, 60.0) == [(-60.0, 60.0), (-240.0, 240.0), (-350.0, 350.0)]
    assert offset.brackets(-280.0, 100.0) == [(-380.0, -180.0), (-350.0, 350.0)]
    assert offset.brackets(0.0, 350.0) == [(-350.0, 350.0)]
    for garbled in ((0.0, 0.0), (0.0, -1.0), (float("nan"), 4.0)):
        with pytest.raises(ValueError):
            offset.brackets(*garbled)


def test_trim_bracket_follows_the_sign_and_the_step():
    print("trim brackets predicted from the last word")
    centre, span = offset.trim_bracket(10.0, 2.0, 3, 1)
    assert centre == pytest.approx(16.0)
    assert span == pytest.approx(offset.TRIM_MARGIN_MV + 0.6)
    centre, span = offset.trim_bracket(-10.0, 2.0, 3, 0)
    assert centre == pytest.approx(-16.0)
    assert offset.trim_bracket(0.5, 2.0, 0, 1) == (pytest.approx(0.5), offset.TRIM_MARGIN_MV)
    for garbled in ((0.0, 0.0, 1, 1), (0.0, 2.0, -1, 1), (0.0, 2.0, 1, 2)):
        with pytest.raises(ValueError):
            offset.trim_bracket(*garbled)


def test_bracket_result_reports_only_a_threshold_inside_a_moved_bracket():
    print("a bracket that kept an edge reports nothing")
    figures = {"threshold_mv": -3.4, "low_moved": 1.0, "high_moved": 1.0}
    assert offset.bracket_result(figures, -60, 60) == pytest.approx(-3.4)
    assert offset.bracket_result({**figures, "low_moved": 0.0}, -60, 60) is None
    assert offset.bracket_result({**figures, "high_moved": 0.0}, -60, 60) is None


def test_bracket_result_refuses_garbled_figures():
    print("missing, out-of-bracket or odd figures fail")
    figures = {"threshold_mv": -3.4, "low_moved": 1.0, "high_moved": 1.0}
    with pytest.raises(spice.SimulationError):
        offset.bracket_result({"threshold_mv": -3.4, "low_moved": 1.0}, -60, 60)
    with pytest.raises(spice.SimulationError):
        offset.bracket_result({**figures, "threshold_mv": 75.0}, -60, 60)
    with pytest.raises(spice.SimulationError):
        offset.bracket_result({**figures, "low_moved": 0.5}, -60, 60)
    with pytest.raises(spice.SimulationError):
        offset.bracket_result({**figures, "threshold_mv": float("nan")}, -60, 60)


def test_bracket_result_from_a_deck_log():
    print("figures of a stored threshold log")
    log = (CASES / "offset_threshold.log").read_text()
    assert offset.bracket_result(spice.figures(log), -60, 60) == pytest.approx(-3.39844)
    with pytest.raises(spice.SimulationError):
        offset.bracket_result(spice.figures(log.replace("high_moved", "high moved")), -60, 60)


def test_offset_slope_known_answers():
    print("slope of raw offset against delvtrand")
    mismatch = [0.0, 3.0, -5.0, 8.0, -12.0]
    assert offset.offset_slope(mismatch, [-1.0 * x for x in mismatch]) == pytest.approx(-1.0)
    assert offset.offset_slope(mismatch, [0.5 * x + 0.2 for x in mismatch]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        offset.offset_slope([0.0, 1.0], [0.0, -1.0])
    with pytest.raises(ValueError):
        offset.offset_slope([0.0, 1.0, 2.0], [0.0, -1.0])
    with pytest.raises(ValueError):
        offset.offset_slope([1.0, 1.0, 1.0], [0.0, -1.0, 2.0])
    with pytest.raises(ValueError):
        offset.offset_slope([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0])


def test_worst_picks_the_largest_magnitude_in_either_order():
    print("worst offset of either sign, in both orders")
    assert offset.worst({"b0lo": 3.0, "b0mid": -7.5}) == ("b0mid", 7.5)
    assert offset.worst({"b0mid": -7.5, "b0lo": 3.0}) == ("b0mid", 7.5)
    assert offset.worst({"b0lo": 9.0, "b0mid": -7.5}) == ("b0lo", 9.0)
    assert offset.worst({"b0mid": -7.5, "b0lo": 9.0}) == ("b0lo", 9.0)
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"b0lo": float("nan"), "b0mid": 1.0})


def test_calibration_words_known_answer():
    print("calibrated words of the twelve slicers")
    words, modelled = offset.calibration_words(calibration_log())
    assert list(words) == training.SLICERS and list(modelled) == training.SLICERS
    assert words["b0lo"] == 128 and words["b3hi"] == 139
    assert modelled["b0lo"] == pytest.approx(-0.5) and modelled["b3hi"] == pytest.approx(0.6)


def test_calibration_words_refuse_a_failed_or_garbled_step():
    print("an unfinished, flagged or garbled calibration fails")
    for changes in ({"cal_done": 0}, {"timeout": 1}, {"range_b2mid": 1},
                    {"cal_trim_b1hi": 256}, {"cal_trim_b1hi": 12.5},
                    {"model_threshold_b0mid": float("nan")}):
        with pytest.raises(spice.SimulationError):
            offset.calibration_words(calibration_log(**changes))
    for name in ("cal_trim_b3lo", "model_threshold_b2hi"):
        figures = calibration_log()
        del figures[name]
        with pytest.raises(spice.SimulationError):
            offset.calibration_words(figures)


def test_model_values_carry_the_corner_and_the_offsets_with_their_sign():
    print("model parameters of the calibration run")
    transfer = {127: -280.0, 0: -0.1, 128: 0.0, 255: 281.0}
    raw = {name: float(index) - 6.0 for index, name in enumerate(training.SLICERS)}
    gain = dict(zip(training.TRIM_GAIN, (-54.9, 1.08, 55.1, 0.95)))
    values = offset.model_values(transfer, 1.5, raw,
                                 {"kick_signed_mv": -0.3, "noise_estimate_mv": 2.5, **gain})
    assert values["cal_gain"] == pytest.approx(1.5 / 75.0)
    assert values["trim_mv_w255"] == 281.0
    assert "trim_mv_w64" not in values
    assert values["offset_mv_b0lo"] == -6.0 and values["offset_mv_b3hi"] == 5.0
    assert values["kick_mv"] == -0.3 and values["noise_mv"] == 2.5
    assert not any(name.startswith("trim_b") for name in values)
    assert values["trim_gain_low_mv"] == -54.9 and values["trim_gain_high"] == 0.95
    with pytest.raises(spice.SimulationError):
        offset.model_values(transfer, 1.5, raw, {"kick_signed_mv": -0.3,
                                                  "noise_estimate_mv": 2.5})


def test_raw_bracket_follows_the_skews_slope():
    print("raw offsets are bracketed around the skews' slope, or widely without it")
    assert offset.raw_bracket(20.0, -1.0) == (pytest.approx(-20.0), pytest.approx(
        offset.TRIM_MARGIN_MV + offset.RAW_SPAN_SHARE * 20.0))
    assert offset.raw_bracket(-8.0, 0.5)[0] == pytest.approx(-4.0)
    assert offset.raw_bracket(5.0, None) == (0.0, offset.RAW_SPAN_MV)
    for garbled in ((float("nan"), -1.0), (3.0, float("inf"))):
        with pytest.raises(ValueError):
            offset.raw_bracket(*garbled)


def test_forced_slicers_push_the_largest_draw_of_each_sign():
    print("the largest draw of each sign is forced to 3.3 sigma, in any order")
    draws = {"b0lo": 0.004, "b0mid": -0.012, "b0hi": 0.015, "b1lo": -0.002}
    for order in (draws, dict(reversed(list(draws.items())))):
        cases = offset.forced_slicers(order)
        assert list(cases) == ["plus", "minus"]
        assert cases["plus"][0] == "b0hi" and cases["plus"][1] == pytest.approx(0.036)
        assert cases["minus"][0] == "b0mid" and cases["minus"][1] == pytest.approx(-0.036)
    cases = offset.forced_slicers(offset.mismatch_volts())
    assert cases["plus"][0] == "b0lo" and cases["minus"][0] == "b2hi"
    with pytest.raises(ValueError):
        offset.forced_slicers({"b0lo": 0.004, "b0hi": 0.015})
    with pytest.raises(ValueError):
        offset.forced_slicers({})


def test_largest_difference_between_model_and_transistors():
    print("largest model-to-transistor difference, either sign and order")
    measured = {"b0lo": 1.2, "b2hi": -0.4}
    assert offset.largest_difference(measured, {"b0lo": 0.9, "b2hi": 0.6, "b3hi": 9.0}) == \
        pytest.approx(1.0)
    assert offset.largest_difference(dict(reversed(list(measured.items()))),
                                     {"b0lo": 2.9, "b2hi": -0.4}) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        offset.largest_difference(measured, {"b0lo": 0.9})
    with pytest.raises(ValueError):
        offset.largest_difference({}, {"b0lo": 0.9})


def skewed_threshold(nominal, slope, low, high):
    """A slicer whose offset is slope times delvtrand and whose trim gain is quadratic."""
    matrix = np.array([[low[0], low[0] ** 2], [high[0], high[0] ** 2]])
    linear, quadratic = np.linalg.solve(matrix, [low[1] - 1, high[1] - 1])

    def threshold(word, volts):
        offset_mv = slope * 1e3 * volts
        return nominal[128] + offset_mv + (1 + linear * offset_mv + quadratic * offset_mv ** 2) * (
            nominal[word] - nominal[128])
    return threshold


def test_trim_gain_brackets_hold_a_slicer_with_a_tenth_of_gain(monkeypatch, tmp_path):
    print("every skewed search finds its threshold inside its first bracket")
    nominal = {128: 0.05, 192: 117.7, 64: -117.9}
    low, high = (-54.9, 1.11), (55.1, 0.92)
    slicer_threshold = skewed_threshold(nominal, -1.0, low, high)
    searched = []

    def fake(header, cells, folder, word, volts, centre, span, guess=None):
        found = slicer_threshold(word, volts)
        assert centre - span < found < centre + span, f"word {word} outside its bracket"
        searched.append((word, span, guess))
        return found
    monkeypatch.setattr(offset, "threshold_mv", fake)
    gain, slope = offset.trim_gain("header", "cells", tmp_path, nominal)
    assert gain["trim_gain_low_mv"] == pytest.approx(-55.0)
    assert gain["trim_gain_high_mv"] == pytest.approx(55.0)
    assert slope == pytest.approx(-1.0)
    matrix = np.array([[low[0], low[0] ** 2], [high[0], high[0] ** 2]])
    linear, quadratic = np.linalg.solve(matrix, [low[1] - 1, high[1] - 1])
    for offset_mv, name in ((-55.0, "trim_gain_low"), (55.0, "trim_gain_high")):
        assert gain[name] == pytest.approx(1 + linear * offset_mv + quadratic * offset_mv ** 2)
    assert [word for word, _, _ in searched] == [128, 192, 128, 64]
    assert all(guess is None for _, _, guess in searched)
    print(f"  four searches, spans {', '.join(f'{span:.1f}' for _, span, _ in searched)} mV")


def test_trim_gain_guesses_hold_a_slicer_near_its_prior(monkeypatch, tmp_path):
    print("with gain points as a prior, each skewed search is guessed within its bound")
    nominal = {128: 0.05, 192: 117.7, 64: -117.9}
    slicer_threshold = skewed_threshold(nominal, -1.0, (-54.9, 1.145), (55.1, 0.90))
    prior = dict(zip(training.TRIM_GAIN, (-55.1, 1.16, 55.0, 0.89)))
    searched = []

    def fake(header, cells, folder, word, volts, centre, span, guess=None):
        found = slicer_threshold(word, volts)
        searched.append((word, found, guess))
        return found
    monkeypatch.setattr(offset, "threshold_mv", fake)
    offset.trim_gain("header", "cells", tmp_path, nominal, prior)
    for word, found, (centre, bound) in searched:
        print(f"  word {word}: {found:+.2f} mV, guessed {centre:+.2f} mV within {bound:.2f} mV")
        assert abs(found - centre) <= bound, f"word {word} missed its guess"

    # a prior of the wrong side's gain misses the first cancelling word
    searched.clear()
    swapped = dict(zip(training.TRIM_GAIN, (-55.1, 0.89, 55.0, 1.16)))
    offset.trim_gain("header", "cells", tmp_path, nominal, swapped)
    word, found, (centre, bound) = searched[1]
    assert word == 192 and abs(found - centre) > bound


def deck_bisection(threshold_v, low, high, resolution):
    """The threshold deck's own loop in V, deciding at each midpoint's six-digit text."""
    lo, hi, runs = low, high, 0
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if float(f"{mid:g}") > threshold_v:
            hi = mid
        else:
            lo = mid
        runs += 1
    return {"threshold_mv": float(f"{1000 * (lo + hi) / 2:g}"), "low_moved": float(lo > low),
            "high_moved": float(hi < high)}, runs


def counted_decisions(threshold_v):
    calls = []

    def run(vid):
        calls.append(vid)
        return vid > threshold_v
    return offset.Decisions(run), calls


@pytest.mark.parametrize("threshold_mv", [-1.2345, 0.0107, 2.49, -117.3051])
def test_replay_ends_on_the_deck_cell_for_any_guess(threshold_mv):
    print(f"replayed bisection at {threshold_mv} mV, guesses right, near and far off either way")
    low, high, resolution = 1e-3 * (threshold_mv - 2.7), 1e-3 * (threshold_mv + 1.9), 0.25e-3
    expected, full = deck_bisection(1e-3 * threshold_mv, low, high, resolution)
    for miss, bound in ((0.0, 0.1), (0.3, 0.15), (-0.3, 0.15), (1.6, 0.15), (-2.5, 0.05)):
        decisions, calls = counted_decisions(1e-3 * threshold_mv)
        figures = offset.replay(decisions, low, high, resolution, (threshold_mv + miss, bound))
        print(f"  miss {miss:+.1f} mV, bound {bound} mV: {len(calls)} runs against {full}")
        assert figures == expected
        assert len(calls) == len(set(calls))
        if miss == 0.0:
            assert len(calls) < full


def test_replay_keeps_an_edge_where_the_deck_would():
    print("a threshold outside the bracket leaves the same edge unmoved, either side")
    for threshold_v, moved in ((-5e-3, ("high_moved",)), (5e-3, ("low_moved",))):
        decisions, _ = counted_decisions(threshold_v)
        figures = offset.replay(decisions, -1e-3, 1e-3, 0.25e-3, (0.0, 0.1))
        assert figures == deck_bisection(threshold_v, -1e-3, 1e-3, 0.25e-3)[0]
        assert [name for name in ("low_moved", "high_moved") if figures[name]] == list(moved)
        assert offset.bracket_result(figures, -1.0, 1.0) is None


def test_decisions_run_each_input_once():
    print("a decision already run is not run again")
    decisions, calls = counted_decisions(0.0)
    assert decisions(1e-4) and not decisions(-1e-4) and decisions(1e-4)
    assert calls == [1e-4, -1e-4]


def test_point_decision_reads_one_run_and_refuses_anything_else():
    print("the decision of a point bracket, and garbled point runs")
    assert offset.point_decision({"low_moved": 0.0, "high_moved": 1.0, "runs": 1.0}) is True
    assert offset.point_decision({"low_moved": 1.0, "high_moved": 0.0, "runs": 1.0}) is False
    for garbled in ({"low_moved": 1.0, "high_moved": 1.0, "runs": 1.0},
                    {"low_moved": 0.0, "high_moved": 0.0, "runs": 1.0},
                    {"low_moved": 0.0, "high_moved": 1.0, "runs": 2.0},
                    {"low_moved": 0.0, "runs": 1.0}):
        with pytest.raises(spice.SimulationError):
            offset.point_decision(garbled)


def test_deck_edges_from_a_deck_log(monkeypatch, tmp_path):
    print("bracket edges as ngspice read them, in bracket order, from a stored log")
    log = (CASES / "offset_edges.log").read_text()
    given = []

    def fake_run(deck, folder, includes, params=None, outputs=()):
        given.append(params)
        return log
    monkeypatch.setattr(spice, "run_bench", fake_run)
    tried = [(-117.5865, -114.2246), (-122.6294, -109.1817), (-350.0, 350.0)]
    edges, resolution = offset.deck_edges(tmp_path, tried)
    assert edges[0] == (-1.1758650000000000e-01, -1.1422460000000001e-01)
    assert edges[2] == (-3.5000000000000003e-01, 3.50000000000000033e-01)
    assert resolution == 2.50000000000000005e-04
    assert given[0]["low1"] == "-122.6294m" and given[0]["high2"] == "350.0000m"

    # fewer brackets are padded with the last, and a missing edge fails
    edges, _ = offset.deck_edges(tmp_path, tried[:1])
    assert len(edges) == 1 and given[1]["low2"] == given[1]["low0"]
    log = log.replace("high1 =", "high1 :")
    with pytest.raises(spice.SimulationError):
        offset.deck_edges(tmp_path, tried)
    with pytest.raises(ValueError):
        offset.deck_edges(tmp_path, [])


def test_spice_decimal_rounds_the_fraction_apart():
    print("decimal numbers as the control language parses them")
    assert offset.spice_decimal("12") == 12.0
    assert offset.spice_decimal("-0.25") == -0.25
    assert offset.spice_decimal("+3") == 3.0
    # the fraction is scaled on its own, so this one lands a bit off a plain parse
    assert offset.spice_decimal("0.283474765220063") == 0.28347476522006304
    assert float("0.283474765220063") == 0.283474765220063
    for garbled in ("", "-", "1.2.3", "1e3", "abc"):
        with pytest.raises(ValueError):
            offset.spice_decimal(garbled)


def test_deck_volts_match_the_edges_that_ngspice_read():
    print("bracket edges of the stored log, read back by deck_volts to the last bit")
    figures = spice.figures((CASES / "offset_edges.log").read_text())
    tried = [(-117.5865, -114.2246), (-122.6294, -109.1817), (-350.0, 350.0)]
    for index, (low_mv, high_mv) in enumerate(tried):
        assert offset.deck_volts(low_mv) == figures[f"low{index}"]
        assert offset.deck_volts(high_mv) == figures[f"high{index}"]
    assert offset.deck_volts(offset.RESOLUTION_MV) == figures["resolution"]
    assert offset.deck_volts(350.0) != 0.35
    assert offset.deck_volts(4.8562) == 4.85620000000000149e-03 != 4.8562e-3


def test_check_deck_volts_fails_on_a_reading_of_its_own(monkeypatch, tmp_path):
    print("the edge reading is checked against ngspice, and a different reading fails")
    tried = [(-2.6438, 4.8562), (-78.0269, 62.352), (202.4814, -350.0)]
    lines = [f"{side}{index} = {offset.deck_volts(edges[side == 'high']):.17e}"
             for index, edges in enumerate(tried) for side in ("low", "high")]
    lines.append(f"resolution = {offset.deck_volts(offset.RESOLUTION_MV):.17e}")
    log = "\n".join(lines) + "\n"
    monkeypatch.setattr(spice, "run_bench", lambda *args, **kwargs: log)
    offset.check_deck_volts(tmp_path)
    plain = float("4.8562") * 1e-3
    assert offset.deck_volts(4.8562) != plain
    log = log.replace(f"{offset.deck_volts(4.8562):.17e}", f"{plain:.17e}")
    with pytest.raises(spice.SimulationError):
        offset.check_deck_volts(tmp_path)


def test_trim_guess_scales_the_shape_and_mirrors_the_other_sign():
    print("trim guesses: zero words, first step, scaled shape, mirror with the last miss")
    shape = {0: 0.0, 1: -2.0, 2: -4.0, 3: -6.0}
    transfer = {0: -0.1, 1: -2.6, 2: -5.1}
    assert offset.trim_guess(shape, {}, 0, 0) == (0.0, offset.ZERO_BOUND_MV)
    assert offset.trim_guess(shape, transfer, 0, 1) == (pytest.approx(-2.1),
                                                         offset.FIRST_STEP_BOUND_MV)
    centre, bound = offset.trim_guess(shape, transfer, 0, 3)
    assert centre == pytest.approx(-0.1 - 6.0 * 5.0 / 4.0)
    assert bound == pytest.approx(offset.TRIM_BOUND_MV + offset.TRIM_BOUND_SHARE * 7.5)
    transfer.update({128: 0.2, 129: 2.9})
    assert offset.trim_guess(shape, transfer, 1, 0) == (-0.1, offset.ZERO_BOUND_MV)
    centre, bound = offset.trim_guess(shape, transfer, 1, 2)
    assert centre == pytest.approx(0.2 + 5.0 + (2.7 - 2.5))
    assert bound == offset.MIRROR_BOUND_MV
    with pytest.raises(KeyError):
        offset.trim_guess(shape, {0: -0.1}, 0, 3)


def test_residuals_and_raw_offsets_carry_the_last_miss(monkeypatch, tmp_path):
    print("residual and raw searches are guessed with the last slicer's miss")
    guesses = []
    thresholds = {"b0lo": 1.3, "b0mid": -0.4, "b0hi": 0.9}

    def fake(header, cells, folder, word, volts, centre, span, guess=None):
        guesses.append(guess)
        return thresholds[Path(folder).name]
    monkeypatch.setattr(offset, "threshold_mv", fake)
    modelled = {"b0lo": 1.0, "b0mid": -0.6, "b0hi": 0.5}
    measured = offset.residuals("h", "c", tmp_path, list(modelled), dict.fromkeys(modelled, 130),
                                dict.fromkeys(modelled, 0.0), modelled, miss=0.1)
    assert measured == thresholds
    assert [centre for centre, _ in guesses] == pytest.approx([1.1, -0.3, 0.7])

    guesses.clear()
    mismatch = {"b0lo": -1.1e-3, "b0mid": 0.5e-3, "b0hi": -0.9e-3}
    nominal, raw = offset.raw_thresholds("h", "c", tmp_path, mismatch, -1.0, 0.0, guessed=True)
    assert raw == pytest.approx(thresholds)
    assert [centre for centre, _ in guesses] == pytest.approx([1.1, -0.5 + 0.2, 0.9 + 0.1])
    guesses.clear()
    offset.raw_thresholds("h", "c", tmp_path, mismatch, -1.0, 0.0)
    assert guesses == [None, None, None]


def test_point_runs_save_what_the_decision_reads(monkeypatch, tmp_path):
    print("a point run brackets its input tightly and saves the outputs that decide")
    deck = offset.THRESHOLD_DECK.read_text()
    decision = next(line for line in deck.splitlines() if line.strip().startswith("let decision"))
    saved = offset.SAVED.read_text()
    for node in ("v(outp)", "v(outn)"):
        assert node in decision and node in saved
    given = []

    def fake_run(deck_path, folder, includes, params=None, outputs=()):
        given.append((includes, params))
        return "low_moved = 1\nhigh_moved = 0\nruns = 1\n"
    monkeypatch.setattr(spice, "run_bench", fake_run)
    decisions = offset.deck_decisions("header", "cells", tmp_path, 133, -2e-3)
    assert decisions(-0.115586) is False
    includes, params = given[0]
    assert includes == ["header", "cells", offset.SAVED]
    assert float(params["low"]) < -0.115586 < float(params["high"])
    assert float(params["high"]) - float(params["low"]) < float(params["resolution"]) * 2
    assert params["bit7"] == 1 and params["bit2"] == 1 and params["mismatch"] == "-2.000000e-03"


def write_transfer(path, stop):
    vin = np.arange(-0.25, stop + 1e-9, 0.0025)
    vout = 0.01 * vin + 2e-4
    columns = [vin, vin, vin, vout, vin, 0.5 + vout / 2, vin, 0.5 - vout / 2]
    np.savetxt(path, np.column_stack(columns))


def test_cal_leakage_reads_the_inner_level_of_a_short_sweep(monkeypatch, tmp_path):
    print("cal leakage at the inner level of either sign, from a sweep that stops at 0.1 V")
    stop = {"value": 0.1}

    def fake_run(deck, folder, includes, params=None, outputs=()):
        write_transfer(Path(folder) / "transfer_cal", stop["value"])
        return ""
    monkeypatch.setattr(spice, "run_bench", fake_run)
    assert offset.cal_leakage_mv("h", "c", tmp_path) == pytest.approx(1e3 * (0.01 * 0.075 + 2e-4))
    stop["value"] = 0.05
    with pytest.raises(ValueError):
        offset.cal_leakage_mv("h", "c", tmp_path)
    assert "dc vtxp -0.25 0.1 0.0025" in offset.CAL_DECK.read_text()


def test_model_values_take_the_defaults_given():
    print("model parameters from defaults read once by the bench")
    transfer = {0: -0.1, 128: 0.0}
    raw = {name: 1.0 for name in training.SLICERS}
    gain = dict(zip(training.TRIM_GAIN, (-54.9, 1.08, 55.1, 0.95)))
    figures = {"kick_signed_mv": 0.1, "noise_estimate_mv": 1.5, **gain}
    defaults = {"ctle_code": 3.0, "trim_mv_w5": 9.0, "offset_mv_b0lo": 4.0}
    values = offset.model_values(transfer, 1.5, raw, figures, defaults)
    assert values["ctle_code"] == 3.0 and "trim_mv_w5" not in values
    assert values["offset_mv_b0lo"] == 1.0 and values["trim_mv_w128"] == 0.0


def test_unguessed_searches_run_the_deck_bisection_as_before(monkeypatch, tmp_path):
    print("without a guess, each bracket is one bisection run of the deck, widened on a miss")
    given = []
    logs = iter(["threshold_mv = -3.2\nlow_moved = 0\nhigh_moved = 1\nruns = 5\n",
                 "threshold_mv = -3.4\nlow_moved = 1\nhigh_moved = 1\nruns = 7\n"])

    def fake_run(deck, folder, includes, params=None, outputs=()):
        given.append((deck, includes, params))
        return next(logs)
    monkeypatch.setattr(spice, "run_bench", fake_run)
    found = offset.threshold_mv("h", "c", tmp_path, 128, 3.3e-3, -2.0, 1.5)
    assert found == pytest.approx(-3.4)
    assert [params["low"] for _, _, params in given] == ["-3.5000m", "-8.0000m"]
    assert [params["high"] for _, _, params in given] == ["-0.5000m", "4.0000m"]
    assert all(deck == offset.THRESHOLD_DECK and includes == ["h", "c"]
               for deck, includes, _ in given)
    assert given[0][2]["resolution"] == "0.25m" and given[0][2]["mismatch"] == "3.300000e-03"
