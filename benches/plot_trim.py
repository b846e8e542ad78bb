#!/usr/bin/env python3
# Trim transfer plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import spice  # noqa: E402
from slicer import signed_position  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def main():
    parser = argparse.ArgumentParser(description="slicer threshold against trim code by corner")
    parser.add_argument("run", help="spec folder of a sign-off run (holding blocks/<corner>)")
    parser.add_argument("output")
    args = parser.parse_args()

    # Read each corner's measured thresholds
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        log = Path(args.run) / "blocks" / corner / "slicer" / "slicer_trim.log"
        values = spice.figures(log.read_text())
        points = sorted((signed_position(int(name.split("_")[1])), value)
                        for name, value in values.items() if name.startswith("threshold_"))
        if len(points) < 4:
            raise SystemExit(f"{log} holds too few thresholds")
        axes.plot([p for p, _ in points], [v for _, v in points], marker=".", label=corner)
        print(f"{corner}: {len(points)} codes from {points[0][1]:.1f} to {points[-1][1]:.1f} mV")

    axes.set_xlabel("trim code (signed magnitude, -0 drawn at -1)")
    axes.set_ylabel("slicer threshold (mV)")
    axes.set_title("Trim transfer on the transistor slicer (schematic), CI sign-off run",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "plotted by benches/plot_trim.py", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
