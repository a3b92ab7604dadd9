# Bitstream SNDR

import argparse
import sys

import numpy as np
import scipy.signal

from meas.bitstream import BitstreamError, read_wrdata, run_path, sample_bits

DC_BINS = 3
SIGNAL_HALF_WIDTH = 2
BIN_TOLERANCE = 1e-6


def power_spectrum(values):
    """One-sided Hann power spectrum, each bin in squared input units."""
    values = np.asarray(values, dtype=float)
    window = scipy.signal.windows.hann(values.size, sym=False)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    spectrum *= 2.0 / (values.size * np.sum(window**2))
    spectrum[0] /= 2.0
    if values.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def tone_bin(count, clock_hz, tone_hz):
    """Return the record bin of a coherent tone."""
    position = tone_hz * count / clock_hz
    index = int(round(position))
    if abs(position - index) > BIN_TOLERANCE:
        raise ValueError(f"tone {tone_hz:g} Hz sits at bin {position:.4f} of {count} samples, not on a bin")
    return index


def sndr_parts(bits, clock_hz, tone_hz, band_hz):
    """Return the signal power and the in-band noise and distortion power."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 16:
        raise ValueError(f"need a one-dimensional record, got shape {bits.shape}")
    resolution = clock_hz / bits.size
    band_bins = band_hz / resolution
    last = int(np.floor(band_bins + BIN_TOLERANCE))
    tone = tone_bin(bits.size, clock_hz, tone_hz)
    if tone - SIGNAL_HALF_WIDTH < DC_BINS or tone + SIGNAL_HALF_WIDTH > last:
        raise ValueError(f"tone bin {tone} leaves no room for its bins between DC and the band edge (bin {last})")

    # Split the band into signal and noise bins
    spectrum = power_spectrum(bits)
    signal_bins = np.arange(tone - SIGNAL_HALF_WIDTH, tone + SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, last + 1), signal_bins)
    signal = spectrum[signal_bins].sum()

    # Scale the noise to the whole band
    # The DC and signal bins hide the noise under them, so the mean of the
    # remaining bins stands in for them. White noise then reads its true band
    # power, and shaped noise reads slightly high.
    noise = spectrum[noise_bins].mean() * band_bins
    return signal, noise


def sndr_db(bits, clock_hz, tone_hz, band_hz):
    """SNDR in dB of a record sampled at clock_hz with a coherent tone."""
    signal, noise = sndr_parts(bits, clock_hz, tone_hz, band_hz)
    if noise <= 0:
        raise ValueError("no noise in band")
    return 10 * np.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the bitstream in an ngspice wrdata file")
    parser.add_argument("--file", required=True, help="wrdata file holding v(bit), read from $SIGNOFF_DIR when set")
    parser.add_argument("--first", type=float, required=True, help="first sample instant in s, mid-bit")
    parser.add_argument("--period", type=float, required=True, help="bit period in s")
    parser.add_argument("--count", type=int, required=True, help="number of bits")
    parser.add_argument("--tone", type=float, required=True, help="input tone in Hz")
    parser.add_argument("--band", type=float, default=20e3, help="signal band in Hz")
    parser.add_argument("--clock", type=float, default=5.12e6, help="bit rate in Hz")
    parser.add_argument("--rail", type=float, default=None, help="logic high level in V, else the waveform's maximum")
    arguments = parser.parse_args(argv)

    try:
        # Read and sample the bits
        path = run_path(arguments.file)
        print(f"sndr: reading {path}", flush=True)
        time, (bit,) = read_wrdata(path, 1)
        bits = sample_bits(time, bit, arguments.first, arguments.period, arguments.count, arguments.rail)
        print(f"sndr: {bits.size} bits sampled, ones density {bits.mean():.4f}", flush=True)

        # Measure the record
        value = sndr_db(2.0 * bits - 1.0, arguments.clock, arguments.tone, arguments.band)
    except (BitstreamError, ValueError) as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
