import re
import shutil

import pytest

import standin
from conftest import ROOT
from ovphi.studies import sizing

BOUNDS = {"swing_low": 1.2, "swing_high": 1.2, "cascade_low": 1.2, "cascade_high": 1.2, "adiabatic_gain": 0.9}
ZONES = {"drawn": (0.99, 1.5), "rebalanced": (1.43, 1.06)}
TAUS = [1e-6, 2e-6, 4e-6]


def row(low=1.0, drop=1.0, gain=0.5, energy=200.0, static=0.3):
    return {"low_v": low, "high_drop_v": drop, "gain": gain, "energy_fj": energy, "static_ratio": static}


# NGSPICE OUTPUT, as the shared measurements print it under the study's markers
def swing_text(point, tau, low=1.0, drop=1.0, mat=None):
    mat_low, mat_drop = mat or (low, drop)
    return (f"sizing swing point {point} tau {tau:g}\ncase min\nlow_v = {low}\nhigh_drop_v = {drop}\n"
            f"case mat\nlow_v = {mat_low}\nhigh_drop_v = {mat_drop}\n")


def case_text(case, energy, switched):
    return (f"case {case}\ne                   =  {energy * 1e-15:g} from=  1.2e-05 to=  1.8e-05\n"
            f"e_fj = {energy}\ne_sw_fj = {switched}\nadiabatic_gain = {energy / switched}\n"
            f"static_ratio_case = 0.5\nrise_fj = 120\nhold1_fj = 6\nhold2_fj = -7\nfall_fj = 60\n"
            f"hold4_fj = -3\nhold5_fj = 16\nq_rise_fc = 70\nq_fall_fc = -37\nvd1_v = 0.88\nvd2_v = 0.72\n")


def energy_text(point, tau, energy=200.0, switched=500.0, static=600.0):
    return (f"sizing energy point {point} tau {tau:g}\nstatic reference\ne_static_fj = {static}\n"
            f"q_static_fc = 110\n{case_text('min', energy, switched)}{case_text('mat', energy, switched)}"
            f"against static\nstatic_ratio = {energy / static}\n")


def drop_text(point, tau, rise=91.0, fall=44.4):
    return f"sizing drop point {point} tau {tau:g}\nlost_rise_fj = {rise}\nlost_fall_fj = {fall}\n"


def sweep_text(points=(0,), taus=(1e-6,), energy_tau=1e-6):
    text = "Circuit: ovphi sizing sweep\n"
    for point in points:
        for tau in taus:
            text += swing_text(point, tau)
            if tau == energy_tau:
                text += energy_text(point, tau)
    return text


def chain_text(chain, levels):
    return "".join(f"chain {chain} level {level}\nlow_v = {low}\nhigh_drop_v = {drop}\n"
                   for level, (low, drop) in enumerate(levels))


def cascade_text(point, tau, minimum=((1.0, 1.0),) * 4, matched=((1.0, 1.0),) * 4):
    return f"sizing cascade point {point} tau {tau:g}\n" + chain_text("min", minimum) + chain_text("mat", matched)


def point_figures(text, points=(0,), taus=(1e-6,), energy_tau=1e-6):
    return sizing.point_figures(sizing.sections(text, "run"), list(points), list(taus), energy_tau, "run")


# LIMITS
@pytest.mark.parametrize("key, name", [("low_v", "swing_low"), ("high_drop_v", "swing_high"),
                                       ("gain", "adiabatic_gain")])
@pytest.mark.parametrize("offset, missed", [(-0.001, False), (0.001, True)])
def test_limit_edges(key, name, offset, missed):
    figures = row()
    figures[key] = BOUNDS[name] + offset
    found = [row_name for row_name, _ in sizing.misses(figures, BOUNDS)]
    assert (name in found) == missed


def test_excess_is_reported():
    [(name, excess)] = sizing.misses(row(drop=1.35), BOUNDS)
    assert name == "swing_high"
    assert excess == pytest.approx(0.15)


def test_limits_read_from_lock():
    limit = sizing.limits()
    assert limit["max"]["swing_low"] == 1.2
    assert limit["taus"] == pytest.approx(TAUS)
    assert set(limit["corners"]) == {"tt_025C_5v00", "ss_125C_4v50"}


def test_limits_missing(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.limits(tmp_path / "none.toml")


def test_limits_without_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "swing_low"\nfigure = "swing.low_v"\nmax = 1.2\n')
    with pytest.raises(sizing.SizingError, match="swing_high"):
        sizing.limits(path)


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("4us", 4e-6), ("2e-6", 2e-6), ("250n", 250e-9)])
def test_seconds(text, value):
    assert sizing.seconds(text) == pytest.approx(value)


def test_seconds_garbled():
    with pytest.raises(sizing.SizingError):
        sizing.seconds("1 microsecond")


# WORST AND BEST
@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_corners(order):
    rows = [row(low=1.1, drop=0.9, gain=0.4), row(low=0.9, drop=1.1, gain=0.6)]
    if order:
        rows.reverse()
    worst = sizing.worst(rows)
    assert worst["low_v"] == 1.1
    assert worst["high_drop_v"] == 1.1
    assert worst["gain"] == 0.6


def test_worst_of_nothing():
    with pytest.raises(sizing.SizingError):
        sizing.worst([])


@pytest.mark.parametrize("order", [0, 1])
def test_figures_take_worst_tau(order):
    values = [(1.15, 0.9), (0.95, 1.1), (0.9, 0.8)]
    if order:
        values.reverse()
    text = "".join(swing_text(0, tau, low, drop) for tau, (low, drop) in zip(TAUS, values))
    text += energy_text(0, 1e-6, energy=200.0, switched=500.0)
    figures = sizing.figures(point_figures(text, taus=TAUS), 0, TAUS, 1e-6)
    assert figures["min"]["low_v"] == 1.15
    assert figures["min"]["high_drop_v"] == 1.1
    assert figures["min"]["gain"] == pytest.approx(0.4)


def candidate(index, sites, **figures):
    return {"index": index, "sites": sites, "worst": row(**figures)}


@pytest.mark.parametrize("order", [0, 1])
def test_pick_least_sites(order):
    entries = [candidate(0, 16), candidate(1, 13)]
    if order:
        entries.reverse()
    assert sizing.pick(entries, BOUNDS)["index"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_pick_tie_goes_to_energy(order):
    entries = [candidate(0, 14, energy=250.0), candidate(1, 14, energy=180.0)]
    if order:
        entries.reverse()
    assert sizing.pick(entries, BOUNDS)["index"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_pick_skips_failing(order):
    entries = [candidate(0, 12, drop=1.21), candidate(1, 16)]
    if order:
        entries.reverse()
    assert sizing.pick(entries, BOUNDS)["index"] == 1


def test_pick_nothing_passes():
    assert sizing.pick([candidate(0, 12, drop=1.3)], BOUNDS) is None


@pytest.mark.parametrize("order", [0, 1])
def test_closest(order):
    entries = [candidate(0, 12, drop=1.4), candidate(1, 14, drop=1.25)]
    if order:
        entries.reverse()
    assert sizing.closest(entries, BOUNDS)["index"] == 1


# OUTPUT
def test_point_figures():
    text = swing_text(3, 2e-6, 1.05, 0.98, mat=(1.07, 0.97)) + energy_text(3, 2e-6, energy=180.0, switched=450.0)
    results = point_figures("noise\n" + text, points=[3], taus=[2e-6], energy_tau=2e-6)
    assert results[(3, 2e-6)]["min_drop"] == 0.98
    assert results[(3, 2e-6)]["mat_low"] == 1.07
    assert results[(3, 2e-6)]["e_mat"] == pytest.approx(180e-15)
    assert results[(3, 2e-6)]["e_min_sw"] == pytest.approx(450e-15)
    assert results[(3, 2e-6)]["e_static"] == pytest.approx(600e-15)


def test_energy_only_at_its_tau():
    results = point_figures(sweep_text(taus=TAUS), taus=TAUS)
    assert "e_min" in results[(0, 1e-6)]
    assert "e_min" not in results[(0, 2e-6)]


def test_point_missing():
    with pytest.raises(sizing.SizingError, match="no swing result for point 1"):
        point_figures(sweep_text(points=[0]), points=[0, 1])


def test_energy_missing():
    with pytest.raises(sizing.SizingError, match="no energy result for point 0"):
        point_figures(swing_text(0, 1e-6))


def test_no_output():
    with pytest.raises(sizing.SizingError, match="no swing result"):
        point_figures("ngspice stopped\n")


@pytest.mark.parametrize("old, new", [
    ("high_drop_v = 1.0\ncase mat", "case mat"),                   # a figure missing
    ("case mat\n", "case other\n"),                                # a case missing
    ("low_v = 1.0\n", "low_v = nan\n"),
    ("low_v = 1.0\n", "low_v = 1,0\n"),
    ("low_v = 1.0\nhigh_drop_v = 1.0", "low_v = -10\nhigh_drop_v = -5"),   # no sample in the windows
    ("high_drop_v = 1.0\ncase mat", "high_drop_v = -5\ncase mat"),
    ("e_fj = 200.0", "e_fj = 0"),                                   # a failed integral
    ("e_sw_fj = 500.0", "e_sw_fj = 0"),
    ("e_static_fj = 600.0", "e_static_fj = 0"),
    ("sizing swing point 0", "sizing swing point x"),
    ("sizing swing point 0 tau 1e-06", "sizing swing point 0 tau 1e-0x"),
    ("sizing energy", "sizing power"),
    ("Circuit: ovphi sizing sweep", "e_fj = 3"),                    # a figure before any marker
])
def test_output_garbled(old, new):
    text = sweep_text()
    assert old in text
    with pytest.raises(sizing.SizingError):
        point_figures(text.replace(old, new, 1))


@pytest.mark.parametrize("value, kept", [(-2.001, False), (-1.999, True)])
def test_no_sample_edge(value, kept):
    if kept:
        assert sizing.held(value, "low_v", "run") == value
    else:
        with pytest.raises(sizing.SizingError, match="no measurement"):
            sizing.held(value, "low_v", "run")


@pytest.mark.parametrize("text", [
    sweep_text() + swing_text(0, 1e-6),                             # a marker twice
    sweep_text().replace("case mat\n", "case min\n", 1),            # a case twice in one section
    sweep_text().replace("high_drop_v = 1.0\n", "high_drop_v = 1.0\nhigh_drop_v = 1.1\n", 1),
])
def test_output_duplicated(text):
    with pytest.raises(sizing.SizingError, match="twice"):
        point_figures(text)


def test_points_kept_apart():
    text = swing_text(0, 1e-6, 1.1, 0.9) + energy_text(0, 1e-6) + swing_text(1, 1e-6, 0.9, 1.1)
    text += energy_text(1, 1e-6)
    results = point_figures(text, points=[0, 1])
    assert (results[(0, 1e-6)]["min_low"], results[(0, 1e-6)]["min_drop"]) == (1.1, 0.9)
    assert (results[(1, 1e-6)]["min_low"], results[(1, 1e-6)]["min_drop"]) == (0.9, 1.1)


def test_ngspice_error_line_fails():
    text = sweep_text().replace("case mat\n", "Error: no such vector y_mat\ncase mat\n")
    with pytest.raises(sizing.SizingError, match="ngspice says"):
        point_figures(text)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 4.4995e-06",
                                  "tran simulation(s) aborted", "Error: measure  low_min  find(AT) : out of interval"])
def test_ngspice_trouble_fails(line):
    with pytest.raises(sizing.SizingError):
        sizing.check("Circuit: sweep\n" + line + "\n", "build/sizing")


def test_ngspice_clean_output():
    sizing.check("Circuit: sweep\nNo. of Data Rows : 8761\n", "build/sizing")


# CASCADE
LEVELS = [(1.15, 0.9), (1.0, 0.95), (0.95, 1.0), (0.9, 1.12)]


@pytest.mark.parametrize("order", [0, 1])
def test_chain_takes_worst_level(order):
    """Worst low first and worst drop last, then the other way round."""
    levels = LEVELS[::-1] if order else LEVELS
    found = sizing.sections(cascade_text(0, 1e-6, minimum=levels), "run")
    assert sizing.chain_worst(found[sizing.section("cascade", 0, 1e-6)], "min", "run") == (1.15, 1.12)
    assert sizing.chain_worst(found[sizing.section("cascade", 0, 1e-6)], "mat", "run") == (1.0, 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_cascade_takes_worst_tau(order):
    chains = [{"min": (1.1, 0.9), "mat": (1.0, 1.0)}, {"min": (0.9, 1.1), "mat": (1.05, 0.95)}]
    if order:
        chains.reverse()
    assert sizing.cascade_worst(chains) == {"min": (1.1, 1.1), "mat": (1.05, 1.0)}


def test_cascade_results():
    text = cascade_text(2, 1e-6, matched=LEVELS) + cascade_text(2, 2e-6) + cascade_text(5, 1e-6, minimum=LEVELS)
    text += cascade_text(5, 2e-6)
    levels = sizing.cascade_results(sizing.sections(text, "run"), [2, 5], [1e-6, 2e-6], "run")
    assert levels[(2, 1e-6)] == {"min": (1.0, 1.0), "mat": (1.15, 1.12)}
    assert levels[(5, 1e-6)] == {"min": (1.15, 1.12), "mat": (1.0, 1.0)}


@pytest.mark.parametrize("text", [
    cascade_text(2, 1e-6, matched=LEVELS[:3]),                                       # a level missing
    cascade_text(2, 1e-6).replace("low_v = 1.0\n", "low_v = -10\n", 1),              # no sample
    cascade_text(2, 1e-6).replace("high_drop_v = 1.0\n", "", 1),                     # a figure missing
    cascade_text(2, 1e-6).replace("chain min level 2", "chain min level 1"),          # a level twice
    cascade_text(2, 1e-6) + cascade_text(2, 1e-6),                                   # a point twice
    cascade_text(1, 1e-6),                                                           # a point missing
])
def test_cascade_output_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.cascade_results(sizing.sections(text, "run"), [2], [1e-6], "run")


def test_ngspice_error_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "broken deck\n.include nokit_models.spice\nV1 a 0 1\n.control\nop\necho result\n.endc\n.end\n"
    with pytest.raises(sizing.SizingError):
        sizing.run(deck, tmp_path / "run")


# AREA
def test_drawn_inverter_width_against_lef():
    text = (ROOT / "lef" / "ovphi__adcl_inv_1.lef").read_text()
    width = float(re.search(r"SIZE\s+([0-9.]+)\s+BY", text)[1])
    drawn = sizing.Point(0.55, 0.42, 1.43, 4.85, 1.06, 4.85, "rebalanced")
    assert sizing.sites(drawn, "min", ZONES) == round(width / sizing.SITE_WIDTH)


def test_row_length_by_hand():
    # 2.285 + 0.30 + 0.265 + 4.4 + 0.265 + 0.15
    assert sizing.row_length(4.4) == pytest.approx(7.665)
    assert sizing.sites(sizing.Point(0.42, 0.42, 0.95, 4.4, 1.0, 3.4), "min", ZONES) == 16
    assert sizing.sites(sizing.Point(0.42, 0.42, 0.95, 4.45, 1.0, 3.4), "min", ZONES) == 17


@pytest.mark.parametrize("point", [
    sizing.Point(0.42, 0.42, 1.0, 3.0, 1.0, 3.0, "drawn"),
    sizing.Point(1.5, 0.42, 1.4, 3.0, 1.0, 3.0, "rebalanced"),
    sizing.Point(0.42, 0.42, 1.4, 3.0, 1.0, 3.0, "other"),
])
def test_point_off_its_zones(point):
    with pytest.raises(sizing.SizingError):
        sizing.sites(point, "mat", ZONES)
    assert not sizing.fits(point, ZONES)


def test_rebalanced_zone_keeps_row_height():
    heights = sizing.zones({"ndiff_bottom": 0.675, "ndiff_top": 1.665, "pdiff_bottom": 2.335, "pdiff_top": 3.835})
    assert heights["drawn"] == (0.99, 1.5)
    assert sum(heights["rebalanced"]) == pytest.approx(sum(heights["drawn"]))


def test_sweep_size():
    fitting = [point for point in sizing.points() if sizing.fits(point, ZONES)]
    assert len(fitting) >= 30


# DECKS
def test_bench_netlist_taken_without_control(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param tau=1u\nV1 a 0 {tau}\n.tran 1n 1u\n.control\nrun\n.endc\n.end\n")
    assert sizing.netlist_lines(bench) == ["V1 a 0 {tau}"]


def test_bench_missing(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.netlist_lines(tmp_path / "none.sp")


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(sizing, "header", lambda corner: [".param vdd=5"])
    monkeypatch.setattr(sizing, "schematic_cells", lambda names, folder=None: "")


def echoed(deck):
    """Stand-in output for every marker that a deck echoes, in its order."""
    output = ""
    for measure, point, tau in re.findall(r'(?m)^echo "sizing (\w+) point (\S+) tau (\S+)"$', deck):
        make = {"swing": swing_text, "energy": energy_text, "drop": drop_text, "cascade": cascade_text}[measure]
        output += make(int(point), float(tau))
    return output


def included(deck):
    return re.findall(r"(?m)^\.include (\S+)$", deck)


def test_sweep_deck_gives_every_point(no_kit):
    deck = sizing.sweep_deck({}, sizing.points()[:2], TAUS, 1e-6)
    results = point_figures(echoed(deck), points=[0, 1], taus=TAUS)
    assert len(results) == 2 * len(TAUS)
    assert sorted(included(deck)) == [str(sizing.MEASURE / "energy.inc")] * 2 + [str(sizing.MEASURE / "swing.inc")] * 6


def test_reference_deck_gives_hand_figures(no_kit):
    deck = sizing.reference_deck({}, TAUS, 1e-6)
    found = sizing.sections(echoed(deck), "run")
    assert set(sizing.point_figures(found, [-1], TAUS, 1e-6, "run")) == {(-1, tau) for tau in TAUS}
    assert sizing.hand_figures(found, 1e-6, "run")["drop_rise"] == pytest.approx(91.0 / 70)


def test_idle_deck_gives_hand_figures(no_kit):
    deck = sizing.reference_deck({}, TAUS, 1e-6, idle=True)
    assert sizing.hand_figures(sizing.sections(echoed(deck), "run"), 1e-6, "run")["e_min"] == pytest.approx(200e-15)
    assert included(deck) == [str(sizing.MEASURE / "energy.inc")]


def test_cascade_deck_gives_every_point(no_kit):
    picks = list(enumerate(sizing.points()[:2]))
    deck = sizing.cascade_deck({}, picks, TAUS)
    levels = sizing.cascade_results(sizing.sections(echoed(deck), "run"), [0, 1], TAUS, "run")
    assert len(levels) == 2 * len(TAUS)
    assert set(included(deck)) == {str(sizing.MEASURE / "cascade.inc")}


@pytest.mark.parametrize("deck", ["sweep", "reference", "cascade"])
def test_decks_hold_no_bench_measurement(no_kit, deck):
    text = {"sweep": lambda: sizing.sweep_deck({}, sizing.points()[:1], TAUS, 1e-6),
            "reference": lambda: sizing.reference_deck({}, TAUS, 1e-6),
            "cascade": lambda: sizing.cascade_deck({}, list(enumerate(sizing.points()[:1])), TAUS)}[deck]()
    for line in ("vecmax", "vecmin", "integ p ", "high_drop_v", "e_static"):
        assert line not in text


@pytest.mark.parametrize("bench, name", [("swing.sp", "swing"), ("energy.sp", "energy"), ("cascade.sp", "cascade"),
                                         ("sizing/energy.sp", "energy"), ("sizing/cascade.sp", "cascade")])
def test_benches_and_study_include_one_file(bench, name):
    # the swing bench's second-input cases have a schedule and a measurement of their own, which the
    # sizing study's circuits do not hold
    path = ROOT / "benches" / bench
    found = [(path.parent / relative).resolve()
             for relative in re.findall(r"(?m)^\.include (\S*measure/\S+)$", path.read_text())]
    own = [sizing.MEASURE / "swing_late.inc"] if bench == "swing.sp" else []
    assert found == [sizing.MEASURE / f"{name}.inc", *own]
    assert sizing.include(name) == f".include {sizing.MEASURE / f'{name}.inc'}"


def test_include_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "MEASURE", tmp_path)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.include("swing")


def test_energy_circuit_fits_shared_measurement():
    body = "\n".join(sizing.netlist_lines(sizing.ENERGY_BENCH))
    for case in sizing.VARIANTS:
        for source, node in (("VPHI", "vphi"), ("VPWR", "vpwr"), ("VPHI_SW", "vphi_sw"), ("VPWR_SW", "vpwr_sw")):
            assert re.search(rf"(?m)^{source}_{case.upper()} {node}_{case} 0 ", body)
        assert re.search(rf"(?m)^xdut_{case} \S+ vphi_{case} y_{case} vpwr_{case} ", body)
        assert re.search(rf"(?m)^xdut_{case}_sw \S+ vphi_sw_{case} \S+ vpwr_sw_{case} ", body)
    assert re.search(r"(?m)^VPWR_ST vpwr_st 0 ", body)


def test_cascade_circuit_fits_shared_measurement():
    body = "\n".join(sizing.netlist_lines(sizing.CASCADE_BENCH))
    for chain in sizing.VARIANTS:
        for level in range(4):
            assert re.search(rf"(?m)^x{chain}{level} \S+ vphi {chain}{level} vpwr 0 ", body)


# STAND-IN WAVEFORMS through the shared measurements
def test_study_reads_shared_swing_measurement(tmp_path):
    sense = lambda m: (m + 1) % 2 == 0
    waves = {"y_min": standin.with_bumps(standin.gate(3, 21, sense), [(10.5, 1.6)]),
             "y_mat": standin.with_bumps(standin.gate(3, 21, sense), [(13.5, 3.4)])}
    sources = [f"V_{node} {node} 0 {standin.pwl(points)}" for node, points in waves.items()]
    deck = standin.deck("study stand-in", sources, 21, sizing.swing_lines(0, standin.TAU))
    found = sizing.sections(sizing.run(deck, tmp_path), tmp_path)
    levels = sizing.swing_levels(found[sizing.section("swing", 0, standin.TAU)], tmp_path)
    assert levels == pytest.approx({"min_low": 1.6, "min_drop": standin.VI - standin.HIGH,
                                    "mat_low": standin.LOW, "mat_drop": standin.VI - 3.4}, abs=1e-6)


def held_bumps(level, low, high):
    """A low and a high bump in the first held windows of a chain level after start-up."""
    first_low = next(m for m in range(1, 4) if (m + level) % 2 == 1)
    first_high = next(m for m in range(1, 4) if (m + level) % 2 == 0)
    return [(3.5 + level + 3 * first_low, low), (3.5 + level + 3 * first_high, high)]


@pytest.mark.parametrize("worst", [0, 3])
def test_study_reads_shared_cascade_measurement(tmp_path, worst):
    lows, highs = [1.1, 1.2, 1.3], [3.8, 3.7, 3.6]
    chains = {"min": (worst, 1.6, 3.3), "mat": (3 - worst, 1.5, 3.4)}
    sources = []
    for chain, (level_of_worst, low, high) in chains.items():
        levels = list(zip(lows, highs))
        levels.insert(level_of_worst, (low, high))
        for level, (level_low, level_high) in enumerate(levels):
            points = standin.gate(2 + level, 24, lambda m, j=level: (m + j) % 2 == 0)
            points = standin.with_bumps(points, held_bumps(level, level_low, level_high))
            sources.append(f"V_{chain}{level} {chain}{level} 0 {standin.pwl(points)}")
    deck = standin.deck("study stand-in", sources, 24, sizing.cascade_lines(0, standin.TAU))
    levels = sizing.cascade_results(sizing.sections(sizing.run(deck, tmp_path), tmp_path), [0], [standin.TAU],
                                    tmp_path)
    assert levels[(0, standin.TAU)]["min"] == pytest.approx((1.6, standin.VI - 3.3), abs=1e-6)
    assert levels[(0, standin.TAU)]["mat"] == pytest.approx((1.5, standin.VI - 3.4), abs=1e-6)


def test_energy_bench_tau():
    assert sizing.bench_tau(sizing.ENERGY_BENCH) == pytest.approx(1e-6)


def test_load_gate_area_by_hand(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A VPHI Y VPWR VGND\n"
                       "XMP Y A p VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1\n"
                       "XMN Y A n VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1\n"
                       "XC0 VGND Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L=3.4 W=0.95 nf=1 m=1\n.ends\n")
    assert sizing.load_gate_area(netlist) == pytest.approx(1.5 * 0.5 + 0.75 * 0.5)


def test_load_gate_area_garbled(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y\nXMP Y A p VPWR sky130_fd_pr__pfet_g5v0d10v5 nf=1\n.ends\n")
    with pytest.raises(sizing.SizingError):
        sizing.load_gate_area(netlist)


# HAND CALCULATION
def test_hand_estimate():
    hand = {"q_rise": 70e-15, "q_fall": -37e-15, "vd1": 0.88, "vd2": 0.72, "e_min": 187e-15,
            "hold1": 6e-15, "hold2": -7e-15, "hold4": -3e-15, "hold5": 16e-15, "drop_rise": 1.3, "drop_fall": 1.2}
    estimate = sizing.hand_estimate(hand)
    assert estimate["diodes"] == pytest.approx(70e-15 * 1.6)
    assert estimate["adcl"] == pytest.approx(112e-15 + 12e-15)
    assert estimate["adcl_ratio"] == pytest.approx(187 / 124)
    assert estimate["ramp"] == pytest.approx(70e-15 * 2.5 + 12e-15)


def hand_text(tau=1e-6):
    return energy_text(-1, tau) + drop_text(-1, tau)


def test_hand_figures():
    hand = sizing.hand_figures(sizing.sections(hand_text(), "run"), 1e-6, "run")
    assert hand["q_rise"] == pytest.approx(70e-15)
    assert hand["q_fall"] == pytest.approx(-37e-15)
    assert (hand["vd1"], hand["vd2"]) == (0.88, 0.72)
    assert hand["e_min"] == pytest.approx(200e-15)
    assert hand["hold5"] == pytest.approx(16e-15)
    assert hand["e_static"] == pytest.approx(600e-15)
    assert hand["q_static"] == pytest.approx(110e-15)
    assert hand["drop_rise"] == pytest.approx(91.0 / 70)
    assert hand["drop_fall"] == pytest.approx(44.4 / 37)


@pytest.mark.parametrize("text", [
    energy_text(-1, 1e-6),                                                    # no drop section
    drop_text(-1, 1e-6),                                                      # no energy section
    hand_text().replace("lost_fall_fj = 44.4\n", ""),
    hand_text().replace("q_rise_fc = 70\n", "q_rise_fc = 0\n", 1),
    hand_text().replace("hold4_fj = -3\n", "", 1),
    hand_text().replace("q_static_fc = 110\n", ""),
    hand_text(2e-6),                                                          # another tau
])
def test_hand_figures_fail(text):
    with pytest.raises(sizing.SizingError):
        sizing.hand_figures(sizing.sections(text, "run"), 1e-6, "run")


def test_static_estimate():
    estimate = sizing.static_estimate(4.5, 5.0, 600e-15)
    assert estimate["capacitance_ff"] == pytest.approx(4.5 * 2.977)
    assert estimate["energy"] == pytest.approx(4.5 * 2.977e-15 * 25)


def test_idle_loads_move_off_vphi():
    body = sizing.idle_loads(sizing.netlist_lines(sizing.ENERGY_BENCH))
    loads = [line for line in body if line.startswith("xload_")]
    assert len(loads) == 5
    assert all(line.split()[2] == "vphi_idle" for line in loads)
    assert "xdut_min a_min vphi_min y_min vpwr_min 0 ovphi__adcl_inv_1" in body
    assert body[-1] == "VIDLE vphi_idle 0 0"


def test_idle_loads_need_loads():
    with pytest.raises(sizing.SizingError):
        sizing.idle_loads(["xdut a vphi y vpwr 0 ovphi__adcl_inv_1"])


def test_render_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "RUNS", tmp_path)
    assert sizing.main(["--render", "--report", str(tmp_path / "report.md")]) == 1
    assert not (tmp_path / "report.md").exists()


def study_of(entries, picks):
    hand = {"q_rise": 50e-15, "q_fall": -50e-15, "vd1": 0.87, "vd2": 0.7, "e_min": 145e-15, "hold1": 5e-15,
            "hold2": -5e-15, "hold4": -3e-15, "hold5": 9e-15, "q_static": 110e-15, "e_static": 550e-15,
            "drop_rise": 1.17, "drop_fall": 1.01}
    corners = {"tt_025C_5v00": {"vdd": 5.0}}
    reference = {"tt_025C_5v00": {"min": row(1.9, 1.8), "mat": row(1.9, 1.8)}}
    return {"limits": {"max": BOUNDS}, "corners": corners, "candidates": entries, "picks": picks, "cascade": {},
            "reference": reference, "hand": {"tt_025C_5v00": hand}, "idle": {"tt_025C_5v00": hand},
            "load_gate_um2": 1.125, "zones": ZONES}


def entry(index, point, variant, sites, **figures):
    return {"index": index, "point": point, "variant": variant, "sites": sites,
            "corners": {"tt_025C_5v00": row(**figures)}, "worst": row(**figures)}


def test_report_says_by_how_much_nothing_passes():
    point = sizing.Point(0.42, 0.42, 0.95, 3.4, 1.0, 2.0)
    entries = [entry(0, point, "min", 14, drop=1.334), entry(0, point, "mat", 14, drop=1.25)]
    text = sizing.render(study_of(entries, {"min": None, "mat": None}), "python -m ovphi.studies.sizing", "abc1234")
    assert "No point passes every row for ovphi__adcl_inv_1. The closest is point 0" in text
    assert "swing_high by 134 mV" in text
    assert "swing_high by 134.0 mV" in text
    assert "swing_high by 50 mV" in text
    assert "at abc1234" in text


def test_report_says_when_variants_coincide():
    small = sizing.Point(0.42, 0.42, 1.4, 3.0, 1.0, 3.0, "rebalanced")
    wide = sizing.Point(0.75, 0.42, 1.4, 3.4, 1.0, 3.4, "rebalanced")
    entries = [entry(0, small, "min", 13), entry(0, small, "mat", 13),
               entry(1, wide, "min", 14), entry(1, wide, "mat", 14)]
    picks = {"min": entries[0], "mat": entries[1]}
    text = sizing.render(study_of(entries, picks), "python -m ovphi.studies.sizing", "abc1234")
    assert "the two variants coincide" in text
    assert "MP 0.75 and MN 0.42 um (point 1, 14 sites)" in text
    assert "no narrower than the matched one" in text
    assert "keeps 200 mV on swing_low at tt_025C_5v00" in text


@pytest.mark.parametrize("order", [0, 1])
def test_margin_takes_tightest(order):
    corners = {"tt_025C_5v00": row(low=1.0, drop=1.17), "ss_125C_4v50": row(low=1.19, drop=1.0)}
    if order:
        corners = dict(reversed(list(corners.items())))
    name, corner, value = sizing.tightest({"corners": corners}, BOUNDS)
    assert (name, corner) == ("swing_low", "ss_125C_4v50")
    assert value == pytest.approx(0.01)
