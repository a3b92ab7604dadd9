# SNDR over input phases tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sndr_phases  # noqa: E402
from meas.figures import FigureError  # noqa: E402


def write_phase(run, phase, run_log, post_log=None):
    folder = run / "spec" / "sndr" / f"tt_vin_phase_{float(phase):.1f}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figure_comes_from_the_phase_folder(tmp_path):
    print("reading the sndr figure and codes of two phases")
    write_phase(tmp_path, 0, "t1_code = 6\nt2_code = 5\n", "sndr: 8192 bits sampled\nsndr_db = 76.75\n")
    write_phase(tmp_path, 45, "t1_code = 7\nt2_code = 5\n", "sndr_db = 81.28\n")
    value, figures = sndr_phases.transistor_sndr(tmp_path, 0)
    assert value == 76.75 and figures["t1_code"] == 6
    value, figures = sndr_phases.transistor_sndr(tmp_path, 45)
    assert value == 81.28 and figures["t1_code"] == 7


def test_missing_figure_or_folder_fails(tmp_path):
    print("dropping the post script's figure, then the whole phase")
    write_phase(tmp_path, 90, "t1_code = 6\n", "sndr: error: the record ends early\n")
    with pytest.raises(FigureError):
        sndr_phases.transistor_sndr(tmp_path, 90)
    with pytest.raises(FigureError):
        sndr_phases.transistor_sndr(tmp_path, 135)


def test_summary_orders_unequal_values():
    print("summarising values given high first and low first")
    assert sndr_phases.summary([82.0, 75.0, 79.0]) == sndr_phases.summary([75.0, 79.0, 82.0])
    assert sndr_phases.summary([82.0, 75.0, 79.0]).startswith("75.00 to 82.00 dB")
