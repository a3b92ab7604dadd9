# Ones density tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casegen import CASES, COUNT, INSIDE_FLIPS, ONES, READY_EDGE
from meas import density

ROOT = Path(__file__).resolve().parents[1]


def run(name, *extra):
    return density.main(["--file", str(CASES / name), "--ready", "--count", str(COUNT), *extra])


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


def test_decimator_file_gives_known_density(capsys):
    print(f"latching {COUNT} bits after READY from a synthetic decimator file")
    assert run("decimator_known.txt") == 0
    found = figures(capsys.readouterr().out)
    assert float(found["ones_density"]) == ONES / COUNT
    assert int(found["ready_edge"]) == READY_EDGE + 1


def test_inverted_bits_give_one_minus_density(capsys):
    print("latching the inverted stream")
    assert run("decimator_inverted.txt") == 0
    assert float(figures(capsys.readouterr().out)["ones_density"]) == (COUNT - ONES) / COUNT


def test_short_record_after_ready_fails(capsys):
    print("reading a record cut 10 edges short")
    assert run("decimator_truncated.txt") != 0
    captured = capsys.readouterr()
    assert "ones_density" not in captured.out
    assert "follow READY" in captured.err


def test_missing_ready_fails(capsys):
    print("reading a record where READY never rises")
    assert run("decimator_no_ready.txt") != 0
    assert "never seen high" in capsys.readouterr().err


def test_dout_moving_on_the_clock_edge_fails(capsys):
    print("reading DOUT that moves on the clock edge itself")
    assert run("decimator_dout_on_edge.txt") != 0
    assert "dout" in capsys.readouterr().err


def test_cut_line_fails(capsys):
    print("reading a file cut in the middle of a line")
    assert run("decimator_cut_line.txt") != 0
    assert "columns" in capsys.readouterr().err


def test_module_reads_signoff_dir_and_fails_on_garbled_line(tmp_path):
    print("running python3 -m meas.density in SIGNOFF_DIR")
    shutil.copy(CASES / "decimator_known.txt", tmp_path / "decimator.txt")
    command = [sys.executable, "-m", "meas.density", "--file", "decimator.txt", "--ready", "--count", str(COUNT)]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ones_density": str(ONES / COUNT), "ready_edge": str(READY_EDGE + 1)}

    # Read the copy with one garbled line
    print("running it on the same file with one line garbled")
    shutil.copy(CASES / "decimator_garbled.txt", tmp_path / "decimator.txt")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ones_density" not in result.stdout


def test_dout_against_bit_counts_planted_differences(capsys):
    print("reading BIT flipped at three launching edges inside the window and two outside")
    assert run("decimator_bit_flipped.txt", "--against-bit", "--name", "dout_density") == 0
    found = figures(capsys.readouterr().out)
    assert int(found["dout_errors"]) == len(INSIDE_FLIPS)
    assert float(found["dout_density"]) == ONES / COUNT
    assert "ones_density" not in found


def test_dout_against_equal_bit_reads_zero(capsys):
    print("comparing DOUT with an equal BIT over 32 bits")
    assert run("decimator_bit_equal.txt", "--against-bit", "--count", "32") == 0
    assert int(figures(capsys.readouterr().out)["dout_errors"]) == 0


def test_inverted_bit_differs_at_every_edge(capsys):
    print("reading BIT inverted at every launching edge")
    assert run("decimator_bit_inverted.txt", "--against-bit") == 0
    assert int(figures(capsys.readouterr().out)["dout_errors"]) == COUNT


def test_against_bit_without_fourth_vector_fails(capsys):
    print("asking for BIT from a file of three vectors")
    assert run("decimator_known.txt", "--against-bit") != 0
    captured = capsys.readouterr()
    assert "dout_errors" not in captured.out
    assert "columns" in captured.err
