# Cell values against the scaling script

import re
from pathlib import Path

import pytest

from model import drs

ROOT = Path(__file__).resolve().parents[1]


def parameter(cell, name):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = {float(value) for value in re.findall(rf"^\.param {name} = ([0-9.]+)", text, re.MULTILINE)}
    assert found, f"{name} missing from {cell}"
    assert len(found) == 1, f"{name} differs between the integrator and its replica in {cell}"
    return found.pop()


def lengths(cell, device):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.findall(rf"^{device}\S* .* l=([0-9.]+)", text, re.MULTILINE)
    assert found, f"{device} missing from {cell}"
    return {float(value) for value in found}


@pytest.fixture(scope="module")
def design():
    print("running the scaling search of the built loop")
    return drs.default_design()


def test_first_integrator(design):
    assert parameter("int1", "rin_length") == pytest.approx(drs.poly_length(design.rin), abs=0.01)
    assert parameter("int1", "rdac_length") == pytest.approx(drs.poly_length(design.rdac), abs=0.01)
    assert parameter("int1", "cnom") == pytest.approx(design.c1 * 1e12, abs=1e-4)


def test_second_integrator(design):
    assert parameter("int2", "rin_length") == pytest.approx(drs.poly_length(design.ri2), abs=0.01)
    assert parameter("int2", "cnom") == pytest.approx(design.c2 * 1e12, abs=1e-4)


def test_feedforward(design):
    for device, ohms in (("XRF1", design.rf1), ("XRF2", design.rf2)):
        (length,) = lengths("ffsum", device)
        assert length == pytest.approx(drs.poly_length(ohms), abs=0.01)


def bench_constant(name):
    text = (ROOT / "benches" / "trim.inc").read_text()
    match = re.search(rf"^\.csparam {name} = ([0-9.e+-]+)", text, re.MULTILINE)
    assert match, f"{name} missing from the trim drive"
    return float(match.group(1))


def test_trim_bank_constants():
    assert bench_constant("trim_fixed") == drs.TRIM_FIXED
    assert bench_constant("trim_unit") == drs.TRIM_UNIT


def test_replica_time_constants(design):
    for name, ohms, farads in (("rep1", design.rin, design.c1), ("rep2", design.ri2, design.c2)):
        expected = 4 * ohms * drs.TRIM_FIXED * farads
        assert bench_constant(f"{name}_tau_nominal") == pytest.approx(expected, rel=1e-5)
