# Routed sequencer plot

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import render  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FINAL_GDS = Path("orfs/results/sky130hd/seq/base/6_final.gds")


def describe_tree():
    """Name the commit of the working tree, and say whether it has changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    name = commit.stdout.strip()
    if status.stdout.strip():
        return f"working tree at {name} with uncommitted changes"
    return f"commit {name}"


def main():
    parser = argparse.ArgumentParser(description="Plot the routed sequencer from a flow run")
    parser.add_argument("--run", default="build/flow", help="the flow bench's run folder")
    parser.add_argument("--out", default="doc/seq_layout.png")
    parser.add_argument("--label", help="the run's name in the caption (default: from git)")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    # Find the routed layout
    gds = Path(args.run) / FINAL_GDS
    if not gds.is_file():
        print(f"plot_flow: {gds} is missing, run make flow first", file=sys.stderr)
        return 1
    label = args.label or describe_tree()

    # Draw the layout with the kit's colours
    print(f"plot_flow: reading {gds}", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        drawing = os.path.join(folder, "layout.png")
        width, height = render(str(gds), drawing, args.width)
        pixels = image.imread(drawing)

    # Add the title and the run
    top, bottom = 0.4, 0.35
    tall = height / 100 + top + bottom
    figure = plt.figure(figsize=(width / 100, tall), dpi=100)
    axes = figure.add_axes((0, bottom / tall, 1, height / 100 / tall))
    axes.imshow(pixels, interpolation="nearest")
    axes.set_axis_off()
    figure.text(0.5, 1 - 0.1 / tall, "Routed sequencer, stock OpenROAD flow on sky130hd, 50 x 50 um die",
                ha="center", va="top", fontsize=11)
    figure.text(0.5, 0.1 / tall, f"Routed layout, {label}", ha="center", va="bottom", fontsize=8)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    plt.close(figure)
    print(f"plot_flow: wrote {args.out}, {os.path.getsize(args.out) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
