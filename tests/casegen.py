# Test case generator

import argparse
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
RAIL = 1.8
PERIOD = 195.3125e-9
EDGE0 = 100e-9
EDGE = 0.5e-9

# Decimator records
READY_EDGE = 12
COUNT = 40
ONES = 28
TAIL = 8
INSIDE_FLIPS = (READY_EDGE, READY_EDGE + 17, READY_EDGE + COUNT - 1)
OUTSIDE_FLIPS = (READY_EDGE - 1, READY_EDGE + COUNT)

# DAC edge records
DAC_LEVEL = 0.6
DELAY = 5e-9
JITTER = 10e-12
EDGE_COUNT = 200
EDGE_SKIP = 40

# Bitstream records
CLOCK = 5.12e6
SNDR_BLANKED = 44
SNDR_COUNT = 4096
SNDR_TONE = 6250.0
SNDR_START = 100e-9
GARBLED_BITS = 256
GARBLED_TONE = 40000.0
GARBLED_LINE = 100

# Reader records, as text
NGSPICE_LAYOUT = (
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
    " 3.00000000e-12  1.20000000e-03  3.00000000e-12  1.79000000e+00 \n"
)
SKEWED_TIME = "0 0 0 0\n1e-9 1 2e-9 1\n"
BAD_WRDATA = {
    "empty": ("", "empty"),
    "blank": ("\n\n", "empty"),
    "word": ("0 0\n1e-9 abc\n", "not a number"),
    "extra_column": ("0 0\n1e-9 1.8 2e-9\n", "columns"),
    "cut_line": ("0 0\n1e-9 1.8\n2e-9 1.\n3e-9", "columns"),
    "backwards": ("0 0\n2e-9 1.8\n1e-9 1.8\n", "backwards"),
    "nan": ("0 0\n1e-9 nan\n", "not finite"),
}
EDGES_GARBLED = "0 0 0 0\n1e-9 1.8 1e-9 x\n"


def wrdata_text(time, *vectors):
    """Format vectors in ngspice wrdata's layout, each value to 12 significant digits.

    Twelve digits keep 0.01 ps at 0.2 ms, and dropping the padding keeps the
    committed files small.
    """
    columns = []
    for vector in vectors:
        columns += [time, vector]
    rows = np.column_stack(columns)
    return "".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows)


def pwl(events, initial):
    """Piecewise-linear waveform from (time, level) steps with 0.5 ns edges."""
    time = [0.0]
    value = [initial]
    level = initial
    for instant, new in events:
        if new == level:
            continue
        time += [instant - EDGE / 2, instant + EDGE / 2]
        value += [level, new]
        level = new
    return np.array(time), np.array(value)


def known_bits():
    """Bits with exactly ONES ones in the counted window and traps on either side."""
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, READY_EDGE + COUNT + TAIL)
    window = np.zeros(COUNT, dtype=int)
    window[rng.choice(COUNT, ONES, replace=False)] = 1
    window[0] = 1
    bits[READY_EDGE : READY_EDGE + COUNT] = window
    bits[READY_EDGE - 1] = 1
    bits[READY_EDGE + COUNT] = 0
    return bits


def decimator_text(bits, delay=5e-9, ready_edge=READY_EDGE, edges=None, invert=False, flips=None):
    """Return v(clk) v(ready) v(dout) as the decimator sees them.

    With `flips`, also write BIT as the wake bench does, launched at every
    edge and inverted at the launching edges listed.
    """
    edges = len(bits) if edges is None else edges
    bits = 1 - np.asarray(bits) if invert else np.asarray(bits)
    rising = EDGE0 + PERIOD * np.arange(edges)
    end = rising[-1] + PERIOD

    # Build the clock, READY and DOUT = BIT and READY
    clock = pwl([(t, level) for r in rising for t, level in ((r, RAIL), (r + PERIOD / 2, 0.0))], 0.0)
    ready_time = np.inf if ready_edge is None else rising[ready_edge] + 0.3e-9
    ready = pwl([(ready_time, RAIL)] if ready_edge is not None else [], 0.0)
    steps = sorted([(rising[k] + delay, k) for k in range(edges)] + [(ready_time, -1)])
    events = []
    for instant, k in steps:
        if not np.isfinite(instant):
            continue
        launched = bits[int(np.searchsorted(rising + delay, instant, side="right")) - 1]
        events.append((instant, RAIL * launched * (instant >= ready_time)))
    dout = pwl(events, 0.0)
    waves = [clock, ready, dout]

    # Build BIT with its planted differences
    if flips is not None:
        loop_bits = bits.copy()
        loop_bits[list(flips)] ^= 1
        waves.append(pwl([(rising[k] + delay, RAIL * loop_bits[k]) for k in range(edges)], 0.0))

    # Put the waveforms on one time column
    time = np.unique(np.concatenate([wave[0] for wave in waves] + [[end]]))
    return wrdata_text(time, *[np.interp(time, *wave) for wave in waves])


def edge_waveforms(count, delays, seed=5):
    """CLK and a DAC difference stepping delays[k] after CLK edge k when the bit changes."""
    bits = np.random.default_rng(seed).integers(0, 2, count)
    rising = EDGE0 + PERIOD * np.arange(count)

    # Build the clock
    clock_time = [0.0]
    clock_value = [0.0]
    for r in rising:
        clock_time += [r - EDGE / 2, r + EDGE / 2, r + PERIOD / 2 - EDGE / 2, r + PERIOD / 2 + EDGE / 2]
        clock_value += [0.0, RAIL, RAIL, 0.0]

    # Step the DAC where the bit changes
    dac_time = [0.0]
    dac_value = [-DAC_LEVEL]
    level = -DAC_LEVEL
    launched = []
    for k in range(count):
        new = DAC_LEVEL if bits[k] else -DAC_LEVEL
        if new == level:
            continue
        centre = rising[k] + delays[k]
        dac_time += [centre - EDGE / 2, centre + EDGE / 2]
        dac_value += [level, new]
        level = new
        launched.append(k)

    end = rising[-1] + PERIOD
    time = np.unique(np.concatenate([clock_time, dac_time, [end]]))
    clock = np.interp(time, clock_time, clock_value)
    dac = np.interp(time, dac_time, dac_value)
    return time, clock, dac, np.array(launched)


def edge_delays():
    """Delays of the jittered edges record, one per clock edge."""
    return DELAY + np.random.default_rng(2).normal(0.0, JITTER, EDGE_COUNT)


def modulator_bits(count, tone_hz, amplitude=0.5):
    """Bits of an ideal second-order delta-sigma loop."""
    x = amplitude * np.sin(2 * np.pi * tone_hz * np.arange(count) / CLOCK)
    bits = np.empty(count)
    last = before = 0.0
    for n in range(count):
        wanted = x[n] - 2 * last + before
        bits[n] = 1.0 if wanted >= 0 else -1.0
        last, before = bits[n] - wanted, last
    return bits


def logic_text(bits, start, delay=5e-9, edge=0.5e-9, changes_only=True):
    """Return v(bit) with bit k launched at start + k * PERIOD + delay.

    With `changes_only` the record holds points only where the level moves,
    which gives the same waveform in fewer lines.
    """
    levels = (np.asarray(bits) > 0) * RAIL
    time = [0.0]
    value = [levels[0]]
    for k in range(1, len(levels)):
        if changes_only and levels[k] == levels[k - 1]:
            continue
        change = start + k * PERIOD + delay
        time += [change, change + edge]
        value += [levels[k - 1], levels[k]]
    time.append(start + (len(levels) + 1) * PERIOD)
    value.append(levels[-1])
    return wrdata_text(np.array(time), np.array(value))


def sndr_first(blanked=SNDR_BLANKED):
    """First mid-bit sample instant of the SNDR record."""
    return SNDR_START + blanked * PERIOD + PERIOD / 2


def cases():
    """Return every case as a name and its text."""
    files = {}

    # Decimator records for the density script
    bits = known_bits()
    files["decimator_known.txt"] = decimator_text(bits)
    files["decimator_inverted.txt"] = decimator_text(bits, invert=True)
    files["decimator_truncated.txt"] = decimator_text(bits, edges=READY_EDGE + COUNT - 10)
    files["decimator_no_ready.txt"] = decimator_text(bits, ready_edge=None)
    files["decimator_dout_on_edge.txt"] = decimator_text(bits, delay=0.0)
    files["decimator_bit_flipped.txt"] = decimator_text(bits, flips=INSIDE_FLIPS + OUTSIDE_FLIPS)
    files["decimator_bit_equal.txt"] = decimator_text(bits, flips=[])
    files["decimator_bit_inverted.txt"] = decimator_text(bits, flips=range(bits.size))

    # Cut one copy mid-line and garble a line of another
    lines = files["decimator_known.txt"].splitlines()
    half = lines[: len(lines) // 2]
    half[-1] = " ".join(half[-1].split()[:3])
    files["decimator_cut_line.txt"] = "\n".join(half)
    garbled = list(lines)
    garbled[len(garbled) // 3] = "1.0e-6 1.8 garbage"
    files["decimator_garbled.txt"] = "\n".join(garbled) + "\n"

    # DAC edge records for the edge script
    time, clock, dac, _ = edge_waveforms(EDGE_COUNT, edge_delays())
    files["edges_jittered.txt"] = wrdata_text(time, clock, dac)
    files["edges_garbled.txt"] = EDGES_GARBLED
    flat = np.linspace(0, 1e-6, 101)
    files["edges_flat_dac.txt"] = wrdata_text(flat, np.where(np.sin(flat * 3e7) > 0, RAIL, 0.0), np.full(101, 0.6))

    # Bitstreams for the SNDR script
    files["bits_modulator.txt"] = logic_text(modulator_bits(SNDR_BLANKED + SNDR_COUNT, SNDR_TONE), SNDR_START)
    garbled = logic_text(modulator_bits(GARBLED_BITS, GARBLED_TONE), SNDR_START, changes_only=False).splitlines()
    garbled[GARBLED_LINE] = garbled[GARBLED_LINE].replace("e", "x", 1)
    files["bits_garbled.txt"] = "\n".join(garbled) + "\n"

    # Records for the wrdata reader
    files["wrdata_ngspice_layout.txt"] = NGSPICE_LAYOUT
    files["wrdata_skewed_time.txt"] = SKEWED_TIME
    for name, (text, _) in BAD_WRDATA.items():
        files[f"wrdata_{name}.txt"] = text
    return files


def write_cases(folder):
    """Write every case into folder and return their names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = cases()
    for name, text in files.items():
        (folder / name).write_text(text)
        print(f"casegen: wrote {name}, {len(text.encode())} bytes")
    return sorted(files)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the input files that the tests read")
    parser.add_argument("--out", default=str(CASES), help="folder to write the cases to")
    arguments = parser.parse_args(argv)
    names = write_cases(arguments.out)
    total = sum((Path(arguments.out) / name).stat().st_size for name in names)
    print(f"casegen: {len(names)} cases, {total} bytes, in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
