# SNDR script tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casegen import (
    CASES, GARBLED_BITS, SNDR_BLANKED, SNDR_COUNT, SNDR_TONE, modulator_bits, sndr_first,
)
from meas import sndr

ROOT = Path(__file__).resolve().parents[1]
CLOCK = 5.12e6
PERIOD = 1 / CLOCK
LONG = 65536
WIDE_BAND = 200e3
LONG_BIN = 41
SET_DB = 60.0


def sine_with_noise(count, tone_bin, band, snr_db, seed, noise_scale=1.0):
    """Unit sine on a bin plus white noise whose power in band gives snr_db."""
    n = np.arange(count)
    sine = np.sin(2 * np.pi * tone_bin * n / count + 0.3)
    band_power = 0.5 / 10 ** (snr_db / 10)
    sigma = np.sqrt(noise_scale * band_power * CLOCK / (2 * band))
    return sine + np.random.default_rng(seed).normal(0.0, sigma, count)


def test_sine_with_noise_reads_its_set_value():
    print(f"sine plus white noise at {SET_DB} dB over {LONG} samples")
    values = sine_with_noise(LONG, LONG_BIN, WIDE_BAND, SET_DB, seed=3)
    tone = LONG_BIN * CLOCK / LONG
    measured = sndr.sndr_db(values, CLOCK, tone, WIDE_BAND)
    print(f"measured {measured:.3f} dB")
    assert abs(measured - SET_DB) < 0.5


def test_bench_record_shape_reads_its_set_value():
    print("sine plus white noise, 8192 samples, bin 5, 20 kHz, 32 seeds")
    ratios = []
    for seed in range(32):
        values = sine_with_noise(8192, 5, 20e3, SET_DB, seed)
        ratios.append(10 ** (-sndr.sndr_db(values, CLOCK, 3125.0, 20e3) / 10))
    average = -10 * np.log10(np.mean(ratios))
    print(f"average over seeds {average:.3f} dB")
    assert abs(average - SET_DB) < 0.5


def test_doubled_noise_fails_the_check():
    print("doubling the noise power")
    values = sine_with_noise(LONG, LONG_BIN, WIDE_BAND, SET_DB, seed=3, noise_scale=2.0)
    measured = sndr.sndr_db(values, CLOCK, LONG_BIN * CLOCK / LONG, WIDE_BAND)
    assert measured < SET_DB - 2.5


def test_swapped_bin_fails_the_check():
    print("asking for a bin other than the tone's")
    values = sine_with_noise(LONG, LONG_BIN, WIDE_BAND, SET_DB, seed=3)
    measured = sndr.sndr_db(values, CLOCK, 2 * LONG_BIN * CLOCK / LONG, WIDE_BAND)
    assert measured < SET_DB - 20


def test_harmonic_in_band_counts_as_distortion():
    print("third harmonic at -70 dBc")
    n = np.arange(LONG)
    phase = 2 * np.pi * LONG_BIN * n / LONG
    values = np.sin(phase) + 10 ** (-70 / 20) * np.sin(3 * phase) + 1e-9 * np.random.default_rng(0).normal(size=LONG)
    assert sndr.sndr_db(values, CLOCK, LONG_BIN * CLOCK / LONG, WIDE_BAND) == pytest.approx(70.0, abs=0.05)


def test_dc_and_out_of_band_tone_are_ignored():
    values = sine_with_noise(LONG, LONG_BIN, WIDE_BAND, SET_DB, seed=3)
    tone = LONG_BIN * CLOCK / LONG
    reference = sndr.sndr_db(values, CLOCK, tone, WIDE_BAND)
    extra = 0.3 + 0.5 * np.sin(2 * np.pi * 4000 * np.arange(LONG) / LONG)
    assert sndr.sndr_db(values + extra, CLOCK, tone, WIDE_BAND) == pytest.approx(reference, abs=0.01)


def test_tone_off_a_bin_raises():
    with pytest.raises(ValueError, match="not on a bin"):
        sndr.sndr_db(np.ones(8192), CLOCK, 3000.0, 20e3)


def test_tone_too_near_dc_raises():
    with pytest.raises(ValueError, match="no room"):
        sndr.sndr_db(np.ones(8192), CLOCK, 2 * CLOCK / 8192, 20e3)


def test_cli_matches_direct_value(monkeypatch, capsys):
    print("running the script on a modulator bitstream in SIGNOFF_DIR")
    bits = modulator_bits(SNDR_BLANKED + SNDR_COUNT, SNDR_TONE)
    direct = sndr.sndr_db(bits[SNDR_BLANKED:], CLOCK, SNDR_TONE, 20e3)
    print(f"direct {direct:.2f} dB")
    assert direct > 70
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = sndr.main(
        ["--file", "bits_modulator.txt", "--first", str(sndr_first()), "--period", str(PERIOD),
         "--count", str(SNDR_COUNT), "--tone", str(SNDR_TONE)]
    )
    output = capsys.readouterr().out
    assert status == 0
    assert f"sndr_db = {direct:.2f}" in output
    assert [line for line in output.splitlines() if "=" in line] == [f"sndr_db = {direct:.2f}"]


def test_cli_fails_on_truncated_record(monkeypatch, capsys):
    print("running the script on a window that ends 10 bits past the record")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = sndr.main(
        ["--file", "bits_modulator.txt", "--first", str(sndr_first(SNDR_BLANKED + 10)), "--period", str(PERIOD),
         "--count", str(SNDR_COUNT), "--tone", str(SNDR_TONE)]
    )
    captured = capsys.readouterr()
    assert status != 0
    assert "sndr_db" not in captured.out
    assert "record spans" in captured.err


def test_module_exits_non_zero_on_garbled_file():
    print("running python3 -m meas.sndr on a garbled file")
    result = subprocess.run(
        [sys.executable, "-m", "meas.sndr", "--file", str(CASES / "bits_garbled.txt"), "--first", "2e-7",
         "--period", str(PERIOD), "--count", str(GARBLED_BITS // 2), "--tone", "40000", "--band", "1e6"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "sndr_db" not in result.stdout
