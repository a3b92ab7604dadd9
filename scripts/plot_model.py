# Model sweep and transfer plots

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def read_tables(entries):
    """Return {corner: rows} from CORNER=FILE arguments."""
    tables = {}
    for entry in entries:
        corner, separator, path = entry.partition("=")
        if not separator:
            raise ValueError(f"{entry}: give CORNER=FILE")
        print(f"plot_model: reading {path}", flush=True)
        tables[corner] = np.atleast_2d(np.loadtxt(path))
    return tables


def plot_sweep(tables, out, label):
    print(f"{'Corner':10s} {'Peak SNDR (dB)':>15s} {'at (dBFS)':>10s} {'Highest stable (dBFS)':>22s} {'Points':>7s}")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    marked = False
    for corner, rows in tables.items():
        level, value = rows[:, 0], rows[:, 1]
        stable = ~np.isnan(value)
        best = int(np.nanargmax(value))
        print(f"{corner:10s} {value[best]:15.2f} {level[best]:10.2f} {level[stable].max():22.2f} {rows.shape[0]:7d}")
        axes.plot(level[stable], value[stable], marker=".", markersize=3, linewidth=0.8, label=f"{corner}, peak {value[best]:.1f} dB")
        if (~stable).any():
            axes.plot(level[~stable], np.zeros((~stable).sum()), "x", color=axes.lines[-1].get_color(), markersize=4,
                      label=None if marked else "states clipped")
            marked = True
    axes.axhline(74.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"{label}: SNDR against level", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}", flush=True)


def plot_transfer(tables, out, label):
    print(f"{'Corner':10s} {'Density at 0.4 FS':>18s} {'Largest error':>14s} {'at (FS)':>8s}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True, height_ratios=(2, 1))
    for corner, rows in tables.items():
        level, density = rows[:, 0], rows[:, 1]
        error = density - (1 + level) / 2
        worst = int(np.argmax(np.abs(error)))
        at = np.isclose(level, 0.4)
        middle = f"{density[at][0]:18.4f}" if at.any() else f"{'':18s}"
        print(f"{corner:10s} {middle} {error[worst]:14.4f} {level[worst]:8.2f}")
        top.plot(level, density, marker=".", markersize=3, linewidth=0.8, label=corner)
        bottom.plot(level, error * 1e3, marker=".", markersize=3, linewidth=0.8)
    top.plot([-1, 1], [0, 1], color="grey", linestyle="--", linewidth=0.8, label="(1 + x)/2")
    top.set_ylabel("Ones density of DOUT")
    top.set_title(f"{label}: DC transfer", fontsize=9)
    top.legend(fontsize=7, loc="upper left")
    bottom.set_xlabel("DC input (of full scale)")
    bottom.set_ylabel("Less (1 + x)/2 (1e-3)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}", flush=True)


def peak_level(path):
    """Return the level and SNDR of a sweep table's best clean point."""
    rows = np.atleast_2d(np.loadtxt(path))
    clean = rows[~np.isnan(rows[:, 1])]
    if clean.size == 0:
        raise ValueError(f"{path}: no clean point")
    best = clean[int(np.argmax(clean[:, 1]))]
    return float(best[0]), float(best[1])


def plot_spectrum(arguments):
    sys.path.insert(0, str(ROOT))
    from model import drs, sim
    from plot_spectrum import draw_spectrum

    # Take the parameters and the level
    print(f"plot_model: reading {arguments.params}", flush=True)
    params = sim.read_params(arguments.params)
    codes = params.pop("t1_code"), params.pop("t2_code")
    swept = None
    if arguments.level_dbfs is not None:
        level = arguments.level_dbfs
    else:
        print(f"plot_model: reading {arguments.sweep_table}", flush=True)
        level, swept = peak_level(arguments.sweep_table)

    # Run one record at that level
    tone = drs.coherent_tone(sim.SWEEP_TONE_HZ, arguments.bits)
    print(f"plot_model: {arguments.bits} bits at {level:.2f} dBFS and {tone:.3f} Hz, codes {codes[0]} and {codes[1]}, "
          f"seed {arguments.seed}", flush=True)
    result = sim.record(arguments.binary, params, Path(arguments.folder) / f"level_{level:+07.2f}", bits=arguments.bits,
                        t1_code=codes[0], t2_code=codes[1], amplitude_fs=10 ** (level / 20), tone_hz=tone,
                        seed=arguments.seed)
    if sim.clipped(result, params):
        raise ValueError(f"a state clips at {level:.2f} dBFS")
    value = sim.record_sndr(result, tone)
    print(f"plot_model: SNDR {value:.2f} dB in 20 kHz, state peaks {result.int1_peak_v:.3f} and {result.int2_peak_v:.3f} V",
          flush=True)
    if swept is not None:
        print(f"plot_model: the sweep table reads {swept:.2f} dB at that level", flush=True)

    # Draw it as the transistor spectrum is drawn, with a deeper floor
    title = f"{arguments.label}: {level:.2f} dBFS, {arguments.bits} bits, SNDR {value:.1f} dB in 20 kHz"
    draw_spectrum(2.0 * result.bits - 1.0, drs.CLOCK_HZ, drs.BAND_HZ, title, arguments.out,
                  floor_db=-180, linewidth=0.4, title_size=8)
    print(f"plot_model: wrote {arguments.out}, {Path(arguments.out).stat().st_size // 1024} kB", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's SNDR sweeps or DC transfers")
    parser.add_argument("kind", choices=("sweep", "transfer", "spectrum"))
    parser.add_argument("tables", nargs="*", help="CORNER=FILE, a table written by python3 -m model.sim")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", required=True, help="run named in the title")
    spectrum = parser.add_argument_group("spectrum", "one record of the model at a sweep's peak level")
    spectrum.add_argument("--params", help="parameter file written by the model bench")
    spectrum.add_argument("--binary", help="the model's Verilator binary")
    spectrum.add_argument("--folder", default="build/model_spectrum", help="folder for the record")
    spectrum.add_argument("--bits", type=int, default=262144)
    spectrum.add_argument("--seed", type=int, default=1, help="noise seed")
    level = spectrum.add_mutually_exclusive_group()
    level.add_argument("--sweep-table", help="sweep table whose best clean level the record takes")
    level.add_argument("--level-dbfs", type=float, help="level of the record instead")
    arguments = parser.parse_intermixed_args(argv)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    if arguments.kind == "spectrum":
        if not (arguments.params and arguments.binary) or (arguments.sweep_table is None and arguments.level_dbfs is None):
            parser.error("spectrum needs --params, --binary and --sweep-table or --level-dbfs")
        try:
            plot_spectrum(arguments)
        except Exception as error:
            print(f"plot_model: error: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.tables:
        parser.error(f"{arguments.kind} needs CORNER=FILE tables")
    try:
        tables = read_tables(arguments.tables)
    except (OSError, ValueError) as error:
        print(f"plot_model: error: {error}", file=sys.stderr)
        return 1
    if arguments.kind == "sweep":
        plot_sweep(tables, arguments.out, arguments.label)
    else:
        plot_transfer(tables, arguments.out, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
