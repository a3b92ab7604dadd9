# Bench costs of a sign-off run

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PERIOD = 195.3125e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CORNERS = ("tt", "ss_cold", "ff_hot")
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)\b", re.MULTILINE)
SWEEPS = {"AC": re.compile(r"^\s*ac\s", re.MULTILINE), "DC": re.compile(r"^\s*dc\s", re.MULTILINE)}


def analyses(deck):
    """Describe a run deck's analyses: clock periods of its transient, and its sweeps."""
    text = deck.read_text()
    sweeps = [name for name, pattern in SWEEPS.items() if pattern.search(text)]
    match = TRAN.search(text)
    if match is None:
        return " and ".join(sweeps) or "none"
    periods = round(float(match.group(1)) * SCALE.get(match.group(2), 1.0) / PERIOD)
    return f"{periods}" + (" and " + " and ".join(sweeps) if sweeps else "")


def command_analyses(folder):
    """Describe a command bench's decks: the longest transient, the sweeps, and the command itself."""
    longest, sweeps = 0, set()
    for deck in folder.glob("*.sp"):
        text = analyses(deck)
        for part in text.split(" and "):
            if part.isdigit():
                longest = max(longest, int(part))
            elif part != "none":
                sweeps.add(part)
    parts = ([str(longest)] if longest else []) + sorted(sweeps) + ["a command"]
    return " and ".join(parts)


def collect(folder):
    """Return {bench: {corner: [seconds]}}, analyses and run spans of every run.

    A deck's run lasts from its run.sp to its run.log, and a command bench's
    from its command line to its command.log.
    """
    seconds = defaultdict(lambda: defaultdict(list))
    periods = {}
    spans = []
    for start_file in sorted([*folder.glob("*/*/run.sp"), *folder.glob("*/*/command.log.cmd")]):
        command = start_file.name == "command.log.cmd"
        log = start_file.with_name("command.log" if command else "run.log")
        if not log.is_file():
            raise SystemExit(f"run_costs: {start_file.parent} has no {log.name}, so its run did not finish")
        parts = start_file.parent.relative_to(folder).parts
        bench, corner = parts[0], parts[1].split("_sample_")[0]
        start, end = start_file.stat().st_mtime, log.stat().st_mtime
        seconds[bench][corner].append(end - start)
        spans.append((bench, start, end))
        periods[bench] = command_analyses(start_file.parent) if command else analyses(start_file)
    if not spans:
        raise SystemExit(f"run_costs: no run under {folder}")
    return seconds, periods, spans


def span_text(values):
    low, high = min(values), max(values)
    digits = 1 if high < 10 else 0
    same = high - low < 10 ** -digits
    return f"{high:.{digits}f}" if same else f"{low:.{digits}f} to {high:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the cost of each bench of a signoff run as a Markdown table")
    parser.add_argument("--run", default="build/signoff/ennead/spec", help="the run's spec folder")
    parser.add_argument("--longest", default="sndr", help="the bench that sets the run's length")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.run)
    print(f"run_costs: reading run folders under {folder}", file=sys.stderr)
    seconds, periods, spans = collect(folder)

    # Print one line a bench, longest first
    print("| Bench | Runs | Clock periods | " + " | ".join(f"Seconds a run at {c}" for c in CORNERS) + " | CPU-minutes |")
    print("|---" * (4 + len(CORNERS)) + "|")
    totals = {bench: sum(sum(times) for times in corners.values()) for bench, corners in seconds.items()}
    for bench in sorted(totals, key=totals.get, reverse=True):
        runs = sum(len(times) for times in seconds[bench].values())
        cells = [span_text(seconds[bench][c]) if seconds[bench][c] else "" for c in CORNERS]
        print(f"| {bench} | {runs} | {periods[bench]} | " + " | ".join(cells) + f" | {totals[bench] / 60:.1f} |")

    # Sum the run and compare it with its longest bench
    first = min(start for _, start, _ in spans)
    last = max(end for _, _, end in spans)
    longest = [end for bench, _, end in spans if bench == arguments.longest]
    whole = sum(totals.values()) / 60
    print()
    print(f"All simulations: {whole:.1f} CPU-minutes, {(last - first) / 60:.1f} minutes from the first start to the last end.")
    if longest:
        print(f"The {arguments.longest} runs: {totals[arguments.longest] / 60:.1f} CPU-minutes,"
              f" the last ending {(max(longest) - first) / 60:.1f} minutes after the first start"
              f" and {(last - max(longest)) / 60:.1f} minutes before the last run's end.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
