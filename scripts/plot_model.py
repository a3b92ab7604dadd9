# Model sweep and transfer plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_tables(entries):
    """Return {corner: rows} from CORNER=FILE arguments."""
    tables = {}
    for entry in entries:
        corner, separator, path = entry.partition("=")
        if not separator:
            raise ValueError(f"{entry}: give CORNER=FILE")
        print(f"plot_model: reading {path}", flush=True)
        tables[corner] = np.atleast_2d(np.loadtxt(path))
    return tables


def plot_sweep(tables, out, label):
    print(f"{'Corner':10s} {'Peak SNDR (dB)':>15s} {'at (dBFS)':>10s} {'Highest stable (dBFS)':>22s} {'Points':>7s}")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    marked = False
    for corner, rows in tables.items():
        level, value = rows[:, 0], rows[:, 1]
        stable = ~np.isnan(value)
        best = int(np.nanargmax(value))
        print(f"{corner:10s} {value[best]:15.2f} {level[best]:10.2f} {level[stable].max():22.2f} {rows.shape[0]:7d}")
        axes.plot(level[stable], value[stable], marker=".", markersize=3, linewidth=0.8, label=f"{corner}, peak {value[best]:.1f} dB")
        if (~stable).any():
            axes.plot(level[~stable], np.zeros((~stable).sum()), "x", color=axes.lines[-1].get_color(), markersize=4,
                      label=None if marked else "states clipped")
            marked = True
    axes.axhline(74.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"{label}: SNDR against level", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}", flush=True)


def plot_transfer(tables, out, label):
    print(f"{'Corner':10s} {'Density at 0.4 FS':>18s} {'Largest error':>14s} {'at (FS)':>8s}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True, height_ratios=(2, 1))
    for corner, rows in tables.items():
        level, density = rows[:, 0], rows[:, 1]
        error = density - (1 + level) / 2
        worst = int(np.argmax(np.abs(error)))
        at = np.isclose(level, 0.4)
        middle = f"{density[at][0]:18.4f}" if at.any() else f"{'':18s}"
        print(f"{corner:10s} {middle} {error[worst]:14.4f} {level[worst]:8.2f}")
        top.plot(level, density, marker=".", markersize=3, linewidth=0.8, label=corner)
        bottom.plot(level, error * 1e3, marker=".", markersize=3, linewidth=0.8)
    top.plot([-1, 1], [0, 1], color="grey", linestyle="--", linewidth=0.8, label="(1 + x)/2")
    top.set_ylabel("Ones density of DOUT")
    top.set_title(f"{label}: DC transfer", fontsize=9)
    top.legend(fontsize=7, loc="upper left")
    bottom.set_xlabel("DC input (of full scale)")
    bottom.set_ylabel("Less (1 + x)/2 (1e-3)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's SNDR sweeps or DC transfers")
    parser.add_argument("kind", choices=("sweep", "transfer"))
    parser.add_argument("tables", nargs="+", help="CORNER=FILE, a table written by python3 -m model.sim")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", required=True, help="run named in the title")
    arguments = parser.parse_args(argv)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    try:
        tables = read_tables(arguments.tables)
    except (OSError, ValueError) as error:
        print(f"plot_model: error: {error}", file=sys.stderr)
        return 1
    if arguments.kind == "sweep":
        plot_sweep(tables, arguments.out, arguments.label)
    else:
        plot_transfer(tables, arguments.out, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
