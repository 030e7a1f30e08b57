import copy
import json

import pytest

import gittree
from ovphi.block import keyadd_report

FLOW = {
    "block": "ovphi_keyadd_sr",
    "die_um": [52.8, 48.84],
    "core_um": [43.2, 40.7],
    "rows": 10,
    "cells": {
        "ovphi__adcl_inv_1": {"count": 2, "width_um": 8.16},
        "ovphi__adcl_nand2_1": {"count": 1, "width_um": 9.12},
        "ovphi__buf_2": {"count": 1, "width_um": 3.36},
        "ovphi__tap_1": {"count": 20, "width_um": 0.96},
        "ovphi__fill_4": {"count": 50, "width_um": 1.92},
    },
    "signal_nets": 5,
    "signal_wire_um": 61.5,
    "vphi": {"stripes": 10, "stripe_um": 432.0, "trunk_um": 42.79, "M2M3_PR": 3, "M3M4_PR": 10},
    "antenna_nets": 0,
    "seconds": {step: 0.5 for step in keyadd_report.STEPS},
    "threads": 2,
    "cores": 2,
}
ROUTED = {"checks": {"routed": {"status": "pass", "items": [
    {"name": "uses/ovphi__adcl_inv_1", "status": "pass", "text": "as now drawn"},
    {"name": "lvs", "status": "pass", "text": "202 devices match"},
    {"name": "drc/Magic", "status": "pass", "text": "no violation"},
    {"name": "drc/KLayout", "status": "pass", "text": "no violation"},
]}}}


def flow_file(tmp_path, data):
    path = tmp_path / "final.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# FLOW FIGURES
def test_utilisation_against_hand_calculation():
    figures = keyadd_report.summary(FLOW)
    # two 8.16 um inverters, a 9.12 um NAND and a 3.36 um buffer, 4.07 um high, over 43.2 by 40.7 um
    assert figures["logic_area"] == pytest.approx(28.8 * 4.07)
    assert figures["utilisation"] == pytest.approx(117.216 / 1758.24)
    assert figures["adcl"] == 3
    assert figures["seconds"] == pytest.approx(3.5)


@pytest.mark.parametrize("vias", [2, 4])
def test_strap_vias_must_equal_adcl_cells(vias):
    flow = copy.deepcopy(FLOW)
    flow["vphi"]["M2M3_PR"] = vias
    with pytest.raises(keyadd_report.ReportError, match=f"{vias} strap vias for 3 ADCL cells"):
        keyadd_report.summary(flow)


def test_missing_flow_figures(tmp_path):
    with pytest.raises(keyadd_report.ReportError, match="missing; run make block"):
        keyadd_report.load_flow(tmp_path / "final.json")


def test_garbled_flow_figures(tmp_path):
    with pytest.raises(keyadd_report.ReportError, match="cannot be read"):
        keyadd_report.load_flow(flow_file(tmp_path, '{"die_um": [52.8,'))


@pytest.mark.parametrize("path, value", [
    (("rows",), None),
    (("seconds", "route"), None),
    (("vphi", "M2M3_PR"), None),
    (("core_um",), [43.2]),
    (("antenna_nets",), "0"),
    (("cells", "ovphi__buf_2", "count"), True),
])
def test_flow_figure_missing_or_of_the_wrong_kind(tmp_path, path, value):
    flow = copy.deepcopy(FLOW)
    owner = flow
    for key in path[:-1]:
        owner = owner[key]
    if value is None:
        del owner[path[-1]]
    else:
        owner[path[-1]] = value
    with pytest.raises(keyadd_report.ReportError, match=path[-1]):
        keyadd_report.load_flow(flow_file(tmp_path, flow))


# ROUTED CHECK
def test_routed_items(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps(ROUTED))
    status, items = keyadd_report.routed_items(tmp_path)
    assert status == "pass"
    assert items["lvs"]["text"] == "202 devices match"


@pytest.mark.parametrize("name", ["lvs", "drc/Magic", "drc/KLayout"])
def test_routed_item_missing(tmp_path, name):
    report = copy.deepcopy(ROUTED)
    report["checks"]["routed"]["items"] = [item for item in report["checks"]["routed"]["items"] if item["name"] != name]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(keyadd_report.ReportError, match=f"no {name} item"):
        keyadd_report.routed_items(tmp_path)


@pytest.mark.parametrize("text", ['{"checks": {"drc": {}}}', "{not json", '{"checks": {"routed": {"status": "pass", "items": [3]}}}'])
def test_routed_check_garbled(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(keyadd_report.ReportError):
        keyadd_report.routed_items(tmp_path)


# REPORT
@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    for path in ("flow/run.tcl", "block/config.tcl", "lef/ovphi__adcl_inv_1.lef", "tests/cases/keyadd/mapping.toml",
                 "python/ovphi/block/keyadd.py", "python/ovphi/fanout.py", "tech/template.tcl", "Makefile"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(f"{path}\n")
    gittree.commit_all(root)
    return root


def signoff_run(run):
    run.mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(json.dumps(ROUTED))
    return run


@pytest.fixture
def built(tree):
    """The block files as make block leaves them, before the run."""
    block = tree / "build/block"
    block.mkdir(parents=True, exist_ok=True)
    (block / "final.json").write_text(json.dumps(FLOW))
    (block / "final.def").write_text("DESIGN ovphi_keyadd_sr ;\n")
    (block / "final.gds").write_bytes(b"gds")
    return block


def test_report_names_its_run(tree, built, tmp_path):
    run = gittree.recorded(tree, signoff_run)
    out = tmp_path / "keyadd_sr.md"
    keyadd_report.write(out, run, tree, draw=False)
    text = out.read_text()
    assert f"at commit {gittree.git(tree, 'rev-parse', 'HEAD')[:7]}" in text
    assert "| lvs | pass | 202 devices match |" in text
    assert "| via2 onto straps | 3, one for each of the 3 ADCL cells |" in text


def test_report_refuses_a_flow_file_changed_since_the_run(tree, built, tmp_path):
    run = gittree.recorded(tree, signoff_run)
    (tree / "flow/run.tcl").write_text("changed\n")
    out = tmp_path / "keyadd_sr.md"
    with pytest.raises(keyadd_report.ReportError, match="flow/run.tcl changed"):
        keyadd_report.write(out, run, tree, draw=False)
    assert not out.exists()


# a block made again after the run, as make block would, with the flow's figures changed
@pytest.mark.parametrize("name", ["final.json", "final.def", "final.gds"])
def test_report_refuses_a_block_file_that_the_run_did_not_record(tree, built, tmp_path, name):
    run = gittree.recorded(tree, signoff_run)
    if name == "final.json":
        flow = copy.deepcopy(FLOW)
        flow["core_um"] = [48.0, 40.7]
        (built / name).write_text(json.dumps(flow))
    else:
        (built / name).write_bytes((built / name).read_bytes() + b"\n")
    out = tmp_path / "keyadd_sr.md"
    with pytest.raises(keyadd_report.ReportError, match=f"build/block/{name} is not the one that the run"):
        keyadd_report.write(out, run, tree, draw=False)
    assert not out.exists()


def test_report_refuses_a_block_file_made_only_after_the_run(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run)
    block = tree / "build/block"
    block.mkdir(parents=True)
    for name in ("final.json", "final.def", "final.gds"):
        (block / name).write_text(json.dumps(FLOW) if name == "final.json" else name)
    out = tmp_path / "keyadd_sr.md"
    with pytest.raises(keyadd_report.ReportError, match="records no build/block/final.json"):
        keyadd_report.write(out, run, tree, draw=False)
    assert not out.exists()


def test_report_refuses_a_missing_block_file(tree, built, tmp_path):
    run = gittree.recorded(tree, signoff_run)
    (built / "final.def").unlink()
    with pytest.raises(keyadd_report.ReportError, match="build/block/final.def is missing"):
        keyadd_report.write(tmp_path / "keyadd_sr.md", run, tree, draw=False)
