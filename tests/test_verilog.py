import shutil
import subprocess

import pytest

from conftest import ROOT

EXPECTED = {
    "start": "x",
    "set": "1",
    "hold_hi": "1",
    "reset": "0",
    "hold_lo": "0",
    "low_a1": "0",
    "high_a1": "0",
}


NAND_EXPECTED = {
    "start": "0",
    "hold_0": "0",
    "set_b": "1",
    "hold_hi": "1",
    "reset": "0",
    "hold_lo": "0",
    "set_a": "1",
    "hold_a1": "1",
    "low_00": "1",
    "set_00": "1",
    "low_10": "1",
    "low_01": "1",
}


def simulate(cell, model, tmp_path, bench="adcl_inv_tb.v"):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", f"-DCELL={cell}", "-o", str(binary), str(ROOT / "tests/cases" / bench), str(model)],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[-1].startswith("Y="):
            values[fields[0]] = fields[-1][2:]
    return values


@pytest.mark.parametrize("cell", ["ovphi__adcl_inv_1", "ovphi__adcl_inv_1_matched"])
def test_adcl_model_sets_resets_and_holds(cell, tmp_path):
    assert simulate(cell, ROOT / "verilog" / f"{cell}.v", tmp_path) == EXPECTED


def test_adcl_model_with_swapped_phases_fails(tmp_path):
    model = (ROOT / "verilog/ovphi__adcl_inv_1.v").read_text()
    swapped = model.replace("if (VPHI && !A)", "if (!VPHI && !A)").replace("else if (!VPHI && A)", "else if (VPHI && A)")
    assert swapped != model
    path = tmp_path / "swapped.v"
    path.write_text(swapped)
    assert simulate("ovphi__adcl_inv_1", path, tmp_path) != EXPECTED


@pytest.mark.parametrize("cell", ["ovphi__adcl_nand2_1", "ovphi__adcl_nand2_1_matched"])
def test_adcl_nand_model_sets_resets_and_holds(cell, tmp_path):
    assert simulate(cell, ROOT / "verilog" / f"{cell}.v", tmp_path, "adcl_nand2_tb.v") == NAND_EXPECTED


def test_adcl_nand_model_with_an_or_pull_down_fails(tmp_path):
    model = (ROOT / "verilog/ovphi__adcl_nand2_1.v").read_text()
    wrong = model.replace("else if (!VPHI && A && B)", "else if (!VPHI && (A || B))")
    assert wrong != model
    path = tmp_path / "wrong.v"
    path.write_text(wrong)
    assert simulate("ovphi__adcl_nand2_1", path, tmp_path, "adcl_nand2_tb.v") != NAND_EXPECTED
