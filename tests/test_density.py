# Ones density tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import density
from meas.bitstream import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
RAIL = 1.8
PERIOD = 195.3125e-9
EDGE0 = 100e-9
EDGE = 0.5e-9
READY_EDGE = 50
COUNT = 256
ONES = 179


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
    bits = rng.integers(0, 2, READY_EDGE + COUNT + 20)
    window = np.zeros(COUNT, dtype=int)
    window[rng.choice(COUNT, ONES, replace=False)] = 1
    window[0] = 1
    bits[READY_EDGE : READY_EDGE + COUNT] = window
    bits[READY_EDGE - 1] = 1
    bits[READY_EDGE + COUNT] = 0
    return bits


def decimator_file(path, bits, delay=5e-9, ready_edge=READY_EDGE, edges=None, invert=False, flips=None):
    """Write v(clk) v(ready) v(dout) as the decimator sees them.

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
    vectors = [np.interp(time, *wave) for wave in waves]
    write_wrdata(path, time, *vectors)


def run(path, *extra):
    return density.main(["--file", str(path), "--ready", *extra])


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_density_of_bits_and_its_inverse():
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 1])
    assert density.ones_density(bits) == 0.625
    assert density.ones_density(1 - bits) == 0.375
    assert density.ones_density(2 * bits - 1) == 0.625
    assert density.ones_density(1 - 2 * bits) == 0.375


def test_density_rejects_other_values():
    with pytest.raises(ValueError, match="not 0/1"):
        density.ones_density([0, 1, 2])
    with pytest.raises(ValueError, match="empty"):
        density.ones_density([])


@pytest.mark.parametrize("values, ideal, worst", [
    ([0.69, 0.715], 0.70, 0.715),
    ([0.715, 0.69], 0.70, 0.715),
    ([0.68, 0.705], 0.70, 0.68),
    ([0.705, 0.68], 0.70, 0.68),
])
def test_worst_density_in_both_orders(values, ideal, worst):
    assert density.worst_density(values, ideal) == worst


def test_decimator_file_gives_known_density(tmp_path, capsys):
    print(f"latching {COUNT} bits after READY from a synthetic decimator file")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits())
    assert run(path) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["ones_density"]) == ONES / COUNT
    assert int(found["ready_edge"]) == READY_EDGE + 1


def test_inverted_bits_give_one_minus_density(tmp_path, capsys):
    print("latching the inverted stream")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits(), invert=True)
    assert run(path) == 0
    assert float(figures(capsys.readouterr().out)["ones_density"]) == 1 - ONES / COUNT


def test_short_record_after_ready_fails(tmp_path, capsys):
    print("cutting the record 10 edges short")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits(), edges=READY_EDGE + COUNT - 10)
    assert run(path) != 0
    captured = capsys.readouterr()
    assert "ones_density" not in captured.out
    assert "follow READY" in captured.err


def test_missing_ready_fails(tmp_path, capsys):
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits(), ready_edge=None)
    assert run(path) != 0
    assert "never seen high" in capsys.readouterr().err


def test_dout_moving_on_the_clock_edge_fails(tmp_path, capsys):
    print("moving DOUT on the clock edge itself")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits(), delay=0.0)
    assert run(path) != 0
    assert "dout" in capsys.readouterr().err


def test_cut_line_fails(tmp_path, capsys):
    print("cutting the file in the middle of a line")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits())
    lines = path.read_text().splitlines()
    half = lines[: len(lines) // 2]
    half[-1] = " ".join(half[-1].split()[:3])
    path.write_text("\n".join(half))
    assert run(path) != 0
    assert "columns" in capsys.readouterr().err


def test_module_reads_signoff_dir_and_fails_on_garbled_line(tmp_path):
    print("running python3 -m meas.density in SIGNOFF_DIR")
    decimator_file(tmp_path / "decimator.txt", known_bits())
    command = [sys.executable, "-m", "meas.density", "--file", "decimator.txt", "--ready", "--count", str(COUNT)]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ones_density": str(ONES / COUNT), "ready_edge": str(READY_EDGE + 1)}

    # Garble one line
    lines = (tmp_path / "decimator.txt").read_text().splitlines()
    lines[len(lines) // 3] = "1.0e-6 1.8 garbage"
    (tmp_path / "decimator.txt").write_text("\n".join(lines) + "\n")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ones_density" not in result.stdout


def test_dout_against_bit_counts_planted_differences(tmp_path, capsys):
    print("flipping BIT at three launching edges inside the window and two outside")
    path = tmp_path / "decimator.txt"
    inside = [READY_EDGE, READY_EDGE + 17, READY_EDGE + COUNT - 1]
    outside = [READY_EDGE - 1, READY_EDGE + COUNT]
    decimator_file(path, known_bits(), flips=inside + outside)
    assert run(path, "--against-bit", "--name", "dout_density") == 0
    found = figures(capsys.readouterr().out)
    assert int(found["dout_errors"]) == len(inside)
    assert float(found["dout_density"]) == ONES / COUNT
    assert "ones_density" not in found


def test_dout_against_equal_bit_reads_zero(tmp_path, capsys):
    print("comparing DOUT with an equal BIT over 32 bits")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits(), flips=[])
    assert run(path, "--against-bit", "--count", "32") == 0
    assert int(figures(capsys.readouterr().out)["dout_errors"]) == 0


def test_inverted_bit_differs_at_every_edge(tmp_path, capsys):
    print("inverting BIT at every launching edge")
    path = tmp_path / "decimator.txt"
    bits = known_bits()
    decimator_file(path, bits, flips=range(bits.size))
    assert run(path, "--against-bit") == 0
    assert int(figures(capsys.readouterr().out)["dout_errors"]) == COUNT


def test_against_bit_without_fourth_vector_fails(tmp_path, capsys):
    print("asking for BIT from a file of three vectors")
    path = tmp_path / "decimator.txt"
    decimator_file(path, known_bits())
    assert run(path, "--against-bit") != 0
    captured = capsys.readouterr()
    assert "dout_errors" not in captured.out
    assert "columns" in captured.err
