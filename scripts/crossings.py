# Crossings outside CI

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.figures import parse_figures  # noqa: E402

TRIM_FIGURES = ("t1_code", "rc1_error_pct", "t2_code", "rc2_error_pct")
TRIM_BENCHES = ("swing", "wake")


def load_config(path):
    """Read a configuration with the files that it includes."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def check_same_setup(crossings, signoff):
    """Return what differs between the crossings' cells and benches and the sign-off's."""
    problems = []
    if crossings.get("library") != signoff.get("library"):
        problems.append("[library] differs")
    if crossings.get("spice") != signoff.get("spice"):
        problems.append("[spice] differs")
    benches = {bench["name"]: bench for bench in signoff.get("bench", [])}
    for bench in crossings.get("bench", []):
        if bench["name"] not in benches:
            problems.append(f"bench {bench['name']} is not in the sign-off configuration")
        elif bench != benches[bench["name"]]:
            problems.append(f"bench {bench['name']} differs from the sign-off configuration's")
    return problems


def read_figures(folder):
    """Return {name: [values]} from a run's logs, and the error lines that they hold."""
    figures = {}
    errors = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            if log == "run.log":
                errors.append("no run.log")
            continue
        found, bad = parse_figures(path.read_text(errors="replace"))
        for name, values in found.items():
            figures.setdefault(name, []).extend(values)
        errors += [f"{log}: {line}" for line in bad]
    return figures, errors


def rows_by_figure(signoff):
    """Map each figure to the sign-off rows that judge it, marking those held at every corner."""
    corners = {corner["name"] for corner in signoff.get("corner", [])}
    rows = {}
    for spec in signoff.get("spec", []):
        everywhere = set(spec.get("corners", corners)) >= corners and not spec.get("stretch")
        rows.setdefault(spec["figure"], []).append(dict(spec, everywhere=everywhere))
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = f"{spec['name']}: {' and '.join(parts)} {spec.get('unit', '')}".strip()
    if "corners" in spec and not spec["everywhere"]:
        text += f" (held at {', '.join(spec['corners'])} only)"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def misses(spec, values):
    """Return True when a value lies outside the row's limits."""
    low = spec.get("min", float("-inf"))
    high = spec.get("max", float("inf"))
    return any(not low <= value <= high for value in values)


def value_text(values):
    return ", ".join(f"{value:.4g}" for value in values)


def collect(out, benches, corners, rows):
    """Read every run and return the figures, the failures and the missed rows."""
    results = {}
    failures = []
    missed = []
    for bench in benches:
        for corner in corners:
            figures, errors = read_figures(out / "spec" / bench / corner)
            results[bench, corner] = figures
            failures += [f"{bench} at {corner}: {error}" for error in errors]

        # require every figure at every crossing
        expected = {name for corner in corners for name in results[bench, corner]}
        expected |= {figure.split(".", 1)[1] for figure in rows if figure.startswith(bench + ".")}
        if bench in TRIM_BENCHES:
            expected |= set(TRIM_FIGURES)
        for corner in corners:
            for name in sorted(expected - set(results[bench, corner])):
                failures.append(f"{bench} at {corner}: no figure {name}")

        # compare with the rows that hold at every corner
        for corner in corners:
            for name, values in results[bench, corner].items():
                for spec in rows.get(f"{bench}.{name}", []):
                    if spec["everywhere"] and misses(spec, values):
                        missed.append((spec["name"], bench, name, corner, values))
    return results, failures, missed


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def source_state():
    """Name the commit, and any tracked file changed since it, as the runs start."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != "doc/crossings.rst"]
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}"


def write_doc(path, config_path, config, results, missed, rows, origin, command, minutes):
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by ``scripts/crossings.py`` when you run",
        "``make crossings``. Edit the script or the configuration, not this page.",
        "",
        "The locked corners of the sign-off pair slow devices with high poly and",
        "MIM values and fast devices with low ones. The specification's ranges of",
        "supply and temperature also allow the crossings below, where devices and",
        "passives move the other way or the supply sits low with fast devices.",
        f"Their configuration is ``{config_path}``, which holds the same cells and",
        "benches as ``signoff/ennead.toml`` and lies outside ``signoff/``, so CI",
        "never runs it.",
        "",
    ]
    lines += list_table(
        ["Crossing", "Devices", "Supply (V)", "Temperature (°C)", "Poly and MIM"],
        [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical")] for c in corners],
        [24, 12, 12, 16, 16],
    )
    lines += [
        "",
        "Running the crossings",
        "---------------------",
        "",
        "``make crossings`` runs every bench once at every crossing through",
        "``signoff sim``, on the nominal sample only, into ``build/crossings``.",
        "The script then reads each run's log and writes this page. It fails,",
        "and leaves the page as it was, when a run reports an error or a figure",
        "is missing at one crossing. It also fails when the configuration's cells",
        "or benches differ from those of ``signoff/ennead.toml``, so copy any",
        "change of a bench there first.",
        "",
        "Each table gives every figure that a bench prints, except the",
        "intermediate measurements whose names begin with ``raw_``. Where a row",
        "of ``signoff/ennead.toml`` reads the figure, its limit stands beside it.",
        "These rows are the specification's locked rows and the project's own.",
        "A row held at some corners only is printed but not applied here, and a",
        "row with mismatch samples is compared on the nominal sample.",
        "",
        "Results",
        "-------",
        "",
        f"The figures come from ``make crossings`` at {origin}. They are",
        "schematic figures with estimated wire loads, on the nominal sample. The",
        f"script ran ``{command}``, which took {minutes:.1f} minutes.",
        "A figure marked missed lies outside a row that holds at every corner.",
        "",
    ]
    for bench in config["bench"]:
        name = bench["name"]
        figures = list(dict.fromkeys(figure for corner in names for figure in results[name, corner]))
        table = []
        for figure in figures:
            specs = rows.get(f"{name}.{figure}", [])
            limit = "; ".join(limit_text(spec) for spec in specs)
            cells = []
            for corner in names:
                values = results[name, corner][figure]
                mark = " (missed)" if any(spec["everywhere"] and misses(spec, values) for spec in specs) else ""
                cells.append(value_text(values) + mark)
            table.append([f"``{figure}``", limit] + cells)
        lines += [name, "~" * len(name), ""]
        lines += list_table(["Figure", "Row and limit"] + names, table, [18, 26] + [14] * len(names))
        lines.append("")

    lines += [
        "Trim codes",
        "----------",
        "",
        "The swing bench finds the nearest trim code of each integrator at its",
        "corner. The table above gives the codes and the RC error left at each",
        "crossing beside the peaks of both states.",
        "",
    ]

    lines += ["Rows missed at a crossing", "-------------------------", ""]
    if missed:
        lines += [
            "These rows miss at a crossing. A miss is either mended and kept as a row",
            "in ``signoff/kept_crossings.toml``, or listed in ``signoff/pending``.",
            "",
        ]
        lines += list_table(
            ["Row", "Figure", "Crossing", "Value"],
            [[row, f"``{bench}.{figure}``", corner, value_text(values)] for row, bench, figure, corner, values in missed],
            [20, 30, 24, 16],
        )
    else:
        lines.append("Every row that holds at every corner is met at every crossing.")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings and write the results page")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--signoff", default="signoff/ennead.toml", help="the configuration whose benches and rows the crossings follow")
    parser.add_argument("--jobs", type=int, default=3, help="cores for signoff sim")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    arguments = parser.parse_args(argv)

    crossings = load_config(arguments.config)
    signoff = load_config(arguments.signoff)
    benches = [bench["name"] for bench in crossings["bench"]]
    corners = [corner["name"] for corner in crossings["corner"]]

    # check the configuration against the sign-off
    problems = check_same_setup(crossings, signoff)
    for problem in problems:
        print(f"crossings: {problem}")
    if problems:
        print(f"crossings: {arguments.config} no longer follows {arguments.signoff}, nothing run")
        return 1

    # run every bench at every crossing
    origin = source_state()
    command = ["signoff", "sim", arguments.config, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(arguments.jobs), "--out", arguments.out]
    print(f"crossings: {len(benches)} benches at {len(corners)} crossings on {arguments.jobs} cores")
    print("crossings: " + " ".join(command), flush=True)
    start = time.monotonic()
    status = subprocess.run(command, cwd=ROOT).returncode
    minutes = (time.monotonic() - start) / 60
    print(f"crossings: signoff sim finished in {minutes:.1f} minutes with exit status {status}", flush=True)

    # read the runs
    rows = rows_by_figure(signoff)
    results, failures, missed = collect(ROOT / arguments.out, benches, corners, rows)
    if status != 0:
        failures.insert(0, f"signoff sim exited with status {status}")
    for failure in failures:
        print(f"crossings: failed, {failure}")
    if failures:
        print(f"crossings: {len(failures)} failures, {arguments.doc} left as it was")
        return 1

    # write the page
    for row, bench, figure, corner, values in missed:
        print(f"crossings: row {row} missed at {corner}, {bench}.{figure} = {value_text(values)}")
    write_doc(ROOT / arguments.doc, arguments.config, crossings, results, missed, rows,
              origin, " ".join(command), minutes)
    print(f"crossings: wrote {arguments.doc}, {len(missed)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
