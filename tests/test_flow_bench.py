# Flow bench report tests

import json

import pytest

from flow import bench

SLOW_REPORT = """OpenROAD v2.0
== check_setup
== setup paths
Startpoint: _42_ (falling edge-triggered flip-flop clocked by CLK)
Endpoint: CK_EN (output port clocked by CLK)
                             93.573   slack (MET)
== hold paths
Startpoint: _51_ (rising edge-triggered flip-flop clocked by CLK)
                              0.629   slack (MET)
== electrical
== worst slack
worst slack max 93.5726
worst slack min 0.6286
"""
FAST_REPORT = SLOW_REPORT.replace("worst slack max 93.5726", "worst slack max 95.5596").replace(
    "worst slack min 0.6286", "worst slack min 0.1508")


def write_run(folder, slow=SLOW_REPORT, fast=FAST_REPORT, violations=0):
    """A run folder as the flow script leaves it."""
    (folder / "timing_slow.rpt").write_text(slow)
    (folder / "timing_fast.rpt").write_text(fast)
    logs = folder / bench.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 3,
                                                    bench.ROUTE_KEY: violations}))
    (logs / "6_report.json").write_text(json.dumps({bench.COUNT_KEY: 70, bench.AREA_KEY: 680.653}))


def test_known_report():
    print("reading a known corner report")
    assert bench.read_timing(SLOW_REPORT) == (93.5726, 0.6286)


def test_known_run(tmp_path):
    print("reading a known run folder")
    write_run(tmp_path, violations=2)
    corners, violations, cells, area = bench.read_run(tmp_path)
    assert corners == {"slow": (93.5726, 0.6286), "fast": (95.5596, 0.1508)}
    assert (violations, cells, area) == (2, 70, 680.653)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    print(f"picking the worst slacks with the corners in the order {order}")
    slacks = {"slow": (93.5726, 0.6286), "fast": (95.5596, 0.1508)}
    assert bench.worst({corner: slacks[corner] for corner in order}) == (93.5726, 0.1508)


def test_worst_of_mixed_corners():
    print("picking setup from one corner and hold from the other")
    assert bench.worst({"slow": (1.0, -0.2), "fast": (-0.5, 0.3)}) == (-0.5, -0.2)


def test_no_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.worst({})


@pytest.mark.parametrize("garble", [
    ("worst slack min 0.6286\n", ""),
    ("worst slack max 93.5726", "worst slack max INF"),
    ("worst slack max 93.5726", "worst slack max nan"),
    ("worst slack min 0.6286", "worst slack min 0.6286 ns?"),
    ("worst slack min 0.6286", "worst slack min 0.6286\nworst slack min 0.7"),
    ("== worst slack\n", ""),
    ("== check_setup\n", ""),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
])
def test_garbled_report_fails(garble):
    print(f"reading a report with {garble[0].strip()!r} changed")
    with pytest.raises(bench.BenchError):
        bench.read_timing(SLOW_REPORT.replace(*garble))


def test_missing_report_fails(tmp_path):
    print("reading a run without its fast corner report")
    write_run(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    with pytest.raises(bench.BenchError, match="timing_fast.rpt is missing"):
        bench.read_run(tmp_path)


@pytest.mark.parametrize("content", ["", "{", "[]", '{"other": 0}', '{"detailedroute__route__drc_errors": null}',
                                     '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}',
                                     '{"detailedroute__route__drc_errors": 1.5}'])
def test_garbled_route_metrics_fail(tmp_path, content):
    print(f"reading route metrics {content!r}")
    write_run(tmp_path)
    (tmp_path / bench.LOGS / "5_2_route.json").write_text(content)
    with pytest.raises(bench.BenchError):
        bench.read_run(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    print("reading a run without route metrics")
    write_run(tmp_path)
    (tmp_path / bench.LOGS / "5_2_route.json").unlink()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_run(tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    print("running the bench without a synthesised netlist")
    monkeypatch.setattr(bench, "NETLIST", tmp_path / "build" / "seq" / "synth" / "seq.v")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["bench"])
    assert bench.main() == 1
    assert "run make seq" in capsys.readouterr().err


def test_script_without_reports_fails(tmp_path, monkeypatch, capsys):
    print("running the bench with a flow script that leaves no reports")
    netlist = tmp_path / "seq.v"
    netlist.write_text("module seq; endmodule\n")
    script = tmp_path / "run.sh"
    script.write_text("exit 0\n")
    monkeypatch.setattr(bench, "NETLIST", netlist)
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["bench"])
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "missing" in output.err
    assert "setup_slack_ns" not in output.out


def test_failed_script_fails(tmp_path, monkeypatch, capsys):
    print("running the bench with a flow script that fails")
    netlist = tmp_path / "seq.v"
    netlist.write_text("module seq; endmodule\n")
    script = tmp_path / "run.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(bench, "NETLIST", netlist)
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr("sys.argv", ["bench"])
    assert bench.main() == 1
    assert "status 3" in capsys.readouterr().err
