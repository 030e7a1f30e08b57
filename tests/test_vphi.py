import os
import shutil
import subprocess

import pytest

from conftest import ROOT

# VPHI strap of adcl_inv_1 in its own frame (lef/ovphi__adcl_inv_1.lef), and the half sizes of M2M3_PR's met2 pad
STRAP_X = (100, 380)
STRAP_Y = (620, 3450)
PAD = (140, 185)
EVERY_ORIENTATION = "r0 R0 0 0 mx MX 10.08 0 my MY 0 1 r180 R180 10.08 1"


def run(placement):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, BLOCK_CONFIG="tests/cases/vphi/config.tcl", PLACEMENT=placement)
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "tests/cases/vphi/orient.tcl"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def strap(orient, x0, y0, x1, y1):
    """The strap in block coordinates, worked out from the instance's box and orientation."""
    xs = (x0 + STRAP_X[0], x0 + STRAP_X[1]) if orient in ("R0", "MX") else (x1 - STRAP_X[1], x1 - STRAP_X[0])
    ys = (y0 + STRAP_Y[0], y0 + STRAP_Y[1]) if orient in ("R0", "MY") else (y1 - STRAP_Y[1], y1 - STRAP_Y[0])
    return xs, ys


def test_every_orientation_gets_its_via_on_its_strap():
    result = run(EVERY_ORIENTATION)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    instances = {line[1]: (line[2], *map(int, line[3:7])) for line in lines if line[:1] == ["inst"]}
    vias = [tuple(map(int, line[2:6])) for line in lines if line[:2] == ["via", "M2M3_PR"]]
    assert sorted(orient for orient, *_ in instances.values()) == ["MX", "MY", "R0", "R180"]
    assert len(vias) == 4
    for name, (orient, *box) in instances.items():
        (left, right), (bottom, top) = strap(orient, *box)
        on_strap = [(x0 + x1) / 2 for x0, y0, x1, y1 in vias
                    if left + PAD[0] <= (x0 + x1) / 2 <= right - PAD[0] and bottom + PAD[1] <= (y0 + y1) / 2 <= top - PAD[1]]
        assert len(on_strap) == 1, f"{name} ({orient}) has {len(on_strap)} vias on its strap"


def test_cell_off_its_row_stops_the_flow():
    result = run("r0 R0 0 0.5 mx MX 10.08 0 my MY 0 1 r180 R180 10.08 1")
    assert result.returncode != 0
    assert "vphi: r0 is not on a row" in result.stdout + result.stderr
