# DAC edge timing tests

import numpy as np
import pytest

from casegen import CASES, EDGE_COUNT, EDGE_SKIP, edge_delays, edge_waveforms
from meas import edges

PERIOD = 195.3125e-9
EDGE0 = 100e-9
DELAY = 5e-9
JITTER = 10e-12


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


def test_cli_prints_mean_and_sigma(monkeypatch, capsys):
    print("running the script on a synthetic edges file")
    delays = edge_delays()
    _, _, _, launched = edge_waveforms(EDGE_COUNT, delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    skip = EDGE0 + EDGE_SKIP * PERIOD
    assert edges.main(["--file", "edges_jittered.txt", "--skip-before", str(skip)]) == 0
    output = capsys.readouterr().out
    found = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    expected = delays[launched[launched >= EDGE_SKIP]]
    assert float(found["dac_edge_mean_ns"]) == pytest.approx(expected.mean() * 1e9, abs=1e-4)
    assert float(found["dac_edge_sigma_ps"]) == pytest.approx(np.std(expected, ddof=1) * 1e12, abs=2e-3)
    assert set(found) == {"dac_edge_mean_ns", "dac_edge_sigma_ps"}


def test_cli_fails_on_garbled_and_flat_files(capsys):
    print("running the script on bad files")
    assert edges.main(["--file", str(CASES / "edges_garbled.txt")]) != 0
    assert edges.main(["--file", str(CASES / "edges_flat_dac.txt")]) != 0
    assert "dac_edge" not in capsys.readouterr().out
