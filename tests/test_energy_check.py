import json
import shutil

import pytest

import gittree
from ovphi.studies import energy_check

CORNERS = ["tt_025C_5v00", "ss_125C_4v50"]
CASES = ["inv", "inv_mat", "nand_a"]
VDD = 5.0

# One load: nMOS 0.42 / 0.5 and pMOS 0.55 / 0.5 on A, 0.3 fF from A to VGND, 0.1 fF to Y, 0.05 fF to
# the nMOS source. C0's pMOS half is 1.06 / 4.85.
CELLS = """* cells for the energy check
.subckt ovphi__inv_1 A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=0.5
X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=3 as=0.3 ps=3 w=1.06 l=0.5
Cw0 Y VGND 2e-16
.ends ovphi__inv_1
.subckt ovphi__adcl_inv_1 A VPHI Y VPWR VGND
X0 VGND Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.4 pd=3.4 as=0.8 ps=6.8 w=1.43 l=4.85
X1 VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.6 ps=5.3 w=1.06 l=4.85
X2 pulldown pulldown VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X3 Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X4 pullup pullup VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X5 Y A pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=0.5
Cw0 A VGND 3e-16
Cw1 A Y 1e-16
Cw2 pulldown A 5e-17
Cw3 VPHI Y 4e-17
.ends ovphi__adcl_inv_1
.subckt ovphi__adcl_nand2_1 A B VPHI Y VPWR VGND
X1 VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4.85
X4 pullup A Y VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=0.5
.ends ovphi__adcl_nand2_1
"""

RUN_SP = """* run at tt, 5 V, 25 C
.param vdd=5.0
.include cells.spice
.param tau=1u
.param tedge=1n
VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VSTEP step 0 PULSE({vdd} 0 {2*tau - tedge} {tedge} {tedge} {3*tau - tedge} {6*tau})
.subckt inv_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1
.ends
.subckt inv_mat_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1
.ends
.subckt nand_a_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xhold b vphi vpwr 0 high
xdut a b vphi_dut y vpwr_dut 0 ovphi__adcl_nand2_1
.ends
.subckt load4 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
x4 a vphi z4 vpwr vgnd ovphi__adcl_inv_1
.ends
VPWR_ST vpwr_st 0 {vdd}
xdrive_st step a_st vpwr 0 ovphi__inv_1
xdut_st a_st y_st vpwr_st 0 ovphi__inv_1
xload_st y_st vphi vpwr 0 load4
.tran {tau/2000} {18*tau}
.control
run
set cases = ( CASES )
set static_case = inv
.endc
.param vdd=5.0
.end
""".replace("CASES", " ".join(CASES))

CASE = {"e_fj": 404.8, "e_sw_fj": 869.1, "q_sw_high_fc": 160.0, "q_sw_pwr_fc": 1.0, "q_pwr_rise_fc": -50.8,
        "q_pwr_fall_fc": 51.1, "q_rise_fc": 144.0, "vd1_v": 0.92, "vd2_v": 0.77}
# C0's pMOS half of the inverter, 1.06 / 4.85 um, times the 3.31 V held swing
HALF = 3.9 * 8.854e-12 / 11.75e-9 * 1.06e-12 * 4.85
HAND = HALF * 3.31 * 1e15


def case_figures():
    found = {case: dict(CASE) for case in CASES}
    # the NAND's pMOS half is twice as wide
    found["nand_a"].update(q_pwr_rise_fc=-101.6, q_pwr_fall_fc=102.2)
    return found


def log(cases=None, static=None, drop=None):
    static = static or {"e_static_fj": 368.3, "q_static_fc": 73.66}
    lines = ["static reference", *(f"{name} = {value:.10e}" for name, value in static.items())]
    for case, figures in (cases or case_figures()).items():
        lines.append(f"case {case}")
        lines += [f"{name} = {value:.10e}" for name, value in figures.items() if (case, name) != drop]
    lines += ["against static", "static_ratio = 1.099"]
    return "\n".join(lines) + "\n"


def make_run(folder, text=None):
    for corner in CORNERS:
        path = folder / "spec/energy" / corner
        path.mkdir(parents=True)
        (path / "run.sp").write_text(RUN_SP)
        (path / "cells.spice").write_text(CELLS)
        (path / "run.log").write_text(text if text is not None else log())
    return folder


# EDGE ENERGY
def edge_figures(ratio, charge=161.0):
    return {"e_sw_fj": ratio * VDD * charge, "q_sw_high_fc": charge - 1.0, "q_sw_pwr_fc": 1.0}


@pytest.mark.parametrize("ratio, fails", [(0.9005, False), (0.8995, True), (1.0995, False), (1.1005, True),
                                          (2.0, True), (0.5, True)])
def test_edge_check_just_past_its_range(ratio, fails):
    figures = edge_figures(ratio)
    if fails:
        with pytest.raises(energy_check.CheckError, match="outside 0.9 to 1.1"):
            energy_check.edge_check("inv", figures, VDD)
    else:
        assert energy_check.edge_check("inv", figures, VDD)["ratio"] == pytest.approx(ratio)


def test_edge_check_against_hand_calculation():
    # 869.1 fJ against 5 V x (160 + 1) fC = 805 fJ leaves 64.1 fJ to the edges
    row = energy_check.edge_check("inv", {"e_sw_fj": 869.1, "q_sw_high_fc": 160.0, "q_sw_pwr_fc": 1.0}, VDD)
    assert row["held"] == pytest.approx(805.0)
    assert row["edges"] == pytest.approx(64.1)
    assert row["ratio"] == pytest.approx(869.1 / 805.0)


def test_edge_check_with_charge_taken_while_vphi_is_low_fails():
    # a window swapped onto the low plateaus sees the charge coming back
    with pytest.raises(energy_check.CheckError, match="no charge at V_I"):
        energy_check.edge_check("inv", {"e_sw_fj": 869.1, "q_sw_high_fc": -158.0, "q_sw_pwr_fc": 1.0}, VDD)


@pytest.mark.parametrize("bad", [0, -1])
def test_edge_check_fails_on_any_case(tmp_path, bad):
    cases = case_figures()
    cases[CASES[bad]]["e_sw_fj"] = 2 * CASE["e_sw_fj"]
    run = make_run(tmp_path, log(cases))
    failures = energy_check.check_corner(run, CORNERS[0], simulate=False)["failures"]
    assert len(failures) == 1 and f"case {CASES[bad]}: e_sw" in failures[0]


# ROW 24
@pytest.mark.parametrize("half", ["rise", "fall"])
@pytest.mark.parametrize("ratio, fails", [(0.8005, False), (0.7995, True), (1.1995, False), (1.2005, True),
                                          (2.0, True), (0.5, True)])
def test_row24_check_just_past_its_range(half, ratio, fails):
    figures = dict(CASE, q_pwr_rise_fc=-HAND, q_pwr_fall_fc=HAND)
    figures[f"q_pwr_{half}_fc"] *= ratio
    if fails:
        with pytest.raises(energy_check.CheckError, match=f"the {half} half .* outside 0.8 to 1.2"):
            energy_check.row24_check("inv", figures, HALF, VDD)
    else:
        assert energy_check.row24_check("inv", figures, HALF, VDD)[f"{half}_ratio"] == pytest.approx(ratio)


def test_row24_check_with_the_halves_swapped_fails():
    figures = dict(CASE, q_pwr_rise_fc=51.1, q_pwr_fall_fc=-50.8)
    with pytest.raises(energy_check.CheckError, match="rise half"):
        energy_check.row24_check("inv", figures, HALF, VDD)


def test_row24_takes_each_case_cell(tmp_path):
    run = make_run(tmp_path)
    assert energy_check.cell_of(RUN_SP, "nand_a", "run.sp") == "ovphi__adcl_nand2_1"
    cases = case_figures()
    # the NAND's figures against the inverter's half would read 2.0
    cases["nand_a"].update(q_pwr_rise_fc=-50.8, q_pwr_fall_fc=51.1)
    (run / "spec/energy" / CORNERS[0] / "run.log").write_text(log(cases))
    failures = energy_check.check_corner(run, CORNERS[0], simulate=False)["failures"]
    assert len(failures) == 1 and "case nand_a: VPWR charge of the rise half is 0.508" in failures[0]


def test_cell_with_two_pmos_halves_fails():
    text = CELLS.replace("X1 VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4.85",
                         "X1 VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4.85\n"
                         "X2 VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4.85")
    with pytest.raises(energy_check.CheckError, match="2 C0 pMOS halves"):
        energy_check.pmos_half(text, "ovphi__adcl_nand2_1", "cells.spice")


# STATIC REFERENCE


@pytest.mark.parametrize("ratio, fails", [(0.9005, False), (0.8995, True), (1.0995, False), (1.1005, True),
                                          (2.0, True), (0.5, True)])
def test_static_check_just_past_its_range(ratio, fails):
    static = {"e_static_fj": ratio * 300.0}
    if fails:
        with pytest.raises(energy_check.CheckError, match="outside 0.9 to 1.1"):
            energy_check.static_check(static, 240.0, 60.0)
    else:
        assert energy_check.static_check(static, 240.0, 60.0) == pytest.approx(ratio)


def test_load_capacitance_against_hand_calculation():
    capacitance = energy_check.load_capacitance(CELLS, "cells.spice")
    oxide_n = 3.9 * 8.854e-12 / 11.6e-9
    oxide_p = 3.9 * 8.854e-12 / 11.75e-9
    assert capacitance["gate"] == pytest.approx(oxide_n * 0.21e-12 + oxide_p * 0.275e-12)
    # nMOS gate and both overlaps, pMOS drain overlap, A to Y and A to the nMOS source
    follow = oxide_n * 0.21e-12 + 2 * 2.754679e-10 * 0.42e-6 + 1.94171e-10 * 0.55e-6 + 1e-16 + 5e-17
    assert capacitance["follow"] == pytest.approx(follow)
    assert capacitance["wire"] == pytest.approx(4.5e-16)


def test_fanout_estimate_against_hand_calculation():
    # 1 fF a load, four loads, 3.31 V of held swing: 13.24 fC, 66.2 fJ at 5 V
    estimate = energy_check.fanout_estimate(4, {"follow": 1e-15}, VDD, 0.92, 0.77)
    assert estimate == pytest.approx(66.2)


def test_fanout_estimate_without_a_swing_fails():
    with pytest.raises(energy_check.CheckError, match="no held swing"):
        energy_check.fanout_estimate(4, {"follow": 1e-15}, VDD, 3.0, 2.5)


def test_driver_capacitance_against_hand_calculation():
    found = energy_check.driver_capacitance(CELLS, "ovphi__inv_1", "cells.spice")
    assert found["drain"] == pytest.approx(8.31e-4 * 0.2e-12 + 8.643094e-11 * 2e-6
                                           + 7.408e-4 * 0.3e-12 + 9.960545e-11 * 3e-6)
    assert found["wire"] == pytest.approx(2e-16)


def test_load_without_a_pmos_on_a_fails():
    text = CELLS.replace("X5 Y A pullup", "X5 Y B pullup")
    with pytest.raises(energy_check.CheckError, match="no nMOS and pMOS on A"):
        energy_check.load_capacitance(text, "cells.spice")


def test_garbled_device_size_fails():
    text = CELLS.replace("X3 Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42", "X3 Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.4x2")
    with pytest.raises(energy_check.CheckError, match="not a number"):
        energy_check.load_capacitance(text, "cells.spice")


# IDLE RUN
def test_idle_deck_grounds_the_loads_vphi_alone():
    deck = energy_check.idle_deck(RUN_SP, energy_check.header_of(RUN_SP, "run.sp"), "run.sp")
    assert "xload_st y_st 0 vpwr 0 load4" in deck
    assert "xdut_st a_st y_st vpwr_st 0 ovphi__inv_1" in deck
    assert ".param tau=5e-08" in deck and ".param tau=1u" not in deck
    assert "VPHI " not in deck
    assert "from=6e-07 to=9e-07" in deck


@pytest.mark.parametrize("line", ["VSTEP step", "xdut_st a_st", "xload_st y_st"])
def test_idle_deck_without_a_static_line_fails(line):
    text = "\n".join(row for row in RUN_SP.splitlines() if not row.startswith(line))
    with pytest.raises(energy_check.CheckError, match="energy_check: run.sp"):
        energy_check.idle_deck(text, energy_check.header_of(text, "run.sp"), "run.sp")


def test_idle_run_measures_the_static_supply(tmp_path):
    # stand-in cells: the static cell leaks 1 MOhm from its supply, so halves 12 to 17 of 50 ns draw
    # 5 V x 300 ns / 1 MOhm = 1500 fC
    run = make_run(tmp_path / "run")
    folder = run / "spec/energy" / CORNERS[0]
    (folder / "cells.spice").write_text(
        ".subckt ovphi__inv_1 A Y VPWR VGND\nR0 VPWR VGND 1e6\nR1 A Y 1e9\n.ends\n"
        ".subckt ovphi__adcl_inv_1 A VPHI Y VPWR VGND\nC0 A VGND 1f\n.ends\n")
    charge = energy_check.idle_run(run, CORNERS[0], tmp_path / "work")
    assert charge == pytest.approx(1500.0, rel=1e-3)


def test_idle_run_that_ngspice_refuses_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec/energy" / CORNERS[0] / "cells.spice").write_text(".subckt ovphi__inv_1 A Y\n.ends\n")
    with pytest.raises(energy_check.CheckError, match="ngspice failed"):
        energy_check.idle_run(run, CORNERS[0], tmp_path / "work")


@pytest.mark.parametrize("text", ["", "q_idle_fc = 4.9x\n", "q_idle_fc = 1\nq_idle_fc = 2\n"])
def test_idle_output_missing_or_garbled_fails(text):
    with pytest.raises(energy_check.CheckError):
        energy_check.parse_idle(text, "idle.log")


# LOGS
def test_corner_figures_are_read(tmp_path):
    run = make_run(tmp_path)
    result = energy_check.check_corner(run, CORNERS[0], simulate=False)
    assert [row["case"] for row in result["edges"]] == CASES
    assert result["static"]["e_static_fj"] == pytest.approx(368.3)
    assert [row["case"] for row in result["row24"]] == CASES
    assert result["row24"][0]["hand"] == pytest.approx(HAND)
    assert result["row24"][2]["hand"] == pytest.approx(2 * HAND)


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec/energy" / CORNERS[1] / "run.log").unlink()
    with pytest.raises(energy_check.CheckError, match="run log .* is missing"):
        energy_check.check_corner(run, CORNERS[1], simulate=False)


@pytest.mark.parametrize("figure", ["q_sw_high_fc", "q_sw_pwr_fc", "e_sw_fj", "q_pwr_rise_fc", "vd1_v"])
def test_missing_figure_fails(tmp_path, figure):
    run = make_run(tmp_path, log(drop=("inv_mat", figure)))
    with pytest.raises(energy_check.CheckError, match=f"case inv_mat has no {figure}"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


def test_missing_case_and_static_reference_fail(tmp_path):
    run = make_run(tmp_path, log().replace("case nand_a", "case nand_b"))
    with pytest.raises(energy_check.CheckError, match="no case nand_a"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)
    shutil.rmtree(tmp_path / "spec")
    run = make_run(tmp_path, log().replace("static reference", "reference"))
    with pytest.raises(energy_check.CheckError, match="no static reference"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


def test_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path, log().replace("e_sw_fj = 8.6910000000e+02", "e_sw_fj = 8.69x0e+02", 1))
    with pytest.raises(energy_check.CheckError, match="not a number"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


def test_log_with_an_ngspice_error_fails(tmp_path):
    run = make_run(tmp_path, log() + "Error: no such vector q_top1\n")
    with pytest.raises(energy_check.CheckError, match="ngspice says"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


def test_deck_without_cases_or_vdd_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec/energy" / CORNERS[0] / "run.sp"
    path.write_text(RUN_SP.replace("set cases", "set chains"))
    with pytest.raises(energy_check.CheckError, match="no list of cases"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)
    path.write_text(RUN_SP.replace(".param vdd=5.0\n.include", ".include", 1))
    with pytest.raises(energy_check.CheckError, match="sets vdd 0 times"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


# SECTION
def test_section_replaced_and_the_rest_kept():
    text = f"# Title\n\nBefore.\n\n{energy_check.BEGIN}\nold line\n{energy_check.END}\n\nAfter.\n"
    new = energy_check.replace_section(text, "new line", "doc.md")
    assert new == f"# Title\n\nBefore.\n\n{energy_check.BEGIN}\nnew line\n{energy_check.END}\n\nAfter.\n"


@pytest.mark.parametrize("text", [
    "# Title\n", f"{energy_check.BEGIN}\n", f"{energy_check.END}\n{energy_check.BEGIN}\n",
    f"{energy_check.BEGIN}\n{energy_check.END}\n{energy_check.BEGIN}\n{energy_check.END}\n"])
def test_section_without_one_pair_of_markers_fails(text):
    with pytest.raises(energy_check.CheckError, match="needs one"):
        energy_check.replace_section(text, "new line", "doc.md")


# RUN RECORD
@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "project"
    (root / "benches/measure").mkdir(parents=True)
    (root / "doc/results").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "benches/energy.sp").write_text("energy bench\n")
    (root / "benches/measure/energy.inc").write_text("energy measure\n")
    (root / "benches/edge_grid.inc").write_text("edge grid\n")
    (root / "signoff/ovphi.limits.toml").write_text(
        "".join(f'[[corner]]\nname = "{corner}"\n' for corner in CORNERS))
    (root / "doc/results/adcl_inv.md").write_text(
        f"# ADCL inverters\n\nKept.\n\n{energy_check.BEGIN}\nplaceholder\n{energy_check.END}\n\nAlso kept.\n")
    gittree.commit_all(root)
    return root


def recorded_run(root):
    def run_with_report(folder):
        run = make_run(folder)
        (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
        return run
    return gittree.recorded(root, run_with_report)


def arguments(root, run):
    return ["--run", str(run), "--root", str(root), "--limits", str(root / "signoff/ovphi.limits.toml"),
            "--source", str(root / "doc/results/adcl_inv.md"), "--work", str(root / "build/work")]


@pytest.fixture
def no_idle_run(monkeypatch):
    # the idle run needs the kit; 275 fJ idle and the 73.7 fJ estimate put 368.3 fJ at 1.056
    monkeypatch.setattr(energy_check, "idle_run", lambda run, corner, work: 55.0)


def test_recorded_run_writes_the_section(tree, no_idle_run):
    run = recorded_run(tree)
    assert energy_check.main(arguments(tree, run)) == 0
    text = (tree / "doc/results/adcl_inv.md").read_text()
    commit = gittree.git(tree, "rev-parse", "HEAD")
    assert f"Run: `make test` at {commit[:7]}" in text
    assert text.startswith("# ADCL inverters\n\nKept.\n\n")
    assert text.endswith(f"{energy_check.END}\n\nAlso kept.\n")
    assert "placeholder" not in text
    assert "| ss_125C_4v50 | nand_a | 869.1 | 160.0 | 1.00 | 805.0 | +64.1 | 1.080 |" in text


def test_copy_leaves_the_source(tree, no_idle_run):
    run = recorded_run(tree)
    out = tree / "build/results/adcl_inv.md"
    out.parent.mkdir(parents=True)
    assert energy_check.main([*arguments(tree, run), "--out", str(out)]) == 0
    assert "placeholder" in (tree / "doc/results/adcl_inv.md").read_text()
    assert "## Energy checks" in out.read_text()


def test_run_without_record_is_refused(tree, no_idle_run, capsys):
    run = make_run(tree / "build/signoff/ovphi")
    assert energy_check.main(arguments(tree, run)) == 2
    assert "run.json is missing" in capsys.readouterr().err


def test_bench_changed_after_the_run_is_refused(tree, no_idle_run, capsys):
    run = recorded_run(tree)
    (tree / "benches/measure/energy.inc").write_text("energy measure, changed\n")
    assert energy_check.main(arguments(tree, run)) == 2
    assert "energy.inc changed since the run" in capsys.readouterr().err
    assert "placeholder" in (tree / "doc/results/adcl_inv.md").read_text()


def test_edge_grid_changed_after_the_run_is_refused(tree, no_idle_run, capsys):
    run = recorded_run(tree)
    (tree / "benches/edge_grid.inc").write_text("edge grid, changed\n")
    assert energy_check.main(arguments(tree, run)) == 2
    assert "edge_grid.inc changed since the run" in capsys.readouterr().err


def test_section_renewed_after_the_document_changed(tree, no_idle_run):
    # the document only receives the section, so a later edit of its other text is no other tree
    run = recorded_run(tree)
    document = tree / "doc/results/adcl_inv.md"
    document.write_text(document.read_text().replace("Also kept.", "Also kept, edited."))
    gittree.commit_all(tree, "edit")
    assert energy_check.main(arguments(tree, run)) == 0
    assert "Also kept, edited." in document.read_text()
    assert "## Energy checks" in document.read_text()


def test_failed_check_writes_nothing(tree, monkeypatch, capsys):
    monkeypatch.setattr(energy_check, "idle_run", lambda run, corner, work: 100.0)
    run = recorded_run(tree)
    assert energy_check.main(arguments(tree, run)) == 2
    error = capsys.readouterr().err
    assert "tt_025C_5v00: energy_check: static reference 368.3 fJ" in error
    assert "ss_125C_4v50: energy_check: static reference 368.3 fJ" in error
    assert "placeholder" in (tree / "doc/results/adcl_inv.md").read_text()


def test_every_failed_check_is_reported(tree, no_idle_run, capsys):
    run = recorded_run(tree)
    cases = case_figures()
    cases["inv"]["e_sw_fj"] = 0.5 * CASE["e_sw_fj"]
    cases["nand_a"]["q_pwr_fall_fc"] = -102.2
    (run / "spec/energy" / CORNERS[1] / "run.log").write_text(log(cases))
    assert energy_check.main(arguments(tree, run)) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 2
    assert error[0].startswith("ss_125C_4v50: energy_check: case inv: e_sw")
    assert error[1].startswith("ss_125C_4v50: energy_check: case nand_a: VPWR charge of the fall half")


def test_garbled_vdd_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec/energy" / CORNERS[0] / "run.sp").write_text(RUN_SP.replace(".param vdd=5.0\n.include", ".param vdd=5.0x\n.include", 1))
    with pytest.raises(energy_check.CheckError, match="not a number"):
        energy_check.check_corner(run, CORNERS[0], simulate=False)


def test_source_outside_the_tree_is_refused(tree, no_idle_run, tmp_path, capsys):
    run = recorded_run(tree)
    outside = tmp_path / "adcl_inv.md"
    outside.write_text((tree / "doc/results/adcl_inv.md").read_text())
    assert energy_check.main([*arguments(tree, run)[:-4], "--source", str(outside)]) == 2
    assert "is not in the tree" in capsys.readouterr().err
