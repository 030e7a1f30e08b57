import pytest

from ovphi import benchlog, step_check


def key(point, name, header="case inv"):
    return (point, header, name)


@pytest.mark.parametrize("coarse, fine, expected", [
    (1.0049, 1.0, "within"), (1.0051, 1.0, "over"), (0.9951, 1.0, "within"), (0.9949, 1.0, "over")])
def test_limit_both_sides(coarse, fine, expected):
    largest, _ = step_check.compare({key("tt", "low_v"): coarse}, {key("tt", "low_v"): fine})
    assert step_check.verdict(largest) == expected


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_change_found_in_either_order(order):
    changes = {"a": (1.001, 1.0), "b": (1.004, 1.0)}
    coarse = {key(point, "low_v"): changes[point][0] for point in order}
    fine = {key(point, "low_v"): changes[point][1] for point in order}
    largest, where = step_check.compare(coarse, fine)
    assert largest == pytest.approx(0.004)
    assert where == key("b", "low_v")


def test_change_of_a_small_figure_is_taken_against_its_floor():
    # a figure near zero is compared against its unit's floor, not against itself
    assert step_check.change(2.4, 2.0, "hold1_fj") == pytest.approx(0.2)
    assert step_check.change(0.004, 0.0, "hold1_fj") == pytest.approx(0.004)
    assert step_check.change(0.006, 0.0, "hold1_fj") == pytest.approx(0.006)


def test_figure_without_unit_has_no_floor():
    assert step_check.change(1e-9, 0.0, "adiabatic_gain") == float("inf")


def test_runs_printing_different_figures_fail():
    with pytest.raises(step_check.StepError, match="different figures"):
        step_check.compare({key("tt", "low_v"): 1.0}, {key("tt", "high_drop_v"): 1.0})


def test_runs_printing_nothing_fail():
    with pytest.raises(step_check.StepError, match="no figure"):
        step_check.compare({}, {})


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_read_from_every_point(tmp_path):
    write_log(tmp_path / "tt_025C_5v00_steps_400.0_tau_1u", "case inv\nlow_v = 1.0\n")
    write_log(tmp_path / "tt_025C_5v00_tau_2u_steps_400.0", "case inv\nlow_v = 0.9\n")
    found = step_check.figures(tmp_path)
    assert found == {key("tt_025C_5v00_tau_1u", "low_v"): 1.0, key("tt_025C_5v00_tau_2u", "low_v"): 0.9}


def test_no_run_log_fails(tmp_path):
    with pytest.raises(step_check.StepError, match="no run.log"):
        step_check.figures(tmp_path)


def test_ngspice_error_in_a_log_fails(tmp_path):
    write_log(tmp_path / "tt", "Error: no such vector y_inv\ncase inv\nlow_v = 1.0\n")
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        step_check.figures(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("ADCL\n.tran {tau/steps} {21*tau}\n", "0 times"),
    ("ADCL\n.param steps=400\n.param steps=800\n", "2 times"),
    ("ADCL\n.param steps=four\n", "0 times")])
def test_step_count_read_once(tmp_path, text, message):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "swing.sp").write_text(text)
    with pytest.raises(step_check.StepError, match=message):
        step_check.steps_of("swing", tmp_path)


def test_step_count_of_each_bench():
    for bench in step_check.BENCHES:
        assert step_check.steps_of(bench) >= 100


def test_half_period_energy_taken_against_its_cycle():
    coarse = {key("tt", "hold1_fj"): 15.8, key("tt", "e_fj"): 400.0}
    fine = {key("tt", "hold1_fj"): 15.6, key("tt", "e_fj"): 400.0}
    largest, where = step_check.compare(coarse, fine)
    assert largest == pytest.approx(0.2 / 400.0)
    assert where == key("tt", "hold1_fj")


def test_half_period_energy_without_its_cycle_fails():
    with pytest.raises(step_check.StepError, match="no e_fj"):
        step_check.compare({key("tt", "hold1_fj"): 15.8}, {key("tt", "hold1_fj"): 15.6})


def test_net_supply_charge_taken_against_the_charge_at_v_i():
    coarse = {key("tt", "q_sw_pwr_fc"): 0.038, key("tt", "q_sw_high_fc"): 170.0}
    fine = {key("tt", "q_sw_pwr_fc"): 0.044, key("tt", "q_sw_high_fc"): 170.0}
    largest, _ = step_check.compare(coarse, fine)
    assert largest == pytest.approx(0.006 / 170.0)
