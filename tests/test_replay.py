# First-integrator replay tests

import numpy as np
import pytest

from model import drs, replay


def test_constant_drive_gives_the_integrator_slope():
    print("replaying a constant drive through an ideal first integrator")
    a, b = replay.first_integrator(0.5, 1e12)
    grid = np.linspace(0.0, 10.0, 401)
    drive = np.full(grid.size - 1, 0.2)
    y = replay.replay(a, b, grid, drive, drive, [0.0, 0.0])
    assert y[-1] == pytest.approx(0.5 * 0.2 * 10.0, rel=1e-6)


def test_ramp_drive_is_integrated_exactly():
    print("replaying a ramp on coarse and fine grids")
    a, b = replay.first_integrator(0.5, 30e6)
    coarse = np.linspace(0.0, 4.0, 5)
    fine = np.linspace(0.0, 4.0, 4001)
    y_coarse = replay.replay(a, b, coarse, coarse[:-1], coarse[1:], [0.0, 0.0])
    y_fine = replay.replay(a, b, fine, fine[:-1], fine[1:], [0.0, 0.0])
    assert y_coarse[-1] == pytest.approx(y_fine[-1], rel=1e-9)


def test_period_grid_holds_the_dac_edge():
    delay = 6.7e-9 / drs.PERIOD_S
    grid = replay.period_grid(delay)
    assert grid[0] == 0.0 and grid[-1] < 1.0
    assert np.any(np.isclose(grid, delay))
    assert np.max(np.diff(np.append(grid, 1.0))) * drs.PERIOD_S <= replay.STEP_S + 1e-15


def test_finite_gain_settles_at_half_the_gain():
    print("replaying a constant drive through an integrator with a gain of 20")
    a, b = replay.first_integrator(0.5, 30e6, gain=20.0)
    grid = np.linspace(0.0, 400.0, 4001)
    drive = np.full(grid.size - 1, 0.01)
    y = replay.replay(a, b, grid, drive, drive, [0.0, 0.0])
    assert y[-1] == pytest.approx(20.0 / 2 * 0.01, rel=1e-6)


def test_clip_holds_both_states():
    print("replaying a drive that runs the integrator into its clip")
    a, b = replay.first_integrator(0.5, 30e6)
    grid = np.linspace(0.0, 20.0, 801)
    drive = np.full(grid.size - 1, 0.2)
    y = replay.replay(a, b, grid, drive, drive, [0.0, 0.0], clip=0.5)
    assert np.max(y) == pytest.approx(0.5, abs=1e-12)
    assert y[-1] == pytest.approx(0.5, abs=1e-12)

    # a drive the other way leaves the clip at once
    y = replay.replay(a, b, grid[:41], -drive[:40], -drive[:40], [0.5, 0.5], clip=0.5)
    assert y[-1] < 0.5 - 0.04


# Block parameters near those of tt
SV_PARAMS = {
    "rc1_unit": 0.987084, "rc2_unit": 1.03584, "ota1_gain_db": 70.341, "ota2_gain_db": 62.7306,
    "ota1_ugf_mhz": 33.535, "ota2_ugf_mhz": 23.3002, "clip1_v": 1.7446, "clip2_v": 1.69032,
    "sum_tau_ns": 1.49018, "dac_delay_ns": 6.04004, "dac_level_fs": 1.00758, "noise_nv_rthz": 0.0,
}


def test_replay_equation_follows_the_sv_model(tmp_path):
    from model import sim

    print("recording the SystemVerilog model at -3 dBFS and 10 kHz with a trace at each DAC edge")
    binary = sim.build(tmp_path / "build")
    result = sim.record(binary, SV_PARAMS, tmp_path / "record", bits=512, t1_code=6, t2_code=5,
                        amplitude_fs=replay.LEVEL, tone_hz=replay.TONE_HZ, trace=True)
    trace = np.loadtxt(result.trace)
    time_s, u_v, bit, y1_v = trace[:, 0] * 1e-9, trace[:, 1], trace[:, 2], trace[:, 4]

    # check the trace's instants and input
    amplitude_v = drs.FULL_SCALE_V * replay.LEVEL
    assert time_s.size > 512
    assert np.diff(time_s) == pytest.approx(np.full(time_s.size - 1, drs.PERIOD_S), abs=1e-14)
    assert u_v == pytest.approx(amplitude_v * np.sin(2 * np.pi * replay.TONE_HZ * time_s), abs=1e-9)

    # replay the same input and bits from the first DAC edge, steps of about 0.5 ns
    print(f"replaying {time_s.size - 1} periods through model/replay.py's first integrator")
    design = drs.default_design()
    tau1 = design.rin * design.c1 * SV_PARAMS["rc1_unit"] * (drs.TRIM_FIXED + drs.TRIM_UNIT * 6)
    a, b = replay.first_integrator(drs.PERIOD_S / tau1, SV_PARAMS["ota1_ugf_mhz"] * 1e6, 10 ** (SV_PARAMS["ota1_gain_db"] / 20))
    steps = 400
    grid = np.append((np.arange(time_s.size - 1)[:, None] + np.arange(steps)[None, :] / steps).ravel(), time_s.size - 1.0)
    grid_s = time_s[0] + grid * drs.PERIOD_S
    u = amplitude_v * np.sin(2 * np.pi * replay.TONE_HZ * grid_s) / drs.FULL_SCALE_V
    d = SV_PARAMS["dac_level_fs"] * (2.0 * bit[np.floor(grid[:-1] + 1e-9).astype(int)] - 1.0)
    start = trace[0, 3:5] / drs.FULL_SCALE_V
    y = replay.replay(a, b, grid, u[:-1] - d, u[1:] - d, start, SV_PARAMS["clip1_v"] / drs.FULL_SCALE_V)

    # compare the first states at every DAC edge
    replayed = y[::steps] * drs.FULL_SCALE_V
    difference = np.max(np.abs(replayed - y1_v))
    print(f"first state: largest difference {difference * 1e6:.3f} uV over {time_s.size} DAC edges, "
          f"peaks {np.max(np.abs(replayed)):.5f} and {np.max(np.abs(y1_v)):.5f} V")
    assert difference < 20e-6
