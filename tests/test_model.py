# Real-number model tests

import re
import shutil
import subprocess

import numpy as np
import pytest

from meas.figures import FigureError
from meas.sndr import sndr_db
from model import drs, sim

LEVEL = 10 ** (-3 / 20)
RELEASE_S = 100e-9 + 12 * drs.PERIOD_S
BLANKED = 32
MODEL_SOURCE = sim.ROOT / "model" / "ennead_model.sv"


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the path, and the model cannot be built without it")
    return sim.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="session")
def design():
    print("scaling the built loop with drs.py")
    return drs.default_design()


def trim(code):
    return drs.TRIM_FIXED + drs.TRIM_UNIT * code


def sine_record(binary, params, folder, bits=4096, **codes):
    tone = drs.coherent_tone(3125.0, bits)
    return sim.record(binary, params, folder, bits=bits, t1_code=codes.get("t1_code", 6), t2_code=codes.get("t2_code", 6),
                      amplitude_fs=LEVEL, tone_hz=tone, phase_deg=30.0)


def test_ideal_loop_reproduces_drs_sqnr(binary, tmp_path):
    # main()'s first short record: 8192 bits, tone in bin 5, start phase 0
    count = 8192
    tone = drs.coherent_tone(5 * drs.CLOCK_HZ / count, count)
    built = drs.built_loop(drs.DEFAULT_DELAY_NS, drs.DEFAULT_OTA1_MHZ, drs.DEFAULT_OTA2_MHZ, drs.DEFAULT_SUM_NS)
    print(f"running drs.py's built loop over {BLANKED} blanked and {count} counted bits at {tone:.1f} Hz")
    reference = drs.simulate(built, [LEVEL], tone, 0.0, BLANKED + count).bits[0][BLANKED:]
    expected = sndr_db(2.0 * reference - 1.0, drs.CLOCK_HZ, tone, drs.BAND_HZ)

    # Line the model's release edge up with drs.py's n = 0
    phase_deg = float(np.degrees(-2 * np.pi * tone * RELEASE_S))
    firsts = {}
    for division, tolerance_db in ((1, 1.0), (8, 0.01)):
        print(f"recording the ideal model with the input drawn at Ts/{8 * division}")
        result = sim.record(binary, {}, tmp_path / f"division_{division}", bits=count, t1_code=6, t2_code=6,
                            amplitude_fs=LEVEL, tone_hz=tone, phase_deg=phase_deg, input_division=division)
        value = sndr_db(2.0 * result.bits - 1.0, drs.CLOCK_HZ, tone, drs.BAND_HZ)
        differ = np.nonzero(result.bits != reference)[0]
        first = differ[0] if differ.size else count
        print(f"  drs.py {expected:.2f} dB, model {value:.2f} dB, bits equal up to bit {first}")
        assert value == pytest.approx(expected, abs=tolerance_db)
        firsts[division] = first

    # The input's chord between tick samples parts the two streams late
    # The model takes the input as a straight line between its updates. At
    # Ts/8 that is about 10 nV away from the sine, which flips a bit after
    # a thousand or more. At Ts/64 the whole record agrees.
    assert firsts[1] >= 1000
    assert firsts[8] == count


def test_doubled_first_integrator_gain_doubles_the_first_state(binary, tmp_path):
    print("halving rc1_unit at code 6 over 4096 bits")
    nominal = sine_record(binary, {}, tmp_path / "nominal")
    doubled = sine_record(binary, {"rc1_unit": sim.IDEAL["rc1_unit"] / 2}, tmp_path / "doubled")
    print(f"  first-state peaks {nominal.int1_peak_v:.5f} V and {doubled.int1_peak_v:.5f} V")
    assert np.array_equal(nominal.bits, doubled.bits)
    assert doubled.int1_peak_v / nominal.int1_peak_v == pytest.approx(2.0, rel=1e-6)


def test_design_constants_match_drs(design):
    print(f"reading the design constants of {MODEL_SOURCE.name}")
    text = MODEL_SOURCE.read_text()

    def constant(name):
        match = re.search(rf"localparam real {name} = ([-+0-9.eE]+);", text)
        assert match, f"no {name} in {MODEL_SOURCE.name}"
        return float(match.group(1))

    assert constant("TAU1_NOMINAL_NS") == pytest.approx(design.rin * design.c1 * 1e9, rel=1e-12)
    assert constant("TAU2_NOMINAL_NS") == pytest.approx(design.ri2 * design.c2 * 1e9, rel=1e-12)
    assert constant("G1") == pytest.approx(drs.K1 / design.a1, rel=1e-12)
    assert constant("G2") == pytest.approx(drs.K2 / design.a2, rel=1e-12)
    assert constant("TRIM_FIXED") == drs.TRIM_FIXED
    assert constant("TRIM_UNIT") == drs.TRIM_UNIT
    assert constant("FULL_SCALE_V") == drs.FULL_SCALE_V
    assert constant("PERIOD_FS") == pytest.approx(drs.PERIOD_S * 1e15, rel=1e-15)


def test_defaults_are_the_ideal_set(binary, tmp_path):
    print("recording with the model's own defaults and with the ideal set passed in")
    own = sine_record(binary, {}, tmp_path / "own")
    passed = sine_record(binary, {name: value for name, value in sim.IDEAL.items()}, tmp_path / "passed")
    assert np.array_equal(own.bits, passed.bits)
    assert own.int1_peak_v == passed.int1_peak_v


def test_missing_or_garbled_parameter_file_fails(binary, tmp_path):
    good = "\n".join(f"{name} = {value:.8g}  ({sim.UNITS[name]})" for name, value in sim.IDEAL.items()) + "\n"
    (tmp_path / "good.txt").write_text(good)
    assert sim.read_params(tmp_path / "good.txt")["t1_code"] == 6

    print("reading a missing file, a garbled value, a missing name and a code out of range")
    with pytest.raises(FigureError, match="no such file"):
        sim.read_params(tmp_path / "absent.txt")
    cases = {
        "garbled": (good.replace("clip1_v = 10", "clip1_v = 1O"), "cannot read clip1_v"),
        "missing": ("\n".join(line for line in good.splitlines() if not line.startswith("sum_tau_ns")), "no sum_tau_ns"),
        "code": (good.replace("t2_code = 6", "t2_code = 16"), "not a trim code"),
        "negative": (good.replace("dac_level_fs = 1", "dac_level_fs = -1"), "must be positive"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(FigureError, match=message):
            sim.read_params(path)
        assert sim.main(["record", "--params", str(path), "--binary", str(binary), "--folder", str(tmp_path / name)]) == 1

    print("passing an out-of-range value straight to the model")
    run = subprocess.run([str(binary), "+bits=16", "+clip1_v=-1", f"+out={tmp_path / 'bad.txt'}"], capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "out of range" in run.stdout + run.stderr


def test_noise_repeats_with_its_seed(binary, tmp_path):
    params = {"noise_nv_rthz": 120.0}
    print("recording 4096 bits with 120 nV/rtHz at seeds 5, 5 and 6")
    runs = [sim.record(binary, params, tmp_path / f"run_{k}", bits=4096, t1_code=6, t2_code=6, dc_fs=0.1, seed=seed)
            for k, seed in enumerate((5, 5, 6))]
    quiet = sim.record(binary, {}, tmp_path / "quiet", bits=4096, t1_code=6, t2_code=6, dc_fs=0.1)
    assert np.array_equal(runs[0].bits, runs[1].bits)
    assert runs[0].int1_peak_v == runs[1].int1_peak_v
    assert not np.array_equal(runs[0].bits, runs[2].bits)
    assert not np.array_equal(runs[0].bits, quiet.bits)


def test_dc_input_gives_its_density(binary, tmp_path):
    print("recording 4096 bits at 0.4 of full scale")
    result = sim.record(binary, {}, tmp_path, bits=4096, t1_code=6, t2_code=6, dc_fs=0.4)
    print(f"  ones density {result.bits.mean():.4f}")
    assert result.bits.mean() == pytest.approx(0.70, abs=0.003)


def test_trim_ports_move_tau(binary, tmp_path):
    print("recording at T1 codes 6 and 15, and at T2 code 15 with and without rc2_unit compensating it")
    nominal = sine_record(binary, {}, tmp_path / "nominal")
    high = sine_record(binary, {}, tmp_path / "t1_15", t1_code=15)
    ratio = trim(6) / trim(15)
    print(f"  first-state peak ratio {high.int1_peak_v / nominal.int1_peak_v:.6f}, expected {ratio:.6f}")
    assert np.array_equal(nominal.bits, high.bits)
    assert high.int1_peak_v / nominal.int1_peak_v == pytest.approx(ratio, rel=1e-6)

    # A code and an RC unit that keep tau2 leave the record as it was
    compensated = sine_record(binary, {"rc2_unit": sim.IDEAL["rc2_unit"] * trim(6) / trim(15)}, tmp_path / "t2_kept",
                              t2_code=15)
    moved = sine_record(binary, {}, tmp_path / "t2_15", t2_code=15)
    assert np.array_equal(nominal.bits, compensated.bits)
    assert compensated.int2_peak_v == pytest.approx(nominal.int2_peak_v, rel=1e-9)
    assert not np.array_equal(nominal.bits, moved.bits)


def test_trace_follows_the_record(binary, design, tmp_path):
    print("recording 256 bits with the trace on")
    result = sim.record(binary, {}, tmp_path, bits=256, t1_code=6, t2_code=6, amplitude_fs=0.5, tone_hz=10e3,
                        trace=True)
    trace = np.loadtxt(tmp_path / "trace.txt")
    assert trace.shape[1] == 8
    assert trace[0, 0] == pytest.approx((RELEASE_S + drs.DEFAULT_DELAY_NS * 1e-9) * 1e9, abs=1e-6)
    assert np.allclose(np.diff(trace[:, 0]), drs.PERIOD_S * 1e9)
    assert np.array_equal(trace[BLANKED:BLANKED + 256, 2].astype(int), result.bits)

    # The first instant holds 8.4 ns of the input less the low DAC level
    time_s = trace[0, 0] * 1e-9
    omega = 2 * np.pi * 10e3
    amplitude = 0.5 * drs.FULL_SCALE_V
    integral = amplitude * (np.cos(omega * RELEASE_S) - np.cos(omega * time_s)) / omega
    expected = (integral + drs.FULL_SCALE_V * (time_s - RELEASE_S)) / (drs.PERIOD_S / design.a1)
    assert trace[0, 3] == pytest.approx(expected, rel=1e-7)


def test_late_dac_still_gives_a_peak(binary, tmp_path):
    print("sweeping 8192-bit records with the DAC edge 104 ns after the clock, where the first level clips")
    params = {"dac_delay_ns": 104.0, "clip1_v": 1.7, "clip2_v": 1.7}
    points, (level, peak) = sim.sweep(binary, params, tmp_path / "late", t1_code=6, t2_code=6, bits=8192,
                                      low_dbfs=-20.0, step_db=4.0)
    print(f"  peak {peak:.2f} dB at {level:.2f} dBFS over {len(points)} levels")
    assert np.isnan(points[0][1]) and len(points) == 6
    assert peak == max(value for _, value in points if np.isfinite(value))
    assert peak < 74.0

    print("sweeping with a clip level that every record reaches")
    points, (level, peak) = sim.sweep(binary, {"clip1_v": 0.05}, tmp_path / "clipped", t1_code=6, t2_code=6,
                                      bits=8192, low_dbfs=-20.0, step_db=4.0)
    print(f"  peak {peak:.2f} dB at {level:.2f} dBFS, every level clipped")
    assert all(np.isnan(value) for _, value in points)
    assert np.isfinite(peak) and peak < 74.0


def test_sweep_peak_is_the_best_clean_level(binary, tmp_path):
    print("sweeping 8192-bit records of the ideal set in 4 dB steps")
    points, (level, peak) = sim.sweep(binary, {}, tmp_path, t1_code=6, t2_code=6, bits=8192, low_dbfs=-20.0,
                                      step_db=4.0, fine_db=1.0)
    clean = [value for _, value in points if np.isfinite(value)]
    print(f"  peak {peak:.2f} dB at {level:.2f} dBFS, {len(clean)} of {len(points)} levels clean")
    assert peak == max(clean)
    assert peak > 74.0
