import json
import pathlib
import re
import shutil

import pytest

import gittree
from ovphi.studies import energy_check, energy_edges

STANDINS = pathlib.Path(__file__).resolve().parent / "cases/energy_check"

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
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VSTEP step 0 PULSE({vdd} 0 {2*tau - tedge} {tedge} {tedge} {3*tau - tedge} {6*tau})
.subckt inv_case data vphi vpwr vphi_dut vpwr_dut y
xdrive data vphi a vpwr 0 ovphi__adcl_inv_1
xdut a vphi_dut y vpwr_dut 0 ovphi__adcl_inv_1
xload y vphi vpwr 0 load4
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
VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})
VPWR_SW_INV vpwr_sw_inv 0 {vdd}
xsw_inv data vphi vpwr vphi_sw_inv vpwr_sw_inv y_sw_inv inv_case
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

# A quiet edge moves 5.7 fC for 14.25 fJ, half of V_I q. The rising edge of half 12 draws 14.3 fC beyond that
# for 65.75 fJ more, and the falling edge of half 15 gives back 4.3 fC more for 1.65 fJ, which leaves the
# 64.1 fJ edge term within -21.5 to 71.5 fJ.
EDGE = {"q_edge12_fc": 20.0, "q_edge13_fc": -5.7, "q_edge14_fc": 5.7, "q_edge15_fc": -10.0, "q_edge16_fc": 5.7,
        "q_edge17_fc": -5.7, "e_edge12_fj": 80.0, "e_edge13_fj": -14.25, "e_edge14_fj": 14.25, "e_edge15_fj": -15.9,
        "e_edge16_fj": 14.25, "e_edge17_fj": -14.25}
CASE = {"e_fj": 404.8, "e_sw_fj": 869.1, "q_sw_high_fc": 160.0, "q_sw_pwr_fc": 1.0, "q_pwr_rise_fc": -50.8,
        "q_pwr_fall_fc": 51.1, "q_rise_fc": 144.0, "vd1_v": 0.92, "vd2_v": 0.77, **EDGE}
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
    # the band, and the edge term against the energy within the edges
    assert len(failures) == 2
    assert f"case {CASES[bad]}: e_sw" in failures[0]
    assert f"case {CASES[bad]}: the edge term" in failures[1]


# EDGE BOUND
def bound_figures(**changes):
    figures = dict(CASE)
    figures.update(changes)
    return figures


def with_edge_term(target):
    """CASE with its edge term moved to target, and the energy within the edge of half 12 with it."""
    return bound_figures(e_sw_fj=CASE["e_sw_fj"] + target - 64.1, e_edge12_fj=80.0 + target - 64.1)


def test_edge_bound_against_hand_calculation():
    row = energy_check.edge_bound("inv", CASE, VDD)
    assert row["edges"] == pytest.approx(64.1)
    assert row["within"] == pytest.approx(64.1)
    assert row["capacitive"] == pytest.approx(5.7)
    assert (row["quiet_low"], row["quiet_high"]) == pytest.approx((0.5, 0.5))
    assert (row["low"], row["high"]) == pytest.approx((-21.5, 71.5))
    assert row["share"] == pytest.approx(64.1 / 71.5)


@pytest.mark.parametrize("half", [13, 14, 16, 17])
@pytest.mark.parametrize("ratio, fails", [(0.4805, False), (0.4795, True), (0.5195, False), (0.5205, True)])
def test_quiet_edge_just_past_its_range(half, ratio, fails):
    figures = bound_figures(**{f"e_edge{half}_fj": ratio * VDD * EDGE[f"q_edge{half}_fc"]})
    if fails:
        with pytest.raises(energy_check.CheckError, match=f"quiet edge of half {half} .* outside 0.48 to 0.52"):
            energy_check.edge_bound("inv", figures, VDD)
    else:
        row = energy_check.edge_bound("inv", figures, VDD)
        assert ratio in (pytest.approx(row["quiet_low"]), pytest.approx(row["quiet_high"]))


@pytest.mark.parametrize("charge", [0.05, 5.7])
def test_quiet_edge_without_its_charge_fails(charge):
    # edges that the windows miss move next to nothing, and a falling edge that draws has its sense wrong
    with pytest.raises(energy_check.CheckError, match="the edge of half 13 moves .* not given back"):
        energy_check.edge_bound("inv", bound_figures(q_edge13_fc=charge), VDD)


@pytest.mark.parametrize("offset, fails", [(1.99, False), (2.01, True), (-1.99, False), (-2.01, True)])
def test_edge_term_against_the_edges_just_past_its_limit(offset, fails):
    figures = bound_figures(e_sw_fj=CASE["e_sw_fj"] + offset)
    if fails:
        with pytest.raises(energy_check.CheckError, match="the edge term .* fJ from the 64.10 fJ measured within"):
            energy_check.edge_bound("inv", figures, VDD)
    else:
        assert energy_check.edge_bound("inv", figures, VDD)["within"] == pytest.approx(64.1)


@pytest.mark.parametrize("target, fails", [(71.5 * 0.999, False), (71.5 * 1.001, True), (-21.5 * 0.999, False),
                                           (-21.5 * 1.001, True)])
def test_edge_term_just_past_its_bound(target, fails):
    figures = with_edge_term(target)
    if fails:
        with pytest.raises(energy_check.CheckError, match="outside -21.50 to 71.50 fJ"):
            energy_check.edge_bound("inv", figures, VDD)
    else:
        assert energy_check.edge_bound("inv", figures, VDD)["edges"] == pytest.approx(target)


def test_doubled_edge_term_fails():
    # doubled in e_sw alone, and doubled in e_sw and in the edge of half 12 together
    with pytest.raises(energy_check.CheckError, match="the edge term 128.20 fJ is \\+64.10 fJ from"):
        energy_check.edge_bound("inv", bound_figures(e_sw_fj=CASE["e_sw_fj"] + 64.1), VDD)
    with pytest.raises(energy_check.CheckError, match="the edge term 128.20 fJ is outside"):
        energy_check.edge_bound("inv", with_edge_term(128.2), VDD)


# RECORDED BENCH FIGURES
# Figures of the bench at tt (three of its cases) as it ran, without its edge grid, at tau/20 without its
# grid and with its switched edges 5 ns late, and of the rerun of case inv on the clean and the late deck.
def recorded(tmp_path, monkeypatch, bench, again="rerun_tt.txt"):
    run = make_run(tmp_path, (STANDINS / bench).read_text())
    figures = energy_check.parse_rerun((STANDINS / again).read_text(), "inv", again)
    monkeypatch.setattr(energy_check, "rerun", lambda run, corner, work: figures)
    return energy_check.edge_checks(run, CORNERS[0], tmp_path / "work")


def test_recorded_bench_passes(tmp_path, monkeypatch):
    result = recorded(tmp_path, monkeypatch, "bench_tt.txt")
    assert result["failures"] == []
    assert [row["case"] for row in result["bounds"]] == CASES
    assert result["bounds"][0]["edges"] == pytest.approx(8.969, abs=1e-3)
    assert result["rerun"]["moved"] == pytest.approx(864.3644 / 863.6504 - 1, abs=1e-6)


@pytest.mark.parametrize("bench, message", [
    ("bench_no_grid_tt.txt", "case inv: the bench's e_sw 872.0 fJ is \\+0.97% from the rerun's 863.7 fJ"),
    ("bench_tau20_no_grid_tt.txt", "case inv: the bench's e_sw 906.8 fJ is \\+5.00% from the rerun's 863.7 fJ")])
def test_recorded_bench_without_its_grid_fails(tmp_path, monkeypatch, bench, message):
    failures = recorded(tmp_path, monkeypatch, bench)["failures"]
    assert len(failures) == 4
    for failure, case in zip(failures, CASES):
        assert f"case {case}: the quiet edge of half 13" in failure
    assert re.search(message, failures[3])


def test_recorded_bench_with_late_edges_fails(tmp_path, monkeypatch):
    failures = recorded(tmp_path, monkeypatch, "bench_shifted_tt.txt", "rerun_shifted_tt.txt")["failures"]
    assert len(failures) == 4
    for failure, case in zip(failures, CASES):
        assert f"case {case}: the edge of half 13 moves" in failure
    assert "case inv: the bench's edge term -87.27 fJ is +3.03 fJ from the rerun's -90.30 fJ" in failures[3]


def test_recorded_bench_with_a_doubled_edge_term_fails(tmp_path, monkeypatch):
    text = (STANDINS / "bench_tt.txt").read_text().replace("e_sw_fj = 8.6436440000e+02", "e_sw_fj = 8.7333300000e+02")
    failures = recorded(tmp_path, monkeypatch, "bench_tt.txt")["failures"]
    assert failures == []
    (tmp_path / "spec/energy" / CORNERS[0] / "run.log").write_text(text)
    failures = energy_check.edge_checks(tmp_path, CORNERS[0], tmp_path / "work")["failures"]
    assert len(failures) == 2
    assert "case inv: the edge term 17.94 fJ is +8.43 fJ from the 9.51 fJ measured within the edges" in failures[0]
    assert "case inv: the bench's e_sw 873.3 fJ is +1.12% from the rerun's 863.7 fJ" in failures[1]


# RERUN
@pytest.mark.parametrize("ratio, fails", [(1.0029, False), (1.0031, True), (0.9971, False), (0.9969, True)])
def test_rerun_e_sw_just_past_its_limit(ratio, fails):
    # the rerun's e_sw and held charge scale together, so its edge term scales with them
    again = dict(CASE, e_sw_fj=CASE["e_sw_fj"] / ratio, q_sw_high_fc=(CASE["e_sw_fj"] / ratio - 64.1) / VDD - 1.0)
    if fails:
        with pytest.raises(energy_check.CheckError, match="the bench's e_sw 869.1 fJ is .* more than 0.3%"):
            energy_check.rerun_check("inv", CASE, again, VDD)
    else:
        assert energy_check.rerun_check("inv", CASE, again, VDD)["moved"] == pytest.approx(ratio - 1)


@pytest.mark.parametrize("offset, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_rerun_edge_term_just_past_its_limit(offset, fails):
    again = dict(CASE, q_sw_high_fc=CASE["q_sw_high_fc"] + offset / VDD)
    if fails:
        with pytest.raises(energy_check.CheckError, match="the bench's edge term 64.10 fJ .* more than 1.0 fJ"):
            energy_check.rerun_check("inv", CASE, again, VDD)
    else:
        row = energy_check.rerun_check("inv", CASE, again, VDD)
        assert row["bench_edges"] - row["rerun_edges"] == pytest.approx(offset)


def test_rerun_without_energy_fails():
    with pytest.raises(energy_check.CheckError, match="rerun of case inv gives e_sw"):
        energy_check.rerun_check("inv", CASE, dict(CASE, e_sw_fj=0.0), VDD)


@pytest.mark.parametrize("text, message", [
    ("", "no case inv"), ("case inv\ne_sw_fj = 8.6e2\n", "has no q_sw_high_fc"),
    ((STANDINS / "rerun_tt.txt").read_text().replace("e_edge15_fj = -1.83106e+01", "e_edge15_fj = -1.83x06e+01"),
     "not a number"),
    ((STANDINS / "rerun_tt.txt").read_text() + "Error: measure e_edge17 failed\n", "ngspice says")])
def test_rerun_output_missing_or_garbled_fails(text, message):
    with pytest.raises(energy_check.CheckError, match=message):
        energy_check.parse_rerun(text, "inv", "rerun.log")


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("0.2n", 0.2e-9), ("5", 5.0), ("{tau/2 - tedge/2}", 0.4995e-6),
                                         ("{2*tau}", 2e-6), ("{tau - tedge + 5n}", 1.004e-6), ("{-tedge}", -1e-9),
                                         ("4.5e-1", 0.45), ("2meg", 2e6)])
def test_values_of_the_deck(text, value):
    assert energy_check.value_of(text, {"tau": 1e-6, "tedge": 1e-9}, "run.sp") == pytest.approx(value)


@pytest.mark.parametrize("text", ["{tau/2 - width}", "{exp(tau)}", "{tau ** 2}", "{tau/(tedge - tedge)}", "1x",
                                  "{tau/2 -}"])
def test_values_beyond_arithmetic_fail(text):
    with pytest.raises(energy_check.CheckError, match="energy_check: run.sp"):
        energy_check.value_of(text, {"tau": 1e-6, "tedge": 1e-9}, "run.sp")


def test_switched_edges_from_the_deck():
    names, edges = energy_check.switched_edges(RUN_SP, "inv", "run.sp")
    assert names == pytest.approx({"tau": 1e-6, "tedge": 1e-9, "vdd": 5.0})
    assert [time for time, _ in edges] == pytest.approx([(half + 0.5) * 1e-6 - 0.5e-9 for half in range(12, 18)])
    assert [length for _, length in edges] == pytest.approx([1e-9] * 6)


@pytest.mark.parametrize("change, message", [
    ("VPHI_SW_INV vphi_sw_inv 0 PWL(0 0 1u {vdd})", "not a PULSE source"),
    ("VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2} {tedge} {tedge} {tau - tedge})", "6 PULSE values, not 7"),
    ("VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2} 0 {tedge} {tau - tedge} {2*tau})", "no edges that repeat"),
    ("", "0 lines like VPHI_SW_inv"),
    ("VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})\n"
     "VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2} {tedge} {tedge} {tau - tedge} {2*tau})", "2 lines like")])
def test_switched_source_that_is_not_read_fails(change, message):
    text = RUN_SP.replace(
        "VPHI_SW_INV vphi_sw_inv 0 PULSE(0 {vdd} {tau/2 - tedge/2} {tedge} {tedge} {tau - tedge} {2*tau})", change)
    with pytest.raises(energy_check.CheckError, match=message):
        energy_check.switched_edges(text, "inv", "run.sp")


def grid_of(deck):
    return [float(line.split()[1]) for line in deck.splitlines() if line.startswith("+ ")][:-1]


@pytest.mark.parametrize("delay, shift", [("{tau/2 - tedge/2}", 0.0), ("{tau/2 - tedge/2 + 5n}", 5e-9)])
def test_rerun_grid_follows_the_switched_source(delay, shift):
    text = RUN_SP.replace("PULSE(0 {vdd} {tau/2 - tedge/2}", f"PULSE(0 {{vdd}} {delay}")
    deck, edges = energy_check.rerun_deck(text, energy_check.header_of(text, "run.sp"), "run.sp")
    points = grid_of(deck)
    # 2151 points an edge: 0.5 ns before it, its 1 ns and 20 ns after, every 10 ps
    assert len(points) == 6 * 2151
    assert points[0] == pytest.approx(12.5e-6 - 0.5e-9 - 0.5e-9 + shift, abs=1e-15)
    assert points[2150] == pytest.approx(12.5e-6 + 0.5e-9 + 20e-9 + shift, abs=1e-15)
    assert points[2151] == pytest.approx(13.5e-6 - 1e-9 + shift, abs=1e-15)
    assert max(b - a for a, b in zip(points[:2151], points[1:2151])) == pytest.approx(10e-12, abs=1e-15)


def test_rerun_deck_holds_one_switched_case_and_no_edge_grid():
    deck, _ = energy_check.rerun_deck(RUN_SP, energy_check.header_of(RUN_SP, "run.sp"), "run.sp")
    for line in ["VDATA data 0 PULSE", "xsw_inv data vphi vpwr vphi_sw_inv vpwr_sw_inv y_sw_inv inv_case",
                 "VPWR_SW_INV vpwr_sw_inv 0 {vdd}", ".subckt load4 a vphi vpwr vgnd", ".subckt inv_case ",
                 "xload y vphi vpwr 0 load4", ".option minbreak=1e-12", ".tran 1e-09 1.8e-05",
                 "meas tran e_sw integ p_sw from=1.2e-05 to=1.8e-05",
                 "meas tran q_top2 integ i_sw from=1.45005e-05 to=1.54995e-05",
                 "meas tran e_edge15 integ p_sw_phi from=1.54995e-05 to=1.55005e-05"]:
        assert line in deck, line
    for absent in ["VGRID", "edge_grid", "xinv_mat", "xdut_st", "VPHI_INV ", ".subckt nand_a_case"]:
        assert absent not in deck, absent


def test_rerun_measures_a_switched_resistor(tmp_path):
    # stand-in cells: each inverter is 2 MOhm from VPHI to VGND, so the switched copy draws V/R on its three
    # plateaus and V tedge / (2 R) over each edge, for V^2 tedge / (3 R)
    run = make_run(tmp_path / "run")
    (run / "spec/energy" / CORNERS[0] / "cells.spice").write_text(
        ".subckt ovphi__adcl_inv_1 A VPHI Y VPWR VGND\nR0 VPHI VGND 2e6\nR1 A Y 1e9\n.ends\n")
    figures = energy_check.rerun(run, CORNERS[0], tmp_path / "work")
    resistance, tau, tedge = 2e6, 1e-6, 1e-9
    assert figures["q_sw_high_fc"] == pytest.approx(3 * VDD * (tau - tedge) / resistance * 1e15, rel=1e-4)
    assert figures["q_sw_pwr_fc"] == pytest.approx(0.0, abs=1e-6)
    assert figures["e_sw_fj"] == pytest.approx((3 * VDD ** 2 * (tau - tedge) + 2 * VDD ** 2 * tedge) / resistance
                                               * 1e15, rel=1e-4)
    for half in range(12, 18):
        assert figures[f"q_edge{half}_fc"] == pytest.approx(VDD * tedge / (2 * resistance) * 1e15, rel=1e-3)
        assert figures[f"e_edge{half}_fj"] == pytest.approx(VDD ** 2 * tedge / (3 * resistance) * 1e15, rel=1e-3)


def test_rerun_that_ngspice_refuses_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec/energy" / CORNERS[0] / "cells.spice").write_text(".subckt ovphi__adcl_inv_1 A\n.ends\n")
    with pytest.raises(energy_check.CheckError, match="ngspice failed on .*rerun.sp"):
        energy_check.rerun(run, CORNERS[0], tmp_path / "work")


def test_deck_without_the_rerun_case_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec/energy" / CORNERS[0] / "run.sp").write_text(RUN_SP.replace("set cases = ( inv ", "set cases = ( "))
    with pytest.raises(energy_check.CheckError, match="does not run case inv, which is rerun"):
        energy_check.edge_checks(run, CORNERS[0], tmp_path / "work")


# EDGES ALONE
def test_edges_alone_pass_and_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(energy_check, "rerun", lambda run, corner, work: dict(CASE))
    run = make_run(tmp_path / "run")
    assert energy_edges.main(["--run", str(run), "--work", str(tmp_path / "work")]) == 0
    assert "tt_025C_5v00 inv: edge term 64.10 fJ, bound -21.50 to 71.50 fJ" in capsys.readouterr().out
    cases = case_figures()
    cases["inv_mat"]["q_edge13_fc"] = 0.0
    (run / "spec/energy" / CORNERS[1] / "run.log").write_text(log(cases))
    assert energy_edges.main(["--run", str(run), "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err == "ss_125C_4v50: energy_check: case inv_mat: the edge of half 13 moves 0.00 fC, not given back\n"
    assert energy_edges.main(["--run", str(run), "--work", str(tmp_path / "work"), "--corner", CORNERS[0]]) == 0


@pytest.mark.parametrize("make", [lambda folder: folder, lambda folder: make_run(folder, log(drop=("inv", "e_edge14_fj")))])
def test_edges_alone_without_a_run_or_a_figure_fail(tmp_path, monkeypatch, capsys, make):
    monkeypatch.setattr(energy_check, "rerun", lambda run, corner, work: dict(CASE))
    run = make(tmp_path / "run")
    assert energy_edges.main(["--run", str(run), "--work", str(tmp_path / "work")]) == 2
    assert capsys.readouterr().err.startswith(("energy_edges: ", "energy_check: "))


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


@pytest.mark.parametrize("figure", ["q_sw_high_fc", "q_sw_pwr_fc", "e_sw_fj", "q_pwr_rise_fc", "vd1_v",
                                    "q_edge15_fc", "e_edge12_fj"])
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
    # the idle run and the rerun need the kit; 275 fJ idle and the 73.7 fJ estimate put 368.3 fJ at 1.056,
    # and the rerun reads as the bench
    monkeypatch.setattr(energy_check, "idle_run", lambda run, corner, work: 55.0)
    monkeypatch.setattr(energy_check, "rerun", lambda run, corner, work: dict(CASE))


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
    assert "| tt_025C_5v00 | inv_mat | 64.10 | 64.10 | 0.500 to 0.500 | 5.70 | -21.5 to 71.5 | 0.897 |" in text
    assert "| ss_125C_4v50 | inv | 869.1 | 869.1 | 1.0000 | 64.10 | 64.10 |" in text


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
    monkeypatch.setattr(energy_check, "rerun", lambda run, corner, work: dict(CASE))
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
    assert len(error) == 4
    assert error[0].startswith("ss_125C_4v50: energy_check: case inv: e_sw")
    assert error[1].startswith("ss_125C_4v50: energy_check: case inv: the edge term")
    assert error[2].startswith("ss_125C_4v50: energy_check: case inv: the bench's e_sw")
    assert error[3].startswith("ss_125C_4v50: energy_check: case nand_a: VPWR charge of the fall half")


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


# ngspice runs two threads unless the deck sets num_threads, whatever OMP_NUM_THREADS says
def test_idle_and_rerun_decks_run_on_one_thread():
    header = energy_check.header_of(RUN_SP, "run.sp")
    decks = [energy_check.idle_deck(RUN_SP, header, "run.sp"), energy_check.rerun_deck(RUN_SP, header, "run.sp")[0]]
    for deck in decks:
        control = deck.split(".control\n", 1)[1].splitlines()
        assert control.index("set num_threads=1") < control.index("run")
