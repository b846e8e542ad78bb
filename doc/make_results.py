#!/usr/bin/env python3
# Results tables from a sign-off run

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swetra import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LANE = [
    ("prbs_errors", "bit errors", "{:.0f}"),
    ("prbs_bits", "bits compared", "{:.0f}"),
    ("prbs_symbols", "symbols compared", "{:.0f}"),
    ("bank_map_errors", "dout bits off their bank", "{:.0f}"),
    ("eye_height_mv", "worst eye height (mV)", "{:.1f}"),
    ("eye_width_ps", "worst eye width (ps)", "{:.1f}"),
    ("eye_lower_height_mv", "lower eye height (mV)", "{:.1f}"),
    ("eye_centre_height_mv", "centre eye height (mV)", "{:.1f}"),
    ("eye_upper_height_mv", "upper eye height (mV)", "{:.1f}"),
    ("eye_sampled_height_mv", "worst opening at the sampling instants (mV)", "{:.1f}"),
    ("sample_offset_ps", "sampling instant after eye centre (ps)", "{:+.1f}"),
    ("sample_best_offset_ps", "sampling instant after the statistical eye's best phase (ps)",
     "{:+.1f}"),
    ("margin_1e12_lane_mv", "model margin at 1e-12 at the lane's sampling instant (mV)",
     "{:+.1f}"),
    ("lane_cm_pp_mv", "slicer-input common mode, peak to peak (mV)", "{:.1f}"),
    ("model_eye_height_mv", "model worst eye, lane symbols (mV)", "{:.1f}"),
    ("model_eye_difference_pct", "model against transistor eye height (%)", "{:+.1f}"),
    ("pda_eye_height_mv", "model peak-distortion worst eye (mV)", "{:.1f}"),
    ("pda_eye_width_ps", "model peak-distortion worst width (ps)", "{:.1f}"),
    ("energy_pj_per_bit", "energy (pJ/bit)", "{:.4f}"),
    ("energy_termination_pj_per_bit", "termination (pJ/bit)", "{:.4f}"),
    ("energy_ctle_pj_per_bit", "CTLE (pJ/bit)", "{:.4f}"),
    ("energy_slicers_pj_per_bit", "slicers and trims (pJ/bit)", "{:.4f}"),
    ("energy_latches_pj_per_bit", "latches and decoders (pJ/bit)", "{:.4f}"),
    ("energy_demux_pj_per_bit", "demux (pJ/bit)", "{:.4f}"),
    ("energy_clocks_pj_per_bit", "clock buffers (pJ/bit)", "{:.4f}"),
    ("energy_interpolators_pj_per_bit", "interpolators (pJ/bit)", "{:.4f}"),
    ("lane_skew_ps", "forwarded clock ck1 after a symbol's mid-rise, seeded (ps)", "{:.1f}"),
    ("lane_ctle_code", "CTLE code trained by the logic on the model", "{:.0f}"),
    ("lane_pi_setting", "interpolator setting trained by the logic on the model", "{:.0f}"),
    ("eye_run_ps", "passing run of the eye search at that code, model (ps)", "{:.1f}"),
    ("margin_1e12_best_mv", "model margin at 1e-12 at the best phase of the trained code (mV)",
     "{:+.1f}"),
] + [
    (f"lane_trim_b{bank}{level}", f"trim word, bank {bank} {name}", "{:.0f}")
    for bank in range(4) for level, name in (("lo", "lower"), ("mid", "centre"), ("hi", "upper"))
] + [
    ("toggles_stopped", "phase toggles that stopped", "{:.0f}"),
    ("lane_cpu_s", "CPU of the lane deck (s)", "{:.0f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]
FRONTEND = [
    ("return_loss_db", "return loss to 8 GHz (dB)", "{:.2f}"),
    ("ctle_peaking_db", "CTLE peaking, code 7 (dB)", "{:.2f}"),
    ("ctle_dc_gain_db", "CTLE DC gain (dB)", "{:.2f}"),
    ("ctle_tau_ps", "CTLE output time constant (ps)", "{:.2f}"),
    ("ctle_compression_pct", "CTLE compression, outer level (%)", "{:.1f}"),
    ("cal_residual_mv", "cal residual, inner level (mV)", "{:.2f}"),
    ("ctle_power_uw", "CTLE power (uW)", "{:.0f}"),
    ("model_ctle_fit_error_db", "CTLE fit error to 16 GHz, worst code (dB)", "{:.2f}"),
    ("model_pad_fit_error_pct", "pad fit error to 8 GHz (%)", "{:.2f}"),
    ("model_return_loss_db", "model, return loss to 8 GHz (dB)", "{:.2f}"),
    ("model_ctle_peaking_db", "model, CTLE peaking at code 7 (dB)", "{:.2f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]
TRIM = [
    ("trim_span_mv", "trim span (mV)", "{:.1f}"),
    ("trim_step_mv", "largest trim step (mV)", "{:.2f}"),
    ("trim_lsb_mv", "mean trim step (mV)", "{:.2f}"),
    ("trim_offset0_mv", "threshold at +0 (mV)", "{:+.2f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]
BLOCKS = [
    ("channel_loss_db", "channel loss at 8 GHz (dB)", "{:.2f}"),
    ("ctle_tail_vds_mv", "CTLE tail VDS, lowest excursion (mV)", "{:.0f}"),
    ("ctle_peak_out_mv", "CTLE output peak after an outer-level swing (mV)", "{:.0f}"),
    ("race_ps", "window race to a held latch (ps)", "{:.1f}"),
    ("hold_flips", "decisions flipped by the following symbol (of 12)", "{:.0f}"),
    ("hold_opposite_mv", "opposite symbol of the hold bench (mV)", "{:.0f}"),
    ("hold_margin_mv", "held output above the latch threshold (mV)", "{:+.1f}"),
    ("aperture_ps", "aperture centre after the window opens (ps)", "{:.2f}"),
    ("kick_signed_mv", "kick on the next bank, signed (mV)", "{:+.1f}"),
    ("kick_mv", "kick on the next bank (mV)", "{:.1f}"),
    ("tsa_c_ff", "C, output node at the start of evaluation (fF)", "{:.2f}"),
    ("tsa_vthp_mv", "\\|Vthp\\| of the cross-coupled PMOS (mV)", "{:.0f}"),
    ("tsa_arm_ua", "I, arm current (uA)", "{:.0f}"),
    ("c_vthp_over_i_ps", "C\\|Vthp\\|/I (ps)", "{:.2f}"),
    ("tsa_c_regen_ff", "C of regeneration (fF)", "{:.2f}"),
    ("tsa_gm_regen_us", "gm of regeneration (uS)", "{:.0f}"),
    ("tsa_tau_ps", "tau = C/gm (ps)", "{:.2f}"),
    ("tsa_dv0_mv", "dV0 at 5 mV input (mV)", "{:.2f}"),
    ("tsa_dv_mv", "dV, half the supply (mV)", "{:.0f}"),
    ("tsa_sim_ps", "sense delay to dV, simulated, 5 mV (ps)", "{:.1f}"),
    ("tsa_q_ps", "sense delay to q, simulated, 5 mV (ps)", "{:.1f}"),
    ("tsa_equation_ps", "sense delay, equation, 5 mV (ps)", "{:.1f}"),
    ("tsa_error_pct", "equation against simulation (%)", "{:+.0f}"),
    ("tsa_sim_50mv_ps", "sense delay to dV, simulated, 50 mV (ps)", "{:.1f}"),
    ("tsa_equation_50mv_ps", "sense delay, equation, 50 mV (ps)", "{:.1f}"),
    ("tsa_integration_ps", "integration, window to the cut (ps)", "{:.1f}"),
    ("tsa_int_dv_mv", "output difference at the cut, equation (mV)", "{:.1f}"),
    ("tsa_cut_dv_mv", "output difference at the cut, simulated (mV)", "{:.1f}"),
    ("tsa_regen_tau_ps", "regeneration time constant, equation (ps)", "{:.2f}"),
    ("tsa_regen_fit_ps", "regeneration time constant, fitted (ps)", "{:.2f}"),
    ("tsa_reference_error_pct", "reference's equation against simulation (%)", "{:+.0f}"),
    ("noise_estimate_mv", "input noise estimate (mV rms)", "{:.2f}"),
    ("latch_min_pulse_ps", "shortest held set pulse (ps)", "{:.1f}"),
    ("clk_insertion_ps", "clk_buf insertion delay (ps)", "{:.1f}"),
    ("clk_duty_pct", "clk_buf duty (%)", "{:.2f}"),
    ("clk_skew_ps", "skew between phases (ps)", "{:.2f}"),
    ("demux_setup_ps", "dout setup to clk2g (ps)", "{:.0f}"),
    ("demux_hold_ps", "dout hold from clk2g (ps)", "{:.0f}"),
    ("demux_errors", "demux bit errors", "{:.0f}"),
    ("therm_errors", "decoder errors", "{:.0f}"),
    ("train_ctle_code", "CTLE code trained by the logic on the model", "{:.0f}"),
    ("train_phase", "interpolator setting trained by the logic on the model", "{:.0f}"),
    ("eye_run_ps", "passing run of the eye search at that code, model (ps)", "{:.1f}"),
    ("model_ctle_fit_error_db", "CTLE fit error to 16 GHz, worst code (dB)", "{:.2f}"),
    ("model_pad_fit_error_pct", "pad fit error to 8 GHz (%)", "{:.2f}"),
    ("ami_ctle_vsat_mv", "CTLE compression, V_sat (mV)", "{:.0f}"),
    ("ami_ctle_knee", "CTLE compression, knee", "{:.2f}"),
    ("model_compression_fit_error_mv", "CTLE compression fit error (mV)", "{:.2f}"),
    ("ami_cal_gain", "cal leakage gain", "{:.4f}"),
    ("pda_eye_height_mv", "model peak-distortion worst eye at the trained code (mV)", "{:.1f}"),
    ("skew_ps", "forwarded clock ck1 after a symbol's mid-rise, seeded (ps)", "{:.1f}"),
    ("sample_gain", "slicer input at the sampling instant, share of the waveform", "{:.3f}"),
    ("sample_cm_pp_mv", "slicer-input common mode under twelve clocked slicers, peak to peak (mV)",
     "{:.1f}"),
    ("model_return_loss_db", "model, return loss to 8 GHz (dB)", "{:.2f}"),
    ("model_ctle_peaking_db", "model, CTLE peaking at code 7 (dB)", "{:.2f}"),
    ("margin_1e12_mv",
     "voltage margin at 1e-12 at the trained code and setting, model estimate (mV)", "{:+.1f}"),
    ("trained_instant_ps", "bank 0's sampling instant at the trained setting (ps)", "{:.1f}"),
    ("margin_1e12_best_mv",
     "voltage margin at 1e-12 at the trained code's best phase, model estimate (mV)", "{:+.1f}"),
    ("trained_best_offset_ps", "trained sampling instant after that best phase (ps)",
     "{:+.1f}"),
    ("margin_1e12_noise_free_mv",
     "margin at 1e-12 at the trained point without noise, model estimate (mV)", "{:+.1f}"),
    ("margin_noise_mv", "noise of the statistical eye (mV rms)", "{:.2f}"),
    ("margin_window_ps", "integration window of the noise (ps)", "{:.2f}"),
    ("margin_kick_mv", "kick taken by the margin (mV)", "{:.2f}"),
    ("margin_slicer_noise_mv", "slicer noise through its window (mV rms)", "{:.2f}"),
    ("margin_ctle_noise_mv", "CTLE output noise through the window (mV rms)", "{:.2f}"),
    ("margin_offset_mv", "residual offset taken by the margin (mV)", "{:.2f}"),
    ("margin_phase_ps", "best phase of the statistical eye (ps)", "{:.1f}"),
    ("margin_width_1e12_ps", "width with a positive margin at 1e-12 (ps)", "{:.1f}"),
    ("margin_rj_interp_ps", "jitter of the interpolator and clk_buf (ps rms)", "{:.2f}"),
    ("margin_rj_ps", "random jitter of the statistical eye, in all (ps rms)", "{:.2f}"),
    ("train_word_clocks", "cold training to error-free (word clocks)", "{:.0f}"),
    ("wake_word_clocks", "wake with retained codes (word clocks)", "{:.0f}"),
    ("skews_margin_min_mv", "worst margin at 1e-12 over eight spread skews, model (mV)",
     "{:+.1f}"),
    ("skews_best_error_max_ps", "worst distance from the best phase over the skews (ps)",
     "{:.1f}"),
    ("skews_train_word_clocks_max", "longest training over the skews (word clocks)", "{:.0f}"),
    ("scan_words", "words a step of the margin scan", "{:.0f}"),
    ("scan_timing_before_steps", "scan: timing margin before the trained step (steps)",
     "{:.0f}"),
    ("scan_timing_after_steps", "scan: timing margin after it (steps)", "{:.0f}"),
    ("scan_voltage_above_mv", "scan: voltage margin above (mV)", "{:.1f}"),
    ("scan_voltage_below_mv", "scan: voltage margin below (mV)", "{:.1f}"),
    ("scan_low_failed", "scan: steps expected at most 0.1 errors that failed", "{:.0f}"),
    ("scan_high_passed", "scan: steps expected at least 10 errors that passed", "{:.0f}"),
    ("scan_high_sigma_max", "scan: largest deviation of those, in square roots of the count",
     "{:+.1f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]

OFFSET = [
    ("raw_mv", "worst raw offset of twelve (mV)", "{:.1f}"),
    ("residual_mv", "worst residual after trim (mV)", "{:.2f}"),
    ("model_residual_mv", "model, worst residual at the same words (mV)", "{:.2f}"),
    ("model_difference_mv", "model against transistors, largest of twelve (mV)", "{:.2f}"),
    ("forced_plus_raw_mv", "slicer forced to +36 mV of delvtrand, raw offset (mV)", "{:+.1f}"),
    ("forced_plus_residual_mv", "slicer forced to +36 mV, residual (mV)", "{:+.2f}"),
    ("forced_plus_model_residual_mv", "slicer forced to +36 mV, model residual (mV)", "{:+.2f}"),
    ("forced_minus_raw_mv", "slicer forced to -36 mV of delvtrand, raw offset (mV)", "{:+.1f}"),
    ("forced_minus_residual_mv", "slicer forced to -36 mV, residual (mV)", "{:+.2f}"),
    ("forced_minus_model_residual_mv", "slicer forced to -36 mV, model residual (mV)",
     "{:+.2f}"),
    ("forced_model_difference_mv", "forced slicers, model against transistors (mV)", "{:.2f}"),
    ("trim_gain_low", "trim gain at the negative gain point", "{:.4f}"),
    ("trim_gain_high", "trim gain at the positive gain point", "{:.4f}"),
    ("offset_per_vt", "threshold shift per delvtrand", "{:+.3f}"),
    ("offset_sigma_mv", "threshold sigma of the draws (mV)", "{:.1f}"),
] + [
    (f"{kind}_mv_b{bank}{level}", f"{label}, bank {bank} {name} (mV)", "{:+.1f}")
    for kind, label in (("raw", "raw offset"), ("residual", "residual"))
    for bank in range(4) for level, name in (("lo", "lower"), ("mid", "centre"), ("hi", "upper"))
] + [
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]

# Margins with the wire loads doubled: figure, source, bench, log name, format. The
# blocks bench runs at wire 2 only under 'make wire2', and its figures come from there.
WIRE = [
    ("worst eye height (mV)", "schematic", "lane", "eye_height_mv", "{:.1f}"),
    ("worst eye height, lane symbols (mV)", "model", "lane", "model_eye_height_mv", "{:.1f}"),
    ("worst eye width (ps)", "schematic", "lane", "eye_width_ps", "{:.1f}"),
    ("worst eye width, lane symbols (ps)", "model", "lane", "model_eye_width_ps", "{:.1f}"),
    ("model against lane, eye height (%)", "both", "lane", "model_eye_difference_pct", "{:+.1f}"),
    ("residual offset, worst of twelve (mV)", "schematic", "offset", "residual_mv", "{:.2f}"),
    ("residual offset, worst of twelve (mV)", "model", "offset", "model_residual_mv", "{:.2f}"),
    ("return loss to 8 GHz (dB)", "schematic", "frontend", "return_loss_db", "{:.2f}"),
    ("return loss to 8 GHz (dB)", "model", "frontend", "model_return_loss_db", "{:.2f}"),
    ("CTLE peaking, code 7 (dB)", "schematic", "frontend", "ctle_peaking_db", "{:.2f}"),
    ("CTLE peaking, code 7 (dB)", "model", "frontend", "model_ctle_peaking_db", "{:.2f}"),
    ("energy (pJ/bit)", "schematic", "lane", "energy_pj_per_bit", "{:.4f}"),
    ("kick on the next bank (mV)", "schematic", "blocks", "kick_mv", "{:.2f}"),
    ("window race (ps)", "schematic", "blocks", "race_ps", "{:.1f}"),
    ("decisions flipped by the following symbol", "schematic", "blocks", "hold_flips", "{:.0f}"),
    ("lowest q of a held 1, share of the supply", "schematic", "blocks", "hold_q_min", "{:.3f}"),
    ("cold training (word clocks)", "model", "blocks", "train_word_clocks", "{:.0f}"),
    ("voltage margin at 1e-12 at the trained code and setting, estimate (mV)", "model",
     "blocks", "margin_1e12_mv", "{:.1f}"),
]

INTERP = [
    ("interp_step_max_ps", "largest step of the walk (ps)", "{:.2f}"),
    ("interp_step_min_ps", "smallest step of the walk (ps)", "{:.2f}"),
    ("interp_deviation_ps", "deviation from a straight line (ps)", "{:.2f}"),
    ("interp_range_ps", "range of the 64 steps (ps)", "{:.1f}"),
    ("interp_spacing_ps", "four outputs against their 62.5 ps spacing (ps)", "{:.3f}"),
    ("interp_duty_pct", "duty after clk_buf, furthest from 50 % (%)", "{:.2f}"),
    ("interp_pulse_min_ps", "shortest high or low pulse during the walk (ps)", "{:.1f}"),
    ("interp_energy_pj_per_bit", "energy of the four (pJ/bit)", "{:.4f}"),
    ("interp_jitter_rms_ps", "jitter from device noise, worst setting of quadrant 0 (ps rms)",
     "{:.3f}"),
    ("interp_supply_ps_per_mv", "delay per mV of the pair's supply (ps/mV)", "{:+.3f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]

LOGIC = [
    ("failures", "logic bench failures", "{:.0f}"),
    ("cases", "logic bench cases", "{:.0f}"),
    ("reset_unknown_outputs", "outputs unknown after reset (Icarus)", "{:.0f}"),
    ("cpu_s", "CPU of the whole bench (s)", "{:.0f}"),
]


def runs(spec_folder, bench):
    """Figures of every run of one bench, keyed by its folder (corner and wire)."""
    found = {}
    for log in sorted((spec_folder / bench).glob("*/command.log")):
        found[log.parent.name] = spice.figures(log.read_text())
    if not found:
        raise SystemExit(f"no runs of {bench} under {spec_folder}")
    return found


def wire2_runs(folder):
    """Figures of the blocks runs of 'make wire2', keyed as the sign-off keys its wire 2 runs.

    A corner whose run is missing is left out, and its cells read 'not run'. A run
    that did not finish fails the table.
    """
    found = {}
    for corner in CORNERS:
        logs = sorted((Path(folder) / corner / "spec" / "blocks").glob("*/command.log"))
        if len(logs) > 1:
            raise SystemExit(f"more than one blocks run for {corner} under {folder}")
        if logs:
            name = logs[0].parent.name
            prefix = f"{corner}_wire_"
            try:
                wire = float(name[len(prefix):]) if name.startswith(prefix) else None
            except ValueError:
                wire = None
            if wire != 2:
                raise SystemExit(f"{logs[0]} is not a run at {corner} with wire 2")
            figures = spice.figures(logs[0].read_text())
            if "cpu_s" not in figures:
                raise SystemExit(f"{logs[0]} did not finish: it prints no cpu_s")
            found[f"{corner}_wire_2"] = figures
    return found


def table(title, rows, figures, columns):
    """One list-table of a bench's figures; a column of a run the bench does not make is left out."""
    columns = [column for column in columns if column in figures]
    heads = [name.replace("_wire_2", ", wire 2") for name in columns]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Figure"] + [f"     - {head}" for head in heads]
    for key, label, style in rows:
        if not any(key in figures.get(column, {}) for column in columns):
            continue
        lines.append(f"   * - {label}")
        for column in columns:
            value = figures.get(column, {}).get(key)
            lines.append("     - " + ("not run" if value is None else style.format(value)))
    return "\n".join(lines) + "\n"


def wire_table(benches):
    """Each figure at wire 1 and wire 2, by corner, with the source it comes from."""
    lines = ["The blocks figures at wire 2 (kick, race, hold, training and margin) come from "
             "'make wire2', which runs the blocks bench at doubled wire loads outside the "
             "sign-off; every other figure comes from the sign-off run.", "",
             ".. list-table:: Margins with wire loads of 1 and 2 (wire 1 / wire 2)",
             "   :header-rows: 1", "", "   * - Figure", "     - Source"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, source, bench, key, style in WIRE:
        figures = benches.get(bench, {})
        if not any(key in run for run in figures.values()):
            continue
        lines += [f"   * - {label}", f"     - {source}"]
        for corner in CORNERS:
            pair = []
            for column in (corner, f"{corner}_wire_2"):
                value = figures.get(column, {}).get(key)
                pair.append("not run" if value is None else style.format(value))
            lines.append("     - " + " / ".join(pair))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="results tables of a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/swetra/spec"))
    parser.add_argument("--output", default=str(ROOT / "doc/results.rst"))
    parser.add_argument("--wire2", default=str(ROOT / "build/wire2"),
                        help="output folder of 'make wire2'")
    args = parser.parse_args()

    spec_folder = Path(args.run)
    lane = runs(spec_folder, "lane")
    blocks = runs(spec_folder, "blocks")
    frontend = runs(spec_folder, "frontend")
    trim = runs(spec_folder, "trim")
    wire2 = wire2_runs(args.wire2)
    logic = runs(spec_folder, "logic")
    offset = runs(spec_folder, "offset")
    interp = runs(spec_folder, "interp")
    columns = [corner for corner in CORNERS] + [f"{corner}_wire_2" for corner in CORNERS]
    text = (".. Generated by doc/make_results.py from the bench logs of "
            "'signoff run signoff/swetra.toml'; do not edit.\n\n"
            "Figures named for the model (model, peak-distortion, training and wake) come "
            "from the IBIS-AMI model of each corner and the logic around it; every other "
            "figure is from ngspice on the schematic netlists (no layout is extracted). "
            "Wire 2 marks the runs with doubled wire loads.\n\n"
            + table("Transistor lane, bench lane", LANE, lane, columns) + "\n"
            + table("Pad and CTLE, bench frontend", FRONTEND, frontend, columns) + "\n"
            + table("Trim transfer of one slicer, bench trim", TRIM, trim, columns) + "\n"
            + table("Blocks, bench blocks", BLOCKS, blocks, columns) + "\n"
            + table("Slicer offsets with the fixed-seed mismatch, bench offset", OFFSET, offset,
                    columns) + "\n"
            + table("Phase interpolator walked while clocked, bench interp", INTERP, interp,
                    columns) + "\n"
            + table("Logic around the model at its tt defaults, bench logic", LOGIC, logic,
                    ["tt"]))
    Path(args.output).write_text(text)
    wire_path = Path(args.output).with_name("wire_table.rst")
    wire_path.write_text(".. Generated by doc/make_results.py from the bench logs of "
                         "'signoff run signoff/swetra.toml' and 'make wire2'; do not edit.\n\n"
                         + wire_table({"lane": lane, "blocks": {**blocks, **wire2},
                                       "offset": offset, "frontend": frontend}))
    print(f"wrote {args.output} and {wire_path} from {len(lane)} lane, {len(blocks)} blocks, "
          f"{len(wire2)} wire 2 blocks, {len(frontend)} frontend, {len(trim)} trim, "
          f"{len(offset)} offset and {len(logic)} logic runs")


if __name__ == "__main__":
    main()
