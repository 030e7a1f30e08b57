import re

import pytest

from conftest import ROOT
from ovphi import fanout
from ovphi.block import keyadd

CASES = ROOT / "tests/cases/fanout"
INVERTER = CASES / "ovphi__adcl_inv_1.spice"
PINS = CASES / "ovphi__standin_pins.spice"
UNIT_AREA = (0.55 + 0.42) * 0.5


def edited(tmp_path, old, new):
    text = INVERTER.read_text()
    assert old in text
    path = tmp_path / "ovphi__adcl_inv_1.spice"
    path.write_text(text.replace(old, new))
    return path


# GATE AREA
def test_inverter_area():
    assert fanout.gate_area(INVERTER, "A") == pytest.approx(UNIT_AREA)


@pytest.mark.parametrize("pin, area", [
    ("A", (0.8 + 0.17) * 0.5),
    ("B", (0.55 + 0.42) * 0.75),
    ("C", (0.55 + 0.42) * 0.5 * 2),
    ("D", (0.55 + 0.42) * 0.5),
    ("E", 0.55 * 0.5 * 3 + 0.42 * 0.5),
])
def test_pin_area(pin, area):
    assert fanout.gate_area(PINS, pin) == pytest.approx(area)


@pytest.mark.parametrize("old, new, area", [
    ("W=0.55 nf=1 m=1", "W=0.55", UNIT_AREA),
    ("W=0.55 nf=1 m=1", "W=0.55 nf=1 mult=2", UNIT_AREA + 0.55 * 0.5),
    ("W=0.55 nf=1 m=1", "W=0.55 nf=4 m=1", UNIT_AREA),
])
def test_multiplier(tmp_path, old, new, area):
    assert fanout.gate_area(edited(tmp_path, old, new), "A") == pytest.approx(area)


# FANOUT LOAD
@pytest.mark.parametrize("pin, units", [("A", 1), ("B", 2), ("C", 2), ("D", 1), ("E", 3)])
def test_pin_units(pin, units):
    assert fanout.loads("ovphi__standin_pins", [pin], CASES) == {pin: units}


def test_exact_ratio_is_one_unit():
    ratio = fanout.gate_area(PINS, "A") / fanout.gate_area(INVERTER, "A")
    assert ratio != 1.0 and ratio == pytest.approx(1.0)
    assert fanout.units(fanout.gate_area(PINS, "A"), fanout.gate_area(INVERTER, "A")) == 1


def test_inverter_is_the_unit():
    assert fanout.loads("ovphi__adcl_inv_1", ["A"], CASES) == {"A": 1}


def test_dual_rail_input_rail():
    assert fanout.gate_area(CASES / "ovphi__standin_xor2_1.spice", "A_N") == pytest.approx(2 * UNIT_AREA)
    pins = ["A", "A_N", "B", "B_N"]
    assert fanout.loads("ovphi__standin_xor2_1", pins, CASES) == dict.fromkeys(pins, 2)


# REFUSALS
def test_missing_netlist(tmp_path):
    path = tmp_path / "ovphi__adcl_inv_1.spice"
    with pytest.raises(fanout.FanoutError, match=f"fanout: {re.escape(str(path))} is missing"):
        fanout.loads("ovphi__adcl_nand2_1", ["A"], tmp_path)


def test_missing_cell():
    path = CASES / "ovphi__adcl_nand2_1.spice"
    with pytest.raises(fanout.FanoutError, match=f"fanout: {re.escape(str(path))} is missing"):
        fanout.loads("ovphi__adcl_nand2_1", ["A"], CASES)


def test_garbled_width():
    path = CASES / "ovphi__standin_garbled.spice"
    with pytest.raises(fanout.FanoutError, match=f"fanout: {re.escape(str(path))} gives W=0.5.5 in: XMP "):
        fanout.gate_area(path, "A")


def test_pin_without_device():
    with pytest.raises(fanout.FanoutError, match=f"{re.escape(str(INVERTER))} has no device with its gate on VPHI"):
        fanout.gate_area(INVERTER, "VPHI")


@pytest.mark.parametrize("old, new, message", [
    ("L=0.5 W=0.55", "W=0.55", "has no L in: XMP "),
    ("L=0.5 W=0.55", "L=0.5", "has no W in: XMP "),
    ("W=0.55", "W=0", "gives W=0 in: XMP "),
    ("W=0.55", "W=0.55u", "gives W=0.55u in: XMP "),
    ("L=0.5 W=0.55 nf=1 m=1", "L=0.5 W=0.55 nf=1 m=two", "gives m=two in: XMP "),
    ("L=0.5 W=0.55 nf=1 m=1", "L=0.5 W=0.55 nf=1 mult=-1", "gives mult=-1 in: XMP "),
])
def test_bad_device(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(fanout.FanoutError, match=f"fanout: {re.escape(str(path))} {message}"):
        fanout.gate_area(path, "A")


# LIBRARY CELLS
def test_library_inputs_by_hand():
    for name, cell in keyadd.CELLS.items():
        if cell.adcl:
            for pin in cell.inputs:
                assert fanout.gate_area(fanout.SCHEMATIC / f"{name}.spice", pin) == pytest.approx(UNIT_AREA), (name, pin)
            assert fanout.loads(name, cell.inputs) == dict.fromkeys(cell.inputs, 1), name
