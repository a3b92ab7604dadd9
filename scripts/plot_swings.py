# Integrator swing plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.bitstream import BitstreamError, read_wrdata  # noqa: E402
from meas.figures import FigureError, figure, read_figures  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from datasheet_table import DatasheetError, netlist_kind  # noqa: E402

PERIOD = 195.3125e-9
FIRST = 100e-9 + 44 * PERIOD
COUNT = 512
LIMITS = {"int1_peak_v": 0.68, "int2_peak_v": 0.80}

# The bench's meter and this script see the same points, so their peaks
# differ only by the record's eight digits.
AGREEMENT_V = 1e-3


def window_peak(time, value, first, last):
    """Largest excursion of a waveform between two instants, ends interpolated."""
    inside = (time > first) & (time < last)
    ends = np.interp([first, last], time, value)
    return float(np.max(np.abs(np.concatenate([value[inside], ends]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot both integrator states of a swing bench run against their limits")
    parser.add_argument("--run", required=True, help="run folder of the swing bench, holding states.txt and run.log")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", required=True, help="source and run named in the title")
    arguments = parser.parse_args(argv)

    try:
        # Read the four state nodes and the bench's own peaks
        run = Path(arguments.run)
        print(f"plot_swings: reading {run / 'states.txt'}", flush=True)
        time, (out1p, out1n, out2p, out2n) = read_wrdata(run / "states.txt", 4)
        figures = read_figures(run / "run.log")
        states = {"int1_peak_v": out1p - out1n, "int2_peak_v": out2p - out2n}
        codes = f"codes {figure(figures, 't1_code', run):.0f} and {figure(figures, 't2_code', run):.0f}"

        # Name the netlist from the run's own cells
        source = {"extracted": "extracted first integrator", "schematic": "schematic"}[netlist_kind(run / "cells.spice")]
        print(f"plot_swings: {source}, {codes}", flush=True)

        # Check the record against the bench's peaks
        last = FIRST + COUNT * PERIOD
        if time[-1] < last:
            raise BitstreamError(f"{run / 'states.txt'} ends at {time[-1] * 1e6:.2f} us, before the window's end")
        peaks = {}
        for name, state in states.items():
            peaks[name] = window_peak(time, state, FIRST, last)
            printed = figure(figures, name, run)
            print(f"plot_swings: {name} {peaks[name]:.4f} V from the record, {printed:.4f} V from the bench, "
                  f"limit {LIMITS[name]:.2f} V", flush=True)
            if abs(peaks[name] - printed) > AGREEMENT_V:
                raise FigureError(f"the record's {name} of {peaks[name]:.4f} V differs from the bench's {printed:.4f} V")
    except (BitstreamError, FigureError, DatasheetError, OSError) as error:
        print(f"plot_swings: error: {error}", file=sys.stderr)
        return 1

    # Draw both states over the record with the window and the limits
    figure_, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    titles = {"int1_peak_v": "First integrator", "int2_peak_v": "Second integrator"}
    for row, (name, state) in zip(axes, states.items()):
        row.plot(time * 1e6, state, linewidth=0.4)
        row.axvspan(FIRST * 1e6, last * 1e6, color="grey", alpha=0.12, linewidth=0)
        for sign in (1, -1):
            row.axhline(sign * LIMITS[name], color="red", linestyle="--", linewidth=0.8)
        row.set_ylim(-1.0, 1.0)
        row.set_ylabel("Differential (V)")
        row.set_title(f"{titles[name]}: peak {peaks[name]:.3f} V in the window, limit {LIMITS[name]:.2f} V", fontsize=8)
        row.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("Time (µs), shaded: the 512 bits after edge 44")
    figure_.suptitle(f"{source}, {arguments.label}, {codes}", fontsize=8)
    figure_.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(arguments.out)
    print(f"plot_swings: wrote {arguments.out}, {Path(arguments.out).stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
