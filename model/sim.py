# Real-number model driver

import argparse
import dataclasses
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas.figures import FIGURE, FigureError, parse_figures, read_figures
from meas.sndr import sndr_db
from model import drs

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/ennead_model_tb.sv", "model/ennead_model.sv", "rtl/seq.sv")
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
TOP = "ennead_model_tb"

# Block parameters, as the model bench writes them
UNITS = {
    "rc1_unit": "1",
    "rc2_unit": "1",
    "t1_code": "1",
    "t2_code": "1",
    "ota1_gain_db": "dB",
    "ota2_gain_db": "dB",
    "ota1_ugf_mhz": "MHz",
    "ota2_ugf_mhz": "MHz",
    "clip1_v": "V",
    "clip2_v": "V",
    "sum_tau_ns": "ns",
    "dac_delay_ns": "ns",
    "dac_level_fs": "1",
    "noise_nv_rthz": "nV/sqrt(Hz)",
}
CODES = ("t1_code", "t2_code")

# The ideal design: drs.py's built loop at code 6
IDEAL = {
    "rc1_unit": 1.0 / (drs.TRIM_FIXED + drs.TRIM_UNIT * drs.TRIM_NOMINAL_CODE),
    "rc2_unit": 1.0 / (drs.TRIM_FIXED + drs.TRIM_UNIT * drs.TRIM_NOMINAL_CODE),
    "t1_code": drs.TRIM_NOMINAL_CODE,
    "t2_code": drs.TRIM_NOMINAL_CODE,
    "ota1_gain_db": 200.0,
    "ota2_gain_db": 200.0,
    "ota1_ugf_mhz": drs.DEFAULT_OTA1_MHZ,
    "ota2_ugf_mhz": drs.DEFAULT_OTA2_MHZ,
    "clip1_v": 10.0,
    "clip2_v": 10.0,
    "sum_tau_ns": drs.DEFAULT_SUM_NS,
    "dac_delay_ns": drs.DEFAULT_DELAY_NS,
    "dac_level_fs": 1.0,
    "noise_nv_rthz": 0.0,
}

SWEEP_TONE_HZ = 3125.0
CLIP_MARGIN = 1e-9


class ModelError(Exception):
    """A model build or run that failed, or a record that cannot be read."""


@dataclasses.dataclass
class Record:
    bits: np.ndarray
    int1_peak_v: float
    int2_peak_v: float
    cpu_s: float
    folder: Path
    trace: Path | None


def read_params(path):
    """Read and check a parameter file of the model bench."""
    path = Path(path)
    params = read_figures(path)

    # Refuse a line that names a parameter without a number
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        name = line.split("=", 1)[0].strip()
        if "=" in line and name in UNITS and not FIGURE.match(line):
            raise FigureError(f"{path}:{number}: cannot read {name} from {line.strip()!r}")

    missing = [name for name in UNITS if name not in params]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    chosen = {name: params[name] for name in UNITS}
    check_params(chosen, str(path))
    for name in CODES:
        chosen[name] = int(chosen[name])
    return chosen


def check_params(params, source):
    """Fail on an unknown name or a value the model cannot take."""
    unknown = sorted(set(params) - set(UNITS))
    if unknown:
        raise FigureError(f"{source}: unknown parameters {', '.join(unknown)}")
    for name, value in params.items():
        if not math.isfinite(value):
            raise FigureError(f"{source}: {name} = {value} is not finite")
        if name in CODES:
            if value != int(value) or not 0 <= value <= 15:
                raise FigureError(f"{source}: {name} = {value} is not a trim code")
        elif name == "noise_nv_rthz":
            if value < 0:
                raise FigureError(f"{source}: {name} = {value} is negative")
        elif value <= 0:
            raise FigureError(f"{source}: {name} = {value} must be positive")
    if params.get("dac_delay_ns", 0.0) >= drs.PERIOD_S * 1e9:
        raise FigureError(f"{source}: dac_delay_ns = {params['dac_delay_ns']} is not within one clock period")


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / name for name in KIT_VERILOG]
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    return files


def build(folder, *, sources=SOURCES, top=TOP, label="model"):
    """Compile the model and its testbench with Verilator into folder, and return the binary.

    sources and top name another testbench around the model, and label
    starts the progress lines.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on the path")

    # Compile single-threaded, with the kit's clock gate read where it lies
    # Loop unrolling stays off, since it nearly doubles the compile time and
    # buys no speed.
    command = [
        verilator, "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
        "--timescale", "1ns/1ps", "--unroll-count", "1",
        "-CFLAGS", "-O2", "-MAKEFLAGS", "OPT_FAST=-O2",
        "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
        "--top-module", top, "--Mdir", str(folder / "obj_dir"), "-o", top,
        *[str(ROOT / source) for source in sources], *[str(path) for path in kit_verilog()],
    ]
    log = folder / "build.log"
    print(f"{label}: building with Verilator into {folder}", flush=True)
    started, cpu = time.monotonic(), child_cpu_s()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    wall, cpu = time.monotonic() - started, child_cpu_s() - cpu
    binary = folder / "obj_dir" / top
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise ModelError(f"Verilator failed with status {result.returncode}, see {log}\n{tail}")
    print(f"{label}: built {binary} in {wall:.1f} s, {cpu:.1f} CPU-s", flush=True)
    return binary


def number(value):
    return f"{float(value):.17g}"


def record(binary, params, folder, *, bits, t1_code, t2_code, amplitude_fs=0.0, tone_hz=0.0, phase_deg=0.0,
           dc_fs=0.0, seed=1, trace=False, input_division=1):
    """Run one record of the model and return its counted DOUT bits and state peaks.

    params holds block parameters by the model bench's names, and any name
    left out takes the ideal design's value. The trim codes come from
    t1_code and t2_code, not from params.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_params = {name: value for name, value in params.items() if name not in CODES}
    try:
        check_params(model_params, "the model's parameters")
    except FigureError as error:
        raise ModelError(str(error)) from None
    out = folder / "dout.txt"
    out.unlink(missing_ok=True)

    # Pass the settings as plusargs
    arguments = [
        str(Path(binary).resolve()),
        f"+bits={int(bits)}", f"+t1_code={int(t1_code)}", f"+t2_code={int(t2_code)}",
        f"+amplitude_fs={number(amplitude_fs)}", f"+tone_hz={number(tone_hz)}",
        f"+phase_deg={number(phase_deg)}", f"+dc_fs={number(dc_fs)}", f"+seed={int(seed)}",
        f"+input_division={int(input_division)}", f"+out={out}",
    ]
    arguments += [f"+{name}={number(value)}" for name, value in model_params.items()]
    if trace:
        arguments.append(f"+trace={folder / 'trace.txt'}")

    # Run and check
    log = folder / "run.log"
    cpu = child_cpu_s()
    with open(log, "w") as output:
        result = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    cpu = child_cpu_s() - cpu
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise ModelError(f"the model run failed with status {result.returncode}, see {log}\n{tail}")
    figures, _ = parse_figures(text)
    for name in ("bits", "int1_peak_v", "int2_peak_v"):
        if name not in figures:
            raise ModelError(f"{log} has no {name}")
    if not out.is_file():
        raise ModelError(f"the model wrote no {out}")
    counted = np.frombuffer(out.read_text().strip().encode(), dtype=np.uint8) - ord("0")
    if counted.size != bits or figures["bits"][-1] != bits or np.any(counted > 1):
        raise ModelError(f"{out} holds {counted.size} bits, not the {bits} asked for")
    trace_path = folder / "trace.txt" if trace else None
    return Record(counted.astype(np.int8), figures["int1_peak_v"][-1], figures["int2_peak_v"][-1], cpu, folder, trace_path)


def record_sndr(result, tone_hz):
    return sndr_db(2.0 * result.bits - 1.0, drs.CLOCK_HZ, tone_hz, drs.BAND_HZ)


def clipped(result, params):
    clip1 = params.get("clip1_v", IDEAL["clip1_v"])
    clip2 = params.get("clip2_v", IDEAL["clip2_v"])
    return result.int1_peak_v >= clip1 * (1 - CLIP_MARGIN) or result.int2_peak_v >= clip2 * (1 - CLIP_MARGIN)


def sweep(binary, params, folder, *, t1_code, t2_code, seed=1, bits=65536, low_dbfs=-20.0, step_db=1.0,
          fine_db=0.25, tone_hz=SWEEP_TONE_HZ):
    """SNDR in 20 kHz against input level, and the peak.

    Steps of step_db run from low_dbfs up to the stable limit: the sweep stops
    after the first point whose states clip or whose SNDR reads more than
    6 dB under the best so far, or at 0 dBFS. Then steps of fine_db fill 1 dB
    either side of the best point. Where the first level already clips, the
    sweep takes every coarse level up to 0 dBFS and the peak is the best
    clean one, or the best clipped record where none is clean. Returns the points as
    (level_dbfs, sndr_db), with NaN for a point whose states clipped, and
    the peak as (level_dbfs, sndr_db).
    """
    folder = Path(folder)
    tone = drs.coherent_tone(tone_hz, bits)
    print(f"model: sweep of {bits} bits at {tone:.3f} Hz, codes {int(t1_code)} and {int(t2_code)}, seed {seed}", flush=True)
    measured = {}

    def measure(level):
        key = round(level, 6)
        if key in measured:
            return measured[key]
        result = record(binary, params, folder / f"level_{level:+07.2f}", bits=bits, t1_code=t1_code, t2_code=t2_code,
                        amplitude_fs=10 ** (level / 20), tone_hz=tone, seed=seed)
        stable = not clipped(result, params)
        try:
            value = record_sndr(result, tone)
        except ValueError:
            if stable:
                raise
            value = float("nan")
        note = "" if stable else "  clipped"
        print(f"model: {level:6.2f} dBFS  SNDR {value:6.2f} dB  peaks {result.int1_peak_v:.3f} V and "
              f"{result.int2_peak_v:.3f} V  {result.cpu_s:.2f} CPU-s{note}", flush=True)
        measured[key] = (value, stable)
        return measured[key]

    # Coarse steps to the stable limit
    best_level, best = None, -np.inf
    level = low_dbfs
    while level <= 1e-9:
        value, stable = measure(level)
        if stable and value > best:
            best_level, best = level, value
        if not stable or value < best - 6.0:
            break
        level += step_db
    # Step on to 0 dBFS where the first level clips
    # The peak is then the best clean level above it, or the best clipped
    # record where none is clean, so that a row on the peak fails on its
    # value rather than on a missing one.
    if best_level is None:
        print(f"model: a state clips at {low_dbfs:.2f} dBFS, so every level up to 0 dBFS is taken", flush=True)
        for level in np.arange(low_dbfs, 1e-9, step_db):
            measure(level)
        points = [(key, value if stable else float("nan")) for key, (value, stable) in sorted(measured.items())]
        clean = [(key, value) for key, value in points if not np.isnan(value)]
        if clean:
            return points, max(clean, key=lambda point: point[1])
        print("model: a state clips at every level, so the peak is the best clipped record", flush=True)
        level, (value, _) = max(measured.items(), key=lambda item: item[1][0])
        return points, (level, value)

    # Fine steps either side of the best point
    for offset in np.arange(-1.0, 1.0 + 1e-9, fine_db):
        level = best_level + offset
        if level <= 1e-9:
            measure(level)

    points = []
    for key in sorted(measured):
        value, stable = measured[key]
        points.append((key, value if stable else float("nan")))
    stable_points = [(level, value) for level, value in points if not np.isnan(value)]
    peak = max(stable_points, key=lambda point: point[1])
    return points, peak


def transfer(binary, params, folder, *, t1_code, t2_code, levels, bits, seed=1):
    """Ones density of DOUT for DC inputs, as (dc_fs, density) pairs."""
    folder = Path(folder)
    print(f"model: DC transfer over {len(levels)} levels of {bits} bits, codes {int(t1_code)} and {int(t2_code)}", flush=True)
    points = []
    for level in levels:
        result = record(binary, params, folder / f"dc_{level:+.4f}", bits=bits, t1_code=t1_code, t2_code=t2_code,
                        dc_fs=level, seed=seed)
        density = float(result.bits.mean())
        print(f"model: DC {level:+.4f} of full scale  ones density {density:.4f}  ideal {(1 + level) / 2:.4f}", flush=True)
        points.append((float(level), density))
    return points


def write_table(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {header}"] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"model: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the real-number model of Ennead-Loop")
    parser.add_argument("command", choices=("sweep", "transfer", "record", "build"))
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--params", help="parameter file written by the model bench")
    source.add_argument("--ideal", action="store_true", help="the ideal design instead of a parameter file")
    parser.add_argument("--folder", default="build/model", help="folder for the build and the runs")
    parser.add_argument("--binary", help="a model built before, instead of building into the folder")
    parser.add_argument("--t1-code", type=int, help="first-integrator trim code, else the parameter file's")
    parser.add_argument("--t2-code", type=int, help="second-integrator trim code, else the parameter file's")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--bits", type=int, help="bits in each record (sweep 65536, transfer 4096, record 8192)")
    parser.add_argument("--table", help="file for the sweep's or transfer's points")
    parser.add_argument("--low-dbfs", type=float, default=-20.0, help="sweep: first level")
    parser.add_argument("--step-db", type=float, default=1.0, help="sweep: coarse step")
    parser.add_argument("--fine-db", type=float, default=0.25, help="sweep: step near the peak")
    parser.add_argument("--dc-low", type=float, default=-0.9, help="transfer: lowest DC input, of full scale")
    parser.add_argument("--dc-high", type=float, default=0.9, help="transfer: highest DC input, of full scale")
    parser.add_argument("--dc-step", type=float, default=0.05, help="transfer: step, of full scale")
    parser.add_argument("--amplitude-fs", type=float, default=0.0, help="record: sine amplitude, of full scale")
    parser.add_argument("--tone-hz", type=float, default=SWEEP_TONE_HZ, help="sine frequency, made coherent in a sweep")
    parser.add_argument("--phase-deg", type=float, default=0.0, help="record: sine phase at t = 0 of the benches")
    parser.add_argument("--dc-fs", type=float, default=0.0, help="record: DC input, of full scale")
    parser.add_argument("--trace", action="store_true", help="record: write the states at each DAC instant")
    args = parser.parse_args(argv)

    try:
        folder = Path(args.folder)
        if args.command == "build":
            build(folder / "build")
            return 0

        # Take the parameters and the codes
        if args.params is None and not args.ideal:
            parser.error("give --params FILE or --ideal")
        if args.ideal:
            params, source = dict(IDEAL), "the ideal design"
        else:
            params, source = read_params(args.params), args.params
        t1_code = params["t1_code"] if args.t1_code is None else args.t1_code
        t2_code = params["t2_code"] if args.t2_code is None else args.t2_code
        print(f"model: parameters from {source}", flush=True)
        for name, value in params.items():
            print(f"model:   {name:14s} {value:12.6g} {UNITS[name]}", flush=True)

        # Build unless given a binary
        binary = Path(args.binary) if args.binary else build(folder / "build")

        if args.command == "sweep":
            bits = args.bits or 65536
            started = child_cpu_s()
            points, peak = sweep(binary, params, folder / "sweep", t1_code=t1_code, t2_code=t2_code, seed=args.seed,
                                 bits=bits, low_dbfs=args.low_dbfs, step_db=args.step_db, fine_db=args.fine_db,
                                 tone_hz=args.tone_hz)
            cpu = child_cpu_s() - started
            if args.table:
                write_table(args.table, "level_dbfs sndr_db (nan: clipped)", points)
            print(f"model: {len(points)} records in {cpu:.1f} CPU-s, {cpu / len(points) * 65536 / bits:.2f} CPU-s a 65536-bit record")
            print(f"sndr_peak_db = {peak[1]:.2f}")
            print(f"sndr_peak_level_dbfs = {peak[0]:.2f}")

        elif args.command == "transfer":
            bits = args.bits or 4096
            levels = np.round(np.arange(args.dc_low, args.dc_high + args.dc_step / 2, args.dc_step), 6)
            points = transfer(binary, params, folder / "transfer", t1_code=t1_code, t2_code=t2_code, levels=levels,
                              bits=bits, seed=args.seed)
            if args.table:
                write_table(args.table, "dc_fs ones_density", points)
            error = max(abs(density - (1 + level) / 2) for level, density in points)
            print(f"density_error_max = {error:.4f}")

        else:
            bits = args.bits or 8192
            result = record(binary, params, folder / "record", bits=bits, t1_code=t1_code, t2_code=t2_code,
                            amplitude_fs=args.amplitude_fs, tone_hz=args.tone_hz, phase_deg=args.phase_deg,
                            dc_fs=args.dc_fs, seed=args.seed, trace=args.trace)
            print(f"model: {bits} bits in {result.cpu_s:.2f} CPU-s, written to {result.folder / 'dout.txt'}", flush=True)
            print(f"ones_density = {result.bits.mean():.6f}")
            print(f"int1_peak_v = {result.int1_peak_v:.6f}")
            print(f"int2_peak_v = {result.int2_peak_v:.6f}")
            if args.amplitude_fs > 0 and args.tone_hz > 0:
                if args.tone_hz == drs.coherent_tone(args.tone_hz, bits):
                    print(f"sndr_db = {record_sndr(result, args.tone_hz):.2f}")
                else:
                    print(f"model: {args.tone_hz:g} Hz is not on a bin of {bits} bits, so no SNDR is taken", flush=True)
    except (ModelError, FigureError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
