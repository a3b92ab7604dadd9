# Model parameter bench

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas.bitstream import BitstreamError, read_wrdata
from meas.edges import dac_delays
from meas.figures import RUN_ERROR, FigureError, figure, parse_figures, write_figures
from model import drs, replay, sim

ROOT = Path(__file__).resolve().parents[1]

# Model parameters and their units, in the order printed
PARAMETERS = sim.UNITS

# Swing bench's stimulus, for the closed-loop model beside the replay
SWING_AMPLITUDE_FS = 0.70795
SWING_TONE_HZ = 10e3

# Transient of the comparator and DAC deck
DAC_EDGE0_S = 100e-9
DAC_FIRST_EDGE = 2
DAC_EDGES = 10

# Noise band of the noise deck
NOISE_LOW_HZ = 10.0
NOISE_HIGH_HZ = 20e3

# First integrator's leaves in the noise deck, by instance path
FIRST_INTEGRATOR = {"int1_rc": "xrc", "ota1_core": "xota.xcore"}
POLY_RESISTOR = re.compile(r"sky130_fd_pr__res_(high|xhigh|generic)_po", re.IGNORECASE)

# Log lines that void a run, beside those of meas.figures
SPICE_ERROR = re.compile(
    r"no such command|is not a valid .* line|^\s*undefined parameter|unable to open|cannot open"
    r"|^\s*too (few|many) parameters for subcircuit|interrupted due to error|no such vector",
    re.IGNORECASE,
)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
SOLVER = re.compile(r"Using (\S+)(?: [\d.]+)? as Direct Linear Solver")
INCLUDE = re.compile(r"""^\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", re.IGNORECASE)


class BenchError(Exception):
    """A simulation or figure that the bench cannot stand on."""


def deck_lines(path, parents=()):
    """The deck's lines with its includes read in, less its title, comments and .end.

    Continuation lines are joined. An include is found beside the file that
    names it, else in the project's root.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").replace("$ROOT", str(ROOT)).split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = INCLUDE.match(line)
        if not match:
            if line and line.lower() != ".end":
                yield line
            continue
        if match[1].lower() == "lib":
            raise BenchError(f"{path}: '{line}': the header brings the kit's models, a deck loads none")
        name = match[2]
        other = path.parent / name if (path.parent / name).is_file() else ROOT / name
        if other.resolve() in parents:
            raise BenchError(f"{path}: {name} includes itself")
        yield from deck_lines(other, (*parents, path.resolve()))


def defined_cells(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def drop_cells(lines, cells):
    """Leave out the subcircuits named in cells, whose netlist comes from elsewhere."""
    kept = []
    inside = []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in cells for name in inside):
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return kept


def assemble(deck, title, header, netlist):
    """Build a run deck as signoff builds a plain one: header, the cells' netlist, then the deck less its own copies."""
    header_text = Path(header).read_text()
    cells = defined_cells(Path(netlist).read_text())
    body = drop_cells(list(deck_lines(deck)), cells)

    # Repeat the header's parameters last, since the last .param wins
    repeated = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    return "\n".join([f"* {title}", header_text.rstrip(), f'.include "{netlist}"', *body, *repeated, ".end"]) + "\n"


def log_problems(text, temperature):
    """Return what voids a run: error lines, failed measures, and analyses at another temperature."""
    problems = []
    _, errors = parse_figures(text)
    problems += errors
    problems += [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line) and not RUN_ERROR.search(line)]
    used = {float(value) for value in TEMPERATURE.findall(text)}
    if not used:
        problems.append("no analysis ran")
    elif any(abs(value - temperature) > 0.01 for value in used):
        problems.append(f"analyses ran at {', '.join(f'{value:g}' for value in sorted(used))} C, not {temperature:g} C")
    return problems


class Corner:
    """The run that signoff asks for: its header, netlist, folder and temperature."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.name = environ["SIGNOFF_CORNER"]

        # Require signoff's start-up file, which sets one thread a run
        startup = Path(environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if not startup.is_file() or "set num_threads=1" not in startup.read_text():
            raise BenchError(f"{startup} does not set num_threads=1: run the bench through signoff")

    def run(self, name, deck, expected=(), solver=None):
        """Run one deck and return its figures, failing on any error or a missing figure."""
        text = assemble(ROOT / deck, f"{name} at {self.name}", self.header, self.netlist)
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(text)
        print(f"model: {name}: ngspice on {deck}, log in {log.name}", flush=True)

        # Run ngspice on one thread and time it
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        with log.open("w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print(f"model: {name}: {seconds:.1f} CPU-s, {time.monotonic() - start:.1f} s", flush=True)

        # Check the log
        output = log.read_text(errors="replace")
        problems = log_problems(output, self.temperature)
        if done.returncode != 0:
            problems.insert(0, f"ngspice exited with status {done.returncode}")
        if solver is not None:
            solvers = set(SOLVER.findall(output))
            if solvers != {solver}:
                problems.append(f"solver {', '.join(sorted(solvers)) or 'unknown'}, not {solver} alone")
        if problems:
            raise BenchError(f"{name}: {problems[0]} (and {len(problems) - 1} more), see {log}")
        found, _ = parse_figures(output)
        figures = {key: values[-1] for key, values in found.items()}
        for key in expected:
            figure(figures, key, f"the {name} deck")
        return figures


def dac_figures(path, rin_ohm=drs.RIN_OHM, rdac_ohm=drs.RIN_OHM - drs.DAC_RON_OHM):
    """DAC edge delay after CLK in ns and its level as a fraction of full scale, from the DAC deck's record."""
    time_s, (clock, dac) = read_wrdata(path, 2)
    period = drs.PERIOD_S
    middles = DAC_EDGE0_S + period * (np.arange(DAC_FIRST_EDGE, DAC_EDGES) + 0.5)
    if middles[-1] > time_s[-1]:
        raise BitstreamError(f"{path}: the record ends at {time_s[-1]:.6g} s, before {DAC_EDGES} periods")

    # Take the settled levels mid-period, then each edge at their midpoint
    levels = np.interp(middles, time_s, dac)
    high, low = levels[levels > 0], levels[levels < 0]
    if high.size == 0 or low.size == 0:
        raise BitstreamError(f"{path}: the DAC does not switch both ways")
    midpoint = (high.mean() + low.mean()) / 2
    delays, _ = dac_delays(time_s, clock, dac - midpoint, skip_before=DAC_EDGE0_S + DAC_FIRST_EDGE * period)
    level = float(np.mean(np.abs(levels - midpoint)))
    return float(np.mean(delays)) * 1e9, level * (rin_ohm / rdac_ohm) / drs.FULL_SCALE_V


def poly_resistors(netlist_text):
    """Noise paths of the first integrator's poly resistors in the noise deck, and its dummies.

    A resistor with both ends on one net makes no noise at any output, so it
    is returned apart.
    """
    text = netlist_text.replace("\n+", " ")
    paths, dummies = [], []
    for cell, prefix in FIRST_INTEGRATOR.items():
        match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b", text)
        if not match:
            raise BenchError(f"the netlist defines no {cell}")
        for line in match[0].splitlines():
            words = re.split(r"\s+(?=\S+\s*=)", line.strip())[0].split()
            if len(words) < 4 or words[0][0].lower() != "x" or not POLY_RESISTOR.match(words[-1]):
                continue
            name = f"{prefix}.{words[0].lower()}"
            (dummies if words[1] == words[2] else paths).append(name)
    if not paths:
        raise BenchError("no poly resistor found in the first integrator")
    return paths, dummies


def resistor_noise(totals_path, paths):
    """Each poly resistor's integrated output noise; fail where one is missing or zero."""
    totals = {}
    for line in Path(totals_path).read_text(errors="replace").splitlines():
        name, separator, value = line.partition("=")
        if separator:
            try:
                totals[name.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    noise = {}
    for path in paths:
        pattern = re.compile(rf"onoise_total_r\.{re.escape(path)}\.(?:.*\.)?r(?:body|head)")
        parts = [value for name, value in totals.items() if pattern.fullmatch(name)]
        if not parts:
            raise BenchError(f"no noise figure for the poly resistor {path}")
        noise[path] = math.sqrt(sum(value**2 for value in parts))
    silent = [path for path, value in noise.items() if not value > 0 or not math.isfinite(value)]
    if silent:
        raise BenchError(f"poly resistors make no noise: {', '.join(silent)}")
    return noise


def block_parameters(corner):
    """Run the block decks and return the model's parameters, with the checks that they need."""
    parameters = {}

    # OTA1 in its integrator, with the replicas and the nearest codes
    ota1 = corner.run("ota1", "benches/ota1.sp", ("t1_code", "t2_code", "rc1_unit", "rc2_unit", "gain_db", "ugf_mhz", "clip_v"))
    parameters["rc1_unit"] = ota1["rc1_unit"]
    parameters["rc2_unit"] = ota1["rc2_unit"]
    parameters["t1_code"] = ota1["t1_code"]
    parameters["t2_code"] = ota1["t2_code"]
    parameters["ota1_gain_db"] = ota1["gain_db"]
    parameters["ota1_ugf_mhz"] = ota1["ugf_mhz"]
    parameters["clip1_v"] = ota1["clip_v"]

    # OTA2 in its integrator
    ota2 = corner.run("ota2", "benches/ota2.sp", ("t1_code", "t2_code", "gain_db", "ugf_mhz", "clip_v"))
    same_codes("ota2", ota2, parameters)
    parameters["ota2_gain_db"] = ota2["gain_db"]
    parameters["ota2_ugf_mhz"] = ota2["ugf_mhz"]
    parameters["clip2_v"] = ota2["clip_v"]

    # Sum node
    sumpole = corner.run("sumpole", "benches/sumpole.sp", ("tau_ns",))
    parameters["sum_tau_ns"] = sumpole["tau_ns"]

    # Comparator and DAC into a held virtual ground
    corner.run("model_dac", "benches/model_dac.sp")
    delay, level = dac_figures(corner.folder / "dac.txt")
    parameters["dac_delay_ns"] = delay
    parameters["dac_level_fs"] = level

    # First integrator's noise
    noise = corner.run("model_noise", "benches/model_noise.sp", ("t1_code", "noise_nv_rthz"), solver="SPARSE")
    same_codes("model_noise", noise, parameters)
    paths, dummies = poly_resistors(corner.netlist.read_text())
    shares = resistor_noise(corner.folder / "noise_totals.txt", paths)
    print(f"model: model_noise: all {len(shares)} poly resistors of the first integrator make noise, "
          f"{min(shares.values()) * 1e6:.3g} to {max(shares.values()) * 1e6:.3g} uV rms at the output each; "
          f"{len(dummies)} dummies with both ends on one net left out", flush=True)
    parameters["noise_nv_rthz"] = noise["noise_nv_rthz"]
    return parameters


def same_codes(name, figures, parameters):
    """Fail when a deck read other trim codes from the replicas than the ota1 deck."""
    for key in ("t1_code", "t2_code"):
        if key in figures and figures[key] != parameters[key]:
            raise BenchError(f"{name} picked {key} {figures[key]:g}, the ota1 deck {parameters[key]:g}")


def print_parameters(parameters):
    for name, unit in PARAMETERS.items():
        value = parameters[name]
        text = f"{value:.0f}" if name.endswith("_code") else f"{value:.6g}"
        print(f"{name} = {text}" + ("" if unit == "1" else f" {unit}"), flush=True)


def replay_error(corner, parameters, tau1_nominal_s, design):
    """Run the transistor loop on the swing stimulus and replay it through the model's first integrator."""
    bench = corner.run("replay", "benches/replay.sp", ("t1_code", "t2_code", "int1_peak_v"))
    same_codes("replay", bench, parameters)
    record = replay.read_record(corner.folder / "replay.txt")

    # Compare the record's own DAC with the block figures
    record_level = record.level_v * (design.rin / design.rdac) / drs.FULL_SCALE_V
    print(f"model: replay: record's DAC edge {record.delay_ns:.3f} ns after CLK against {parameters['dac_delay_ns']:.3f} ns "
          f"of the DAC deck, level {record_level:.5f} against {parameters['dac_level_fs']:.5f} of full scale", flush=True)

    # Replay with the block parameters
    tau1 = tau1_nominal_s * parameters["rc1_unit"] * (drs.TRIM_FIXED + drs.TRIM_UNIT * parameters["t1_code"])
    transistor = replay.window_peak(record.time, record.out1)
    if abs(transistor - bench["int1_peak_v"]) > 1e-4:
        raise BenchError(f"the record's peak {transistor:.5f} V differs from the replay deck's {bench['int1_peak_v']:.5f} V")
    peak, rms = replay.model_peak(record, tau1, parameters["ota1_gain_db"], parameters["ota1_ugf_mhz"],
                                  parameters["dac_delay_ns"], parameters["dac_level_fs"], parameters["clip1_v"])
    print(f"model: replay: tau1 {tau1 * 1e9:.3f} ns, replayed first state {rms * 1e3:.2f} mV rms from the transistors'", flush=True)
    return {
        "record_dac_delay_ns": record.delay_ns,
        "record_dac_level_fs": record_level,
        "transistor_int1_peak_v": transistor,
        "replay_int1_peak_v": peak,
        "int1_peak_err_pct": abs(peak / transistor - 1) * 100,
    }


def model_runs(corner, parameters):
    """Build the real-number model, run it on the swing stimulus closed loop, then sweep its amplitude."""
    codes = {"t1_code": int(parameters["t1_code"]), "t2_code": int(parameters["t2_code"])}
    folder = corner.folder / "model"
    try:
        binary = sim.build(folder / "build")

        # Closed loop on the swing stimulus, printed beside the replay
        closed = sim.record(binary, parameters, folder / "closed", bits=replay.COUNT, amplitude_fs=SWING_AMPLITUDE_FS,
                            tone_hz=SWING_TONE_HZ, **codes)
        print(f"model_closed_int1_peak_v = {closed.int1_peak_v:.4f} V", flush=True)

        # Amplitude sweep
        points, (level, peak) = sim.sweep(binary, parameters, folder / "sweep", **codes)
    except sim.ModelError as error:
        raise BenchError(f"real-number model: {error}") from None
    print(f"model: sweep of {len(points)} levels peaks at {level:.2f} dBFS", flush=True)
    print(f"sndr_peak_db = {peak:.2f} dB", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the real-number model's parameters at one corner, replay the transistor "
                                     "loop through its first integrator and run the model's amplitude sweep")
    parser.parse_args(argv)
    started = time.process_time()

    try:
        corner = Corner()
        print(f"model: corner {corner.name} at {corner.temperature:g} C, runs in {corner.folder}", flush=True)

        # Measure the blocks and print the parameters
        parameters = block_parameters(corner)
        print("model: noise_nv_rthz is an estimate, the input-referred density of the first integrator's .noise "
              f"averaged over {NOISE_LOW_HZ:g} Hz to {NOISE_HIGH_HZ / 1e3:g} kHz, flicker included", flush=True)
        print_parameters(parameters)
        write_figures(corner.folder / "model_params.txt", {name: parameters[name] for name in PARAMETERS},
                      {name: unit for name, unit in PARAMETERS.items() if unit != "1"})
        print(f"model: parameters written to {corner.folder / 'model_params.txt'}", flush=True)

        # Take the scaled design's nominal time constant
        design = drs.default_design()
        tau1_nominal = design.rin * design.c1
        print(f"model: scaled design, Rin C1 {tau1_nominal * 1e9:.3f} ns, Rin/Rdac {design.rin / design.rdac:.5f}", flush=True)

        # Replay the transistor loop
        replayed = replay_error(corner, parameters, tau1_nominal, design)
        print(f"record_dac_delay_ns = {replayed['record_dac_delay_ns']:.4f} ns")
        print(f"record_dac_level_fs = {replayed['record_dac_level_fs']:.5f}")
        print(f"transistor_int1_peak_v = {replayed['transistor_int1_peak_v']:.4f} V")
        print(f"replay_int1_peak_v = {replayed['replay_int1_peak_v']:.4f} V")
        print(f"int1_peak_err_pct = {replayed['int1_peak_err_pct']:.3f} %", flush=True)
        print(f"model: Python's own work took {time.process_time() - started:.1f} CPU-s so far", flush=True)

        # Run the real-number model
        model_runs(corner, parameters)
    except (BenchError, BitstreamError, FigureError, ValueError) as error:
        print(f"model: failed, {error}", file=sys.stderr, flush=True)
        return 1
    print(f"model: done, Python's own work took {time.process_time() - started:.1f} CPU-s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
