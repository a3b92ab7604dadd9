# Crossings page tests

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

CORNERS = ["slow_low", "fast_high"]
LOCKED = [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}]
ROWS = crossings.rows_by_figure({"corner": LOCKED, "spec": [
    {"name": "comp_td", "figure": "comp.td_ns", "max": 7.8},
    {"name": "comp_resolve", "figure": "comp.resolve_margin_ns", "min": 0, "corners": ["tt", "ss_cold", "ff_hot"]},
]})


def write_run(out, corner, text, post=None):
    folder = out / "spec" / "comp" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_figures_read_as_signoff_prints_them(tmp_path):
    print("reading echo, meas and post lines")
    write_run(tmp_path, "slow_low", "Doing analysis at TEMP = -40.0\nd1max   =  4.7e-01 at=  5.8e-05\nraw_clk2 = 2e-07\ntd_ns = 4.1\n",
              post="density: 32 bits taken\ndout_errors = 0\n")
    figures, errors = crossings.read_figures(tmp_path / "spec" / "comp" / "slow_low")
    assert figures == {"d1max": [0.47], "td_ns": [4.1], "dout_errors": [0.0]}
    assert errors == []


def test_ngspice_error_fails_the_run(tmp_path):
    print("flagging a failed measure")
    write_run(tmp_path, "slow_low", "Error: measure limited to tran\n meas op x find v(a) at=1 failed!\ntd_ns = 4.1\n")
    _, errors = crossings.read_figures(tmp_path / "spec" / "comp" / "slow_low")
    assert len(errors) == 2


def test_missing_figure_fails_at_its_crossing(tmp_path):
    print("dropping td_ns at one crossing, then resolve_margin_ns at both")
    write_run(tmp_path, "slow_low", "td_ns = 4.1\n")
    write_run(tmp_path, "fast_high", "tau_ps = 26\n")
    _, failures, _ = crossings.collect(tmp_path, ["comp"], CORNERS, ROWS)
    assert "comp at fast_high: no figure td_ns" in failures
    assert "comp at slow_low: no figure resolve_margin_ns" in failures
    assert "comp at fast_high: no figure resolve_margin_ns" in failures


def test_missing_trim_codes_fail(tmp_path):
    print("running swing without the trim figures at one crossing")
    for corner, text in (("slow_low", "t1_code = 15\nrc1_error_pct = -5.4\nt2_code = 15\nrc2_error_pct = -3.7\n"), ("fast_high", "")):
        folder = tmp_path / "spec" / "swing" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text + "int1_peak_v = 0.5\n")
    _, failures, _ = crossings.collect(tmp_path, ["swing"], CORNERS, {})
    assert sorted(failures) == [f"swing at fast_high: no figure {name}" for name in sorted(crossings.TRIM_FIGURES)]


def test_missing_run_fails(tmp_path):
    print("leaving out one run folder")
    write_run(tmp_path, "slow_low", "td_ns = 4.1\nresolve_margin_ns = 1.7\n")
    _, failures, _ = crossings.collect(tmp_path, ["comp"], CORNERS, ROWS)
    assert "comp at fast_high: no run.log" in failures


def test_misses_found_in_either_order(tmp_path):
    print("missing a max at one crossing and a min at the other")
    write_run(tmp_path, "slow_low", "td_ns = 4.1\nresolve_margin_ns = -0.2\n")
    write_run(tmp_path, "fast_high", "td_ns = 8.36\nresolve_margin_ns = 6.5\n")
    _, failures, missed = crossings.collect(tmp_path, ["comp"], CORNERS, ROWS)
    assert failures == []
    assert sorted((row, corner) for row, _, _, corner, _ in missed) == [("comp_resolve", "slow_low"), ("comp_td", "fast_high")]


def test_corner_bound_row_is_not_applied(tmp_path):
    print("holding a tt-only row and a stretch row away from the crossings")
    rows = crossings.rows_by_figure({"corner": LOCKED, "spec": [
        {"name": "comp_td", "figure": "comp.td_ns", "max": 7.8, "corners": ["tt"]},
        {"name": "comp_td_stretch", "figure": "comp.td_ns", "max": 6, "stretch": True},
    ]})
    write_run(tmp_path, "slow_low", "td_ns = 9\n")
    write_run(tmp_path, "fast_high", "td_ns = 9\n")
    _, failures, missed = crossings.collect(tmp_path, ["comp"], CORNERS, rows)
    assert failures == [] and missed == []


def test_changed_bench_is_reported():
    print("comparing a changed bench with the sign-off's")
    signoff = {"library": {"cells": ["comp"]}, "bench": [{"name": "comp", "deck": "benches/comp.sp", "minutes": 4}]}
    same = {"library": {"cells": ["comp"]}, "bench": [{"name": "comp", "deck": "benches/comp.sp", "minutes": 4}]}
    changed = {"library": {"cells": ["comp"]}, "bench": [{"name": "comp", "deck": "benches/old.sp", "minutes": 4}]}
    assert crossings.check_same_setup(same, signoff) == []
    assert crossings.check_same_setup(changed, signoff) == ["bench comp differs from the sign-off configuration's"]
