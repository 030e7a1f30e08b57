import pathlib

import pytest

from ovphi.studies import phase_sweep

CASES = pathlib.Path(__file__).parent / "cases/phase_sweep"
LIMITS = {"low": 1.2, "high_drop": 1.2}
ZERO = {"e_fj": 400.0, "held_v": 1.0, "turn_v": 0.8, "reached_v": 3.9, "vd_v": 0.9}


def point(e_fj=400.0, held_v=1.0, reached_v=3.9):
    return {"e_fj": e_fj, "held_v": held_v, "turn_v": 0.8, "reached_v": reached_v, "vd_v": 0.9}


# ENERGY AND LEVELS
@pytest.mark.parametrize("case", ["sf_late", "sf_early", "ar_late", "ar_early"])
@pytest.mark.parametrize("energy, result", [(408.0, True), (408.4, False), (392.0, True), (391.6, False)])
def test_energy_within_two_percent_of_zero_phase_on_both_sides(case, energy, result):
    held, reached = (1.0, 3.9) if case.startswith("sf") else (3.9, 1.0)
    assert phase_sweep.passes(case, point(energy, held, reached), ZERO, 5.0, LIMITS) is result


@pytest.mark.parametrize("held, reached, result", [
    (1.2, 3.8, True), (1.21, 3.9, False), (1.0, 3.79, False),
])
def test_early_side_of_a_falling_a_needs_the_low_held_and_the_high_reached(held, reached, result):
    assert phase_sweep.passes("sf_early", point(400.0, held, reached), ZERO, 5.0, LIMITS) is result
    assert phase_sweep.passes("sf_late", point(400.0, held, reached), ZERO, 5.0, LIMITS) is True


@pytest.mark.parametrize("held, reached, result", [
    (3.8, 1.2, True), (3.79, 1.0, False), (3.9, 1.21, False),
])
def test_early_side_of_a_rising_a_needs_the_high_held_and_the_low_reached(held, reached, result):
    assert phase_sweep.passes("ar_early", point(400.0, held, reached), ZERO, 5.0, LIMITS) is result


def test_no_energy_at_zero_phase_fails():
    with pytest.raises(phase_sweep.StudyError, match="zero phase"):
        phase_sweep.energy_ratio(point(), point(0.0))


# BRACKET AND BISECTION
def test_bracket_is_the_last_pass_before_the_first_failure():
    side = [(0.0, True), (0.25, True), (0.5, False), (0.75, True)]
    assert phase_sweep.bracket(side) == (0.25, 0.5)
    assert phase_sweep.bracket([(0.0, True), (-0.25, False)]) == (0.0, -0.25)


def test_a_side_that_passes_everywhere_has_no_bracket():
    assert phase_sweep.bracket([(0.0, True), (0.25, True), (0.5, True)]) is None


@pytest.mark.parametrize("side, message", [
    ([(0.0, False), (0.25, False)], "fails at zero phase"),
    ([(0.25, True), (0.5, False)], "start at zero"),
    ([], "start at zero"),
])
def test_a_side_without_a_passing_zero_fails(side, message):
    with pytest.raises(phase_sweep.StudyError, match=message):
        phase_sweep.bracket(side)


def threshold(crossings):
    """An evaluation that passes inside each case's crossing."""
    calls = []

    def evaluate(phases):
        calls.append(dict(phases))
        return {case: abs(phase) <= abs(crossings[case]) for case, phase in phases.items()}
    return evaluate, calls


def test_bisection_lands_within_the_resolution_of_each_crossing():
    crossings = {"sf_late": 0.137, "sf_early": -0.061}
    evaluate, calls = threshold(crossings)
    brackets = {"sf_late": (0.0, 0.25), "sf_early": (0.0, -0.25)}
    known = {("sf_late", 0.0): True, ("sf_late", 0.25): False, ("sf_early", 0.0): True, ("sf_early", -0.25): False}
    found, rounds = phase_sweep.bisect(brackets, known, evaluate, resolution=0.01)
    for case, crossing in crossings.items():
        inside, outside = found[case]
        assert abs(inside) <= abs(crossing) < abs(outside)
        assert abs(outside - inside) <= 0.01
    # both brackets share each round
    assert rounds == len(calls) == 5
    assert all(len(call) == 2 for call in calls)


@pytest.mark.parametrize("inside, outside", [(True, True), (False, False), (False, True)])
def test_bisection_handed_a_bracket_with_no_crossing_fails(inside, outside):
    known = {("sf_late", 0.0): inside, ("sf_late", 0.25): outside}
    with pytest.raises(phase_sweep.StudyError, match="no crossing"):
        phase_sweep.bisect({"sf_late": (0.0, 0.25)}, known, threshold({"sf_late": 0.1})[0])


def test_bisection_needs_its_ends_run_and_every_result():
    with pytest.raises(phase_sweep.StudyError, match="not been run"):
        phase_sweep.bisect({"sf_late": (0.0, 0.25)}, {}, threshold({"sf_late": 0.1})[0])
    known = {("sf_late", 0.0): True, ("sf_late", 0.25): False}
    with pytest.raises(phase_sweep.StudyError, match="no result"):
        phase_sweep.bisect({"sf_late": (0.0, 0.25)}, known, lambda phases: {})


@pytest.mark.parametrize("bounds, expected", [
    ({"sf_early": -0.3, "af_early": -0.1}, ("af_early", -0.1)),
    ({"af_early": -0.1, "sf_early": -0.3}, ("af_early", -0.1)),
    ({"sf_late": 0.05, "af_late": 0.2}, ("sf_late", 0.05)),
    ({"af_late": 0.2, "sf_late": 0.05}, ("sf_late", 0.05)),
])
def test_narrowest_bound_in_either_order(bounds, expected):
    assert phase_sweep.narrowest(bounds) == expected


def test_narrowest_of_nothing_fails():
    with pytest.raises(phase_sweep.StudyError):
        phase_sweep.narrowest({})


# STEP CHECK
def figures_of(**changes):
    result = {case: dict(ZERO) for case in phase_sweep.CASES}
    for key, value in changes.items():
        case, name = key.split("__")
        result[case][name] = value
    return result


def test_step_change_picks_the_largest_in_either_case_order():
    fine = figures_of()
    assert phase_sweep.step_change(figures_of(sf_late__e_fj=402.0, ar_early__e_fj=404.0), fine) == (0.01, "ar_early e_fj")
    assert phase_sweep.step_change(figures_of(sf_late__e_fj=404.0, ar_early__e_fj=402.0), fine) == (0.01, "sf_late e_fj")


def test_step_change_reads_a_level_near_zero_against_its_floor():
    fine = figures_of(sr_late__reached_v=0.0)
    change, where = phase_sweep.step_change(figures_of(sr_late__reached_v=0.0005), fine)
    assert change == pytest.approx(0.5) and where == "sr_late reached_v"


# BENCH PIECES
def test_dut_wrapper_puts_the_data_pin_on_a():
    text = phase_sweep.dut_wrapper("ovphi__adcl_inv_1", ["A", "VPHI", "Y", "VPWR", "VGND"])
    assert "x1 a vphi y vpwr vgnd ovphi__adcl_inv_1" in text


@pytest.mark.parametrize("pins", [["A", "B", "VPHI", "Y", "VPWR", "VGND"], ["A", "Y", "VPWR", "VGND"]])
def test_dut_wrapper_refuses_other_ports(pins):
    with pytest.raises(phase_sweep.StudyError, match="one data pin"):
        phase_sweep.dut_wrapper("ovphi__nocell", pins)


def answer(skip_case=None, skip_figure=None, garble=False):
    lines = []
    for case in phase_sweep.CASES:
        if case == skip_case:
            continue
        lines.append(f"case {case}")
        for name in phase_sweep.FIGURES:
            if name != skip_figure:
                lines.append(f"{name} = {'4.0x' if garble else '4.0'}")
    return "\n".join(lines) + "\n"


def test_parse_point_reads_every_case():
    point = phase_sweep.parse_point(answer(), "answer")
    assert set(point) == set(phase_sweep.CASES)
    assert point["ar_late"]["vd_v"] == 4.0


@pytest.mark.parametrize("text, message", [
    (answer(skip_case="af_early"), "no case af_early"),
    (answer(skip_figure="held_v"), "has no held_v"),
    (answer(garble=True), "not a number"),
    ("Error: measure failed\n" + answer(), "says"),
])
def test_parse_point_refuses_a_missing_or_garbled_answer(text, message):
    with pytest.raises(Exception, match=message):
        phase_sweep.parse_point(text, "answer")


# LIMITS
def test_swing_limits_come_from_the_swing_rows():
    limits = phase_sweep.swing_limits(CASES / "limits.toml")
    assert limits["low"] == 1.2 and limits["high_drop"] == 1.2
    assert limits["corners"] == {"tt_025C_5v00": 5.0}


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\nvdd = 5.0\n[[spec]]\nname = \"swing_low\"\nmax = 1.2\n", "no swing_high"),
    ("[[spec\n", "not TOML"),
    ("[[spec]]\nname = \"swing_low\"\nmax = 1.2\n[[spec]]\nname = \"swing_high\"\nmax = 1.2\n", "no corner"),
])
def test_swing_limits_refuse_a_missing_row_or_garbled_file(tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(phase_sweep.StudyError, match=message):
        phase_sweep.swing_limits(tmp_path / "limits.toml")


def test_swing_limits_need_the_file(tmp_path):
    with pytest.raises(phase_sweep.StudyError, match="missing"):
        phase_sweep.swing_limits(tmp_path / "nothing.toml")


# SECOND SIMULATION
def result_of(fall_energy=400.0, rise_energy=400.0, vd1=0.92, vd2=0.77, high=3.82, low=1.02):
    table = {"af_late": {0.0: {"e_fj": fall_energy, "vd_v": vd1, "reached_v": high}},
             "ar_late": {0.0: {"e_fj": rise_energy, "vd_v": vd2, "reached_v": low}}}
    return {"vdd": 5.0, "table": table}


SIGNOFF = {"e_fj": 400.0, "vd1_v": 0.92, "vd2_v": 0.77, "low_v": 1.02, "high_drop_v": 1.18}


@pytest.mark.parametrize("changes, failing", [
    ({}, []),
    ({"fall_energy": 408.0, "rise_energy": 392.0}, []),
    ({"fall_energy": 408.4}, ["energy per cycle, A falling (fJ)"]),
    ({"rise_energy": 391.6}, ["energy per cycle, A rising (fJ)"]),
    ({"vd1": 0.9405}, ["VD1 (V)"]),
    ({"vd1": 0.77, "vd2": 0.92}, ["VD1 (V)", "VD2 (V)"]),
    ({"high": 3.771}, []),
    ({"high": 3.769}, ["held high (V)"]),
    ({"low": 1.069}, []),
    ({"low": 1.071}, ["held low (V)"]),
])
def test_second_check_against_signoff_benches(changes, failing):
    rows = phase_sweep.second_check(result_of(**changes), SIGNOFF)
    assert [row["figure"] for row in rows if not row["passes"]] == failing


def signoff_run(tmp_path, cell="ovphi__adcl_inv_1", energy_log=None, swing_log=None):
    energy = tmp_path / "spec/energy/tt"
    swing = tmp_path / "spec/swing/tt_tau_1u"
    energy.mkdir(parents=True)
    swing.mkdir(parents=True)
    (energy / "run.sp").write_text(f".subckt inv_case data vphi vpwr vphi_dut vpwr_dut y\n"
                                   f"xdrive data vphi a vpwr 0 ovphi__adcl_inv_1\nxdut a vphi_dut y vpwr_dut 0 {cell}\n.ends\n")
    (energy / "run.log").write_text(energy_log if energy_log is not None else
                                    "case inv\ne_fj = 4.0e+02\nvd1_v = 9.2e-01\nvd2_v = 7.7e-01\n")
    (swing / "run.sp").write_text(f"xdut_inv a_inv vphi y_inv vpwr 0 {cell}\n")
    (swing / "run.log").write_text(swing_log if swing_log is not None else
                                   "case inv\nlow_v = 1.02\nhigh_drop_v = 1.18\n")
    return tmp_path


def test_signoff_figures_of_the_case_that_holds_the_cell(tmp_path):
    found = phase_sweep.signoff_figures(signoff_run(tmp_path), "tt", "ovphi__adcl_inv_1")
    assert found == {**SIGNOFF, "case": "inv"}


@pytest.mark.parametrize("arguments, message", [
    ({"cell": "ovphi__adcl_inv_1_matched"}, "does not hold"),
    ({"energy_log": "case inv\ne_fj = 4.0e+02\nvd1_v = 9.2e-01\n"}, "no vd2_v"),
    ({"swing_log": "case inv\nlow_v = 1.0x\nhigh_drop_v = 1.18\n"}, "not a number"),
    ({"swing_log": ""}, "no case inv"),
])
def test_signoff_figures_refuse_another_cell_or_a_garbled_log(tmp_path, arguments, message):
    with pytest.raises(phase_sweep.StudyError, match=message):
        phase_sweep.signoff_figures(signoff_run(tmp_path, **arguments), "tt", "ovphi__adcl_inv_1")


def test_signoff_figures_need_the_run_and_a_known_cell(tmp_path):
    with pytest.raises(phase_sweep.StudyError, match="missing"):
        phase_sweep.signoff_figures(tmp_path, "tt", "ovphi__adcl_inv_1")
    with pytest.raises(phase_sweep.StudyError, match="no case"):
        phase_sweep.signoff_figures(signoff_run(tmp_path), "tt", "ovphi__adcl_nand2_1")


# REPORT
def sweep_result(cell, corner, missing=()):
    table = {}
    for case in phase_sweep.CASES:
        edge = phase_sweep.EDGES[case.split("_")[0]][0]
        held, turn, reached = (1.0, 0.7, 3.8) if edge == "fall" else (3.8, 4.1, 1.0)
        phases = [0.0, 0.25, 0.5, 0.75, 1.0] if case.endswith("_late") else [0.0, -0.25, -0.5, -0.75]
        table[case] = {phase: {"e_fj": 400.0 * (1 + abs(phase) / 10), "held_v": held, "turn_v": turn,
                               "reached_v": reached, "vd_v": 0.9 if edge == "fall" else 0.75} for phase in phases}
    bounds = {case: (None if case in missing else (0.1 if case.endswith("_late") else -0.5)) for case in phase_sweep.CASES}
    return {"cell": cell, "corner": corner, "vdd": 5.0, "table": table, "bounds": bounds, "rounds": 5, "points": 11,
            "step_change": 0.002, "step_where": "sf_late e_fj", "limits": LIMITS,
            "second": [{"figure": "VD1 (V)", "here": 0.9, "signoff": 0.9, "tolerance": 0.02, "passes": True}]}


def test_render_names_the_run_and_every_bound():
    results = [sweep_result("ovphi__adcl_inv_1", "tt_025C_5v00", missing=("sf_early",)),
               sweep_result("ovphi__adcl_inv_1_matched", "tt_025C_5v00")]
    text = phase_sweep.render(results, {"command": "make test", "commit": "abcdef1234"}, 12.0)
    assert "Run: `make test` at abcdef1" in text
    assert "| adcl_inv_1 | tt_025C_5v00 | fall | static | not found | +0.100 |" in text
    # computed margin (0.9 + 0.75) / 5
    assert "| adcl_inv_1_matched | tt_025C_5v00 | 0.900 | 0.750 | ±0.330 |" in text
    assert phase_sweep.not_found(results) == ["ovphi__adcl_inv_1 tt_025C_5v00 A fall static early"]


def test_render_refuses_when_no_adcl_edge_found_its_bounds():
    results = [sweep_result("ovphi__adcl_inv_1", "tt_025C_5v00", missing=("af_late", "ar_late"))]
    with pytest.raises(phase_sweep.StudyError, match="no ADCL edge"):
        phase_sweep.render(results, {"command": "make test", "commit": "abcdef1234"}, 12.0)
