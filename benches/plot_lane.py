#!/usr/bin/env python3
# Lane eye plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import measure, spice  # noqa: E402
from swetra_bench import SKIP, UI, sent_symbols, tx_start  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye of a lane run at the slicer input")
    parser.add_argument("run", help="lane run folder holding lane.dat and tx_source.sp")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # Read the slicer-input waveform
    run = Path(args.run)
    data = spice.read_wrdata(run / "lane.dat")
    start = tx_start(run / "tx_source.sp")
    volts = 1e3 * (data["v(xafe.cp)"] - data["v(xafe.cn)"])
    time = data["time"]

    # Centre the worst eye in each UI
    levels = sent_symbols()
    count = int((time[-1] - start) / UI)
    eye = measure.eye(time, volts / 1e3, UI, levels[:count], start, skip=SKIP)
    origin = start + eye.centre_time_offset - 0.5 * UI

    # Fold two UI per trace after the first 32 symbols
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    phase = (time - origin) / UI
    first = SKIP
    last = int(phase.max()) - 2
    for symbol in range(first, last):
        window = (phase >= symbol) & (phase <= symbol + 2)
        axes.plot(phase[window] - symbol, volts[window], color="tab:blue", alpha=0.15, lw=0.7)
    axes.set_xlabel("time (UI of 62.5 ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(args.title, fontsize=9)
    figure.text(0.99, 0.01, "plotted by benches/plot_lane.py", fontsize=6, ha="right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output} from symbols {first} to {last}")


if __name__ == "__main__":
    main()
