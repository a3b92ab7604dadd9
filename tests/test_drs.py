# Dynamic range scaling tests

import numpy as np
import pytest

from model import drs

LEVEL = 10 ** (-3 / 20)
TONE = drs.coherent_tone(3125.0, 4096)


def built():
    return drs.built_loop(drs.DEFAULT_DELAY_NS, drs.DEFAULT_OTA1_MHZ, drs.DEFAULT_OTA2_MHZ, drs.DEFAULT_SUM_NS)


@pytest.mark.parametrize("loop", [drs.Loop(), built()], ids=["ideal", "built"])
def test_scaling_keeps_bitstream(loop):
    print("comparing unity and scaled loops over 4096 bits")
    unity = drs.simulate(loop, [LEVEL], TONE, 0.3, 4096)
    scaled = drs.simulate(loop.scaled(0.53, 0.11), [LEVEL], TONE, 0.3, 4096)
    assert unity.stable.all() and scaled.stable.all()
    assert np.array_equal(unity.bits, scaled.bits)


def test_scaled_peaks_land_on_targets():
    print("scaling the built loop on its -3 dBFS peaks")
    loop = built()
    p1, p2 = drs.worst_peaks(loop, -3.0, count=2048)
    design = drs.design(p1.max(), p2.max())
    s1, s2 = drs.worst_peaks(loop.scaled(design.a1, design.a2), -3.0, count=2048)
    assert s1.max() * drs.FULL_SCALE_V == pytest.approx(0.8 * drs.VMAX_V, rel=1e-6)
    assert s2.max() * drs.FULL_SCALE_V == pytest.approx(drs.VMAX_V, rel=1e-6)


def test_component_values_follow_scale_factors():
    design = drs.design(2.0, 10.0)
    assert design.rin * design.c1 == pytest.approx(drs.PERIOD_S / design.a1)
    assert design.ri2 * design.c2 == pytest.approx(drs.PERIOD_S * design.a1 / design.a2)
    assert design.rf1 / design.rf2 == pytest.approx((drs.K2 / design.a2) / (drs.K1 / design.a1))


def test_overload_is_reported():
    print("driving the loop past full scale")
    run = drs.simulate(built(), [1.2, LEVEL], TONE, 0.0, 4096)
    assert list(run.stable) == [False, True]
    with pytest.raises(RuntimeError, match="unstable"):
        drs.worst_peaks(built(), 1.6, count=2048)


def test_stable_limit_is_below_full_scale():
    print("searching the stable limit over 8192 samples")
    limit, levels, sqnr, stable = drs.stable_limit(built(), count=8192, low_dbfs=-6.0)
    assert -6.0 < limit < 0.0
    assert sqnr[levels == -3.0][0] > 70.0
