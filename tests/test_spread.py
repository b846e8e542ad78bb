# Training at spread skews

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import margin  # noqa: E402
import swetra_bench as bench  # noqa: E402
import training  # noqa: E402

# Interpolator delays with uneven steps, ps
DELAYS_PS = [11.0, 14.0, 18.5, 21.0, 26.0, 29.5, 33.0, 36.0, 41.0, 44.5, 47.0, 52.0, 55.0, 58.5,
             62.0, 66.0]

# Peak margin (mV) and best sampling instant (ps) of each code's fake bathtub
BATHTUBS = {3: (10.0, 117.5), 2: (8.0, 130.0)}


def test_spread_skews_fall_one_in_each_eighth_of_the_period():
    print("the spread seed gives eight skews, one in each 31.25 ps of the period")
    skews = training.spread_skews_ps()
    assert skews == training.spread_skews_ps(seed=training.SPREAD_SEED)
    assert len(skews) == training.SPREAD_SKEWS == 8
    for index, skew in enumerate(skews):
        assert index * 31.25 <= skew < (index + 1) * 31.25
    assert training.spread_skews_ps(seed=training.SPREAD_SEED + 1) != skews
    assert training.SPREAD_SEED != training.SKEW_SEED
    print("  " + ", ".join(f"{skew:.2f}" for skew in skews) + " ps")
    with pytest.raises(ValueError):
        training.spread_skews_ps(count=0)


def point(skew, code, margin_mv, error_ps, words=11000):
    return {"skew_ps": skew, "done": True, "code": code, "setting": 5, "margin_mv": margin_mv,
            "best_error_ps": error_ps, "word_clocks": words}


def test_spread_figures_take_the_worst_of_each_in_either_order():
    print("worst margin and worst distance are found wherever they fall")
    points = [point(10.0, 3, 6.0, 1.0, 11200), point(40.0, 2, 9.0, 7.5), point(70.0, 3, 8.0, 2.0)]
    for order in (points, points[::-1]):
        figures = margin.spread_figures(order)
        assert figures["skews_margin_min_mv"] == 6.0
        assert figures["skews_best_error_max_ps"] == 7.5
        assert figures["skews_train_word_clocks_max"] == 11200
        assert figures["skews_trained"] == figures["skews_count"] == 3
    figures = margin.spread_figures(points)
    assert figures["skew1_code"] == 2 and figures["skew1_ps"] == 40.0
    assert figures["skew2_margin_mv"] == 8.0


def test_spread_figures_leave_out_the_worst_when_a_skew_did_not_train():
    print("an unfinished training leaves no worst figure, so its rows fail")
    figures = margin.spread_figures([point(10.0, 3, 9.0, 1.0),
                                     {"skew_ps": 40.0, "done": False}])
    assert figures["skews_trained"] == 1 and figures["skews_count"] == 2
    assert "skews_margin_min_mv" not in figures
    assert "skews_best_error_max_ps" not in figures
    assert "skew1_margin_mv" not in figures


def test_spread_figures_refuse_missing_or_garbled_points():
    print("no points, a missing figure, a NaN or a negative distance fails")
    with pytest.raises(ValueError):
        margin.spread_figures([])
    broken = point(10.0, 3, 9.0, 1.0)
    del broken["margin_mv"]
    with pytest.raises(KeyError):
        margin.spread_figures([broken])
    with pytest.raises(ValueError):
        margin.spread_figures([point(10.0, 3, math.nan, 1.0)])
    with pytest.raises(ValueError):
        margin.spread_figures([point(10.0, 3, 9.0, -2.0)])


def bathtub(code):
    """Statistical eye whose worst margin falls 0.5 mV a ps either side of its best instant."""
    peak, best = BATHTUBS[code]
    phases = 1e-12 * (np.arange(0.0, 250.0, 0.25) + training.EDGE_PS / 2)
    worst = 1e-3 * (peak - 0.5 * np.abs(np.arange(0.0, 250.0, 0.25) - best))
    return SimpleNamespace(phases=phases, margins=np.vstack([worst + 0.002, worst, worst + 0.001]),
                           phase=1e-12 * (best + training.EDGE_PS / 2))


def test_spread_training_judges_each_point_on_its_own_code_and_reuses_eyes(monkeypatch, tmp_path):
    print("each skew is judged on its code's eye, and an eye already known is not recomputed")
    values = {"ui_ps": 62.5, "clk_insertion_ps": 15.0, "aperture_ps": 8.0, "sample_gain": 0.9,
              **{f"pi_delay_ps_w{weight}": delay for weight, delay in enumerate(DELAYS_PS)}}
    trained = {90.0: (3, 0), 100.0: (2, 1), 30.0: (3, 16)}
    monkeypatch.setattr(training, "spread_skews_ps", lambda: list(trained))

    def fake_train(model_values, offsets, channel_path, folder, trace=None, skew=None):
        code, setting = trained[skew]
        return skew, {"train_done": 1, "eye_timeout": 0, "train_ctle_code": code,
                      "train_phase": setting, "train_word_clocks": 11000 + setting}

    analysed = []
    monkeypatch.setattr(training, "train_at_skew", fake_train)
    monkeypatch.setattr(margin, "terms_at_code",
                        lambda header, cells, folder, model_values, terms, code: {**terms,
                                                                                   "code": code})
    monkeypatch.setattr(margin, "analyse_code",
                        lambda model, response, step, model_values, terms, code:
                        analysed.append(code) or bathtub(code))

    known = {3: {"eye": bathtub(3), "terms": {"code": 3, "window": 1e-11, "slicer": 1e-3}}}
    figures = bench.spread_training("header", "cells", tmp_path, (None, None, None, "channel"),
                                    values, {}, known)
    assert analysed == [2]
    assert sorted(known) == [2, 3]

    # Instants 113.0, 126.0 and 115.5 ps against best instants 117.5, 130.0 and 117.5 ps
    assert figures["skew0_margin_mv"] == pytest.approx(10.0 - 0.5 * 4.5)
    assert figures["skew1_margin_mv"] == pytest.approx(8.0 - 0.5 * 4.0)
    assert figures["skew2_margin_mv"] == pytest.approx(10.0 - 0.5 * 2.0)
    assert figures["skew0_best_error_ps"] == pytest.approx(4.5)
    assert figures["skew2_best_error_ps"] == pytest.approx(2.0)
    assert figures["skews_margin_min_mv"] == pytest.approx(6.0)
    assert figures["skews_best_error_max_ps"] == pytest.approx(4.5)
    assert figures["skews_train_word_clocks_max"] == 11016
    assert [figures[f"skew{index}_code"] for index in range(3)] == [3, 2, 3]
