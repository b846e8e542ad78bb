#!/usr/bin/env python3
# Phase interpolator transfer plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STEP_PS = 62.5 / 16


def walk_delays(log):
    """Delay of each setting of the walk, ps, from the interp bench's log."""
    lines = [line.split()[1:] for line in Path(log).read_text().splitlines()
             if line.strip().startswith("delays ")]
    if len(lines) != 1:
        raise SystemExit(f"{log} holds {len(lines)} lines of delays, not one")
    try:
        delays = np.array([float(word) for word in lines[0]])
    except ValueError as error:
        raise SystemExit(f"{log}: unreadable delays ({error})")
    if delays.size < 65:
        raise SystemExit(f"{log} holds {delays.size} delays, fewer than the 65 of a walk")
    return delays


def main():
    parser = argparse.ArgumentParser(description="interpolator delay against setting by corner")
    parser.add_argument("run", help="spec folder of a sign-off run (holding interp/<corner>)")
    parser.add_argument("output")
    args = parser.parse_args()

    # Plot each corner's walk against a straight line of 16 steps a UI
    figure, (delay_axes, step_axes) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100,
                                                   sharex=True)
    for corner in CORNERS:
        delays = walk_delays(Path(args.run) / "interp" / corner / "command.log")
        settings = np.arange(delays.size)
        delay_axes.plot(settings, delays - delays[0] - STEP_PS * settings, label=corner)
        step_axes.plot(settings[1:], np.diff(delays), marker=".", markersize=3, label=corner)
        print(f"{corner}: {delays.size} settings, steps {np.diff(delays).min():.2f} to "
              f"{np.diff(delays).max():.2f} ps")

    delay_axes.set_ylabel("delay from a straight\nline of 3.91 ps a step (ps)", fontsize=8)
    step_axes.set_ylabel("step (ps)", fontsize=8)
    step_axes.set_xlabel("setting walked (quadrant × 16 + weight, 64 and on wrap to 0)")
    for axes in (delay_axes, step_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, ncol=4)
    delay_axes.set_title("Interpolator walked while clocked (schematic, CI sign-off run)",
                         fontsize=9)
    figure.text(0.99, 0.01, "plotted by benches/plot_interp.py", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
