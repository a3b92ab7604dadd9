# Logic bench tests

import subprocess

import pytest

from logic import bench

SEQ_LOG = """\
ennead_model: T1 code 6, T2 code 6, tau1 405.5597 ns, tau2 950.6773 ns
seq_tb: wake-up at 9 phases of EN
seq_tb: density after READY: ones density 0.7000 over 400 bits
seq_tb summary: checks 476 failures 2
- /work/logic/seq_tb.sv:411: Verilog $finish
"""


def test_known_summary_parses():
    print("reading a seq_tb log")
    assert bench.parse_summary(SEQ_LOG, "seq_tb", bench.SEQ_TB_COUNTS) == {"checks": 476, "failures": 2}


@pytest.mark.parametrize("line", [
    "seq_reset_tb summary: checks 11 failures 1 unknowns 7",
    "seq_reset_tb summary: unknowns 7 failures 1 checks 11",
    "seq_reset_tb summary: failures 1 checks 11 unknowns 7",
])
def test_counts_in_any_order(line):
    print(f"reading {line!r}")
    values = bench.parse_summary(f"seq_reset_tb: reset from time zero\n{line}\n", "seq_reset_tb", bench.RESET_TB_COUNTS)
    assert values == {"checks": 11, "failures": 1, "unknowns": 7}


def test_missing_summary_fails():
    print("reading a log cut short before its summary")
    with pytest.raises(bench.BenchError, match="no summary"):
        bench.parse_summary(SEQ_LOG.replace("seq_tb summary", "seq_tb partial"), "seq_tb", bench.SEQ_TB_COUNTS)


@pytest.mark.parametrize("line", [
    "seq_tb summary:",
    "seq_tb summary: checks 476 failures",
    "seq_tb summary: checks 4x6 failures 0",
    "seq_tb summary: checks 476 failures -1",
    "seq_tb summary: checks 476 failures 0.5",
    "seq_tb summary: checks 476 checks 477 failures 0",
    "seq_tb summary: checks 476 failures 0 unknowns 0",
    "seq_tb summary: checks 476",
    "seq_tb summary: checks 0 failures 0",
])
def test_garbled_summary_fails(line):
    print(f"reading {line!r}")
    with pytest.raises(bench.BenchError):
        bench.parse_summary(f"seq_tb: wake-up at 9 phases of EN\n{line}\n", "seq_tb", bench.SEQ_TB_COUNTS)


def test_two_summaries_fail():
    print("reading a log with two summary lines")
    with pytest.raises(bench.BenchError, match="2 summary lines"):
        bench.parse_summary(SEQ_LOG + SEQ_LOG, "seq_tb", bench.SEQ_TB_COUNTS)


def test_figures_add_the_runs():
    print("adding the counts of the three runs")
    lines = bench.figure_lines({"checks": 476, "failures": 2}, {"checks": 11, "failures": 1, "unknowns": 0},
                               {"checks": 11, "failures": 3, "unknowns": 5})
    assert lines == ["failures = 6", "reset_unknowns = 5"]


def test_missing_tool_exits_without_figures(tmp_path, monkeypatch, capsys):
    print("running the bench with iverilog hidden")
    real_which = bench.shutil.which
    monkeypatch.setattr(bench.shutil, "which", lambda name: None if name == "iverilog" else real_which(name))
    assert bench.main(["--folder", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "iverilog not on the path" in captured.err
    assert "failures =" not in captured.out and "reset_unknowns =" not in captured.out


def test_folder_choice(tmp_path, monkeypatch):
    print("choosing the run folder from the argument, SIGNOFF_DIR and the default")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert bench.choose_folder(str(tmp_path / "given")) == tmp_path / "given"
    assert bench.choose_folder(None) == tmp_path / "signoff"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.choose_folder(None) == bench.ROOT / bench.DEFAULT_FOLDER


def test_ready_fault_applies():
    patch = bench.ROOT / "tests" / "faults" / "seq_ready_early.patch"
    print(f"checking {patch} against rtl/seq.sv")
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", "--numstat", str(patch)], cwd=bench.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "1", "rtl/seq.sv"]
