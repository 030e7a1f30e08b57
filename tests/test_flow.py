import shutil
import subprocess

import pytest

from conftest import ROOT


# KLayout exits 0 on sys.exit, so the flow's scripts raise, and make must see the failure
@pytest.mark.parametrize("script, given", [
    ("flow/gds.py", ["def_file=build/block/final.def", "gds_dir=build/layout", "layer_map=flow/sky130.map"]),
    ("flow/picture.py", ["gds=build/block/final.gds"]),
])
def test_klayout_script_without_an_argument_fails(script, given):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", script]
    for argument in given:
        command += ["-rd", argument]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is missing" in result.stdout + result.stderr


def test_gds_writer_with_an_unreadable_def_fails(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    broken = tmp_path / "broken.def"
    broken.write_text("VERSION 5.8 ;\nDESIGN\n")
    result = subprocess.run(["klayout", "-zz", "-r", "flow/gds.py", "-rd", f"def_file={broken}",
                             "-rd", "gds_dir=build/layout", "-rd", "tech_lef=missing.tlef",
                             "-rd", "layer_map=flow/sky130.map", "-rd", f"out={tmp_path / 'out.gds'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


# LEF WARNINGS
def lef_problems(log, lefs):
    """Lines of an OpenROAD log that warn about a LEF file, and LEF files it never read."""
    warnings = [line for line in log.splitlines() if "LEFPARS" in line]
    unread = [lef for lef in lefs if f"LEF file: {lef}" not in log]
    return warnings, unread


def test_lef_problems_finds_a_warning_and_an_unread_file():
    log = ("[INFO ODB-0227] LEF file: lef/ovphi__inv_1.lef, created 1 library cells\n"
           "[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.\n")
    warnings, unread = lef_problems(log, ["lef/ovphi__inv_1.lef", "lef/ovphi__buf_2.lef"])
    assert len(warnings) == 1
    assert unread == ["lef/ovphi__buf_2.lef"]


def test_block_flow_reads_every_lef_without_a_warning():
    log = ROOT / "build/block/flow.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing; run make block first")
    lefs = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "lef").glob("*.lef"))
    assert lefs
    warnings, unread = lef_problems(log.read_text(), lefs)
    assert not warnings
    assert not unread


def test_committed_lef_has_no_obsolete_statement():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        assert not [line for line in path.read_text().splitlines() if line.split()[:1] == ["NOWIREEXTENSIONATPIN"]], path
