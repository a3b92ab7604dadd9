# Bitstream reader tests

import numpy as np
import pytest

from casegen import BAD_WRDATA, CASES
from meas.bitstream import BitstreamError, crossings, read_wrdata, sample_bits, write_wrdata

RAIL = 1.8
PERIOD = 195.3125e-9
EDGE = 0.5e-9


def logic_waveform(bits, start, period, rail=RAIL, edge=EDGE):
    """Piecewise-linear logic waveform holding bit k from start + k * period."""
    time = [0.0]
    value = [bits[0] * rail]
    for k in range(1, len(bits)):
        change = start + k * period
        time += [change, change + edge]
        value += [bits[k - 1] * rail, bits[k] * rail]
    time.append(start + len(bits) * period)
    value.append(bits[-1] * rail)
    return np.array(time), np.array(value)


def test_round_trip_of_three_vectors(tmp_path):
    print("writing and reading three vectors")
    time = np.linspace(0, 1e-6, 101)
    vectors = [np.sin(time * 1e7), np.cos(time * 1e7), time * 1e6]
    path = tmp_path / "three.txt"
    write_wrdata(path, time, *vectors)
    read_time, values = read_wrdata(path, 3)
    assert values.shape == (3, 101)
    assert np.allclose(read_time, time, rtol=1e-12, atol=0)
    for read, written in zip(values, vectors):
        assert np.allclose(read, written, rtol=1e-12, atol=1e-300)


def test_reads_ngspice_layout():
    print("reading lines in ngspice's own layout")
    time, (first, second) = read_wrdata(CASES / "wrdata_ngspice_layout.txt", 2)
    assert list(time) == [0.0, 3e-12]
    assert list(first) == [0.0, 1.2e-3]
    assert list(second) == [1.8, 1.79]


@pytest.mark.parametrize("name", list(BAD_WRDATA))
def test_bad_files_raise(name):
    message = BAD_WRDATA[name][1]
    print(f"reading a bad file ({message})")
    with pytest.raises(BitstreamError, match=message):
        read_wrdata(CASES / f"wrdata_{name}.txt", 1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(BitstreamError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_differing_time_columns_raise():
    print("reading a file whose time columns differ")
    with pytest.raises(BitstreamError, match="differs"):
        read_wrdata(CASES / "wrdata_skewed_time.txt", 2)


def test_bits_are_recovered_mid_bit():
    print("sampling 200 random bits mid-bit")
    bits = np.random.default_rng(1).integers(0, 2, 200)
    time, value = logic_waveform(bits, 100e-9, PERIOD)
    sampled = sample_bits(time, value, 100e-9 + PERIOD / 2, PERIOD, 200)
    assert np.array_equal(sampled, bits)


def test_given_rail_is_used():
    bits = np.array([0, 1, 0, 1, 1])
    time, value = logic_waveform(bits, 0.0, PERIOD, rail=1.62)
    assert np.array_equal(sample_bits(time, value, PERIOD / 2, PERIOD, 5, 1.62), bits)
    with pytest.raises(BitstreamError, match="not within"):
        sample_bits(time, value, PERIOD / 2, PERIOD, 5, 1.98)


def test_sample_on_an_edge_raises():
    print("sampling on the bit edges")
    bits = np.array([0, 1, 0, 1])
    time, value = logic_waveform(bits, 0.0, PERIOD)
    with pytest.raises(BitstreamError, match="not within"):
        sample_bits(time, value, PERIOD + EDGE / 2, PERIOD, 3)


def test_short_record_raises():
    print("asking for more bits than the record holds")
    bits = np.ones(10, dtype=int)
    bits[::2] = 0
    time, value = logic_waveform(bits, 0.0, PERIOD)
    assert sample_bits(time, value, PERIOD / 2, PERIOD, 10).size == 10
    with pytest.raises(BitstreamError, match="record spans"):
        sample_bits(time, value, PERIOD / 2, PERIOD, 11)


def test_flat_low_waveform_gives_no_rail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(BitstreamError, match="too low"):
        sample_bits(time, np.full(11, 1e-6), 0.0, 1e-7, 5)


def test_crossings_ignore_ringing():
    print("finding crossings of a ringing edge")
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
    value = np.array([0, 0, 1.0, 0.8, 1.0, 1.8, 1.8, 0.0, 0.0])
    times, directions = crossings(time, value, 0.9, 0.18)
    assert list(directions) == [1, -1]
    assert times[0] == pytest.approx(3.5e-9)
    assert times[1] == pytest.approx(6.5e-9)
    rising, _ = crossings(time, value, 0.9, 0.18, direction=1)
    assert rising == pytest.approx([3.5e-9])
