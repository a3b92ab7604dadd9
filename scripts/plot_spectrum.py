"""Bitstream spectrum plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas.bitstream import read_wrdata, sample_bits
from meas.sndr import power_spectrum, sndr_db


def draw_spectrum(bits, clock_hz, band_hz, title, out, *, floor_db=-160, linewidth=0.6, title_size=9):
    """Draw the Hann spectrum of a ±1 bitstream in dB below a full-scale sine, with the band edge."""
    spectrum = power_spectrum(bits)
    frequency = np.arange(spectrum.size) * clock_hz / bits.size
    level = 10 * np.log10(spectrum / 0.5 + 1e-30)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=linewidth)
    axes.axvline(band_hz, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(clock_hz / bits.size, clock_hz / 2)
    axes.set_ylim(floor_db, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS, Hann window")
    axes.set_title(title, fontsize=title_size)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the spectrum of an sndr bench record")
    parser.add_argument("--file", required=True, help="bits.txt written by the sndr bench")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", required=True, help="run named in the title")
    parser.add_argument("--first", type=float, default=8.79140625e-6)
    parser.add_argument("--period", type=float, default=195.3125e-9)
    parser.add_argument("--count", type=int, default=8192)
    parser.add_argument("--tone", type=float, default=3125.0)
    arguments = parser.parse_args(argv)

    # Sample the record
    print(f"plot_spectrum: reading {arguments.file}", flush=True)
    time, (bit,) = read_wrdata(arguments.file, 1)
    bits = 2.0 * sample_bits(time, bit, arguments.first, arguments.period, arguments.count) - 1.0
    clock = 1.0 / arguments.period
    value = sndr_db(bits, clock, arguments.tone, 20e3)

    draw_spectrum(bits, clock, 20e3, f"{arguments.label}: SNDR {value:.1f} dB in 20 kHz", arguments.out)
    print(f"plot_spectrum: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
