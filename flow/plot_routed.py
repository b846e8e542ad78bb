#!/usr/bin/env python3
# Routed block plot

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="small plot of the routed rx_logic")
    parser.add_argument("image", help="final_routing image that the flow saved")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    image = Path(args.image)
    if not image.is_file():
        raise SystemExit(f"{image} does not exist")
    print(f"plotting {image}")
    pixels = mpimg.imread(image)[::2, ::2]
    figure, axes = plt.subplots(figsize=(3.6, 3.8), dpi=100)
    axes.imshow(pixels, interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title(args.title, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
