import shutil

import pytest

import gittree
from conftest import ROOT
from ovphi.studies import diode_margin

CASES = ROOT / "tests/cases/diode_margin"
INV = "ovphi__adcl_inv_1"
NAND = "ovphi__adcl_nand2_1"
NAND_PINS = ["A", "B", "VPHI", "Y", "VPWR", "VGND"]


def make_run(folder, log=None):
    energy = folder / "spec/energy/tt"
    energy.mkdir(parents=True)
    shutil.copyfile(CASES / "energy_run.sp", energy / "run.sp")
    shutil.copyfile(CASES / "cells.spice", energy / "cells.spice")
    (energy / "run.log").write_text(log if log is not None else (CASES / "energy_log.txt").read_text())
    (folder / "report.json").write_text("{}\n")
    return folder


def make_tree(folder):
    (folder / "signoff").mkdir(parents=True)
    (folder / diode_margin.CONFIG_FILE).write_text(
        f'[library]\ncells = ["{INV}", "{NAND}", "ovphi__inv_1"]\n')
    (folder / diode_margin.LIMITS_FILE).write_text('[[corner]]\nname = "tt"\nvdd = 5.0\n')
    for path in (diode_margin.BENCH, diode_margin.MODULE, diode_margin.SPICE):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    gittree.commit_all(folder)
    return folder


# FIGURES
def test_margin_against_the_study_own_numbers():
    assert diode_margin.margin(0.9, 0.82, 5.0, 15e-6) == pytest.approx(5.16e-6)
    arithmetic = diode_margin.study_arithmetic()
    assert arithmetic["equation_10"] == pytest.approx(5.16e-6)
    assert arithmetic["with_phi_1"] == pytest.approx(5.332e-6)
    assert arithmetic["tau_for_printed"] == pytest.approx(15.5e-6)


@pytest.mark.parametrize("margins", [{"a": 338.1, "ab": 338.0}, {"ab": 338.0, "a": 338.1}])
def test_smallest_margin_in_both_orders(margins):
    assert diode_margin.smallest(margins) == (338.0, "ab")


@pytest.mark.parametrize("offset, fails", [(0.0199, False), (0.0201, True), (-0.0201, True)])
def test_comparison_either_side_of_20_mv(offset, fails):
    bench = {"vd1": 0.920, "vd2": 0.766}
    for name in ("vd1", "vd2"):
        ours = dict(bench, **{name: bench[name] + offset})
        if fails:
            with pytest.raises(diode_margin.StudyError, match=f"{INV} case a at tt: {name.upper()} is"):
                diode_margin.compare(ours, bench, "ovphi__adcl_inv_1 case a at tt")
        else:
            assert diode_margin.compare(ours, bench, "here")[name] == pytest.approx(offset)


def test_comparison_catches_swapped_drops():
    with pytest.raises(diode_margin.StudyError, match="VD1"):
        diode_margin.compare({"vd1": 0.766, "vd2": 0.920}, {"vd1": 0.920, "vd2": 0.766}, "here")


# CASES
def test_cases_of_a_nand():
    cases = diode_margin.cases_of(NAND, NAND_PINS)
    assert cases == [("a", ("A",)), ("b", ("B",)), ("ab", ("A", "B"))]
    text = diode_margin.cases_text(NAND, NAND_PINS, cases)
    assert "xhold_a_b b_a vphi vpwr 0 high" in text
    assert f"xdut_ab a_ab b_ab vphi y_ab vpwr 0 {NAND}" in text
    assert "xhold_ab" not in text


def test_cell_without_a_data_pin_fails(tmp_path):
    run = make_run(tmp_path / "run")
    job = (str(run), "tt", "ovphi__adcl_nopin_1", str(tmp_path / "work"), str(ROOT / diode_margin.BENCH), (1e-6,))
    with pytest.raises(diode_margin.StudyError, match="ovphi__adcl_nopin_1 has no data pin"):
        diode_margin.measure_cell(job)


# NGSPICE ANSWERS
def test_answer_is_read():
    cases = [("a", ("A",)), ("b", ("B",))]
    found = diode_margin.read_point((CASES / "answer.txt").read_text(), cases, 1e-6, "answer")
    assert found["b"] == {"vd1": pytest.approx(0.921714), "vd2": pytest.approx(0.7688644)}


@pytest.mark.parametrize("old, new, message", [
    ("vd1_v = 9.217140e-01", "vd1_v = 9.21x140e-01", "not a number"),
    ("vd2_v = 7.688644e-01\n", "", "case b has no vd2_v"),
    ("tau_s = 1.000000e-06", "tau_s = 2.000000e-06", "ran at tau"),
])
def test_garbled_or_short_answer_fails(old, new, message):
    text = (CASES / "answer.txt").read_text().replace(old, new)
    with pytest.raises(diode_margin.StudyError, match=message):
        diode_margin.read_point(text, [("a", ("A",)), ("b", ("B",))], 1e-6, "answer")


# SIGNOFF'S ENERGY BENCH
def test_energy_bench_cases_by_cell_and_moving_pins(tmp_path):
    found = diode_margin.bench_figures(make_run(tmp_path / "run"), "tt")
    assert found[(INV, ("A",))]["case"] == "inv"
    assert found[(NAND, ("B",))]["case"] == "nand_b"
    assert found[(NAND, ("A", "B"))] == {"case": "nand_ab", "vd1": 1.4, "vd2": 0.6}


def test_missing_run_or_energy_log_fails(tmp_path):
    with pytest.raises(diode_margin.StudyError, match="run.sp is missing"):
        diode_margin.bench_figures(tmp_path / "nowhere", "tt")
    run = make_run(tmp_path / "run")
    (run / "spec/energy/tt/run.log").unlink()
    with pytest.raises(diode_margin.StudyError, match="run.log is missing"):
        diode_margin.bench_figures(run, "tt")


# SESSIONS ON STAND-IN CELLS
def test_session_gives_the_stand_in_drops(tmp_path):
    run = make_run(tmp_path / "run")
    job = (str(run), "tt", NAND, str(tmp_path / "work"), str(ROOT / diode_margin.BENCH), (1e-6, 2e-6))
    found = diode_margin.measure_cell(job)
    assert found["vi"] == 5.0
    for tau in (1e-6, 2e-6):
        for case in ("a", "b", "ab"):
            assert found["figures"][tau][case] == {"vd1": pytest.approx(1.4, abs=1e-4), "vd2": pytest.approx(0.6, abs=1e-4)}
    assert (tmp_path / "work" / NAND / "tt/tau_2u.sp").read_text().count("alterparam tau=2u") == 1


def test_report_from_a_run_of_this_tree(tmp_path):
    tree = make_tree(tmp_path / "tree")
    run = gittree.recorded(tree, make_run)
    out = tmp_path / "diode_margin.md"
    record = diode_margin.write(out, run, tree, tmp_path / "work", workers=2)
    text = out.read_text()
    assert f"at {record['commit'][:7]}, then" in text
    # (1.0 + 0.5) / 5 x 1 us for the inverter, (1.4 + 0.6) / 5 x 1 us for the NAND
    assert "| tt | ovphi__adcl_inv_1 | 300.0 (a) | 600.0 (a) | 1200.0 (a) |" in text
    assert "5.160 us" in text and "0.344 x 15.5 us = 5.332 us" in text


def test_case_past_the_tolerance_fails_without_a_report(tmp_path, monkeypatch, capsys):
    tree = make_tree(tmp_path / "tree")
    log = (CASES / "energy_log.txt").read_text().replace(
        "case nand_b\ne_fj = 4.150000e+02\nvd1_v = 1.400000e+00", "case nand_b\ne_fj = 4.150000e+02\nvd1_v = 1.425000e+00")
    run = gittree.recorded(tree, lambda folder: make_run(folder, log))
    out = tmp_path / "diode_margin.md"
    monkeypatch.setattr(diode_margin, "ROOT", tree)
    code = diode_margin.main(["--run", str(run), "--out", str(out), "--work", str(tmp_path / "work"), "--workers", "2"])
    assert code == 2
    assert not out.exists()
    assert "ovphi__adcl_nand2_1 case b at tt: VD1" in capsys.readouterr().err
