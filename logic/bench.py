# Sequencer logic bench

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from model import drs, sim

ROOT = Path(__file__).resolve().parent.parent
SEQ_TB = "seq_tb"
SEQ_TB_SOURCES = ("logic/seq_tb.sv", "model/ennead_model.sv", "rtl/seq.sv")
RESET_TB = "seq_reset_tb"
RESET_TB_SOURCE = "logic/seq_reset_tb.sv"
RTL = "rtl/seq.sv"
SYNTH_SCRIPT = "scripts/seq_synth.tcl"
DEFAULT_FOLDER = "build/logic"
TOOLS = ("verilator", "yosys", "iverilog", "vvp")

# Counts each testbench prints on its summary line
SEQ_TB_COUNTS = ("checks", "failures")
RESET_TB_COUNTS = ("checks", "failures", "unknowns")
COUNT = re.compile(r"[0-9]+")


class BenchError(Exception):
    """A step of the bench that could not run or whose output cannot be read."""


def parse_summary(text, name, counts):
    """Return {count: value} from the one line "NAME summary: count value ..." of a log.

    The counts may come in any order, and each of counts must appear once.
    """
    prefix = f"{name} summary:"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise BenchError(f"{name} printed no summary line")
    if len(lines) > 1:
        raise BenchError(f"{name} printed {len(lines)} summary lines")
    tokens = lines[0][len(prefix):].split()
    if not tokens or len(tokens) % 2:
        raise BenchError(f"cannot read the summary {lines[0]!r}")
    values = {}
    for key, value in zip(tokens[0::2], tokens[1::2]):
        if key not in counts or key in values or not COUNT.fullmatch(value):
            raise BenchError(f"cannot read the summary {lines[0]!r}")
        values[key] = int(value)
    missing = [key for key in counts if key not in values]
    if missing:
        raise BenchError(f"the summary {lines[0]!r} has no {', '.join(missing)}")
    if values["checks"] == 0:
        raise BenchError(f"{name} ran no checks")
    return values


def figure_lines(seq_counts, rtl_counts, gate_counts):
    """The bench's figures from the three runs' counts."""
    failures = seq_counts["failures"] + rtl_counts["failures"] + gate_counts["failures"]
    unknowns = rtl_counts["unknowns"] + gate_counts["unknowns"]
    return [f"failures = {failures}", f"reset_unknowns = {unknowns}"]


def run(command, log, label, *, cwd, env=None):
    """Run one tool with its output in log, and return the log's text."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT,
                                cwd=cwd, env=env)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{label} failed with status {result.returncode}, see {log}\n{tail}")
    return text


def echo(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name}:"):
            print(f"logic: {line}", flush=True)


def synthesise(folder):
    """Synthesise the sequencer with the project's script into folder, and return the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: synthesising {RTL} with Yosys into {folder}", flush=True)

    # Give the script its own output folder
    # build/seq/synth belongs to make seq and the flow, so the bench never
    # writes there.
    env = dict(os.environ, SEQ_SYNTH_OUT=str(folder), TMPDIR="/tmp")
    run(["yosys", "-q", "-l", folder / "yosys.log", "-c", SYNTH_SCRIPT], folder / "yosys.out", "Yosys",
        cwd=ROOT, env=env)
    netlist = folder / "seq.v"
    if not netlist.is_file():
        raise BenchError(f"Yosys wrote no {netlist}")
    return netlist


def run_seq_tb(folder):
    """Build and run the self-checking bench around the model."""
    binary = sim.build(folder / "build", sources=SEQ_TB_SOURCES, top=SEQ_TB, label="logic")

    # Run the ideal model
    arguments = [binary] + [f"+{name}={sim.number(value)}" for name, value in sim.IDEAL.items()
                            if name not in sim.CODES]
    print(f"logic: running {SEQ_TB} on the ideal model at codes {drs.TRIM_NOMINAL_CODE}", flush=True)
    text = run(arguments, folder / "run.log", SEQ_TB, cwd=folder)
    echo(text, SEQ_TB)
    return parse_summary(text, SEQ_TB, SEQ_TB_COUNTS)


def run_reset_tb(design, folder, label):
    """Compile and run the reset testbench on one design with Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{RESET_TB}.vvp"
    print(f"logic: compiling {RESET_TB} on the {label} with Icarus into {folder}", flush=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", compiled, ROOT / RESET_TB_SOURCE, design,
         *sim.kit_verilog()], folder / "compile.log", f"iverilog on the {label}", cwd=folder)
    print(f"logic: running {RESET_TB} on the {label}", flush=True)
    text = run(["vvp", "-n", compiled], folder / "run.log", f"vvp on the {label}", cwd=folder)
    echo(text, RESET_TB)
    return parse_summary(text, RESET_TB, RESET_TB_COUNTS)


def choose_folder(argument):
    if argument:
        return Path(argument)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / DEFAULT_FOLDER


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's self-checking bench and its reset test")
    parser.add_argument("--folder", help=f"folder for the runs, else $SIGNOFF_DIR, else {DEFAULT_FOLDER}")
    args = parser.parse_args(argv)

    started, cpu = time.monotonic(), sim.child_cpu_s()
    try:
        folder = choose_folder(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        print(f"logic: runs in {folder}", flush=True)

        # Check the tools and the kit
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{', '.join(missing)} not on the path")
        sim.kit_verilog()

        # Self-checking bench on the model
        seq_counts = run_seq_tb(folder / SEQ_TB)
        print(f"logic: {SEQ_TB} ran {seq_counts['checks']} checks, {seq_counts['failures']} failed", flush=True)

        # Reset test on the RTL and on the gate netlist
        netlist = synthesise(folder / "synth")
        rtl_counts = run_reset_tb(ROOT / RTL, folder / "reset_rtl", "RTL")
        gate_counts = run_reset_tb(netlist, folder / "reset_gate", "gate netlist")
        for label, counts in (("RTL", rtl_counts), ("gate netlist", gate_counts)):
            print(f"logic: {RESET_TB} on the {label} ran {counts['checks']} checks, {counts['failures']} failed, "
                  f"{counts['unknowns']} unknown outputs", flush=True)
    except (BenchError, sim.ModelError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
        return 1

    wall, cpu = time.monotonic() - started, sim.child_cpu_s() - cpu
    print(f"logic: finished in {wall:.1f} s, {cpu:.1f} CPU-s", flush=True)
    for line in figure_lines(seq_counts, rtl_counts, gate_counts):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
