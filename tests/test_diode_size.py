import hashlib
import json
import shutil

import pytest

from conftest import ROOT
from ovphi import diode_size

CASES = ROOT / "tests/cases/diode_size"
CORNERS = ["tt_025C_5v00", "ss_125C_4v50"]
TAUS = ["1u", "2u", "4u"]
LIMITS = ROOT / "signoff/ovphi.limits.toml"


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
    return folder


def make_run(folder, swing=None, energy=None):
    swing = swing if swing is not None else (CASES / "swing_run.txt").read_text()
    energy = energy if energy is not None else (CASES / "energy_run.txt").read_text()
    for corner in CORNERS:
        for tau in TAUS:
            path = folder / "spec/swing" / f"{corner}_tau_{tau}"
            path.mkdir(parents=True)
            (path / "run.log").write_text(swing)
        path = folder / "spec/energy" / corner
        path.mkdir(parents=True)
        (path / "run.log").write_text(energy)
    return folder


# READING
def test_cases_are_read():
    found = diode_size.cases((CASES / "energy_run.txt").read_text(), "energy.log")
    assert found["nand_b"]["e_fj"] == pytest.approx(417.4)
    assert found["inv_mat"]["vd1_v"] == pytest.approx(0.903)
    assert "e_static_fj" not in found["inv"]


def test_garbled_value_fails():
    text = (CASES / "energy_run.txt").read_text().replace("e_fj = 4.0480000000e+02", "e_fj = 4.04x0e+02")
    with pytest.raises(diode_size.StudyError, match="not a number"):
        diode_size.cases(text, "energy.log")


def test_repeated_case_fails():
    text = (CASES / "swing_run.txt").read_text() + "case inv\nlow_v = 1.0\n"
    with pytest.raises(diode_size.StudyError, match="twice"):
        diode_size.cases(text, "swing.log")


def test_missing_case_and_figure_fail():
    found = diode_size.cases((CASES / "swing_run.txt").read_text(), "swing.log")
    with pytest.raises(diode_size.StudyError, match="no case nand_c"):
        diode_size.need(found, "nand_c", ["low_v"], "swing.log")
    with pytest.raises(diode_size.StudyError, match="no figure e_fj"):
        diode_size.need(found, "inv", ["e_fj"], "swing.log")


def test_limits_are_the_spec_rows():
    spec = diode_size.limits(LIMITS)
    assert spec["swing_low"] == 1.2 and spec["swing_high"] == 1.2
    assert spec["corners"] == CORNERS
    assert spec["taus"] == TAUS


def test_limits_without_a_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name = "swing_high"', 'name = "swing_top"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(diode_size.StudyError, match="swing_high"):
        diode_size.limits(path)


# WORST AND LIMITS
@pytest.mark.parametrize("values", [{"a": 1.1, "b": 1.2}, {"a": 1.2, "b": 1.1}])
def test_worst_in_both_orders(values):
    assert diode_size.worst(values)[0] == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(diode_size.StudyError):
        diode_size.worst({})


@pytest.mark.parametrize("value, word", [(1.2, "within"), (1.199, "within"), (1.2001, "over"), (1.25, "over")])
def test_judge_just_past_the_limit(value, word):
    assert diode_size.judge(value, 1.2).startswith(word)


@pytest.mark.parametrize("moved, order", [("inv", 0), ("inv", 1), ("nand_b", 0), ("nand_b", 1)])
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


# RUN AND REPORT
def test_stale_run_fails(tmp_path):
    inputs = {bench: hashlib.sha256((ROOT / bench).read_bytes()).hexdigest() for bench in diode_size.BENCHES}
    (tmp_path / "report.json").write_text(json.dumps({"inputs": inputs}))
    diode_size.check_inputs(tmp_path)
    inputs["benches/energy.sp"] = "0" * 64
    (tmp_path / "report.json").write_text(json.dumps({"inputs": inputs}))
    with pytest.raises(diode_size.StudyError, match="changed"):
        diode_size.check_inputs(tmp_path)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(diode_size.StudyError, match="missing"):
        diode_size.check_inputs(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(diode_size.StudyError, match="not a signoff report"):
        diode_size.check_inputs(tmp_path)


def test_study_and_report_without_the_dc_point(tmp_path):
    root = make_root(tmp_path / "root")
    run = make_run(tmp_path / "run")
    result = diode_size.study(run, root, LIMITS, tmp_path / "work", dc=False)
    text = diode_size.render(result, "signoff run signoff/ovphi.toml", "abc1234")
    assert "| inverter | ovphi__adcl_inv_1 | 17 | 33.211 |" in text
    assert "| 0.000 | 0.00 |" in text
    assert "45.87" in text
    assert "over by" not in text


def test_study_with_a_missing_energy_case_fails(tmp_path):
    root = make_root(tmp_path / "root")
    energy = (CASES / "energy_run.txt").read_text().replace("case nand_mat_ab", "case nand_mat_abc")
    run = make_run(tmp_path / "run", energy=energy)
    with pytest.raises(diode_size.StudyError, match="no case nand_mat_ab"):
        diode_size.study(run, root, LIMITS, tmp_path / "work", dc=False)



# AREA AGAINST SIGNOFF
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


def test_cost_text_in_both_senses(tmp_path):
    root = make_root(tmp_path / "root")
    run = make_run(tmp_path / "run")
    result = diode_size.study(run, root, LIMITS, tmp_path / "work", dc=False)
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
