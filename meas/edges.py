# DAC edge timing

import argparse
import sys

import numpy as np

from meas.bitstream import BitstreamError, crossings, read_wrdata, rising_edges, run_path

DAC_HYSTERESIS = 0.25


def dac_delays(time, clock, dac, skip_before=None, rail=None):
    """Return each DAC transition's delay after the CLK rising edge before it.

    A transition is where the DAC difference crosses zero. Also returns the
    direction of each transition (+1 rising, -1 falling).
    """
    time = np.asarray(time, dtype=float)
    dac = np.asarray(dac, dtype=float)
    clock_edges = rising_edges(time, clock, rail)
    if clock_edges.size == 0:
        raise BitstreamError("no rising CLK edge in the record")

    # Find the DAC transitions
    swing = float(np.max(np.abs(dac)))
    if swing <= 0:
        raise BitstreamError("DAC difference is zero over the whole record")
    transitions, directions = crossings(time, dac, 0.0, DAC_HYSTERESIS * swing)
    keep = transitions > clock_edges[0]
    if skip_before is not None:
        keep &= transitions >= skip_before
    transitions, directions = transitions[keep], directions[keep]
    if transitions.size < 2:
        raise BitstreamError(f"{transitions.size} DAC transitions after the first CLK edge, need two or more")

    # Pair each transition with the clock edge before it
    index = np.searchsorted(clock_edges, transitions, side="right") - 1
    return transitions - clock_edges[index], directions


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC edge delay and spread after CLK from an ngspice wrdata file")
    parser.add_argument("--file", required=True, help="wrdata file holding v(clk) and the DAC difference")
    parser.add_argument("--skip-before", type=float, default=None, help="ignore DAC transitions before this time in s")
    parser.add_argument("--rail", type=float, default=None, help="CLK high level in V, else its maximum")
    arguments = parser.parse_args(argv)

    try:
        # Read the waveforms
        path = run_path(arguments.file)
        print(f"edges: reading {path}", flush=True)
        time, (clock, dac) = read_wrdata(path, 2)

        # Measure the delays
        delays, directions = dac_delays(time, clock, dac, arguments.skip_before, arguments.rail)
    except (BitstreamError, ValueError) as error:
        print(f"edges: error: {error}", file=sys.stderr)
        return 1

    # Report each direction, then the figures
    for side, name in ((1, "rising"), (-1, "falling")):
        part = delays[directions == side]
        if part.size:
            print(f"edges: {part.size} {name} DAC transitions, mean delay {part.mean() * 1e9:.4f} ns", flush=True)
    print(f"dac_edge_mean_ns = {delays.mean() * 1e9:.4f}")
    print(f"dac_edge_sigma_ps = {delays.std(ddof=1) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
