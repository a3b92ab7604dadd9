# DAC edge timing tests

import numpy as np
import pytest

from meas import edges
from meas.bitstream import write_wrdata

RAIL = 1.8
PERIOD = 195.3125e-9
EDGE0 = 100e-9
EDGE = 0.5e-9
DAC_LEVEL = 0.6
DELAY = 5e-9
JITTER = 10e-12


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


def test_known_delay_and_jitter():
    print("measuring 2000 edges with 5 ns delay and 10 ps jitter")
    delays = DELAY + np.random.default_rng(1).normal(0.0, JITTER, 2000)
    time, clock, dac, launched = edge_waveforms(2000, delays)
    measured, _ = edges.dac_delays(time, clock, dac)
    expected = delays[launched]
    assert measured.size == launched.size
    assert measured == pytest.approx(expected, abs=1e-15)
    assert np.std(measured, ddof=1) == pytest.approx(np.std(expected, ddof=1), rel=1e-6)


def test_skew_between_directions_shows_as_spread():
    print("rising edges 20 ps later than falling edges")
    bits = np.random.default_rng(5).integers(0, 2, 400)
    delays = np.full(400, DELAY)
    delays[bits == 1] += 20e-12
    time, clock, dac, _ = edge_waveforms(400, delays)
    measured, directions = edges.dac_delays(time, clock, dac)
    assert measured[directions == 1] == pytest.approx(DELAY + 20e-12, abs=1e-15)
    assert measured[directions == -1] == pytest.approx(DELAY, abs=1e-15)
    assert 9e-12 < np.std(measured, ddof=1) < 11e-12


def test_late_edge_pairs_with_the_clock_edge_before_it():
    print("delays past half a period")
    delays = np.full(300, 0.6 * PERIOD)
    time, clock, dac, _ = edge_waveforms(300, delays)
    measured, _ = edges.dac_delays(time, clock, dac)
    assert measured == pytest.approx(0.6 * PERIOD, abs=1e-15)


def test_cli_prints_mean_and_sigma(tmp_path, monkeypatch, capsys):
    print("running the script on a synthetic edges file")
    delays = DELAY + np.random.default_rng(2).normal(0.0, JITTER, 1000)
    time, clock, dac, launched = edge_waveforms(1000, delays)
    write_wrdata(tmp_path / "edges.txt", time, clock, dac)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    skip = EDGE0 + 100 * PERIOD
    assert edges.main(["--file", "edges.txt", "--skip-before", str(skip)]) == 0
    output = capsys.readouterr().out
    found = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    expected = delays[launched[launched >= 100]]
    assert float(found["dac_edge_mean_ns"]) == pytest.approx(expected.mean() * 1e9, abs=1e-4)
    assert float(found["dac_edge_sigma_ps"]) == pytest.approx(np.std(expected, ddof=1) * 1e12, abs=2e-3)
    assert set(found) == {"dac_edge_mean_ns", "dac_edge_sigma_ps"}


def test_cli_fails_on_garbled_and_flat_files(tmp_path, capsys):
    print("running the script on bad files")
    path = tmp_path / "edges.txt"
    path.write_text("0 0 0 0\n1e-9 1.8 1e-9 x\n")
    assert edges.main(["--file", str(path)]) != 0
    time = np.linspace(0, 1e-6, 101)
    write_wrdata(path, time, np.where(np.sin(time * 3e7) > 0, RAIL, 0.0), np.full(101, 0.6))
    assert edges.main(["--file", str(path)]) != 0
    assert "dac_edge" not in capsys.readouterr().out
