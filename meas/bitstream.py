# Bitstream reading

import os
from pathlib import Path

import numpy as np

RAIL_MARGIN = 0.1
LOWEST_RAIL = 0.5
CLOCK_HYSTERESIS = 0.1


class BitstreamError(Exception):
    """A waveform file or record that cannot give the asked bits."""


def run_path(name):
    """Resolve a bench output file in $SIGNOFF_DIR when set, else here."""
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / path


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors.

    Returns the time and an array with one row per vector.
    """
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")

    # Parse every line into numbers
    width = 2 * columns
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise BitstreamError(f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BitstreamError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise BitstreamError(f"{path}: empty file")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise BitstreamError(f"{path}:{np.flatnonzero(bad)[0] + 1}: value is not finite")

    # Check the repeated time columns
    time = data[:, 0]
    for vector in range(1, columns):
        if not np.array_equal(data[:, 2 * vector], time):
            raise BitstreamError(f"{path}: time column of vector {vector + 1} differs from the first")

    step = np.diff(time)
    if (step < 0).any():
        raise BitstreamError(f"{path}:{np.flatnonzero(step < 0)[0] + 2}: time runs backwards")
    return time, data[:, 1::2].T


def write_wrdata(path, time, *vectors):
    """Write vectors in ngspice wrdata's layout (time and value per vector)."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e", delimiter=" ")


def logic_rail(value, rail=None):
    """Return the logic high level, read from the waveform unless given."""
    if rail is None:
        rail = float(np.max(value))
        if rail < LOWEST_RAIL:
            raise BitstreamError(f"waveform peaks at {rail:.3g} V, too low to read a logic rail from")
    if rail <= 0:
        raise BitstreamError(f"logic rail {rail:g} V is not positive")
    return rail


def sample_levels(time, value, instants, rail=None, name="signal"):
    """Sample a logic waveform at given instants into 0/1."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise BitstreamError(f"{name}: no sample instants")
    if time.size < 2:
        raise BitstreamError(f"{name}: record has {time.size} time points")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BitstreamError(
            f"{name}: samples span {instants.min():.6g} to {instants.max():.6g} s,"
            f" record spans {time[0]:.6g} to {time[-1]:.6g} s"
        )

    # Reject samples that sit on an edge
    rail = logic_rail(value, rail)
    level = np.interp(instants, time, value)
    high = level >= (1 - RAIL_MARGIN) * rail
    low = level <= RAIL_MARGIN * rail
    middle = ~(high | low)
    if middle.any():
        index = np.flatnonzero(middle)[0]
        raise BitstreamError(
            f"{name}: sample {index} at {instants[index]:.6g} s reads {level[index]:.3f} V,"
            f" not within {RAIL_MARGIN:.0%} of 0 or {rail:.3f} V"
        )
    return high.astype(int)


def sample_bits(time, value, first, period, count, threshold=None):
    """Sample `count` bits at first + k * period into 0/1.

    `threshold` is the logic rail in volts, read from the waveform when omitted.
    """
    if count < 1:
        raise BitstreamError(f"bit count {count} is not positive")
    instants = first + period * np.arange(count)
    return sample_levels(np.asarray(time), np.asarray(value), instants, threshold, "bit")


def crossings(time, value, level, hysteresis, direction=0):
    """Return the interpolated times at which a waveform crosses `level`.

    A crossing counts only once the waveform has moved `hysteresis` past the
    level, so that ringing near the level gives one crossing. `direction` is
    +1 for rising, -1 for falling and 0 for both. Returns times and directions.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level

    # Find where the settled side changes
    settled = np.flatnonzero(np.abs(value) >= hysteresis)
    sides = np.where(value[settled] > 0, 1, -1)
    changes = np.flatnonzero(sides[1:] != sides[:-1])
    if direction:
        changes = changes[sides[changes + 1] == direction]

    # Interpolate the last sign change between the two settled points
    times = np.empty(changes.size)
    for n, change in enumerate(changes):
        start, stop = settled[change], settled[change + 1]
        segment = value[start : stop + 1]
        k = start + np.flatnonzero(np.sign(segment[1:]) != np.sign(segment[:-1]))[-1]
        fraction = value[k] / (value[k] - value[k + 1])
        times[n] = time[k] + fraction * (time[k + 1] - time[k])
    return times, sides[changes + 1]


def rising_edges(time, clock, rail=None):
    """Return the times at which the clock rises through half the rail."""
    rail = logic_rail(clock, rail)
    edges, _ = crossings(time, clock, rail / 2, CLOCK_HYSTERESIS * rail, direction=1)
    return edges
