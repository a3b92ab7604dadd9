# First integrator's drawn capacitor bank

import re
from pathlib import Path

import pytest

from model import drs

ROOT = Path(__file__).resolve().parents[1]
AREA_FF_PER_UM2 = 2.0
PERIMETER_FF_PER_UM = 0.19
UNIT_OF_CNOM = 0.012


def schematic():
    return (ROOT / "cells" / "int1.spice").read_text()


def unit_side():
    found = set(re.findall(r"^\.param unit_side = ([0-9.]+)", schematic(), re.MULTILINE))
    assert len(found) == 1, "unit_side differs between the bank and its replica"
    return float(found.pop())


def count(pattern):
    return len(re.findall(pattern, schematic(), re.MULTILINE))


def test_unit_is_twelve_thousandths_of_cnom():
    print("checking the unit capacitor against Cnom at typical sheet values")
    side = unit_side()
    unit_ff = AREA_FF_PER_UM2 * side**2 + PERIMETER_FF_PER_UM * 4 * side
    cnom_ff = float(re.search(r"^\.param cnom = ([0-9.]+)", schematic(), re.MULTILINE).group(1)) * 1e3
    assert unit_ff == pytest.approx(UNIT_OF_CNOM * cnom_ff, rel=2e-3)


def test_trim_banks_step_by_the_trim_unit():
    print("counting the trim units of each bank")
    for side in "pn":
        for bit in range(4):
            units = count(rf"^XCu{bit}{side}\d+ ")
            assert units * UNIT_OF_CNOM == pytest.approx(drs.TRIM_UNIT * 2**bit)


def test_replica_holds_the_nominal_fixed_part_in_units():
    print("checking the replica's unit count")
    match = re.search(r"^XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=\{unit_side\} l=\{unit_side\} m=(\d+) mf=(\d+)",
                      schematic(), re.MULTILINE)
    assert match, "the replica's capacitor is not built of the bank's unit"
    assert match.group(1) == match.group(2)
    assert int(match.group(1)) * UNIT_OF_CNOM == pytest.approx(drs.TRIM_FIXED)


def test_fixed_part_is_the_same_on_both_sides():
    print("counting the fixed units of each side")
    assert count(r"^XCfixp\d+ OUTP SUMN ") == count(r"^XCfixn\d+ OUTN SUMP ") == 61
