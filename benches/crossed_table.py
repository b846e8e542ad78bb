#!/usr/bin/env python3
# Crossed-corner table of the blocks, frontend and trim benches

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swetra import spice  # noqa: E402

LIMITS = ROOT / "signoff/swetra.limits.toml"
CONFIG = ROOT / "signoff/swetra.toml"
BENCHES = ("blocks", "frontend", "trim")

# Figure, label, format and the sign-off row that judges it (None where no row does).
# A figure that two rows judge has a line for each.
FIGURES = [
    ("frontend.return_loss_db", "return loss to 8 GHz (dB)", "{:.2f}", "return_loss"),
    ("frontend.ctle_peaking_db", "CTLE peaking at code 7 (dB)", "{:.2f}", "ctle_peaking"),
    ("frontend.model_ctle_peaking_db", "model's CTLE peaking at code 7 (dB)", "{:.2f}",
     "model_ctle_peaking"),
    ("frontend.cal_residual_mv", "cal residual, inner level (mV)", "{:.2f}", "cal_residual"),
    ("trim.trim_span_mv", "trim span (mV)", "{:.1f}", "trim_span"),
    ("trim.trim_step_mv", "largest trim step (mV)", "{:.2f}", "trim_step"),
    ("blocks.race_ps", "window race to a held latch (ps)", "{:.1f}", "window_race"),
    ("blocks.hold_opposite_mv", "opposite symbol of the hold bench (mV)", "{:.0f}", None),
    ("blocks.hold_flips", "decisions flipped by the following symbol", "{:.0f}", "hold"),
    ("blocks.hold_q_min", "lowest held q of a one (fraction of the supply)", "{:.3f}", None),
    ("blocks.hold_margin_mv", "held output above the latch threshold (mV)", "{:+.1f}", None),
    ("blocks.kick_mv", "kick on the next bank (mV)", "{:.2f}", "kick"),
    ("blocks.aperture_ps", "aperture centre after the window opens (ps)", "{:.2f}", None),
    ("blocks.clk_insertion_ps", "clk_buf insertion delay (ps)", "{:.1f}", None),
    ("blocks.clk_duty_pct", "clk_buf duty (%)", "{:.2f}", None),
    ("blocks.demux_setup_ps", "dout setup to clk2g (ps)", "{:.0f}", None),
    ("blocks.demux_hold_ps", "dout hold from clk2g (ps)", "{:.0f}", None),
    ("blocks.demux_errors", "demux bit errors", "{:.0f}", None),
    ("blocks.therm_errors", "decoder errors", "{:.0f}", None),
    ("blocks.model_compression_fit_error_mv", "CTLE compression fit error (mV)", "{:.2f}", None),
    ("blocks.ami_ctle_knee", "CTLE compression knee", "{:.2f}", None),
    ("blocks.train_ctle_code", "CTLE code trained by the logic on the model", "{:.0f}", None),
    ("blocks.train_phase", "interpolator setting trained by the logic", "{:.0f}", None),
    ("blocks.eye_run_ps", "passing run of the eye search (ps)", "{:.1f}", None),
    ("blocks.train_word_clocks", "cold training to error-free (word clocks)", "{:.0f}",
     "training"),
    ("blocks.train_word_clocks",
     "the same training against the design-review budget (word clocks)", "{:.0f}",
     "training_with_eye_search"),
    ("blocks.wake_word_clocks", "wake with retained codes (word clocks)", "{:.0f}", "wake"),
    ("blocks.margin_1e12_mv", "voltage margin at 1e-12 at the trained code and setting, "
     "model estimate (mV)", "{:+.1f}", "margin_1e12"),
    ("blocks.margin_1e12_mv", "the same margin against the design-review budget (mV)",
     "{:+.1f}", "margin_1e12_at_phase"),
    ("blocks.trained_instant_ps", "bank 0's sampling instant at the trained setting (ps)",
     "{:.1f}", None),
    ("blocks.margin_1e12_best_mv", "voltage margin at 1e-12 at the best phase, model estimate "
     "(mV)", "{:+.1f}", None),
    ("blocks.margin_phase_ps", "best phase of the statistical eye (ps)", "{:.1f}", None),
    ("blocks.trained_best_error_ps", "trained instant from the best phase (ps)", "{:.1f}",
     "trained_phase_to_best"),
    ("blocks.cpu_s", "CPU of the blocks bench (s)", "{:.0f}", None),
    ("frontend.cpu_s", "CPU of the frontend bench (s)", "{:.0f}", None),
    ("trim.cpu_s", "CPU of the trim bench (s)", "{:.0f}", None),
]


def say(text):
    print(text, flush=True)


def spec_rows():
    """Rows of the three benches at the plain wire load: name -> (about, owner, figure)."""
    rows = {}
    for path, owner in ((LIMITS, "specification"), (CONFIG, "project")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            figure = row.get("figure", "")
            if figure.split(".")[0] in BENCHES and "at" not in row:
                rows[row["name"]] = (row.get("about") or row["name"], owner, figure)
    return rows


def check_figures(rows):
    """Every row that FIGURES names exists and judges the figure of its line."""
    wrong = []
    for figure, _, _, row in FIGURES:
        if row is None:
            continue
        if row not in rows:
            wrong.append(f"no row {row} reads the blocks, frontend or trim bench")
        elif rows[row][2] != figure:
            wrong.append(f"row {row} judges {rows[row][2]}, not {figure}")
    if wrong:
        raise SystemExit("; ".join(wrong))


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def read_status(table):
    """Statuses of signoff's spec/table.md, keyed by the row's words.

    Rows with the same words (a row and its twins at a crossing) each add their status.
    """
    lines = [line for line in Path(table).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{table} is not a table of rows")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{table}: cannot read the line '{line}'")
        status.setdefault(cells[0], set()).add(cells[7])
    return status


def read_values(path):
    """Value of each row of signoff's spec/values.csv."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path} holds no rows")
    return {row["row"]: float(row["value"]) for row in rows}


def read_conditions(header, known):
    """Process, supply, temperature and passive spread that signoff gave the run."""
    lines = Path(header).read_text().splitlines()
    base = lines[0].lstrip("* ").split()[0] if lines else ""
    if base not in known:
        raise ValueError(f"{header} names no corner of the specification")
    found = {"process": known[base]["process"], "base": base}
    for line in lines:
        words = line.split()
        if words[:1] == [".temp"]:
            found["temp"] = float(words[1])
        elif words[:1] == [".param"] and "=" in words[1]:
            name, value = words[1].split("=", 1)
            found[name] = float(value)
    missing = {"temp", "vdd", "rspread", "cspread", "wire"} - set(found)
    if missing:
        raise ValueError(f"{header} does not set {', '.join(sorted(missing))}")
    return found


def read_bench(folder, bench, known):
    """Everything the table needs from one bench's --out folder."""
    run = {"folder": folder, "problems": []}
    status_file = folder.parent / f"{folder.name}.status"
    if not status_file.is_file():
        run["problems"].append(f"signoff sim of {bench} has not run")
        return run
    run["exit"] = int(status_file.read_text().strip())
    if run["exit"] != 0:
        run["problems"].append(f"signoff sim of {bench} exited {run['exit']}")

    try:
        run["status"] = read_status(folder / "spec/table.md")
        run["values"] = read_values(folder / "spec/values.csv")
        (log,) = sorted((folder / "spec" / bench).glob("*/command.log")) or [None]
        if log is None:
            raise ValueError(f"no {bench} run under {folder}/spec/{bench}")
        run["figures"] = spice.figures(log.read_text())
        run["conditions"] = read_conditions(log.parent / "header.spice", known)
        run["run_folder"] = log.parent
    except (OSError, ValueError) as error:
        run["problems"].append(str(error))
    return run


def read_crossing(folder, known):
    """The three bench runs of one crossing, which must share their conditions."""
    folder = Path(folder)
    runs = {bench: read_bench(folder / bench, bench, known) for bench in BENCHES}
    crossing = {"folder": folder, "benches": runs,
                "problems": [problem for run in runs.values() for problem in run["problems"]]}

    # Take the conditions from the first bench that has them, and hold the others to them
    found = [(bench, run["conditions"]) for bench, run in runs.items() if "conditions" in run]
    if found:
        crossing["conditions"] = found[0][1]
        for bench, conditions in found[1:]:
            if conditions != found[0][1]:
                crossing["problems"].append(
                    f"{bench} ran at other conditions than {found[0][0]}")
    return crossing


def cell(crossing, figure, style, row, rows):
    bench, key = figure.split(".", 1)
    run = crossing["benches"][bench]
    if "figures" not in run:
        return "not run"
    if row is None:
        value = run["figures"].get(key)
        return "not printed" if value is None else style.format(value)
    about = rows[row][0]
    statuses = run["status"].get(about)
    if statuses is None:
        crossing["problems"].append(f"row {row} is not in the {bench} table")
        return "no row"
    if len(statuses) > 1:
        crossing["problems"].append(f"the {bench} table gives row {row} more than one status")
        return "statuses disagree"
    (status,) = statuses
    value = run["values"].get(row)
    if value is None or math.isnan(value):
        return status
    return f"{style.format(value)}, {status.replace(' on the schematic', '')}"


def condition_cells(crossing):
    if "conditions" not in crossing:
        return ["unread"] * 4
    found = crossing["conditions"]
    spread = ("{:.2f}".format(found["rspread"]) if found["rspread"] == found["cspread"]
              else "R {:.2f}, C {:.2f}".format(found["rspread"], found["cspread"]))
    return [found["process"], "{:.3f}".format(found["vdd"]), "{:.0f}".format(found["temp"]), spread]


def exit_cell(run):
    if "exit" not in run:
        return "not run"
    return "passed" if run["exit"] == 0 else f"failed (exit {run['exit']})"


def table(names, crossings, rows):
    lines = [".. list-table:: Blocks, frontend and trim benches at the crossed corners",
             "   :header-rows: 1", "   :stub-columns: 1", "",
             "   * - Figure", "     - Row"] + [f"     - {name}" for name in names]

    # conditions of each crossing
    labels = ["process", "supply (V)", "temperature (°C)", "passive spread"]
    columns = [condition_cells(crossings[name]) for name in names]
    for index, label in enumerate(labels):
        lines += [f"   * - {label}", "     -"] + [f"     - {column[index]}" for column in columns]

    # figures and the row status signoff gave them
    for figure, label, style, row in FIGURES:
        owner = f"{row}, {rows[row][1]}" if row else ""
        lines += [f"   * - {label}", f"     - {owner}".rstrip()]
        lines += [f"     - {cell(crossings[name], figure, style, row, rows)}" for name in names]

    # exit status of each bench run
    for bench in BENCHES:
        lines += [f"   * - signoff sim of {bench}", "     -"]
        lines += [f"     - {exit_cell(crossings[name]['benches'][bench])}" for name in names]
    return "\n".join(lines) + "\n"


def folders(names, crossings):
    lines = [".. list-table:: Run folders", "   :header-rows: 1", "",
             "   * - Crossing", "     - Bench", "     - Folder of the bench run"]
    for name in names:
        for bench, run in crossings[name]["benches"].items():
            place = run.get("run_folder", run["folder"])
            try:
                place = place.resolve().relative_to(ROOT)
            except ValueError:
                pass
            lines += [f"   * - {name}", f"     - {bench}", f"     - ``{place}``"]
    return "\n".join(lines) + "\n"


def page(names, crossings, rows):
    return (".. Generated by benches/crossed_table.py from the runs of 'make crossed'; "
            "do not edit.\n\n"
            "Crossed corners\n"
            "===============\n\n"
            "The locked corners pair slow transistors with the low supply and +15 % passives, "
            "and fast transistors with the high supply, -15 % passives and 0 °C. The "
            "specification's ranges of supply, temperature and passive spread also allow the "
            "crossings in the table below, and every block must work there too. You run them "
            "with ``make crossed``, which runs the ``blocks``, ``frontend`` and ``trim`` "
            "benches once at each crossing through ``signoff sim`` with ``--corner`` and "
            "``--at``, each bench into its own folder under ``build/crossed/NAME``, and then "
            "writes this page. A fast crossing at 100 °C is the ff_cold corner with its "
            "temperature changed. The wire load is held at 1, so the doubled-wire variant is "
            "not run at any crossing, and neither is the transistor lane.\n\n"
            "The rows on return loss, CTLE peaking and the cal residual read the ``frontend`` "
            "bench, and those on the trim span and step read the ``trim`` bench, so these "
            "figures come from the crossing's runs of those two benches. Every other figure "
            "comes from its ``blocks`` run. Every figure is ngspice on the schematic "
            "netlists, except the model's CTLE peaking, the trained CTLE code and "
            "interpolator setting, the eye search's passing run, training, wake and the "
            "margins at 1e-12 with their phases, which come from the IBIS-AMI model of the "
            "same crossing with the logic around it. The margin at 1e-12 is taken where bank "
            "0 samples at the CTLE code and interpolator setting that the logic's eye search "
            "trained on the model, with the forwarded clock at the seeded skew. The margin at "
            "the best phase of the same eye is given below it, and the row on the distance "
            "between the two instants judges how close the training came. The compression "
            "knee is the model's, fitted to the schematic DC transfer of the CTLE at code 7, "
            "and its fit error is the largest gap between the two.\n\n"
            "Where a row of the specification or of the project judges a figure, the cell "
            "gives the status from the sign-off table of the bench run that the row reads, "
            "and a figure that two rows judge has a line for each. The rows for peaking and "
            "the window race, which the locked corners hold at the slow corners only, are "
            "judged at every crossing here. The last three lines give the exit status of "
            "each ``signoff sim``, which fails when its run fails or any of its binding rows "
            "is missed.\n\n"
            + table(names, crossings, rows) + "\n" + folders(names, crossings))


def main():
    parser = argparse.ArgumentParser(
        description="crossed-corner table of the blocks, frontend and trim benches")
    parser.add_argument("runs", nargs="+", metavar="NAME=FOLDER")
    parser.add_argument("--output", default=str(ROOT / "doc/crossed_corners.rst"))
    args = parser.parse_args()
    if any("=" not in run for run in args.runs):
        parser.error("give each run as NAME=FOLDER")

    rows = spec_rows()
    check_figures(rows)
    known = corners()
    crossings = {}
    for argument in args.runs:
        name, folder = argument.split("=", 1)
        say(f"reading {name} from {folder}")
        crossings[name] = read_crossing(folder, known)
        for bench, run in crossings[name]["benches"].items():
            say(f"  {bench}: {exit_cell(run)}")

    names = list(crossings)
    Path(args.output).write_text(page(names, crossings, rows))
    say(f"wrote {args.output} from {len(names)} crossings")

    failed = [name for name in names if crossings[name]["problems"]]
    for name in failed:
        say(f"{name}: " + "; ".join(crossings[name]["problems"]))
    if failed:
        raise SystemExit(f"{len(failed)} of {len(names)} crossings failed or could not be read")


if __name__ == "__main__":
    main()
