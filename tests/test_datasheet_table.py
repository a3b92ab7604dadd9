# Datasheet table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import DatasheetError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = """* The cells of bench {bench}
* int1_rc, extracted by Magic
.subckt int1_rc VIP VIN OUTP OUTN VDD VSS
Cw1 OUTP VSS 1e-15
.ends int1_rc

* ota1_core, extracted by Magic
.subckt ota1_core INP INN OUTP OUTN VDD VSS
.ends ota1_core

* bias
.subckt bias IREF VDD VSS
.ends bias
"""
LEAVES_ON_SCHEMATIC = """* The cells of bench {bench}
* int1_rc
.subckt int1_rc VIP VIN OUTP OUTN VDD VSS
.ends int1_rc
* ota1_core
.subckt ota1_core INP INN OUTP OUTN VDD VSS
.ends ota1_core
"""
NO_LEAVES = """* The cells of bench {bench}
* ota2
.subckt ota2 INP INN OUTP OUTN VDD VSS
.ends ota2
"""
LIMITS = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"
"""
PAGE = f"""# Datasheet

Text before the table.

{datasheet_table.BEGIN} from an old run. -->
old table
{datasheet_table.END}

Text after the table.
"""


def spec_rows():
    """One [[spec]] row for each title, each on its own bench, all limits at most 10."""
    rows = []
    for origin, order in (("limits", datasheet_table.SPECIFICATION_ROWS), ("config", datasheet_table.PROJECT_ROWS)):
        for name, _, _ in order:
            bench = {"sndr_model": "model", "model_agree": "model", "sndr_model_stretch": "model",
                     "int1_peak": "swing", "ota2_pm": "ota2", "ota1_pm": "ota1"}.get(name, "other")
            extra = ""
            if name == "int1_peak":
                extra = "samples = 3\n"
            if name == "vmax":
                extra = 'corners = ["ss_cold"]\n'
            if name.endswith("_stretch"):
                extra = "stretch = true\n"
            unit = 'unit = "V"\n' if name == "int1_peak" else ""
            rows.append((origin, f'[[spec]]\nname = "{name}"\nfigure = "{bench}.{name}"\nmax = 10\n{unit}{extra}'))
    return rows


def write_run(tmp_path, lines, pending=""):
    """Write a configuration, a pending list, a run folder and a page, and return their paths."""
    rows = spec_rows()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.limits.toml").write_text(LIMITS + "\n".join(text for origin, text in rows if origin == "limits"))
    (tmp_path / "signoff" / "case.toml").write_text(
        'include = "signoff/case.limits.toml"\n' + "\n".join(text for origin, text in rows if origin == "config"))
    (tmp_path / "signoff" / "pending").write_text(pending)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))

    # Give each figure a run folder and signoff's table a line with its status
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    worst = {}
    for line in lines:
        fields = line.split(",")
        if len(fields) != 5:
            continue
        name, where = fields[0], fields[1]
        bench = next(text for _, text in rows if f'name = "{name}"\n' in text).split('figure = "')[1].split(".")[0]
        folder = spec / bench / where.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        template = {"swing": EXTRACTED, "ota1": EXTRACTED, "ota2": NO_LEAVES}.get(bench, LEAVES_ON_SCHEMATIC)
        (folder / "cells.spice").write_text(template.format(bench=bench))
        try:
            worst[name] = max(worst.get(name, float("-inf")), float(fields[2]))
        except ValueError:
            worst[name] = float("inf")
    for name, value in worst.items():
        status = "met on the schematic" if value <= 10 else "missed on the schematic"
        table.append(f"| {name} | at most 10 | {value} |  | tt | {value} | {value} | {status} |")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    page = tmp_path / "datasheet.md"
    page.write_text(PAGE)
    return spec, tmp_path / "signoff" / "case.toml", tmp_path / "signoff" / "pending", page


def every_row(samples=(5.5, 2.25, 9.0)):
    """values.csv lines for every row at each of its corners."""
    lines = []
    for name, _, _ in datasheet_table.SPECIFICATION_ROWS + datasheet_table.PROJECT_ROWS:
        corners = ("ss_cold",) if name == "vmax" else CORNERS
        for number, corner in enumerate(corners):
            if name == "int1_peak":
                lines += [f"{name},{corner} sample {k + 1},{value},V,schematic" for k, value in enumerate(samples)]
            else:
                lines.append(f"{name},{corner},{number + 1}.0,,schematic")
    return lines


def fill(tmp_path, lines, pending=""):
    spec, config, pending_path, page = write_run(tmp_path, lines, pending)
    status = datasheet_table.main(["--run", str(spec), "--run-name", "test run at 0000000", "--config", str(config),
                                   "--pending", str(pending_path), "--page", str(page), "--root", str(tmp_path)])
    return status, page.read_text()


def line_of(page, name):
    return next(line for line in page.splitlines() if line.startswith(f"| {name}:"))


def test_known_values_give_the_known_table(tmp_path):
    print("filling the table from a run with a figure for every row")
    status, page = fill(tmp_path, every_row())
    assert status == 0
    assert page.startswith("# Datasheet\n\nText before the table.\n\n")
    assert page.endswith(f"{datasheet_table.END}\n\nText after the table.\n")
    assert "old table" not in page and "from the test run at 0000000. Edit the script" in page
    assert line_of(page, "ota2_pm") == "| ota2_pm: OTA2 phase margin | at most 10 | 1.0 | 2.0 | 3.0 | schematic | met |"
    assert line_of(page, "ota1_pm") == "| ota1_pm: OTA1 phase margin | at most 10 | 1.0 | 2.0 | 3.0 | extracted | met |"
    assert line_of(page, "sndr_model") == ("| sndr_model: peak SNDR in 20 kHz on the model, level swept, 65536 bits a point, "
                                          "noise on | at most 10 | 1.00 | 2.00 | 3.00 | model | met |")
    assert line_of(page, "vmax") == "| vmax: OTA1 linear swing, Vmax | at most 10 |  | 1.00 |  | schematic | met |"
    assert line_of(page, "ipd_stretch").endswith("| met, stretch row |")


def test_worst_sample_in_either_order(tmp_path):
    print("giving the samples high first and low first")
    for order, samples in (("high_first", (9.5, 4.25, 0.5)), ("low_first", (0.5, 4.25, 9.5))):
        folder = tmp_path / order
        folder.mkdir()
        status, page = fill(folder, every_row(samples))
        assert status == 0
        assert line_of(page, "int1_peak") == ("| int1_peak: first-integrator peak at -3 dBFS (V) | at most 10 | "
                                             "0.50 to 9.50 | 0.50 to 9.50 | 0.50 to 9.50 | extracted | met |")
    print("putting one sample over the limit, last and then first")
    for order, samples in (("over_last", (2.0, 3.0, 10.5)), ("over_first", (10.5, 3.0, 2.0))):
        folder = tmp_path / order
        folder.mkdir()
        status, page = fill(folder, every_row(samples))
        assert status == 0
        assert line_of(page, "int1_peak").endswith("| 2.00 to 10.50 | extracted | missed |")


def test_missing_row_fails_unless_pending(tmp_path):
    print("dropping the flow_hold row from values.csv")
    lines = [line for line in every_row() if not line.startswith("flow_hold,")]
    folder = tmp_path / "plain"
    folder.mkdir()
    status, page = fill(folder, lines)
    assert status == 1 and "old table" in page
    print("listing it as pending")
    folder = tmp_path / "pending"
    folder.mkdir()
    status, page = fill(folder, lines, "case:spec:flow_hold    the flow is not built yet\n")
    assert status == 0
    assert line_of(page, "flow_hold").endswith("| | not built: the flow is not built yet |")


def test_missing_corner_fails(tmp_path):
    print("dropping ota2_pm at ff_hot")
    lines = [line for line in every_row() if not line.startswith("ota2_pm,ff_hot")]
    status, page = fill(tmp_path, lines)
    assert status == 1 and "old table" in page


@pytest.mark.parametrize("garbled", ["ota2_pm,tt,7x.1,,schematic", "ota2_pm,tt,7.1,schematic", "ota2_pm,tt,nan,,schematic"])
def test_garbled_line_fails(tmp_path, garbled):
    print(f"garbling one line: {garbled}")
    lines = [garbled if line.startswith("ota2_pm,tt,") else line for line in every_row()]
    status, page = fill(tmp_path, lines)
    assert status == 1 and "old table" in page


def test_status_disagreeing_with_signoff_fails(tmp_path):
    print("making signoff's table call a met row missed")
    spec, config, pending, page = write_run(tmp_path, every_row())
    table = (spec / "table.md").read_text().replace("| ota2_pm | at most 10 | 3.0 |  | tt | 3.0 | 3.0 | met on the schematic |",
                                                    "| ota2_pm | at most 10 | 3.0 |  | tt | 3.0 | 3.0 | missed on the schematic |")
    (spec / "table.md").write_text(table)
    with pytest.raises(DatasheetError, match="ota2_pm"):
        datasheet_table.build_table(spec, config, pending, "test run", root=tmp_path)


def test_source_from_the_run_folders(tmp_path):
    print("reading the leaves of three cells.spice files")
    for name, text, expected in (("extracted", EXTRACTED, "extracted"), ("schematic", LEAVES_ON_SCHEMATIC, "schematic"),
                                 ("none", NO_LEAVES, "schematic")):
        folder = tmp_path / name / "bench" / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text.format(bench="bench"))
        assert datasheet_table.source_of(tmp_path / name, "bench", ["tt"]) == expected
    print("extracting one leaf only, then losing the netlist")
    folder = tmp_path / "half" / "bench" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED.replace("* ota1_core, extracted by Magic", "* ota1_core").format(bench="bench"))
    with pytest.raises(DatasheetError, match="only part"):
        datasheet_table.source_of(tmp_path / "half", "bench", ["tt"])
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet_table.source_of(tmp_path / "half", "bench", ["ss_cold"])


def test_page_without_markers_fails():
    print("filling a page that lacks the end marker")
    with pytest.raises(DatasheetError):
        datasheet_table.replace_block(f"{datasheet_table.BEGIN} -->\nno end\n", "table")
