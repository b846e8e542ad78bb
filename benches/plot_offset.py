#!/usr/bin/env python3
# Slicer offset plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import spice  # noqa: E402
from training import SLICERS  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="raw and trimmed offset of the twelve slicers")
    parser.add_argument("log", help="command.log of one offset bench run")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    # Read the twelve raw offsets and residuals
    figures = spice.figures(Path(args.log).read_text())
    raw = spice.need(figures, *[f"raw_mv_{name}" for name in SLICERS])
    residual = spice.need(figures, *[f"residual_mv_{name}" for name in SLICERS])

    # Draw them side by side
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    place = np.arange(len(SLICERS))
    axes.bar(place - 0.2, raw, width=0.4, label="raw, trim at +0")
    axes.bar(place + 0.2, residual, width=0.4, label="after calibration by the logic")
    for limit in (-10, 10):
        axes.axhline(limit, color="grey", lw=0.8, ls="--",
                     label="limit on the residual" if limit > 0 else None)
    axes.set_xticks(place, SLICERS, rotation=45, fontsize=7)
    axes.set_ylabel("threshold offset (mV)")
    axes.set_title(args.title, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    figure.text(0.99, 0.01, "plotted by benches/plot_offset.py", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}: raw up to {max(abs(v) for v in raw):.1f} mV, residual up to "
          f"{max(abs(v) for v in residual):.2f} mV")


if __name__ == "__main__":
    main()
