#!/usr/bin/env python3
# Training trace plot

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LEVELS = ("lo", "mid", "hi")
STEPS = {0: "idle", 1: "calibration", 2: "lock", 3: "adaptation", 4: "verify", 5: "done",
         6: "failed", 7: "eye search"}
COLOURS = {"lo": "tab:blue", "mid": "tab:green", "hi": "tab:red"}


def read_trace(path):
    """Columns of a trace written by the logic bench, as lists of integers."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = (["word_clock", "step", "errors", "phase", "ctle_code", "msb_errors"]
              + [f"b{bank}{level}" for bank in range(4) for level in LEVELS])
    if not rows or any(name not in rows[0] for name in needed):
        raise SystemExit(f"{path} lacks the columns {', '.join(needed)}")
    try:
        return {name: [int(row[name]) for row in rows] for name in needed}
    except ValueError as error:
        raise SystemExit(f"{path} is garbled: {error}") from error


def main():
    parser = argparse.ArgumentParser(description="codes and errors of a training run")
    parser.add_argument("trace", help="trace.csv of the logic bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    trace = read_trace(args.trace)
    clocks = trace["word_clock"]

    # Plot the twelve positions, the setting and CTLE code, and the errors
    figure, (codes, search, errors) = plt.subplots(
        3, 1, figsize=(7, 6), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1.6, 1]})
    for bank in range(4):
        for level in LEVELS:
            codes.plot(clocks, trace[f"b{bank}{level}"], color=COLOURS[level], lw=0.8,
                       alpha=0.8, label=f"{level} slicers" if bank == 0 else None)
    search.plot(clocks, trace["phase"], color="tab:purple", lw=0.8, label="setting (0 to 63)")
    search.plot(clocks, [8 * code for code in trace["ctle_code"]], color="tab:orange", lw=1.0,
                label="CTLE code × 8")
    errors.plot(clocks, trace["errors"], color="black", lw=0.7, label="whole word")
    errors.plot(clocks, trace["msb_errors"], color="tab:purple", lw=0.7, label="msb")

    # Mark where each step starts, labels above the plot in two rows where they crowd
    previous = None
    last_label = None
    row = 0
    span = max(clocks) - min(clocks)
    for clock, step in zip(clocks, trace["step"]):
        if step != previous:
            for axes in (codes, search, errors):
                axes.axvline(clock, color="grey", lw=0.5, ls=":")
            row = 1 - row if last_label is not None and clock - last_label < 0.06 * span else 0
            codes.annotate(STEPS.get(step, str(step)), (clock, 1.0), xycoords=("data", "axes fraction"),
                           xytext=(0, 2 + 8 * row), textcoords="offset points", fontsize=6,
                           ha="center", va="bottom")
            last_label = clock
            previous = step
    codes.set_ylabel("trim position (steps)")
    codes.legend(fontsize=7, loc="center right")
    search.set_ylabel("eye search")
    search.set_ylim(-2, 66)
    search.legend(fontsize=7, loc="upper right")
    errors.set_ylabel("errors a word")
    errors.legend(fontsize=7, loc="upper right")
    errors.set_xlabel("word clock (500 MHz)")
    codes.set_title(args.title, fontsize=8, pad=22)
    figure.text(0.99, 0.01, "plotted by benches/plot_training.py", fontsize=6, ha="right")
    for axes in (codes, search, errors):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output} from {len(clocks)} word clocks")


if __name__ == "__main__":
    main()
