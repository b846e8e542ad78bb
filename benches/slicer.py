# Slicer bench
import argparse
import functools
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from swetra import measure as waveform  # noqa: E402
from swetra import spice  # noqa: E402
import frontend  # noqa: E402
import training  # noqa: E402

TRIM_DECK = ROOT / "benches/slicer_trim.sp"
THRESHOLD_DECK = ROOT / "benches/slicer_threshold.sp"
RACE_DECK = ROOT / "benches/slicer_race.sp"
KICK_DECK = ROOT / "benches/slicer_kick.sp"
DELAY_DECK = ROOT / "benches/slicer_delay.sp"
LATCH_DECK = ROOT / "benches/slicer_latch.sp"
HOLD_DECK = ROOT / "benches/slicer_hold.sp"
LATCH_THRESHOLD_DECK = ROOT / "benches/slicer_latch_threshold.sp"
APERTURE_DECK = ROOT / "benches/slicer_aperture.sp"

# A trim code is the 8-bit word on code7..code0: 128 * sign + magnitude. Each bit alone
# and each run of ones from bit 0 fix the model's bit currents and current map. With
# bit 6 set, the lower bits' weights move by up to 1 mV at ss_hot, so the carries into
# 80 and 96 are measured too.
MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 79, 80, 95, 96, 127)

# A slicer's own offset scales its trim's reach. Skews of five sigma (11 mV) of
# delvtrand either way, each cancelled at magnitude 64, give the model its gain points.
GAIN_DELVTRAND_MV = 55.0
GAIN_MAGNITUDE = 64
BOLTZMANN = 1.380649e-23
NOISE_GAMMA = 1.0
KICK_SPAN_PS = 20.0

# The delay equation ends regeneration at this differential output, as a fraction of the supply
SWING_FRACTION = 0.5

# Grid of the regeneration fit, fine against a time constant of 2 to 4 ps
FIT_STEP_PS = 0.05

# Hold runs switch to the opposite symbol this long after the window opens
SMALL_INPUT_MV = 5.0
SWITCH_PS = (10.0, 20.0, 30.0, 40.0, 50.0)
SWITCH_TOLERANCE_PS = 1.0

# A held or flipped latch has settled within this time after the window closes, and the
# hold deck stops soon after
HOLD_SPAN_PS = 60.0
APERTURE_RESOLUTION_PS = 0.25

# A node of the netlist; device-internal nodes and branch currents carry a '#'
NODE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def word(sign, magnitude):
    if sign not in (0, 1) or not 0 <= magnitude <= 127:
        raise ValueError(f"no trim code with sign {sign} and magnitude {magnitude}")
    return 128 * sign + magnitude


def signed_position(code):
    """Place a word on the signed axis ..., -1, -0, +0, +1, ... as an integer."""
    if not 0 <= code <= 255:
        raise ValueError(f"trim code {code} is outside 0..255")
    magnitude = code % 128
    return magnitude if code >= 128 else -magnitude - 1


def code_at_position(position):
    return word(1, position) if position >= 0 else word(0, -position - 1)


def trim_figures(transfer):
    """Span, step, mean step and offset from thresholds in mV keyed by word."""
    for needed in (word(0, 127), word(0, 0), word(1, 0), word(1, 127)):
        if needed not in transfer:
            raise ValueError(f"transfer table lacks code {needed}")
    values = {signed_position(code): float(mv) for code, mv in transfer.items()}
    if not all(math.isfinite(mv) for mv in values.values()):
        raise ValueError("transfer table holds a non-finite threshold")
    positions = sorted(values)

    # Steps only between codes that are neighbours on the signed axis
    steps = [values[b] - values[a] for a, b in zip(positions, positions[1:]) if b == a + 1]
    if not steps:
        raise ValueError("transfer table holds no adjacent codes")
    low, high = positions[0], positions[-1]
    return {
        "trim_span_mv": min(values[127] - values[0], values[-1] - values[-128]),
        "trim_step_mv": max(abs(step) for step in steps),
        "trim_min_step_mv": min(steps),
        "trim_lsb_mv": (values[high] - values[low]) / (high - low),
        "trim_offset0_mv": values[0],
    }


def cancelling_word(offset_mv):
    """Word of GAIN_MAGNITUDE on the side that moves the threshold against an offset."""
    if not math.isfinite(offset_mv) or offset_mv == 0:
        raise ValueError(f"an offset of {offset_mv} mV has no side to cancel it from")
    return word(0 if offset_mv > 0 else 1, GAIN_MAGNITUDE)


def trim_gain(transfer, skewed):
    """Gain points of the model from the nominal transfer and two skewed slicers.

    skewed holds, for each skew, its thresholds in mV at the +0 word and at the word that
    cancels it. The offset is the +0 threshold less the nominal one, and the gain is the
    skewed slicer's move from +0 to that word over the nominal slicer's.
    """
    zero = word(1, 0)
    points = []
    for thresholds in skewed:
        if zero not in thresholds or len(thresholds) != 2:
            raise ValueError(f"a skewed slicer needs word {zero} and one other, got "
                             f"{sorted(thresholds)}")
        (other,) = set(thresholds) - {zero}
        values = [thresholds[zero], thresholds[other], transfer.get(zero, math.nan),
                  transfer.get(other, math.nan)]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"skewed or nominal threshold at word {zero} or {other} is missing")
        offset = values[0] - values[2]
        if other != cancelling_word(offset):
            raise ValueError(f"word {other} does not cancel an offset of {offset:+.2f} mV")
        points.append((offset, (values[1] - values[0]) / (values[3] - values[2])))
    points.sort()
    if len(points) != 2 or not points[0][0] < 0 < points[1][0]:
        raise ValueError("the skewed slicers must move the threshold one each way")
    if not all(gain > 0 for _, gain in points):
        raise ValueError("a skewed slicer's trim moved the wrong way")
    (low_mv, low), (high_mv, high) = points
    return dict(zip(training.TRIM_GAIN, (low_mv, low, high_mv, high)))


def code_for_threshold(transfer, target_mv):
    """Word whose threshold is nearest target_mv, interpolated between measured words."""
    if len(transfer) < 2:
        raise ValueError("transfer table needs at least two codes")
    points = sorted((signed_position(code), float(mv)) for code, mv in transfer.items())
    positions = np.array([point[0] for point in points], dtype=float)
    thresholds = np.array([point[1] for point in points])
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("transfer table holds a non-finite threshold")
    every = np.arange(positions[0], positions[-1] + 1)
    estimate = np.interp(every, positions, thresholds)
    return code_at_position(int(every[np.argmin(np.abs(estimate - target_mv))]))


def kick_figures(time_on, diff_on, time_off, diff_off, opens, closes):
    """Error of the slicer-input difference over the next bank's window, in mV."""
    if not closes > opens:
        raise ValueError("next bank's window is empty")
    error = np.asarray(diff_on) - np.interp(time_on, time_off, diff_off)
    window = (time_on >= opens) & (time_on <= closes)
    early = (time_on >= opens) & (time_on <= opens + KICK_SPAN_PS * 1e-12)
    if window.sum() < 10 or early.sum() < 5:
        raise ValueError("too few points inside the next bank's window")
    signed = np.trapezoid(error[early], time_on[early]) / np.ptp(time_on[early])
    return {
        "kick_mv": 1e3 * abs(signed),
        "kick_signed_mv": 1e3 * signed,
        "kick_window_mv": 1e3 * abs(np.trapezoid(error[window], time_on[window])
                                    / np.ptp(time_on[window])),
        "kick_peak_mv": 1e3 * np.max(np.abs(error[window])),
    }


def all_high(time, levels, moment, supply):
    """True when every level is above 90 % of the supply at one moment."""
    time = np.asarray(time, dtype=float)
    if not levels:
        raise ValueError("no levels to judge")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"moment {moment:g} s is outside the run")
    return all(np.interp(moment, time, np.asarray(level, dtype=float)) > 0.9 * supply
               for level in levels)


def precharge_margin(time, outp, outn, supply, closes, opens):
    """Time in ps from both outputs last rising above 95 % of the supply to the next opening."""
    if not opens > closes:
        raise ValueError("next window opens before this one closes")
    time = np.asarray(time)
    lowest = np.minimum(np.asarray(outp), np.asarray(outn))
    level = 0.95 * supply
    span = (time >= closes) & (time <= opens)
    if span.sum() < 10:
        raise ValueError("too few points between the window's close and the next opening")
    below = np.flatnonzero(span & (lowest < level))
    if below.size == 0:
        raise ValueError("neither output was low after the window closed")

    # Outputs still low at the next opening have no margin at all
    last = below[-1]
    if time[last] >= time[span][-1]:
        return -math.inf
    recovered = time[last] + (level - lowest[last]) * (time[last + 1] - time[last]) / (
        lowest[last + 1] - lowest[last])
    return 1e12 * (opens - recovered)


def equation_swing(supply):
    """Differential output in volts at which the delay equation ends regeneration."""
    if not supply > 0:
        raise ValueError(f"supply of {supply} V is not positive")
    return SWING_FRACTION * supply


def delay_equation(values, input_v):
    """Terms of the reference's T_SA = C |Vthp| / I + tau ln(dV / dV0), in ps and mV."""
    names = ("c_ff", "vthp", "arm_ua", "c_regen_ff", "gm_regen_us", "gm_in_us", "supply")
    for name in names:
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"delay term {name} is missing or not positive")
    if not input_v > 0:
        raise ValueError(f"input of {input_v} V is not positive")
    integrate_ps = values["c_ff"] * values["vthp"] / values["arm_ua"] * 1e3
    tau_ps = values["c_regen_ff"] / values["gm_regen_us"] * 1e3
    start_v = values["gm_in_us"] * input_v * values["vthp"] / values["arm_ua"]
    swing_v = equation_swing(values["supply"])
    return {
        "integrate_ps": integrate_ps,
        "tau_ps": tau_ps,
        "start_mv": 1e3 * start_v,
        "swing_mv": 1e3 * swing_v,
        "total_ps": integrate_ps + tau_ps * max(0.0, math.log(swing_v / start_v)),
    }


def sense_delays(time, ckb, outp, outn, q, supply):
    """Window start to |outp - outn| at the equation's swing and to q at half the supply, in ps."""
    time = np.asarray(time, dtype=float)
    opens = waveform.crossing_time(time, ckb, supply / 2, rising=True)
    split = np.abs(np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float))
    resolved = waveform.crossing_time(time, split, equation_swing(supply), rising=True,
                                      after=opens)
    held = waveform.crossing_time(time, q, supply / 2, rising=True, after=opens)
    return 1e12 * (resolved - opens), 1e12 * (held - opens)


def sense_phases(time, ckb, cut, outp, outn, supply):
    """Integration up to the cut and regeneration after it, in ps and mV.

    The cut is the fall of the slicer's cut node through half the supply. The time
    constant is the least-squares slope of ln|outp - outn| from the cut to the
    equation's swing, on a uniform grid so that ngspice's uneven steps weigh nothing.
    """
    time = np.asarray(time, dtype=float)
    outp, outn = (np.asarray(vector, dtype=float) for vector in (outp, outn))
    opens = waveform.crossing_time(time, ckb, supply / 2, rising=True)
    cut_at = waveform.crossing_time(time, cut, supply / 2, rising=False, after=opens)
    split = np.abs(outp - outn)
    resolved = waveform.crossing_time(time, split, equation_swing(supply), rising=True,
                                      after=cut_at)
    start = float(np.interp(cut_at, time, split))

    # Fit the growth between the cut and the swing
    grid = np.arange(cut_at, resolved, 1e-12 * FIT_STEP_PS)
    if grid.size < 10:
        raise ValueError(f"only {grid.size} fit points between the cut and the swing")
    growth = np.interp(grid, time, split)
    if not np.all(growth > 0):
        raise ValueError("the output difference vanishes after the cut")
    slope = np.polyfit(grid - cut_at, np.log(growth), 1)[0]
    if not slope > 0:
        raise ValueError("the output difference does not grow after the cut")
    return {
        "integration_ps": 1e12 * (cut_at - opens),
        "cut_dv_mv": 1e3 * start,
        "cut_fall_mv": 1e3 * (supply - float(np.interp(cut_at, time, (outp + outn) / 2))),
        "regeneration_ps": 1e12 * (resolved - cut_at),
        "fit_tau_ps": 1e12 / slope,
    }


def cut_equation(values, input_v, integration_ps):
    """Terms of T_SA = t_int + tau ln(dV / ((gm / I) dVin (VDD - V_bal))), in ps and mV.

    gm and I are the input pair's transconductance and the arm current at the start of
    evaluation, V_bal the level that both outputs reach with the cut closed, and tau
    the differential time constant of the latch alone at that level.
    """
    names = ("arm_ua", "gm_in_us", "balanced", "c_diff_ff", "g_diff_us", "supply")
    for name in names:
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"delay term {name} is missing or not positive")
    if not values["balanced"] < values["supply"]:
        raise ValueError(f"balanced level of {values['balanced']} V is not below the supply")
    if not input_v > 0 or not integration_ps > 0:
        raise ValueError(f"input of {input_v} V or integration of {integration_ps} ps is "
                         "not positive")
    fall_v = values["supply"] - values["balanced"]
    start_v = values["gm_in_us"] / values["arm_ua"] * input_v * fall_v
    tau_ps = values["c_diff_ff"] / values["g_diff_us"] * 1e3
    regeneration_ps = tau_ps * max(0.0, math.log(equation_swing(values["supply"]) / start_v))
    return {
        "fall_mv": 1e3 * fall_v,
        "start_mv": 1e3 * start_v,
        "tau_ps": tau_ps,
        "regeneration_ps": regeneration_ps,
        "total_ps": integration_ps + regeneration_ps,
    }


def split_runs(time, vectors):
    """Cut runs that wrdata appended to one file apart where time starts again."""
    time = np.asarray(time, dtype=float)
    vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    if any(vector.shape != time.shape for vector in vectors):
        raise ValueError("vectors and time differ in length")
    starts = np.concatenate([[0], np.flatnonzero(np.diff(time) < 0) + 1, [time.size]])
    runs = []
    for start, stop in zip(starts, starts[1:]):
        if stop - start < 10:
            raise ValueError(f"run {len(runs)} holds only {stop - start} points")
        runs.append((time[start:stop], [vector[start:stop] for vector in vectors]))
    return runs


def hold_run(time, cka, ckb, vin, outp, outn, q, supply):
    """Sign, switch time and latch levels of one hold run.

    q is read over HOLD_SPAN_PS from the window's close, the output that should stay
    high from the opening to the close.
    """
    time = np.asarray(time, dtype=float)
    vin, outp, outn, q = (np.asarray(vector, dtype=float) for vector in (vin, outp, outn, q))
    opens = waveform.crossing_time(time, ckb, supply / 2, rising=True)
    closes = waveform.crossing_time(time, cka, supply / 2, rising=False, after=opens)
    settled = closes + 1e-12 * HOLD_SPAN_PS
    if time[-1] < settled:
        raise ValueError(f"the run ends {1e12 * (time[-1] - closes):.1f} ps after the window "
                         f"closes, short of {HOLD_SPAN_PS:g} ps")
    before = vin[time <= opens]
    if before.size == 0 or np.all(before == 0):
        raise ValueError("no input before the window opens")
    sign = 1 if np.mean(before) > 0 else -1
    try:
        switch_ps = 1e12 * (waveform.crossing_time(time, vin, 0.0, rising=sign < 0, after=opens)
                            - opens)
    except ValueError:
        switch_ps = None
    after = (time >= closes) & (time <= settled)
    window = (time >= opens) & (time <= closes)
    if after.sum() < 10 or window.sum() < 10:
        raise ValueError("too few points in the window or the precharge after it")
    winner = outp if sign > 0 else outn
    return {
        "sign": sign,
        "switch_ps": switch_ps,
        "final_mv": 1e3 * float(vin[-1]),
        "q_low": float(q[after].min()) / supply,
        "q_high": float(q[after].max()) / supply,
        "winner_low": float(winner[window].min()),
    }


def flipped(run):
    """True when q left the side of the run's 5 mV decision after the window."""
    return run["q_low"] < 0.5 if run["sign"] > 0 else run["q_high"] > 0.5


def hold_figures(runs, set_threshold, reset_threshold):
    """Flips over hold runs of both signs, then latch levels and margin of those that held.

    A positive decision sets q through outn (s_n) while outp (r_n) must stay above the
    reset threshold, and a negative one the other way round. A figure with no held run
    behind it is NaN.
    """
    for sign in (1, -1):
        switches = sorted(run["switch_ps"] for run in runs
                          if run["sign"] == sign and run["switch_ps"] is not None)
        references = [run for run in runs if run["sign"] == sign and run["switch_ps"] is None]
        if len(references) != 1:
            raise ValueError(f"{len(references)} runs without a switch for sign {sign:+d}")
        if len(switches) != len(SWITCH_PS) or any(
                abs(found - wanted) > SWITCH_TOLERANCE_PS
                for found, wanted in zip(switches, SWITCH_PS)):
            raise ValueError(f"switch times {switches} for sign {sign:+d} are not {SWITCH_PS} ps")
    held = [run for run in runs if not flipped(run)]
    ones = [run["q_low"] for run in held if run["sign"] > 0]
    zeros = [run["q_high"] for run in held if run["sign"] < 0]
    margins = [run["winner_low"] - (reset_threshold if run["sign"] > 0 else set_threshold)
               for run in held]
    return {
        "hold_flips": len(runs) - len(held),
        "hold_runs": len(runs),
        "hold_q_min": min(ones) if ones else math.nan,
        "hold_q_max": max(zeros) if zeros else math.nan,
        "hold_winner_min_mv": 1e3 * min(run["winner_low"] for run in held) if held else math.nan,
        "latch_threshold_mv": 1e3 * max(set_threshold, reset_threshold),
        "hold_margin_mv": 1e3 * min(margins) if margins else math.nan,
    }


def aperture_centre(values):
    """Aperture centre in ps from the deck's bisection, which must bracket one flip."""
    early, late, low, high = spice.need(values, "decision_early", "decision_late",
                                        "aperture_low_ps", "aperture_high_ps")
    if not (early > 0 and late < 0):
        raise ValueError(f"the step times do not bracket a flip ({early:+.3f} V, {late:+.3f} V)")
    if not 0 <= high - low <= APERTURE_RESOLUTION_PS:
        raise ValueError(f"aperture bracket {low:g} to {high:g} ps did not close")
    return (low + high) / 2


def header_temperature(header):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{header} gives no .temp")
    return float(match.group(1))


def run_deck(deck, header, cells, folder, params=None, outputs=()):
    return spice.figures(spice.run_bench(deck, folder, [header, cells], params, outputs))


def threshold_mv(header, cells, folder, code):
    """Threshold in mV of the slicer with its trim at one word, by bisection."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    signed_position(code)
    values = run_deck(THRESHOLD_DECK, header, cells, folder, {"word": int(code)})
    return spice.need(values, "threshold_mv")[0]


def nodesets(vectors):
    """.nodeset lines from the first point of a transient's vectors, its operating point.

    Time, branch currents and the devices' internal nodes (named with '#') are left out.
    """
    lines = []
    for name, values in vectors.items():
        if name == "time" or not NODE_NAME.match(name):
            continue
        value = float(values[0])
        if not math.isfinite(value):
            raise spice.SimulationError(f"the operating point of {name} is {value}")
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise spice.SimulationError("the operating point holds no node voltage")
    return "\n".join(["* node voltages of the operating point, a start for every solve"] + lines) + "\n"


def operating_point(deck, header, cells, folder):
    """Nodeset include from the operating point of a deck's first transient.

    A transient of one point is run, so that the deck's .ic lines hold their nodes as
    they do in every run of the deck itself; a plain op would let a latch settle on
    either side, and a start on the wrong side costs more than a start from zero.
    """
    folder = Path(folder)
    head, marker, _ = Path(deck).read_text().partition(".control")
    if not marker:
        raise spice.SimulationError(f"{Path(deck).name} has no control section")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{Path(deck).stem}_op.sp"
    copy.write_text(head + ".control\nset num_threads=1\ntran 1p 1p\nset wr_singlescale\n"
                    "set wr_vecnames\nwrdata operating_point.dat all\necho deck_finished\n"
                    ".endc\n.end\n")
    spice.run_bench(copy, folder, [header, cells], outputs=("operating_point.dat",))
    path = folder / "nodeset.sp"
    path.write_text(nodesets(spice.read_wrdata(folder / "operating_point.dat")))
    return path


def trim_transfer(header, cells, folder):
    """Thresholds in mV keyed by word for the magnitudes in MAGNITUDES at both signs.

    Every search run starts its operating point from that of the first word, which
    takes about a tenth of the Newton work of a start from zero.
    """
    folder = Path(folder)
    start = operating_point(TRIM_DECK, header, cells, folder / "operating_point")
    values = spice.figures(spice.run_bench(TRIM_DECK, folder, [header, cells, start]))
    names = [f"threshold_{word(sign, magnitude)}" for sign in (0, 1) for magnitude in MAGNITUDES]
    return {int(name.split("_")[1]): value
            for name, value in zip(names, spice.need(values, *names))}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def race(header, cells, folder):
    """Window start to a held latch output with the shortest window, and the precharge after it."""
    values = run_deck(RACE_DECK, header, cells, folder, outputs=("race_outputs.dat",))
    race_ps, window, first, held = spice.need(values, "race_ps", "window_ps", "first_q",
                                              "held_min")
    if not 57.0 <= window <= 59.0:
        raise spice.SimulationError(f"race window is {window:.1f} ps, not 58 ps")

    # A latch that took the wrong first decision or lost the second has no race time
    results = {"race_ps": race_ps if first < 0.1 and held > 0.9 else math.inf,
               "race_window_ps": window}

    # Precharge after the first window, before the second opens
    time, (outp, outn, cka, ckb) = spice.read_vectors(folder / "race_outputs.dat", 4)
    supply = spice.need(values, "supply")[0]
    closes = waveform.crossing_time(time, cka, supply / 2, rising=False)
    opens = waveform.crossing_time(time, ckb, supply / 2, rising=True, after=closes)
    results["precharge_margin_ps"] = precharge_margin(time, outp, outn, supply, closes, opens)
    return results


def hold(header, cells, folder, opposite_mv):
    """Hold figures for a 5 mV decision of each sign followed by the opposite symbol."""
    if not math.isfinite(opposite_mv) or opposite_mv <= SMALL_INPUT_MV:
        raise ValueError(f"opposite symbol of {opposite_mv} mV is not a usable amplitude")
    thresholds = run_deck(LATCH_THRESHOLD_DECK, header, cells, Path(folder) / "latch_threshold")
    set_threshold, reset_threshold = spice.need(
        thresholds, "latch_set_threshold_mv", "latch_reset_threshold_mv")
    values = run_deck(HOLD_DECK, header, cells, folder,
                      {"small": f"{SMALL_INPUT_MV:g}m", "opposite": f"{opposite_mv:.3f}m"},
                      outputs=("hold.dat",))
    supply = spice.need(values, "supply")[0]
    time, vectors = spice.read_vectors(folder / "hold.dat", 6)
    runs = [hold_run(run_time, *run_vectors, supply)
            for run_time, run_vectors in split_runs(time, vectors)]

    # the deck must have switched to the amplitude asked for
    for run in runs:
        if run["switch_ps"] is not None and abs(abs(run["final_mv"]) - opposite_mv) > 1.0:
            raise spice.SimulationError(
                f"hold run ended at {run['final_mv']:.1f} mV, not {opposite_mv:.1f} mV")
    figures = hold_figures(runs, set_threshold / 1e3, reset_threshold / 1e3)
    figures["hold_opposite_mv"] = opposite_mv
    return figures


def aperture(header, cells, folder):
    values = run_deck(APERTURE_DECK, header, cells, folder)
    return {"aperture_ps": aperture_centre(values)}


def kick(header, cells, folder):
    """Kick of bank 0, after a positive outer symbol, on bank 1's window."""
    values = run_deck(KICK_DECK, header, cells, folder, outputs=("kick_on.dat", "kick_off.dat"))
    supply = spice.need(values, "supply")[0]
    time_on, (cp_on, cn_on, phase1, phase2, *decisions) = spice.read_vectors(
        folder / "kick_on.dat", 7)
    time_off, (cp_off, cn_off, *_) = spice.read_vectors(folder / "kick_off.dat", 7)
    opens = waveform.crossing_time(time_on, phase2, supply / 2, rising=True)
    closes = waveform.crossing_time(time_on, phase1, supply / 2, rising=False, after=opens)
    if not all_high(time_on, decisions, closes, supply):
        raise spice.SimulationError("bank 0 did not decide the positive outer symbol")
    return kick_figures(time_on, cp_on - cn_on, time_off, cp_off - cn_off, opens, closes)


def delay_terms(header, cells, folder, transients):
    """Operating-point terms of the delay equation, with the delay runs when transients is set."""
    values = run_deck(DELAY_DECK, header, cells, folder, {"transients": int(transients)},
                      outputs=("delay_5m.dat", "delay_50m.dat"))
    names = ("supply", "arm_ua", "vthp", "gm_in_us", "c_ff", "gm_regen_us", "c_regen_ff",
             "balanced", "c_diff_ff", "g_diff_us")
    return dict(zip(names, spice.need(values, *names)))


def noise_estimate_mv(header, values):
    """Input-referred noise in mV over the small-input integration of the delay equation."""
    small = delay_equation(values, 5e-3)
    kelvin = header_temperature(header) + 273.15
    integration = (small["integrate_ps"] + small["tau_ps"]) * 1e-12
    gm = values["gm_in_us"] * 1e-6
    return 1e3 * math.sqrt(4 * BOLTZMANN * kelvin * NOISE_GAMMA / (gm * integration))


def delay(header, cells, folder):
    """Both delay equations by term, the simulated phases and delays, and the noise estimate."""
    values = delay_terms(header, cells, folder, transients=True)
    reference = delay_equation(values, 5e-3)
    simulated = {}
    for label in ("5m", "50m"):
        time, (ckb, outp, outn, q, cut) = spice.read_vectors(folder / f"delay_{label}.dat", 5)
        simulated[label] = (sense_delays(time, ckb, outp, outn, q, values["supply"]),
                            sense_phases(time, ckb, cut, outp, outn, values["supply"]))
    (sim_ps, q_ps), phases = simulated["5m"]
    (sim_50mv_ps, q_50mv_ps), phases_50mv = simulated["50m"]
    small = cut_equation(values, 5e-3, phases["integration_ps"])
    large = cut_equation(values, 50e-3, phases_50mv["integration_ps"])
    results = {
        "tsa_c_ff": values["c_ff"],
        "tsa_vthp_mv": 1e3 * values["vthp"],
        "tsa_arm_ua": values["arm_ua"],
        "c_vthp_over_i_ps": reference["integrate_ps"],
        "tsa_c_regen_ff": values["c_regen_ff"],
        "tsa_gm_regen_us": values["gm_regen_us"],
        "tsa_tau_ps": reference["tau_ps"],
        "tsa_gm_in_us": values["gm_in_us"],
        "tsa_dv0_mv": reference["start_mv"],
        "tsa_dv0_50mv_mv": delay_equation(values, 50e-3)["start_mv"],
        "tsa_dv_mv": reference["swing_mv"],
        "tsa_reference_ps": reference["total_ps"],
        "tsa_reference_error_pct": 100 * (reference["total_ps"] - sim_ps) / sim_ps,

        # integration up to the cut
        "tsa_integration_ps": phases["integration_ps"],
        "tsa_balanced_fall_mv": small["fall_mv"],
        "tsa_cut_fall_mv": phases["cut_fall_mv"],
        "tsa_int_dv_mv": small["start_mv"],
        "tsa_cut_dv_mv": phases["cut_dv_mv"],

        # regeneration after the cut
        "tsa_c_diff_ff": values["c_diff_ff"],
        "tsa_g_diff_us": values["g_diff_us"],
        "tsa_regen_tau_ps": small["tau_ps"],
        "tsa_regen_fit_ps": phases["fit_tau_ps"],
        "tsa_regeneration_equation_ps": small["regeneration_ps"],
        "tsa_regeneration_ps": phases["regeneration_ps"],
        "tsa_equation_ps": small["total_ps"],
        "tsa_sim_ps": sim_ps,
        "tsa_q_ps": q_ps,
        "tsa_error_pct": 100 * (small["total_ps"] - sim_ps) / sim_ps,

        # the same at 50 mV
        "tsa_int_dv_50mv_mv": large["start_mv"],
        "tsa_cut_dv_50mv_mv": phases_50mv["cut_dv_mv"],
        "tsa_regen_fit_50mv_ps": phases_50mv["fit_tau_ps"],
        "tsa_regeneration_50mv_ps": phases_50mv["regeneration_ps"],
        "tsa_equation_50mv_ps": large["total_ps"],
        "tsa_sim_50mv_ps": sim_50mv_ps,
        "tsa_q_50mv_ps": q_50mv_ps,
        "tsa_error_50mv_pct": 100 * (large["total_ps"] - sim_50mv_ps) / sim_50mv_ps,
    }
    results["noise_estimate_mv"] = noise_estimate_mv(header, values)
    return results


def noise(header, cells, folder):
    """Noise estimate alone, from the delay deck without its transients."""
    values = delay_terms(header, cells, folder, transients=False)
    return {"noise_estimate_mv": noise_estimate_mv(header, values)}


def latch(header, cells, folder):
    values = run_deck(LATCH_DECK, header, cells, folder)
    return {"latch_min_pulse_ps": spice.need(values, "latch_min_pulse_ps")[0]}


def trim(header, cells, folder, transfer):
    """Trim figures, with the thresholds keyed by word left in transfer."""
    transfer.update(trim_transfer(header, cells, folder))
    return trim_figures(transfer)


def run_stages(header, cells, folder, stages):
    """Run (name, message, function) stages in order and print the CPU that each one used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, message, stage in stages:
        print(f"slicer: {message}", flush=True)
        started = cpu_seconds()
        results.update(stage(header, cells, folder))
        print(f"slicer: {name} used {cpu_seconds() - started:.1f} s of CPU", flush=True)
    return results


def measure(header, cells, folder, opposite_mv):
    """Trim transfer and every slicer figure; opposite_mv is the CTLE's ctle_peak_out_mv."""
    transfer = {}
    results = run_stages(header, cells, folder, [
        ("trim", "trim thresholds at every major carry, both ends and both signs",
         functools.partial(trim, transfer=transfer)),
        ("race", "race from the window start to a held latch output, 58 ps window", race),
        ("hold", f"5 mV decisions against a {opposite_mv:.0f} mV opposite symbol 10 to 50 ps "
         "into the window", functools.partial(hold, opposite_mv=opposite_mv)),
        ("aperture", "aperture centre, step time bisected to 0.25 ps", aperture),
        ("kick", "kick of one bank on the next, twelve slicers on the CTLE", kick),
        ("delay", "sense-amplifier integration and regeneration against the equation", delay),
        ("latch", "shortest set pulse that the latch holds", latch),
    ])
    return transfer, results


def model_figures(header, cells, folder):
    """Trim transfer, aperture, kick and noise, the slicer inputs of the model."""
    transfer = {}
    results = run_stages(header, cells, folder, [
        ("trim", "trim thresholds at every major carry, both ends and both signs",
         functools.partial(trim, transfer=transfer)),
        ("aperture", "aperture centre, step time bisected to 0.25 ps", aperture),
        ("kick", "kick of one bank on the next, twelve slicers on the CTLE", kick),
        ("noise", "sense-amplifier noise estimate from the operating point", noise),
    ])
    return transfer, results


def development_run():
    """Run measure() at one corner; without --opposite-mv the front-end bench gives it."""
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--opposite-mv", type=float)
    known, sys.argv[1:] = parser.parse_known_args()

    def run(header, cells, folder):
        opposite_mv = known.opposite_mv
        if opposite_mv is None:
            print("slicer: largest CTLE output at code 7 from the front-end bench", flush=True)
            opposite_mv = frontend.measure(header, cells, Path(folder) / "frontend")[
                "ctle_peak_out_mv"]
        return measure(header, cells, folder, opposite_mv=opposite_mv)[1]

    spice.development_main("slicer", run)


if __name__ == "__main__":
    development_run()
