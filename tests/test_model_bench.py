# Model parameter bench tests

import os
import stat

import numpy as np
import pytest

from meas.bitstream import write_wrdata
from meas.figures import FigureError, read_figures
from model import bench, drs

HEADER = """* tt
.include /kit/models.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""
CLEAN_LOG = "Circuit: * ota1 at tt\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_db = 70.3\nugf_mhz = 33.5\n"
INTERFACE = {
    "rc1_unit": "", "rc2_unit": "", "t1_code": "", "t2_code": "",
    "ota1_gain_db": "dB", "ota2_gain_db": "dB", "ota1_ugf_mhz": "MHz", "ota2_ugf_mhz": "MHz",
    "clip1_v": "V", "clip2_v": "V", "sum_tau_ns": "ns", "dac_delay_ns": "ns", "dac_level_fs": "",
    "noise_nv_rthz": "nV/sqrt(Hz)",
}


def write_project(folder):
    """A deck that includes a cell file with a listed and an unlisted cell, and a control include."""
    (folder / "cells").mkdir()
    (folder / "cells" / "pair.spice").write_text(
        "* Cell pair\n"
        ".subckt listed A B\n"
        "R1 A B 1k $ listed cell's own copy\n"
        ".ends listed\n"
        "\n"
        ".subckt unlisted A B\n"
        "X1 A mid listed\n"
        "X2 mid B\n"
        "+ listed\n"
        ".ends unlisted\n")
    (folder / "steps.inc").write_text("* Control steps\nop\necho \"step = 1\"\n")
    deck = folder / "bench.sp"
    deck.write_text(
        "Bench title\n"
        ".include cells/pair.spice\n"
        "* comment line\n"
        "V1 a 0 {vdd}\n"
        "X1 a 0 unlisted\n"
        ".control\n"
        ".include steps.inc\n"
        ".endc\n"
        ".end\n")
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text("* The cells of bench model\n.subckt listed A B\nR9 A B 2k\n.ends listed\n")
    return deck


def test_deck_assembly_drops_listed_cells_and_keeps_the_rest(tmp_path):
    print("assembling a deck whose cell file holds a listed and an unlisted cell")
    deck = write_project(tmp_path)
    text = bench.assemble(deck, "bench at tt", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = [" ".join(line.split()) for line in text.splitlines()]

    # header first, then the netlist, then the deck
    assert lines[0] == "* bench at tt"
    assert lines[1:6] == HEADER.strip().splitlines()
    assert lines[6] == f'.include "{tmp_path / "cells.spice"}"'

    # the listed cell's own copy dropped, the unlisted one kept whole
    assert ".subckt listed A B" not in lines and "R1 A B 1k" not in lines
    assert ".subckt unlisted A B" in lines and "X2 mid B listed" in lines and ".ends unlisted" in lines

    # includes expanded, inside the control block too, and no title, comment or inner .end
    assert "op" in lines and 'echo "step = 1"' in lines
    assert not any(line.lower().startswith(".inc") for line in lines[7:])
    assert "Bench title" not in text and "* comment line" not in text
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert lines[-2] == ".param vdd=1.8"


def test_deck_assembly_refuses_a_missing_include(tmp_path):
    print("including a file that does not exist")
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench\n.include nowhere.inc\n.end\n")
    with pytest.raises(bench.BenchError, match="no such file"):
        list(bench.deck_lines(deck))


def test_log_problems_found():
    print("reading a clean log, then logs with an error, a failed measure, another temperature and no analysis")
    assert bench.log_problems(CLEAN_LOG, 27.0) == []
    assert bench.log_problems(CLEAN_LOG + "Error: no such vector v(x)\n", 27.0)
    assert bench.log_problems(CLEAN_LOG + "meas ac raw_ugf when tdm_db=0 fall=last failed!\n", 27.0)
    assert bench.log_problems(CLEAN_LOG + "Unable to open input file x.sp\n", 27.0)
    assert "not -40 C" in bench.log_problems(CLEAN_LOG, -40.0)[0]
    assert bench.log_problems("gain_db = 70.3\n", 27.0) == ["no analysis ran"]


def fake_corner(tmp_path, monkeypatch, log, status=0):
    """A corner whose ngspice prints a fixed log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "canned.log").write_text(log)
    ngspice = tools / "ngspice"
    ngspice.write_text(f"#!/bin/sh\ncat {tools / 'canned.log'}\nexit {status}\n")
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    startup = tmp_path / "spice"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = write_project(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(run), "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(startup),
    }
    return bench.Corner(environ), deck


def test_run_returns_the_figures(tmp_path, monkeypatch):
    print("running a deck whose ngspice prints a clean log")
    corner, deck = fake_corner(tmp_path, monkeypatch, CLEAN_LOG)
    figures = corner.run("ota1", deck, ("gain_db", "ugf_mhz"))
    assert figures == {"gain_db": 70.3, "ugf_mhz": 33.5}
    assert (corner.folder / "ota1.sp").is_file() and (corner.folder / "ota1.log").is_file()


def test_missing_figure_fails(tmp_path, monkeypatch):
    print("asking for a figure that the log lacks")
    corner, deck = fake_corner(tmp_path, monkeypatch, CLEAN_LOG)
    with pytest.raises(FigureError, match="clip_v"):
        corner.run("ota1", deck, ("gain_db", "clip_v"))


@pytest.mark.parametrize("log, status, reason", [
    (CLEAN_LOG + "Error: measure raw_ugf failed!\n", 0, "failed"),
    (CLEAN_LOG, 1, "status 1"),
    ("gain_db = 70.3\n", 0, "no analysis"),
], ids=["error line", "exit status", "no analysis"])
def test_failing_ngspice_run_fails(tmp_path, monkeypatch, log, status, reason):
    print(f"running a deck whose ngspice fails by {reason}")
    corner, deck = fake_corner(tmp_path, monkeypatch, log, status)
    with pytest.raises(bench.BenchError, match=reason):
        corner.run("ota1", deck, ("gain_db",))


def test_noise_run_refuses_klu(tmp_path, monkeypatch):
    print("running the noise deck on KLU, then on Sparse")
    corner, deck = fake_corner(tmp_path, monkeypatch, CLEAN_LOG + "Using KLU as Direct Linear Solver\n")
    with pytest.raises(bench.BenchError, match="solver KLU, not SPARSE"):
        corner.run("model_noise", deck, solver="SPARSE")
    (tmp_path / "tools" / "canned.log").write_text(CLEAN_LOG + "Using SPARSE 1.3 as Direct Linear Solver\n")
    assert corner.run("model_noise", deck, solver="SPARSE")["gain_db"] == 70.3


def test_failing_run_makes_the_bench_exit_nonzero(tmp_path, monkeypatch, capsys):
    print("running the whole bench with an ngspice that fails")
    corner, _ = fake_corner(tmp_path, monkeypatch, CLEAN_LOG + "Error: unknown subckt: x1 a 0 nothing\n")
    monkeypatch.setattr(bench, "Corner", lambda: corner)
    assert bench.main([]) == 1
    assert "model: failed, ota1" in capsys.readouterr().err


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    print("starting the bench without signoff's environment")
    with pytest.raises(bench.BenchError, match="through signoff"):
        bench.Corner({})


def test_parameter_printout_names_and_units(tmp_path, capsys):
    print("printing every parameter with its unit and writing them to a file")
    parameters = {name: float(index + 1) for index, name in enumerate(INTERFACE)}
    capsys.readouterr()
    bench.print_parameters(parameters)
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(INTERFACE)
    for line, (name, unit) in zip(printed, INTERFACE.items()):
        value = line.split(" = ")[1].split()
        assert float(value[0]) == parameters[name]
        assert (value[1] if len(value) > 1 else "") == unit

    # the file reads back through the project's reader
    units = {name: unit for name, unit in bench.PARAMETERS.items() if unit != "1"}
    path = tmp_path / "model_params.txt"
    bench.write_figures(path, parameters, units)
    assert read_figures(path) == parameters


def test_dac_figures_on_known_edges(tmp_path):
    print("reading a DAC that switches 6.2 ns after each clock edge, 0.597 V each way")
    period = drs.PERIOD_S
    time = np.arange(0.0, 2.05e-6, 0.05e-9)
    phase = (time - bench.DAC_EDGE0_S) % period
    clock = np.where(phase < period / 2, 1.8, 0.0)
    clock[time < bench.DAC_EDGE0_S - 1e-12] = 0.0
    edge = np.floor((time - bench.DAC_EDGE0_S - 6.2e-9) / period)
    dac = np.where(edge % 2 == 0, 0.597, -0.597) + 0.001
    write_wrdata(tmp_path / "dac.txt", time, clock, dac)
    delay, level = bench.dac_figures(tmp_path / "dac.txt", 100e3, 99e3)
    assert delay == pytest.approx(6.2, abs=0.06)
    assert level == pytest.approx(0.597 * 100 / 99 / 0.6, rel=1e-9)


NETLIST = """* The cells of bench model
.subckt int1_rc VIP VIN DP DN OUTP OUTN SUMP SUMN T0 T1 T2 T3 RST VDD VSS
X11 net1 SUMN VSS sky130_fd_pr__res_high_po_0p35 l=24.155
X12 VIP net1 VSS sky130_fd_pr__res_high_po_0p35 l=24.155
X92 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.155
X41 reset_b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends int1_rc
.subckt ota1_core INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS CMSENSE CMGATE
XRz a
+ b VSS sky130_fd_pr__res_high_po w=0.35 l=2.5
.ends ota1_core
"""


def test_poly_resistors_and_their_noise(tmp_path):
    print("finding the first integrator's poly resistors, then checking their noise")
    paths, dummies = bench.poly_resistors(NETLIST)
    assert paths == ["xrc.x11", "xrc.x12", "xota.xcore.xrz"]
    assert dummies == ["xrc.x92"]

    # every resistor makes noise
    totals = tmp_path / "noise_totals.txt"
    lines = ["inoise_total = 2e-05"]
    for path in paths:
        lines += [f"onoise_total_r.{path}.x0.rbody = 4e-08", f"onoise_total_r.{path}.x0.rbody_thermal = 4e-08",
                  f"onoise_total_r.{path}.x0.rhead = 4e-09"]
    totals.write_text("\n".join(lines) + "\n")
    assert set(bench.resistor_noise(totals, paths)) == set(paths)

    # one resistor silent, then one missing
    totals.write_text("\n".join(lines).replace("xrc.x12.x0.rbody = 4e-08", "xrc.x12.x0.rbody = 0").replace(
        "xrc.x12.x0.rhead = 4e-09", "xrc.x12.x0.rhead = 0") + "\n")
    with pytest.raises(bench.BenchError, match="make no noise: xrc.x12"):
        bench.resistor_noise(totals, paths)
    totals.write_text("\n".join(line for line in lines if "xota" not in line) + "\n")
    with pytest.raises(bench.BenchError, match="no noise figure for the poly resistor xota.xcore.xrz"):
        bench.resistor_noise(totals, paths)
