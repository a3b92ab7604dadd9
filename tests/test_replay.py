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
