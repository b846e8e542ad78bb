# Front-end bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
from swetra import fit, spice  # noqa: E402

FREQ = np.logspace(6, 11, 201)


def single_pole(resistance, tau):
    return resistance / (1 + 2j * math.pi * FREQ * tau)


def test_time_constant_known_pole():
    print("time constant of a single pole")
    assert frontend.time_constant(FREQ, single_pole(500.0, 5e-12)) == pytest.approx(5e-12, rel=0.01)
    assert frontend.time_constant(FREQ, single_pole(500.0, 2.5e-12)) == pytest.approx(2.5e-12, rel=0.01)


def test_time_constant_rejects_bad_sweeps():
    print("time constant of bad sweeps")
    with pytest.raises(ValueError):
        frontend.time_constant(FREQ, single_pole(500.0, 1e-15))
    with pytest.raises(ValueError):
        frontend.time_constant(FREQ[::-1], single_pole(500.0, 5e-12))
    with pytest.raises(ValueError):
        frontend.time_constant(FREQ, np.zeros(FREQ.size))


def test_residual_takes_the_worse_sign_in_both_orders():
    print("cal residual from the worse sign")
    vin = np.linspace(-0.1, 0.1, 201)
    rising = 0.02 * vin + 0.0005
    falling = -0.02 * vin + 0.0005
    assert frontend.worst_residual(vin, rising, 0.075) == pytest.approx(0.002)
    assert frontend.worst_residual(vin, falling, 0.075) == pytest.approx(0.002)
    assert frontend.worst_residual(vin[::-1], rising[::-1], 0.075) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        frontend.worst_residual(vin, rising, 0.2)


def test_lowest_level_covers_both_tails_and_signs():
    print("lowest tail level")
    vin = np.linspace(-0.3, 0.3, 61)
    tail_high = 0.25 + 0.2 * vin
    tail_low = 0.25 - 0.4 * vin
    assert frontend.lowest_at_levels(vin, (tail_high, tail_low), 0.2) == pytest.approx(0.17)
    assert frontend.lowest_at_levels(vin, (tail_low, tail_high), 0.2) == pytest.approx(0.17)


def test_compression_of_a_soft_limiter():
    print("compression of a soft limiter")
    vin = np.linspace(-0.3, 0.3, 601)
    vout = 0.1 * np.tanh(vin / 0.2)
    expected = 100 * (1 - 0.1 * math.tanh(1.0) / (0.5 * 0.2))
    assert frontend.compression_pct(vin, vout, 0.5, 0.2) == pytest.approx(expected, rel=1e-3)
    assert frontend.compression_pct(vin, 0.5 * vin, 0.5, 0.2) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        frontend.compression_pct(vin, vout, -0.5, 0.2)


def steps_with_overshoot(rise_peak, fall_peak):
    """Outer-level steps to +150 mV and back to -150 mV, each with a decaying overshoot."""
    time = np.arange(0, 1e-9, 0.5e-12)
    level = np.where(time < 0.3e-9, -0.15, np.where(time < 0.7e-9, 0.15, -0.15))
    rise = np.where(time >= 0.3e-9, np.exp(-(time - 0.3e-9) / 20e-12), 0.0)
    fall = np.where(time >= 0.7e-9, np.exp(-(time - 0.7e-9) / 20e-12), 0.0)
    return level + (rise_peak - 0.15) * rise * (time < 0.7e-9) - (fall_peak - 0.15) * fall


def test_peak_output_takes_the_larger_overshoot_of_either_sign():
    print("peak CTLE output over steps of both signs")
    assert frontend.peak_output(steps_with_overshoot(0.33, 0.25)) == pytest.approx(0.33, abs=1e-3)
    assert frontend.peak_output(steps_with_overshoot(0.25, 0.33)) == pytest.approx(0.33, abs=1e-3)
    assert frontend.peak_output(steps_with_overshoot(0.25, 0.2)) == pytest.approx(0.25, abs=1e-3)


def test_peak_output_rejects_a_garbled_run():
    print("peak CTLE output of an empty or garbled run")
    with pytest.raises(ValueError):
        frontend.peak_output([])
    with pytest.raises(ValueError):
        frontend.peak_output([0.1, math.nan, -0.2])


def sampling_run(depths, centre_ps=5.0):
    """Constant 40 mV with a dip of each given depth (mV) centre_ps after each bank opens."""
    time = np.arange(0.0, 560e-12, 0.5e-12)
    phases = []
    for phase in range(4):
        rise = (62.5 * phase + 15.0) * 1e-12
        cycle = (time - rise) % 250e-12
        phases.append(np.where(cycle < 125e-12, 0.7, 0.0) if phase != 3
                      else np.where((time - 15e-12) % 250e-12 < 62.5e-12, 0.7,
                                    np.where(cycle < 125e-12, 0.7, 0.0)))
    diff = np.full(time.size, 0.040)
    for bank, depth in enumerate(depths):
        opening = (62.5 * ((bank + 1) % 4) + 15.0) * 1e-12
        for period in range(3):
            middle = opening + period * 250e-12 + centre_ps * 1e-12
            diff -= 1e-3 * depth * np.exp(-0.5 * ((time - middle) / 2e-12) ** 2)
    return time, diff, phases


def test_sampling_gain_of_a_known_dip():
    time, diff, phases = sampling_run([4.0, 4.0, 4.0, 4.0])
    gains = frontend.sampling_gains(time, diff, phases, 5e-12)
    assert gains == pytest.approx([0.9] * 4, abs=2e-3)

    # one ps off the dip's centre reads less of it
    assert all(gain > 0.9 for gain in frontend.sampling_gains(time, diff, phases, 7e-12))


def test_sampling_gain_keeps_each_bank_on_its_own_window():
    time, diff, phases = sampling_run([2.0, 4.0, 8.0, 16.0])
    gains = frontend.sampling_gains(time, diff, phases, 5e-12)
    assert gains == pytest.approx([0.95, 0.9, 0.8, 0.6], abs=0.01)
    reverse = frontend.sampling_gains(*sampling_run([16.0, 8.0, 4.0, 2.0]), 5e-12)
    assert reverse == pytest.approx([0.6, 0.8, 0.9, 0.95], abs=0.01)


def test_sampling_gain_refuses_bad_runs():
    time, diff, phases = sampling_run([4.0] * 4)
    with pytest.raises(ValueError):
        frontend.sampling_gains(time, diff, phases[:3], 5e-12)
    with pytest.raises(ValueError):
        frontend.sampling_gains(time, 0 * diff, phases, 5e-12)
    with pytest.raises(ValueError):
        frontend.sampling_gains(time, diff[:-5], phases, 5e-12)
    with pytest.raises(ValueError):
        frontend.sampling_gains(time, diff, phases, 100e-12)
    with pytest.raises(ValueError):
        frontend.sampling_gains(time[:200], diff[:200], [p[:200] for p in phases], 5e-12)


# Model fit of one front-end run

FIT_FREQ = np.logspace(6, 11, 201)
FIT_VIN = np.linspace(-0.25, 0.25, 201)


def write_front_end_run(folder, zeros_ghz, cpad_ff=77.0):
    for code, zero in enumerate(zeros_ghz):
        response = fit.ctle_response(FIT_FREQ, 0.63, zero, 4 * zero + 5, 36.0)
        np.savetxt(folder / f"gain_code{code:03b}",
                   np.column_stack([FIT_FREQ, response.real, response.imag]))
    zin = 1 / (1 / 100 + 2j * math.pi * FIT_FREQ * cpad_ff * 1e-15)
    np.savetxt(folder / "zin", np.column_stack([FIT_FREQ, zin.real, zin.imag]))
    vout = fit.compression(0.63 * FIT_VIN, 0.3, 1.4)
    np.savetxt(folder / "transfer_run",
               np.column_stack([FIT_VIN, FIT_VIN, FIT_VIN, vout, FIT_VIN, FIT_VIN, FIT_VIN, FIT_VIN]))


def test_model_fit_reads_code_7_and_the_pad(tmp_path):
    print("model peaking and return loss from a synthetic front-end run")
    zeros = [8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5]
    write_front_end_run(tmp_path, zeros)
    figures = frontend.model_fit(tmp_path, 1.0)
    expected = fit.ctle_peaking_db(0.63, 1.5, 11.0, 36.0)
    assert figures["model_ctle_peaking_db"] == pytest.approx(expected, abs=0.05)
    assert figures["model_ctle_peaking_db"] > fit.ctle_peaking_db(0.63, 8.0, 37.0, 36.0) + 3
    assert figures["model_return_loss_db"] == pytest.approx(fit.pad_return_loss_db(100, 77),
                                                            abs=0.05)
    assert figures["model_ctle_fit_error_db"] < 0.05

    # Code 0 at the peaking of code 7 and the other way round reads the other value
    write_front_end_run(tmp_path, zeros[::-1])
    swapped = frontend.model_fit(tmp_path, 1.0)
    assert swapped["model_ctle_peaking_db"] == pytest.approx(
        fit.ctle_peaking_db(0.63, 8.0, 37.0, 36.0), abs=0.05)

    # A pad with twice the capacitance returns less
    write_front_end_run(tmp_path, zeros, cpad_ff=154.0)
    assert frontend.model_fit(tmp_path, 1.0)["model_return_loss_db"] < (
        figures["model_return_loss_db"] - 4)


def test_model_fit_fails_on_a_missing_or_garbled_run(tmp_path):
    print("model fit of a run with a code missing, then with a garbled sweep")
    write_front_end_run(tmp_path, [8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5])
    (tmp_path / "gain_code111").unlink()
    with pytest.raises(spice.SimulationError):
        frontend.model_fit(tmp_path, 1.0)
    write_front_end_run(tmp_path, [8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5])
    (tmp_path / "zin").write_text("1e6 100 nan\n2e6 100\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        frontend.model_fit(tmp_path, 1.0)
    write_front_end_run(tmp_path, [8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5])
    with pytest.raises(ValueError):
        frontend.model_fit(tmp_path, 0.0)
