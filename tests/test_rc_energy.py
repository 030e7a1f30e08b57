import pathlib
import shutil
import subprocess

import pytest

import gittree
from ovphi import spice
from ovphi.studies import rc_energy

CASES = pathlib.Path(__file__).parent / "cases/rc_energy"
CIRCUIT = {"r": 1e3, "c": 1e-12, "vi": 5.0, "tail": 40.0, "steps": 100.0}
RC = 1e-9


def test_closed_forms_at_tau_equal_to_rc():
    assert rc_energy.step_closed(CIRCUIT) == pytest.approx(12.5e-12)
    # C V_I^2 exp(-1) at tau = RC
    assert rc_energy.ramp_closed(CIRCUIT, RC) == pytest.approx(9.1970e-12, rel=1e-4)
    # by hand at phi = tau / 2: a = 5 V, s = 2.5 V, T = 0.5 ns gives 4.6386 pJ in the ramp and 6.0680 pJ after
    assert rc_energy.late_closed(CIRCUIT, RC, RC / 2) == pytest.approx(10.7066e-12, rel=1e-4)


@pytest.mark.parametrize("ratio", rc_energy.RATIOS)
def test_late_ramp_is_the_ramp_at_no_phase_and_the_step_at_tau(ratio):
    tau = ratio * RC
    assert rc_energy.late_closed(CIRCUIT, tau, 0) == pytest.approx(rc_energy.ramp_closed(CIRCUIT, tau), rel=1e-12)
    assert rc_energy.late_closed(CIRCUIT, tau, tau) == pytest.approx(rc_energy.step_closed(CIRCUIT), rel=1e-12)


def test_numerical_integration_of_the_study_voltages():
    assert rc_energy.step_numerical(CIRCUIT) == pytest.approx(rc_energy.step_closed(CIRCUIT), rel=1e-6)
    assert rc_energy.ramp_numerical(CIRCUIT, RC) == pytest.approx(rc_energy.ramp_closed(CIRCUIT, RC), rel=1e-6)
    assert rc_energy.late_numerical(CIRCUIT, RC, RC / 4) == pytest.approx(
        rc_energy.late_closed(CIRCUIT, RC, RC / 4), rel=1e-6)


@pytest.mark.parametrize("limit, value, passes", [
    (rc_energy.INTEGRATION_LIMIT, 1.00099, True), (rc_energy.INTEGRATION_LIMIT, 1.00101, False),
    (rc_energy.INTEGRATION_LIMIT, 0.99901, True), (rc_energy.INTEGRATION_LIMIT, 0.99899, False),
    (rc_energy.SPICE_LIMIT, 1.0099, True), (rc_energy.SPICE_LIMIT, 1.0101, False)])
def test_limit_just_either_side(limit, value, passes):
    pairs = {(1, 0.5): (value, 1.0), (2, 0.5): (1.0, 1.0)}
    if passes:
        assert rc_energy.judge("late ramp", "ngspice", pairs, limit)["where"] == (1, 0.5)
    else:
        with pytest.raises(rc_energy.StudyError, match=r"late ramp differs from ngspice .* at tau/RC 1, phi/tau 0.5"):
            rc_energy.judge("late ramp", "ngspice", pairs, limit)


@pytest.mark.parametrize("order", [((1, 0), (2, 0)), ((2, 0), (1, 0))])
def test_largest_difference_found_in_either_order(order):
    values = {(1, 0): (1.002, 1.0), (2, 0): (0.995, 1.0)}
    worst, where = rc_energy.largest({point: values[point] for point in order})
    assert worst == pytest.approx(0.005)
    assert where == (2, 0)


@pytest.mark.parametrize("case, error, message", [
    ("garbled.txt", spice.SpiceError, "not a number"),
    ("missing_figure.txt", rc_energy.StudyError, "printed no e_r")])
def test_garbled_or_missing_figure_fails(case, error, message):
    with pytest.raises(error, match=message):
        rc_energy.energy_of((CASES / case).read_text(), "tau_1_phase_0.5", case)


def test_missing_case_fails():
    with pytest.raises(rc_energy.StudyError, match="printed no case tau_2_phase_0.5"):
        rc_energy.energy_of((CASES / "missing_figure.txt").read_text(), "tau_2_phase_0.5", "missing_figure.txt")


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(rc_energy.StudyError, match="rc_energy.sp is missing"):
        rc_energy.study(tmp_path / "rc_energy.sp", tmp_path / "work")


def test_bench_deck_without_a_step_count_fails():
    with pytest.raises(rc_energy.StudyError, match="sets no steps"):
        rc_energy.bench(CASES / "no_steps.sp")


def test_committed_bench_deck():
    deck = rc_energy.bench(rc_energy.ROOT / rc_energy.DECK)
    assert {name: deck["parameters"][name] for name in CIRCUIT} == pytest.approx(CIRCUIT)
    assert ".end" not in deck["body"].split()


def test_ngspice_session_lands_on_the_closed_forms(tmp_path):
    deck = rc_energy.bench(rc_energy.ROOT / rc_energy.DECK)
    points = [(1, 0), (1, 0.5), (100, 1)]
    found = rc_energy.simulate(deck, points, tmp_path)
    for ratio, fraction in points:
        closed = rc_energy.late_closed(CIRCUIT, ratio * RC, fraction * ratio * RC)
        assert found[(ratio, fraction)] == pytest.approx(closed, rel=rc_energy.SPICE_LIMIT / 10)

    # the point deck repeats the session's point on its own
    name = rc_energy.point_name(1, 0.5)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert rc_energy.energy_of(result.stdout, name, f"{name}.sp") == pytest.approx(found[(1, 0.5)], rel=1e-6)


def test_refused_command_names_its_point(tmp_path, monkeypatch):
    deck = rc_energy.bench(rc_energy.ROOT / rc_energy.DECK)
    monkeypatch.setattr(rc_energy, "point_commands", lambda circuit, ratio, fraction: ["nocommand"])
    with pytest.raises(rc_energy.StudyError, match="tau_2_phase_0.5: spice: .* says"):
        rc_energy.simulate(deck, [(2, 0.5)], tmp_path)


# RUN RECORD AND REPORT
@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    for path in rc_energy.READS:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(rc_energy.ROOT / path, root / path)
    gittree.commit_all(root)
    return root


def signoff_run(folder):
    folder.mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS"}\n')
    return folder


def closed_forms(deck, points, work):
    circuit = deck["parameters"]
    rc = circuit["r"] * circuit["c"]
    return {(ratio, fraction): rc_energy.late_closed(circuit, ratio * rc, fraction * ratio * rc)
            for ratio, fraction in points}


def test_report_names_its_run(tree, tmp_path, monkeypatch):
    run = gittree.recorded(tree, signoff_run)
    monkeypatch.setattr(rc_energy, "simulate", closed_forms)
    out = tmp_path / "rc_energy.md"
    rc_energy.write(out, run, tmp_path / "work", tree)
    text = out.read_text()
    head = gittree.git(tree, "rev-parse", "HEAD")
    assert f"Run: `make test` at {head[:7]}, then `python -m ovphi.studies.rc_energy`." in text
    assert "| 1 | 0.7358 | 0.7710 | 0.8565 | 0.9519 | 1.0000 |" in text
    assert "steps = 100" in text


def test_point_past_the_limit_writes_no_report(tree, tmp_path, monkeypatch):
    run = gittree.recorded(tree, signoff_run)

    def off(deck, points, work):
        found = closed_forms(deck, points, work)
        found[(5, 0.75)] *= 1.02
        return found

    monkeypatch.setattr(rc_energy, "simulate", off)
    out = tmp_path / "rc_energy.md"
    with pytest.raises(rc_energy.StudyError, match=r"from ngspice by 1\.961% at tau/RC 5, phi/tau 0.75"):
        rc_energy.write(out, run, tmp_path / "work", tree)
    assert not out.exists()


def test_bench_changed_since_the_run_is_refused(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run)
    deck = tree / rc_energy.DECK
    deck.write_text(deck.read_text().replace("steps = 100", "steps = 50"))
    with pytest.raises(rc_energy.StudyError, match="rc_energy.sp changed since the run"):
        rc_energy.write(tmp_path / "rc_energy.md", run, tmp_path / "work", tree)


def test_unrecorded_run_exits_with_the_message(tree, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rc_energy, "ROOT", tree)
    out = tmp_path / "rc_energy.md"
    assert rc_energy.main(["--run", str(signoff_run(tree / "build/signoff/ovphi")), "--out", str(out)]) == 2
    assert "rc_energy: runrecord: " in capsys.readouterr().err
    assert not out.exists()
