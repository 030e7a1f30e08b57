import pytest

from ovphi import benchlog, settle

INVERTER = ["A", "VPHI", "Y", "VPWR", "VGND"]
NAND = ["A", "B", "VPHI", "Y", "VPWR", "VGND"]


def test_inverter_pulls_up_with_its_input_low():
    inputs, patterns = settle.pull_ups(INVERTER)
    assert inputs == ["A"]
    assert patterns == [{"A": False}]


def test_nand_pulls_up_with_each_input_low_and_both():
    inputs, patterns = settle.pull_ups(NAND)
    assert inputs == ["A", "B"]
    assert patterns == [{"A": False, "B": True}, {"A": True, "B": False}, {"A": False, "B": False}]


def test_cell_without_input_fails():
    with pytest.raises(settle.SettleError, match="no input"):
        settle.pull_ups(["VPHI", "Y", "VPWR", "VGND"])


def found(values):
    result = {"": {}}
    for name, (rise, fall) in values.items():
        result[f"case {name}"] = {"rise_ns": rise, "fall_ns": fall}
    return result


CASES = [("one", "cell", INVERTER, {"A": False}), ("two", "cell", INVERTER, {"A": False})]


@pytest.mark.parametrize("values, rise, fall", [
    ({"one": (20.0, 5.0), "two": (10.0, 8.0)}, (20.0, "one"), (8.0, "two")),
    ({"one": (10.0, 8.0), "two": (20.0, 5.0)}, (20.0, "two"), (8.0, "one"))])
def test_worst_taken_in_either_order(values, rise, fall):
    result = settle.worst(found(values), CASES)
    assert result["rise_ns"] == rise
    assert result["fall_ns"] == fall


def test_missing_case_fails():
    with pytest.raises(benchlog.LogError, match="no case two"):
        settle.worst(found({"one": (20.0, 5.0)}), CASES)


def test_time_before_the_step_fails():
    with pytest.raises(settle.SettleError, match="no settling time"):
        settle.worst(found({"one": (20.0, 5.0), "two": (-1.0, 5.0)}), CASES)


@pytest.mark.parametrize("longest, expected", [(20.0, 40), (20.01, 45), (22.5, 45), (22.51, 50)])
def test_step_rounds_up_to_five_ns(longest, expected):
    assert settle.step_ns(longest, factor=2.0) == expected


def test_step_of_nothing_fails():
    with pytest.raises(settle.SettleError, match="not positive"):
        settle.step_ns(0.0)


def test_deck_drives_each_case_and_measures_both_edges(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A VPHI Y VPWR VGND\n.ends\n")
    text = settle.deck({"process": "tt", "temp": 25, "vdd": 5.0}, CASES, [netlist])
    assert "X_one a_one vphi y_one vpwr 0 cell" in text
    assert "X_two a_two vphi y_two vpwr 0 cell" in text
    assert text.count("meas tran rise_at when") == 2
    assert text.count("meas tran fall_at when") == 2
