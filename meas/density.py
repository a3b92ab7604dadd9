# Ones density

import argparse
import sys

import numpy as np

from meas.bitstream import BitstreamError, logic_rail, read_wrdata, rising_edges, run_path, sample_bits, sample_levels


def ones_density(bits):
    """Fraction of ones in a 0/1 or +/-1 bit record."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("empty bit record")
    values = set(np.unique(bits).tolist())
    if not (values <= {0, 1} or values <= {-1, 1}):
        raise ValueError(f"bits hold {sorted(values)}, not 0/1 or +/-1")
    return float(np.mean(bits == 1))


def worst_density(values, ideal):
    """Return the value farthest from ideal."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no density values")
    return float(values[np.argmax(np.abs(values - ideal))])


def latch_edges(time, clock, ready, count, rail=None):
    """Return the CLK edges at which the MCU's decimator latches DOUT.

    DOUT changes shortly after a CLK rising edge, so the bit launched at one
    edge is latched at the next. The first bit taken is the one latched at the
    first edge where READY is already high. Returns the `count` edge times and
    the first one's index counted from the first rising edge in the record.
    """
    # Take every logic level from the clock's rail
    # READY or DOUT can sit low for the whole record, so their own maximum
    # says nothing about the rail.
    rail = logic_rail(clock, rail)
    edges = rising_edges(time, clock, rail)
    if edges.size == 0:
        raise BitstreamError("no rising CLK edge in the record")

    # Find the first edge that sees READY high
    ready_levels = sample_levels(time, ready, edges, rail, "ready")
    if not ready_levels.any():
        raise BitstreamError(f"READY never seen high over {edges.size} CLK edges")
    first = int(np.flatnonzero(ready_levels)[0])
    if first + count > edges.size:
        raise BitstreamError(f"only {edges.size - first} CLK edges follow READY, {count} bits asked")

    # Keep the edges while READY stays high
    taken = slice(first, first + count)
    if not ready_levels[taken].all():
        drop = first + int(np.flatnonzero(ready_levels[taken] == 0)[0])
        raise BitstreamError(f"READY falls again before CLK edge {drop}")
    return edges[taken], first


def decimate(time, clock, ready, dout, count, rail=None):
    """Latch `count` bits of DOUT after READY the way the MCU's decimator does.

    Returns the bits and the first latching edge's index.
    """
    rail = logic_rail(clock, rail)
    edges, first = latch_edges(time, clock, ready, count, rail)
    return sample_levels(time, dout, edges, rail, "dout"), first


def bit_errors(time, clock, ready, dout, bit, count, rail=None):
    """Count the latched DOUT bits that differ from BIT latched at the same edges."""
    rail = logic_rail(clock, rail)
    edges, first = latch_edges(time, clock, ready, count, rail)
    dout_bits = sample_levels(time, dout, edges, rail, "dout")
    loop_bits = sample_levels(time, bit, edges, rail, "bit")
    return int(np.count_nonzero(dout_bits != loop_bits)), dout_bits, first


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ones density of a bitstream in an ngspice wrdata file")
    parser.add_argument("--file", required=True, help="wrdata file, read from $SIGNOFF_DIR when set")
    parser.add_argument("--ready", action="store_true", help="read v(clk) v(ready) v(dout) and latch bits after READY")
    parser.add_argument("--against-bit", action="store_true", help="with --ready, read BIT as a fourth vector and count where DOUT differs")
    parser.add_argument("--name", default="ones_density", help="name of the printed density figure")
    parser.add_argument("--first", type=float, help="first sample instant in s, mid-bit, without --ready")
    parser.add_argument("--period", type=float, help="bit period in s, without --ready")
    parser.add_argument("--count", type=int, default=256, help="number of bits")
    parser.add_argument("--rail", type=float, default=None, help="logic high level in V, else the maximum of CLK or the bit waveform")
    arguments = parser.parse_args(argv)
    if not arguments.ready and (arguments.first is None or arguments.period is None):
        parser.error("--first and --period are needed without --ready")
    if arguments.against_bit and not arguments.ready:
        parser.error("--against-bit needs --ready")

    try:
        path = run_path(arguments.file)
        print(f"density: reading {path}", flush=True)

        # Latch or sample the bits
        errors = None
        if arguments.ready:
            time, vectors = read_wrdata(path, 4 if arguments.against_bit else 3)
            if arguments.against_bit:
                errors, bits, edge = bit_errors(time, *vectors, arguments.count, arguments.rail)
            else:
                bits, edge = decimate(time, *vectors, arguments.count, arguments.rail)
            print(f"density: READY first seen high at CLK edge {edge}", flush=True)
            if errors is not None:
                print(f"density: DOUT differs from BIT at {errors} of {bits.size} edges", flush=True)
        else:
            time, (bit,) = read_wrdata(path, 1)
            bits = sample_bits(time, bit, arguments.first, arguments.period, arguments.count, arguments.rail)
        print(f"density: {bits.size} bits taken", flush=True)
        density = ones_density(bits)
    except (BitstreamError, ValueError) as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.name} = {density:.10g}")
    if arguments.ready:
        print(f"ready_edge = {edge}")
    if errors is not None:
        print(f"dout_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
