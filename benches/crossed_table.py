#!/usr/bin/env python3
# Crossed-corner table of the blocks bench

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

# Figure, label, format and the sign-off row that judges it (None where no row does)
FIGURES = [
    ("return_loss_db", "return loss to 8 GHz (dB)", "{:.2f}", "return_loss"),
    ("ctle_peaking_db", "CTLE peaking at code 7 (dB)", "{:.2f}", "ctle_peaking"),
    ("cal_residual_mv", "cal residual, inner level (mV)", "{:.2f}", "cal_residual"),
    ("trim_span_mv", "trim span (mV)", "{:.1f}", "trim_span"),
    ("trim_step_mv", "largest trim step (mV)", "{:.2f}", "trim_step"),
    ("race_ps", "window race to a held latch (ps)", "{:.1f}", "window_race"),
    ("hold_opposite_mv", "opposite symbol of the hold bench (mV)", "{:.0f}", None),
    ("hold_flips", "decisions flipped by the following symbol", "{:.0f}", "hold"),
    ("hold_q_min", "lowest held q of a one (fraction of the supply)", "{:.3f}", None),
    ("hold_margin_mv", "held output above the latch threshold (mV)", "{:+.1f}", None),
    ("kick_mv", "kick on the next bank (mV)", "{:.2f}", "kick"),
    ("aperture_ps", "aperture centre after the window opens (ps)", "{:.2f}", None),
    ("clk_insertion_ps", "clk_buf insertion delay (ps)", "{:.1f}", None),
    ("clk_duty_pct", "clk_buf duty (%)", "{:.2f}", None),
    ("demux_setup_ps", "dout setup to clk2g (ps)", "{:.0f}", None),
    ("demux_hold_ps", "dout hold from clk2g (ps)", "{:.0f}", None),
    ("demux_errors", "demux bit errors", "{:.0f}", None),
    ("therm_errors", "decoder errors", "{:.0f}", None),
    ("model_ctle_code", "CTLE code from the model", "{:.0f}", None),
    ("train_ctle_code", "CTLE code trained by the logic on the model", "{:.0f}", None),
    ("train_phase", "interpolator setting trained by the logic", "{:.0f}", None),
    ("eye_run_ps", "passing run of the eye search (ps)", "{:.1f}", None),
    ("model_compression_fit_error_mv", "CTLE compression fit error (mV)", "{:.2f}", None),
    ("ami_ctle_knee", "CTLE compression knee", "{:.2f}", None),
    ("train_word_clocks", "cold training to error-free (word clocks)", "{:.0f}", "training"),
    ("wake_word_clocks", "wake with retained codes (word clocks)", "{:.0f}", "wake"),
    ("margin_1e12_mv", "voltage margin at 1e-12 where the lane samples, model estimate (mV)",
     "{:+.1f}", "margin_1e12"),
    ("margin_placed_phase_ps", "sampling instant placed by the bench (ps)", "{:.1f}", None),
    ("margin_1e12_best_mv", "voltage margin at 1e-12 at the best phase, model estimate (mV)",
     "{:+.1f}", None),
    ("margin_phase_ps", "best phase of the statistical eye (ps)", "{:.1f}", None),
    ("margin_1e12_trained_mv", "margin at 1e-12 at the trained code and setting (mV)",
     "{:+.1f}", None),
    ("trained_best_offset_ps", "trained instant after that code's best phase (ps)", "{:+.1f}",
     None),
    ("cpu_s", "CPU of the bench (s)", "{:.0f}", None),
]


def say(text):
    print(text, flush=True)


def spec_rows():
    """Rows of the blocks bench at the plain wire load: name -> (about, owner)."""
    rows = {}
    for path, owner in ((LIMITS, "specification"), (CONFIG, "project")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("figure", "").startswith("blocks.") and "at" not in row:
                rows[row["name"]] = (row.get("about") or row["name"], owner)
    return rows


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def read_status(table):
    """Status of each row of signoff's spec/table.md, keyed by the row's words."""
    lines = [line for line in Path(table).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{table} is not a table of rows")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{table}: cannot read the line '{line}'")
        status[cells[0]] = cells[7]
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


def read_run(folder, known):
    """Everything the table needs from one crossing's --out folder."""
    folder = Path(folder)
    run = {"folder": folder, "problems": []}
    status_file = folder.parent / f"{folder.name}.status"
    if not status_file.is_file():
        run["problems"].append("signoff sim has not run")
        return run
    run["exit"] = int(status_file.read_text().strip())
    if run["exit"] != 0:
        run["problems"].append(f"signoff sim exited {run['exit']}")

    try:
        run["status"] = read_status(folder / "spec/table.md")
        run["values"] = read_values(folder / "spec/values.csv")
        (bench,) = sorted((folder / "spec/blocks").glob("*/command.log")) or [None]
        if bench is None:
            raise ValueError(f"no blocks run under {folder}/spec/blocks")
        run["figures"] = spice.figures(bench.read_text())
        run["conditions"] = read_conditions(bench.parent / "header.spice", known)
        run["run_folder"] = bench.parent
    except (OSError, ValueError) as error:
        run["problems"].append(str(error))
    return run


def cell(run, key, style, row, rows):
    if "figures" not in run:
        return "not run"
    if row is None:
        value = run["figures"].get(key)
        return "not printed" if value is None else style.format(value)
    about, _ = rows[row]
    status = run["status"].get(about)
    if status is None:
        run["problems"].append(f"row {row} is not in the table")
        return "no row"
    value = run["values"].get(row)
    if value is None or math.isnan(value):
        return status
    return f"{style.format(value)}, {status.replace(' on the schematic', '')}"


def condition_cells(run):
    if "conditions" not in run:
        return ["unread"] * 4
    found = run["conditions"]
    spread = ("{:.2f}".format(found["rspread"]) if found["rspread"] == found["cspread"]
              else "R {:.2f}, C {:.2f}".format(found["rspread"], found["cspread"]))
    return [found["process"], "{:.3f}".format(found["vdd"]), "{:.0f}".format(found["temp"]), spread]


def table(names, runs, rows):
    lines = [".. list-table:: Blocks bench at the crossed corners",
             "   :header-rows: 1", "   :stub-columns: 1", "",
             "   * - Figure", "     - Row"] + [f"     - {name}" for name in names]

    # conditions of each crossing
    labels = ["process", "supply (V)", "temperature (°C)", "passive spread"]
    columns = [condition_cells(runs[name]) for name in names]
    for index, label in enumerate(labels):
        lines += [f"   * - {label}", "     -"] + [f"     - {column[index]}" for column in columns]

    # figures and the row status signoff gave them
    for key, label, style, row in FIGURES:
        owner = f"{row}, {rows[row][1]}" if row else ""
        lines += [f"   * - {label}", f"     - {owner}".rstrip()]
        lines += [f"     - {cell(runs[name], key, style, row, rows)}" for name in names]

    lines += ["   * - signoff sim", "     -"]
    lines += ["     - " + ("not run" if "exit" not in runs[name]
                           else "passed" if runs[name]["exit"] == 0
                           else f"failed (exit {runs[name]['exit']})") for name in names]
    return "\n".join(lines) + "\n"


def folders(names, runs):
    lines = [".. list-table:: Run folders", "   :header-rows: 1", "",
             "   * - Crossing", "     - Folder of the bench run"]
    for name in names:
        place = runs[name].get("run_folder", runs[name]["folder"])
        try:
            place = place.resolve().relative_to(ROOT)
        except ValueError:
            pass
        lines += [f"   * - {name}", f"     - ``{place}``"]
    return "\n".join(lines) + "\n"


def page(names, runs, rows):
    return (".. Generated by benches/crossed_table.py from the runs of 'make crossed'; "
            "do not edit.\n\n"
            "Crossed corners\n"
            "===============\n\n"
            "The locked corners pair slow transistors with the low supply and +15 % passives, "
            "and fast transistors with the high supply, -15 % passives and 0 °C. The "
            "specification's ranges of supply, temperature and passive spread also allow the "
            "crossings in the table below, and every block must work there too. You run them "
            "with ``make crossed``, which runs the ``blocks`` bench once at each crossing "
            "through ``signoff sim`` with ``--corner`` and ``--at``, each into its own folder "
            "under ``build/crossed``, and then writes this page. A fast crossing at 100 °C is "
            "the ff_cold corner with its temperature changed. The wire load is held at 1, so "
            "the doubled-wire variant is not run at any crossing, and neither is the "
            "transistor lane.\n\n"
            "Every figure comes from ngspice on the schematic netlists, except the CTLE code, "
            "training, wake and the margins at 1e-12 with their phases, which come from the "
            "IBIS-AMI model of the same crossing with the logic around it. The bench places "
            "the sampling instant on the best phase of the model's statistical eye, and the "
            "margin row is judged where it is placed. The compression knee is the model's, "
            "fitted to the schematic DC transfer of the CTLE at code 7, and its fit error is "
            "the largest gap between the two. Where a row of the specification or of the project judges a "
            "figure, the cell gives the status from that run's own sign-off table. The rows "
            "for peaking and the window race, which the locked corners hold at the slow "
            "corners only, are judged at every crossing here. The last line is the exit "
            "status of ``signoff sim``, which fails when any run fails or any binding row is "
            "missed.\n\n"
            + table(names, runs, rows) + "\n" + folders(names, runs))


def main():
    parser = argparse.ArgumentParser(description="crossed-corner table of the blocks bench")
    parser.add_argument("runs", nargs="+", metavar="NAME=FOLDER")
    parser.add_argument("--output", default=str(ROOT / "doc/crossed_corners.rst"))
    args = parser.parse_args()
    if any("=" not in run for run in args.runs):
        parser.error("give each run as NAME=FOLDER")

    rows = spec_rows()
    unknown = [row for _, _, _, row in FIGURES if row and row not in rows]
    if unknown:
        raise SystemExit(f"no blocks row named {', '.join(unknown)} in the configuration")
    known = corners()
    runs = {}
    for argument in args.runs:
        name, folder = argument.split("=", 1)
        say(f"reading {name} from {folder}")
        runs[name] = read_run(folder, known)

    names = list(runs)
    Path(args.output).write_text(page(names, runs, rows))
    say(f"wrote {args.output} from {len(names)} crossings")

    failed = [name for name in names if runs[name]["problems"]]
    for name in failed:
        say(f"{name}: " + "; ".join(runs[name]["problems"]))
    if failed:
        raise SystemExit(f"{len(failed)} of {len(names)} crossings failed or could not be read")


if __name__ == "__main__":
    main()
