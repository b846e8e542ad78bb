# Slicer bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402


def linear_transfer(lsb_mv, offset_mv=0.0, magnitudes=slicer.MAGNITUDES):
    table = {}
    for magnitude in magnitudes:
        table[slicer.word(1, magnitude)] = offset_mv + lsb_mv * magnitude
        table[slicer.word(0, magnitude)] = offset_mv - lsb_mv * magnitude
    return table


def test_signed_axis_order():
    assert slicer.signed_position(slicer.word(1, 0)) == 0
    assert slicer.signed_position(slicer.word(0, 0)) == -1
    assert slicer.signed_position(slicer.word(0, 127)) == -128
    for position in (-128, -2, -1, 0, 1, 127):
        assert slicer.signed_position(slicer.code_at_position(position)) == position
    with pytest.raises(ValueError):
        slicer.signed_position(256)


def test_trim_figures_known_answer():
    figures = slicer.trim_figures(linear_transfer(2.5, offset_mv=1.0))
    assert figures["trim_span_mv"] == pytest.approx(127 * 2.5)
    assert figures["trim_step_mv"] == pytest.approx(2.5)
    assert figures["trim_offset0_mv"] == pytest.approx(1.0)
    # -0 and +0 share a threshold here, so the mean step is 254 steps over 255
    assert figures["trim_lsb_mv"] == pytest.approx(2.5 * 254 / 255)


def test_trim_figures_pick_the_worse_side_and_step():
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
    table = linear_transfer(2.0)
    table[slicer.word(1, 32)] = 60.0
    assert slicer.trim_figures(table)["trim_min_step_mv"] == pytest.approx(60.0 - 62.0)


def test_trim_figures_reject_missing_or_garbled_tables():
    table = linear_transfer(2.0)
    del table[slicer.word(0, 127)]
    with pytest.raises(ValueError):
        slicer.trim_figures(table)
    table = linear_transfer(2.0)
    table[slicer.word(1, 3)] = math.nan
    with pytest.raises(ValueError):
        slicer.trim_figures(table)


def test_code_for_threshold_interpolates_and_keeps_the_sign():
    table = linear_transfer(2.5)
    assert slicer.code_for_threshold(table, 100.0) == slicer.word(1, 40)
    assert slicer.code_for_threshold(table, -100.0) == slicer.word(0, 40)
    assert slicer.code_for_threshold(table, 5.0) == slicer.word(1, 2)
    assert slicer.code_for_threshold(table, 1000.0) == slicer.word(1, 127)
    with pytest.raises(ValueError):
        slicer.code_for_threshold({slicer.word(1, 0): 0.0}, 10.0)


def test_kick_figures_known_answer():
    time = np.arange(0, 200e-12, 0.5e-12)
    base = np.full_like(time, 0.15)
    bump = np.where((time >= 100e-12) & (time < 110e-12), 0.004, 0.0)
    figures = slicer.kick_figures(time, base + bump, time, base, 100e-12, 160e-12)
    assert figures["kick_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["kick_window_mv"] == pytest.approx(4.0 * 10 / 60, rel=0.05)
    assert figures["kick_peak_mv"] == pytest.approx(4.0)
    figures = slicer.kick_figures(time, base - bump, time, base, 100e-12, 160e-12)
    assert figures["kick_mv"] == pytest.approx(2.0, rel=0.05)
    with pytest.raises(ValueError):
        slicer.kick_figures(time, base, time, base, 160e-12, 100e-12)


def test_delay_equation_known_answer():
    values = {"c_ff": 2.0, "vthp": 0.2, "arm_ua": 100.0, "c_regen_ff": 4.0,
              "gm_regen_us": 400.0, "gm_in_us": 500.0, "supply": 0.7}
    integrate_ps, tau_ps, total_ps = slicer.delay_equation(values, 5e-3)
    assert integrate_ps == pytest.approx(4.0)
    assert tau_ps == pytest.approx(10.0)
    assert total_ps == pytest.approx(4.0 + 10.0 * math.log(0.35 / 0.005))
    assert slicer.delay_equation(values, 50e-3)[2] < total_ps


def precharge_waves(time, low_until_ps, which="outp"):
    """One output low from 0 until low_until_ps, then back at 0.7 V; the other stays high."""
    low = np.where(time < low_until_ps * 1e-12, 0.05, 0.7)
    high = np.full_like(time, 0.7)
    return (low, high) if which == "outp" else (high, low)


def test_precharge_margin_known_answer():
    time = np.arange(0, 300e-12, 0.5e-12)
    outp, outn = precharge_waves(time, 150.0)
    margin = slicer.precharge_margin(time, outp, outn, 0.7, 100e-12, 250e-12)
    assert margin == pytest.approx(100.0, abs=0.5)


def test_precharge_margin_picks_the_later_output_in_both_orders():
    time = np.arange(0, 300e-12, 0.5e-12)
    early = np.where(time < 120e-12, 0.05, 0.7)
    late = np.where(time < 180e-12, 0.05, 0.7)
    assert slicer.precharge_margin(time, early, late, 0.7, 100e-12, 250e-12) == pytest.approx(
        70.0, abs=0.5)
    assert slicer.precharge_margin(time, late, early, 0.7, 100e-12, 250e-12) == pytest.approx(
        70.0, abs=0.5)


def test_precharge_margin_fails_an_output_still_low():
    time = np.arange(0, 300e-12, 0.5e-12)
    outp, outn = precharge_waves(time, 280.0, which="outn")
    assert slicer.precharge_margin(time, outp, outn, 0.7, 100e-12, 250e-12) == -math.inf


def test_precharge_margin_rejects_missing_or_garbled_input():
    time = np.arange(0, 300e-12, 0.5e-12)
    high = np.full_like(time, 0.7)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time, high, high, 0.7, 100e-12, 250e-12)
    outp, outn = precharge_waves(time, 150.0)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time, outp, outn, 0.7, 250e-12, 100e-12)
    with pytest.raises(ValueError):
        slicer.precharge_margin(time[:5], outp[:5], outn[:5], 0.7, 0.0, 2e-12)
