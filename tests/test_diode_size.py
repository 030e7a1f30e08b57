import json
import shutil

import pytest

import gittree
from conftest import ROOT
from ovphi.studies import diode_size

CASES = ROOT / "tests/cases/diode_size"
CORNERS = ["tt_025C_5v00", "ss_125C_4v50"]
TAUS = ["1u", "2u", "4u"]
RECORD = {"commit": "abc1234def5678", "command": "make test", "clean": True}


def lef(width):
    return f"MACRO x\n  CLASS CORE ;\n  SIZE {width:.3f} BY 4.070 ;\nEND x\n"


def make_root(folder, sites=None):
    sites = sites or {"ovphi__adcl_inv_1": 17, "ovphi__adcl_inv_1_matched": 17,
                      "ovphi__adcl_nand2_1": 19, "ovphi__adcl_nand2_1_matched": 19}
    (folder / "lef").mkdir(parents=True)
    (folder / "lef/ovphi_site.lef").write_text(lef(0.48))
    for cell, count in sites.items():
        (folder / "lef" / f"{cell}.lef").write_text(lef(0.48 * count))
        (folder / "cells" / cell).mkdir(parents=True)
        shutil.copyfile(ROOT / "cells" / cell / f"{cell}.sch", folder / "cells" / cell / f"{cell}.sch")
    (folder / "signoff").mkdir()
    shutil.copyfile(ROOT / diode_size.LIMITS_FILE, folder / diode_size.LIMITS_FILE)
    shutil.copytree(ROOT / "benches/measure", folder / "benches/measure")
    shutil.copyfile(ROOT / "benches/edge_grid.inc", folder / "benches/edge_grid.inc")
    for bench in diode_size.BENCHES:
        shutil.copyfile(ROOT / bench, folder / bench)
    return folder


def case_report():
    return json.loads((CASES / "report.json").read_text())


def make_run(folder, swing=None, energy=None, report=None):
    swing = swing if swing is not None else (CASES / "swing_run.txt").read_text()
    energy = energy if energy is not None else (CASES / "energy_run.txt").read_text()
    report = report if report is not None else case_report()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    for corner in CORNERS:
        for tau in TAUS:
            path = folder / "spec/swing" / f"{corner}_tau_{tau}"
            path.mkdir(parents=True)
            (path / "run.log").write_text(swing)
        path = folder / "spec/energy" / corner
        path.mkdir(parents=True)
        (path / "run.log").write_text(energy)
    return folder


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


# BENCH LOGS
def test_energy_cases_are_read(tmp_path):
    run = make_run(tmp_path)
    found = diode_size.energy(run, diode_size.FAMILIES[1], "minimum", "tt_025C_5v00")
    assert found["nand_b"]["e_fj"] == pytest.approx(417.4)
    found = diode_size.energy(run, diode_size.FAMILIES[0], "matched", "tt_025C_5v00")
    assert found["inv_mat"]["vd1_v"] == pytest.approx(0.903)


def test_garbled_value_fails(tmp_path):
    energy = (CASES / "energy_run.txt").read_text().replace("e_fj = 4.0480000000e+02", "e_fj = 4.04x0e+02")
    run = make_run(tmp_path, energy=energy)
    with pytest.raises(diode_size.StudyError, match="not a number"):
        diode_size.energy(run, diode_size.FAMILIES[0], "minimum", "tt_025C_5v00")


def test_repeated_case_fails(tmp_path):
    run = make_run(tmp_path, swing=(CASES / "swing_run.txt").read_text() + "case inv\nlow_v = 1.0\n")
    with pytest.raises(diode_size.StudyError, match="twice"):
        diode_size.swing(run, diode_size.FAMILIES[0], "minimum", "tt_025C_5v00", TAUS)


def test_ngspice_error_in_a_log_fails(tmp_path):
    run = make_run(tmp_path, swing="Error: no such vector y_inv\n" + (CASES / "swing_run.txt").read_text())
    with pytest.raises(diode_size.StudyError, match="ngspice says"):
        diode_size.swing(run, diode_size.FAMILIES[0], "minimum", "tt_025C_5v00", TAUS)


def test_missing_case_and_figure_fail(tmp_path):
    run = make_run(tmp_path)
    found = diode_size.log_blocks(run / "spec/swing/tt_025C_5v00_tau_1u/run.log")
    with pytest.raises(diode_size.StudyError, match="no case nand_c"):
        diode_size.need(found, "nand_c", ["low_v"], "swing.log")
    with pytest.raises(diode_size.StudyError, match="case inv has no e_fj"):
        diode_size.need(found, "inv", ["e_fj"], "swing.log")


# CORNERS AND TAUS
def test_conditions_are_corners_and_taus_only():
    found = diode_size.conditions(ROOT / diode_size.LIMITS_FILE)
    assert found == {"corners": CORNERS, "taus": TAUS}


def test_conditions_without_the_swing_row_fail(tmp_path):
    text = (ROOT / diode_size.LIMITS_FILE).read_text().replace('name = "swing_low"', 'name = "swing_bottom"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(diode_size.StudyError, match="no swing_low row"):
        diode_size.conditions(path)


def test_conditions_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(diode_size.StudyError, match="missing"):
        diode_size.conditions(path)
    path.write_text("[[corner]\nname = ")
    with pytest.raises(diode_size.StudyError, match="not TOML"):
        diode_size.conditions(path)


def test_report_takes_no_limit_from_the_limits_file(tmp_path):
    root = make_root(tmp_path / "root")
    limits = root / diode_size.LIMITS_FILE
    limits.write_text(limits.read_text().replace("max = 1.2", "max = 0.9"))
    run = make_run(tmp_path / "run")
    text = diode_size.render(diode_size.study(run, root, tmp_path / "work", dc=False), RECORD)
    assert "at most 0.9" not in text
    assert "| swing_low | pass | 1.022166 V | tt_025C_5v00 | 1u | at most 1.2 | +0.177834 V |" in text


# SIGNOFF'S WORD
def test_rows_quote_signoff(tmp_path):
    low, high = diode_size.signoff_rows(make_run(tmp_path))
    assert (low["row"], low["verdict"], low["corner"], low["tau"], low["limit_text"]) == \
        ("swing_low", "pass", "tt_025C_5v00", "1u", "at most 1.2")
    assert low["figure"] == 1.0221661341
    assert low["margin"] == pytest.approx(1.2 - 1.0221661341)
    assert high["figure"] == 1.1779866179


@pytest.mark.parametrize("failing, passing", [("swing_low", "swing_high"), ("swing_high", "swing_low")])
def test_failing_and_passing_verdicts_are_quoted(tmp_path, failing, passing):
    report = case_report()
    item(report, failing).update(status="fail",
                                 text="1.25 V (at most 1.2) at ss_125C_4v50 tau=4u; 60 values from 0.93 to 1.25, 3 outside")
    report["checks"]["spec"]["figures"][f"spec.{failing}"]["value"] = 1.25
    run = make_run(tmp_path / "run", report=report)
    rows = {row["row"]: row for row in diode_size.signoff_rows(run)}
    assert rows[failing]["verdict"] == "fail"
    assert rows[passing]["verdict"] == "pass"
    assert rows[failing]["margin"] == pytest.approx(-0.05)
    root = make_root(tmp_path / "root")
    text = diode_size.render(diode_size.study(run, root, tmp_path / "work", dc=False), RECORD)
    assert f"| {failing} | fail | 1.25 V | ss_125C_4v50 | 4u | at most 1.2 | -0.050000 V |" in text
    assert f"| {passing} | pass |" in text


@pytest.mark.parametrize("value, status, shown", [(1.200001, "fail", "-0.000001 V"), (1.199999, "pass", "+0.000001 V")])
def test_margin_just_either_side_of_the_limit(tmp_path, value, status, shown):
    report = case_report()
    item(report, "swing_high").update(status=status, text=f"{value:.7g} V (at most 1.2) at tt_025C_5v00 tau=2u")
    report["checks"]["spec"]["figures"]["spec.swing_high"]["value"] = value
    [row] = [row for row in diode_size.signoff_rows(make_run(tmp_path, report=report)) if row["row"] == "swing_high"]
    assert row["verdict"] == status
    assert f"{row['margin']:+.6f} {row['unit']}" == shown


def test_report_without_a_spec_check_fails(tmp_path):
    report = case_report()
    del report["checks"]["spec"]
    with pytest.raises(diode_size.StudyError, match="has no spec check"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


def test_report_without_the_swing_low_item_fails(tmp_path):
    report = case_report()
    report["checks"]["spec"]["items"] = [entry for entry in report["checks"]["spec"]["items"] if entry["name"] != "swing_low"]
    with pytest.raises(diode_size.StudyError, match="no swing_low item"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


def test_report_without_the_swing_high_figure_fails(tmp_path):
    report = case_report()
    del report["checks"]["spec"]["figures"]["spec.swing_high"]
    with pytest.raises(diode_size.StudyError, match="no spec.swing_high figure"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


@pytest.mark.parametrize("text", [
    "1.022166 V at tt_025C_5v00 tau=1u",
    "1.022166 V (at least 1.2) at tt_025C_5v00 tau=1u",
    "1.022166 V (at most 1.2) at tt_025C_5v00; 60 values from 0.83241 to 1.0222",
    "1.022166 V (at most 1.2x) at tt_025C_5v00 tau=1u",
    "",
    None,
])
def test_garbled_item_text_fails(tmp_path, text):
    report = case_report()
    item(report, "swing_low")["text"] = text
    with pytest.raises(diode_size.StudyError, match="swing_low"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


def test_unmeasured_item_fails_with_its_text(tmp_path):
    report = case_report()
    item(report, "swing_high").update(status="error", text="no value was measured (got None)")
    with pytest.raises(diode_size.StudyError, match="cannot read the swing_high item .*'error'.*no value was measured"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


def test_repeated_item_fails(tmp_path):
    report = case_report()
    report["checks"]["spec"]["items"].append(dict(item(report, "swing_low")))
    with pytest.raises(diode_size.StudyError, match="two swing_low items"):
        diode_size.signoff_rows(make_run(tmp_path, report=report))


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(diode_size.StudyError, match="missing"):
        diode_size.signoff_rows(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(diode_size.StudyError, match="not a signoff report"):
        diode_size.signoff_rows(tmp_path)


# WORST
@pytest.mark.parametrize("values", [{"a": 1.1, "b": 1.2}, {"a": 1.2, "b": 1.1}])
def test_worst_in_both_orders(values):
    assert diode_size.worst(values)[0] == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(diode_size.StudyError):
        diode_size.worst({})


@pytest.mark.parametrize("moved, order", [("inv", 0), ("inv", 1), ("nand_b", 0), ("nand_b", 1),
                                          ("nand_b_late", 0), ("nand_a_late", 1)])
def test_swing_takes_the_worst_tau_and_case(tmp_path, moved, order):
    run = make_run(tmp_path)
    # one tau holds a worse high drop than the others, first or last in the list
    tau = TAUS[0] if order == 0 else TAUS[-1]
    path = run / "spec/swing" / f"tt_025C_5v00_tau_{tau}" / "run.log"
    text = path.read_text()
    block = text.split(f"case {moved}\n")[1].split("case ")[0]
    path.write_text(text.replace(f"case {moved}\n" + block,
                                 f"case {moved}\nlow_v = 1.0\nhigh_drop_v = 1.1900000000e+00\n"))
    family = diode_size.FAMILIES[0] if moved == "inv" else diode_size.FAMILIES[1]
    (low, _), (drop, where) = diode_size.swing(run, family, "minimum", "tt_025C_5v00", TAUS)
    assert drop == pytest.approx(1.19)
    assert where == (tau, moved)


def test_missing_swing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec/swing/ss_125C_4v50_tau_4u/run.log").unlink()
    with pytest.raises(diode_size.StudyError, match="missing"):
        diode_size.swing(run, diode_size.FAMILIES[0], "matched", "ss_125C_4v50", TAUS)


# AREA
def test_area_drop_against_hand_calculation(tmp_path):
    root = make_root(tmp_path, {"ovphi__adcl_inv_1": 15, "ovphi__adcl_inv_1_matched": 17,
                                "ovphi__adcl_nand2_1": 19, "ovphi__adcl_nand2_1_matched": 19})
    size = diode_size.area(diode_size.FAMILIES[0], root)
    assert size["minimum"]["sites"] == 15
    assert size["drop"] == pytest.approx(2 * 0.48 * 4.07)
    assert size["drop_percent"] == pytest.approx(100 * 2 / 17)


def test_area_drop_is_negative_when_the_minimum_variant_is_wider(tmp_path):
    root = make_root(tmp_path, {"ovphi__adcl_inv_1": 17, "ovphi__adcl_inv_1_matched": 15,
                                "ovphi__adcl_nand2_1": 19, "ovphi__adcl_nand2_1_matched": 19})
    assert diode_size.area(diode_size.FAMILIES[0], root)["drop"] == pytest.approx(-2 * 0.48 * 4.07)


def test_area_off_the_site_grid_fails(tmp_path):
    root = make_root(tmp_path)
    (root / "lef/ovphi__adcl_nand2_1.lef").write_text(lef(9.0))
    with pytest.raises(diode_size.StudyError, match="whole number"):
        diode_size.area(diode_size.FAMILIES[1], root)


def test_garbled_lef_fails(tmp_path):
    root = make_root(tmp_path)
    (root / "lef/ovphi__adcl_inv_1.lef").write_text("MACRO x\n  SIZE 8.160 4.070\nEND x\n")
    with pytest.raises(diode_size.StudyError, match="SIZE"):
        diode_size.area(diode_size.FAMILIES[0], root)


def test_report_drop_against_its_own_areas():
    rows = {row["gate"]: row for row in diode_size.report_drops()}
    assert rows["NOT"]["computed"] == pytest.approx(100 * (88.44 - 47.876) / 88.44)
    assert round(rows["NOT"]["computed"], 2) == rows["NOT"]["printed"]


@pytest.mark.parametrize("value, fails", [(37.118, False), (37.118 * 1.0009, False), (37.118 * 1.0011, True),
                                          (37.118 * 0.9989, True), ("37.118", True)])
def test_area_against_signoff_just_past_its_tolerance(value, fails):
    areas = {"ovphi__adcl_nand2_1": value}
    if fails:
        with pytest.raises(diode_size.StudyError):
            diode_size.compare_area("ovphi__adcl_nand2_1", 19 * 0.48 * 4.07, areas)
    else:
        diode_size.compare_area("ovphi__adcl_nand2_1", 19 * 0.48 * 4.07, areas)


def test_area_missing_from_signoff_fails():
    with pytest.raises(diode_size.StudyError, match="no ovphi__adcl_inv_1.area_um2"):
        diode_size.compare_area("ovphi__adcl_inv_1", 33.211, {})


def test_schematic_without_a_diode_fails(tmp_path):
    root = make_root(tmp_path)
    path = root / "cells/ovphi__adcl_inv_1/ovphi__adcl_inv_1.sch"
    path.write_text(path.read_text().replace("name=D1\n", "name=DX\n"))
    with pytest.raises(diode_size.StudyError, match="no device D1"):
        diode_size.devices("ovphi__adcl_inv_1", root)


# SECOND MEASUREMENT
@pytest.mark.parametrize("dc, fails", [(0.951, False), (0.949, True), (1.049, False), (1.051, True)])
def test_vd1_check_just_past_its_tolerance(dc, fails):
    if fails:
        with pytest.raises(diode_size.StudyError):
            diode_size.compare_vd1(1.0, dc)
    else:
        diode_size.compare_vd1(1.0, dc)


def test_vd1_check_catches_a_factor_of_two():
    with pytest.raises(diode_size.StudyError):
        diode_size.compare_vd1(0.92, 0.46)


def test_current_against_hand_calculation():
    point = {"cell": "ovphi__adcl_inv_1", "charge": 144e-15, "vd1": 0.92, "vd2": 0.766}
    # 144 fC over a 3.314 V swing is 43.45 fF, which moves 5 V in 1 us with 217.3 nA
    assert diode_size.current(point, 5.0, 1e-6) == pytest.approx(217.3e-9, rel=1e-3)


def test_current_without_a_swing_fails():
    with pytest.raises(diode_size.StudyError, match="no swing"):
        diode_size.current({"cell": "x", "charge": 1e-13, "vd1": 3.0, "vd2": 2.0}, 5.0, 1e-6)


def test_dc_output_garbled_or_short_fails():
    with pytest.raises(diode_size.StudyError, match="vd1_1"):
        diode_size.parse_dc("vd1_0 = 9.1e-01\n", 2, "vd1.log")
    with pytest.raises(diode_size.StudyError, match="not a number"):
        diode_size.parse_dc("vd1_0 = nine\n", 1, "vd1.log")


def test_header_without_cells_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run at tt\n.param vdd=5.0\n.include models.spice\n")
    with pytest.raises(diode_size.StudyError, match="cells.spice"):
        diode_size.header_of(path)


def test_vdd_set_twice_fails():
    with pytest.raises(diode_size.StudyError, match="2 times"):
        diode_size.vdd_of(".param vdd=5.0\n.param vdd=4.5\n", "run.sp")


# RUN RECORD
def test_reads_hold_every_file_of_the_tree_the_study_opens():
    files = diode_size.reads(ROOT)
    for name in ("benches/swing.sp", "benches/energy.sp", "benches/measure/swing.inc", "benches/measure/energy.inc",
                 "benches/measure/swing_late.inc", "benches/edge_grid.inc",
                 "signoff/ovphi.limits.toml", "lef/ovphi_site.lef", "lef/ovphi__adcl_nand2_1_matched.lef",
                 "cells/ovphi__adcl_inv_1/ovphi__adcl_inv_1.sch"):
        assert name in files
    assert len(files) == len(set(files)) == 2 + 8 + 6


def test_reads_without_a_bench_fail(tmp_path):
    root = make_root(tmp_path)
    (root / "benches/energy.sp").unlink()
    with pytest.raises(diode_size.StudyError, match="energy.sp is missing"):
        diode_size.reads(root)


@pytest.fixture
def tree(tmp_path):
    root = make_root(tmp_path / "project")
    gittree.commit_all(root)
    return root


def test_report_from_a_run_of_this_tree_names_its_commit(tree, tmp_path):
    run = gittree.recorded(tree, make_run)
    out = tmp_path / "diode_size.md"
    record = diode_size.write(out, run, tree, tmp_path / "work", dc=False)
    head = gittree.git(tree, "rev-parse", "HEAD")
    assert record["commit"] == head
    assert f"Run: `make test` at {head[:7]}, then" in out.read_text()


@pytest.mark.parametrize("changed", ["benches/measure/swing.inc", "cells/ovphi__adcl_nand2_1/ovphi__adcl_nand2_1.sch",
                                     "lef/ovphi__adcl_inv_1_matched.lef", "signoff/ovphi.limits.toml"])
def test_report_from_a_run_of_another_tree_is_refused(tree, tmp_path, changed):
    run = gittree.recorded(tree, make_run)
    (tree / changed).write_text((tree / changed).read_text() + "\n")
    gittree.commit_all(tree, "later")
    out = tmp_path / "diode_size.md"
    with pytest.raises(diode_size.StudyError, match=f"{changed} changed since the run"):
        diode_size.write(out, run, tree, tmp_path / "work", dc=False)
    assert not out.exists()


def test_report_from_an_uncommitted_tree_is_refused(tree, tmp_path):
    (tree / "benches/swing.sp").write_text((tree / "benches/swing.sp").read_text() + "\n")
    run = gittree.recorded(tree, make_run)
    with pytest.raises(diode_size.StudyError, match="uncommitted tree"):
        diode_size.write(tmp_path / "diode_size.md", run, tree, tmp_path / "work", dc=False)


def test_unrecorded_run_exits_with_the_message(tree, tmp_path, monkeypatch, capsys):
    make_run(tree / "build/signoff/ovphi")
    monkeypatch.setattr(diode_size, "ROOT", tree)
    out = tmp_path / "diode_size.md"
    assert diode_size.main(["--run", str(tree / "build/signoff/ovphi"), "--out", str(out)]) == 2
    assert "diode_size: runrecord: " in capsys.readouterr().err
    assert not out.exists()


# STUDY AND REPORT
def test_study_and_report_without_the_dc_point(tmp_path):
    root = make_root(tmp_path / "root")
    run = make_run(tmp_path / "run")
    text = diode_size.render(diode_size.study(run, root, tmp_path / "work", dc=False), RECORD)
    assert "Run: `make test` at abc1234, then" in text
    assert "| inverter | ovphi__adcl_inv_1 | 17 | 33.211 |" in text
    assert "| 0.000 | 0.00 |" in text
    assert "| tt_025C_5v00 | inverter | minimum | 0.920 | 0.766 | 1.022 | 1.178 | A 404.8 |" in text
    assert "| swing_high | pass | 1.177987 V | tt_025C_5v00 | 1u | at most 1.2 | +0.022013 V |" in text
    assert "45.87" in text
    assert "within" not in text and "over by" not in text


def test_study_with_a_missing_energy_case_fails(tmp_path):
    root = make_root(tmp_path / "root")
    energy = (CASES / "energy_run.txt").read_text().replace("case nand_mat_ab", "case nand_mat_abc")
    run = make_run(tmp_path / "run", energy=energy)
    with pytest.raises(diode_size.StudyError, match="no case nand_mat_ab"):
        diode_size.study(run, root, tmp_path / "work", dc=False)


def test_study_with_a_wrong_signoff_area_fails(tmp_path):
    root = make_root(tmp_path / "root")
    report = case_report()
    report["figures"]["ovphi__adcl_inv_1_matched.area_um2"] = 35.0
    run = make_run(tmp_path / "run", report=report)
    with pytest.raises(diode_size.StudyError, match="ovphi__adcl_inv_1_matched is 33.2112 um2 in the LEF"):
        diode_size.study(run, root, tmp_path / "work", dc=False)


def test_cost_text_in_both_senses(tmp_path):
    root = make_root(tmp_path / "root")
    run = make_run(tmp_path / "run")
    result = diode_size.study(run, root, tmp_path / "work", dc=False)
    assert "11.0 mV larger" in diode_size.cost_text(result)
    # matched worse than minimum reads as smaller
    for corner in CORNERS:
        data = result["families"][0]["corners"][corner]
        data["matched"]["drop"] = data["minimum"]["drop"] + 0.005
    assert "5.0 mV smaller" in diode_size.cost_text(result)


def test_narrowing_names_each_diode():
    minimum = {"D1": (0.42, 0.5), "D2": (0.42, 0.5)}
    matched = {"D1": (0.55, 0.5), "D2": (0.42, 0.5)}
    assert diode_size.narrowing(minimum, matched) == "narrows D1 by 0.13 um and keeps D2"


def test_why_names_the_c0_length_of_each_family():
    inverter = diode_size.devices("ovphi__adcl_inv_1")
    nand = dict(diode_size.devices("ovphi__adcl_nand2_1"), C0N=(1.43, 9.99))
    result = {"families": [
        {"family": diode_size.FAMILIES[0], "area": {"drop_percent": 0.0},
         "devices": {"minimum": inverter, "matched": diode_size.devices("ovphi__adcl_inv_1_matched")}},
        {"family": diode_size.FAMILIES[1], "area": {"drop_percent": 0.0},
         "devices": {"minimum": nand, "matched": nand}}]}
    text = diode_size.why_text(result)
    assert f"whose gate length is {inverter['C0N'][1]} um in the inverter cells and 9.99 um in the nand2 cells," in text
