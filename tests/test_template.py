import pathlib
import subprocess
import tempfile

import pytest

from conftest import ROOT
from ovphi import template

TEMPLATE = ROOT / "tech" / "template.tcl"


def tcl(body):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(f"source {{{TEMPLATE}}}\n{body}\n")
    try:
        return subprocess.run(["tclsh", script.name], capture_output=True, text=True)
    finally:
        pathlib.Path(script.name).unlink()


def derive_with(**settings):
    lines = [f"set ovphi::{name} {value}" for name, value in settings.items()]
    return tcl("\n".join(lines + ["ovphi::derive"]))


# EDGES
def test_edges_follow_rules():
    edge = template.load()["edge"]
    assert edge["pdiff_top"] == pytest.approx(4.07 - 0.13 - 0.21 / 2)
    assert edge["pdiff_bottom"] == pytest.approx(edge["pdiff_top"] - 1.06)
    assert edge["nwell_bottom"] == pytest.approx(edge["pdiff_bottom"] - 0.33)
    assert edge["ndiff_top"] == pytest.approx(edge["nwell_bottom"] - 0.34)
    assert edge["hvntm_bottom"] == pytest.approx(edge["ptap_top"] + 0.185)
    assert edge["ndiff_bottom"] == pytest.approx(edge["hvntm_bottom"] + 0.185)
    assert edge["nwell_top"] == pytest.approx(edge["pdiff_top"] + 0.33)
    assert edge["ntap_nsdm_top"] + 0.19 == pytest.approx(4.07)


# LIMITS
@pytest.mark.parametrize("width, fails", [(1.06, False), (1.055, True)])
def test_nmos_zone_limit(width, fails):
    run = derive_with(pmos_width=width)
    assert (run.returncode != 0) == fails
    if fails:
        assert "wider than 1.43" in run.stderr


@pytest.mark.parametrize("width, fails", [(2.07, False), (2.075, True)])
def test_nmos_zone_holds_a_minimum_device(width, fails):
    run = derive_with(pmos_width=width)
    assert (run.returncode != 0) == fails


@pytest.mark.parametrize("settings, fails", [
    ({"vphi_bottom": 0.38}, False),
    ({"vphi_bottom": 0.375}, True),
    ({"vphi_top": 3.83}, False),
    ({"vphi_top": 3.835}, True),
])
def test_vphi_strap_clear_of_rails(settings, fails):
    run = derive_with(**settings)
    assert (run.returncode != 0) == fails
    if fails:
        assert "VPHI strap meets a rail" in run.stderr


@pytest.mark.parametrize("width, fails", [(0.485, False), (0.4825, True)])
def test_values_on_grid(width, fails):
    run = derive_with(site_width=width)
    assert (run.returncode != 0) == fails


# PIN GRID
@pytest.mark.parametrize("column, row, sites, fails", [
    (1, 1, 4, False),
    (0, 1, 4, True),
    (3, 1, 4, False),
    (4, 1, 4, True),
    (1, 0, 4, True),
    (1, 9, 4, False),
    (1, 10, 4, True),
])
def test_pin_point(column, row, sites, fails):
    run = tcl(f"puts [ovphi::pin_point {column} {row} {sites}]")
    assert (run.returncode != 0) == fails
    if not fails:
        x, y = map(float, run.stdout.split())
        assert x == pytest.approx(0.24 + 0.48 * column)
        assert y == pytest.approx(0.185 + 0.37 * row)


# READER
def test_reader_refuses_garbled_line():
    with pytest.raises(template.TemplateError):
        template.parse("edge nwell_bottom 2.09\nvalue site_width\n")


def test_reader_refuses_missing_kind():
    with pytest.raises(template.TemplateError):
        template.parse("edge nwell_bottom 2.09\nvalue site_width 0.48\n")


def test_missing_template(tmp_path):
    with pytest.raises(template.TemplateError):
        template.load(tmp_path / "template.tcl")


def test_broken_template(tmp_path):
    broken = tmp_path / "template.tcl"
    broken.write_text(TEMPLATE.read_text().replace("set ovphi::pmos_width  1.06", "set ovphi::pmos_width  1.00"))
    with pytest.raises(template.TemplateError, match="wider than"):
        template.load(broken)


# README TABLE
def test_readme_table_is_current():
    readme = (ROOT / "README.md").read_text()
    assert template.replace_table(readme, template.table(template.load())) == readme


def test_readme_without_markers():
    with pytest.raises(template.TemplateError):
        template.replace_table("no table here", "| a | b |")
