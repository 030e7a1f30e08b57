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
