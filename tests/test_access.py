import pytest

from conftest import ROOT
from ovphi import access, template

CASES = ROOT / "tests" / "cases" / "access"


@pytest.fixture(scope="module")
def grid():
    return access.grid_from_template(template.load())


def results(path, grid):
    return {(cell, item): (figure, good) for cell, item, figure, good in
            access.judge(access.parse(path.read_text(), str(path)), grid)}


def test_limits(grid):
    found = results(CASES / "limits.lef", grid)
    assert found[("two_crossings", "pin A")] == ("2 crossings", True)
    assert found[("two_crossings", "in-cell met1")] == ("1.000 um longest", True)
    assert found[("one_crossing", "pin A")] == ("1 crossings", False)
    assert found[("long_met1", "in-cell met1")] == ("1.005 um longest", False)


def test_rail_is_not_in_cell_metal(grid):
    found = results(CASES / "limits.lef", grid)
    assert ("two_crossings", "pin VPWR") not in found
    assert found[("two_crossings", "in-cell met1")][0] == "1.000 um longest"


def test_first_adcl_inverter_as_the_layout_review_found_it(grid):
    found = results(CASES / "adcl_inv_1_first.lef", grid)
    assert found[("ovphi__adcl_inv_1", "pin A")] == ("1 crossings", False)
    assert found[("ovphi__adcl_inv_1", "pin Y")] == ("1 crossings", False)
    assert found[("ovphi__adcl_inv_1", "in-cell met1")] == ("3.740 um longest", False)


def test_committed_cells(capsys):
    assert access.main([]) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out
    assert "| ovphi__adcl_inv_1 | pin Y |" in out


def test_garbled_rect():
    with pytest.raises(access.AccessError, match="line 3"):
        access.parse("MACRO x\n  SIZE 1 BY 4 ;\n  RECT 0 0 1 ;\n")


def test_no_macro():
    with pytest.raises(access.AccessError, match="no MACRO"):
        access.parse("VERSION 5.7 ;\n")


def test_no_size():
    with pytest.raises(access.AccessError, match="no SIZE"):
        access.parse("MACRO x\nEND x\n")


def test_missing_file(tmp_path, capsys):
    assert access.main([str(tmp_path / "none.lef")]) == 2
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_longest_in_either_order(grid, first, second):
    text = (f"MACRO x\n SIZE 1.44 BY 4.07 ;\n OBS\n LAYER met1 ;\n RECT 0.1 2.0 {0.1 + first} 2.2 ;\n"
            f" RECT 0.1 3.0 0.3 {3.0 + second} ;\n END\nEND x\n")
    found = {item: figure for _, item, figure, _ in access.judge(access.parse(text), grid)}
    assert found["in-cell met1"] == "0.900 um longest"
