import pytest

import standin
from ovphi import benchlog
from standin import HIGH, LOW, VI, TAU, MEASURE

SWING_STOP = 21
CASCADE_STOP = 24


# SWING
def swing_wave(bumps=(), swapped=False):
    sense = (lambda m: (m + 1) % 2 == 1) if swapped else (lambda m: (m + 1) % 2 == 0)
    return standin.with_bumps(standin.gate(3, SWING_STOP, sense), bumps)


def held_levels(tmp_path, waves, cases, variable, measure):
    """Each wave as v(y_CASE), measured by MEASURE over the cases set in VARIABLE."""
    sources = [f"VY_{case} y_{case} 0 {standin.pwl(points)}" for case, points in waves.items()]
    control = [f"set {variable} = ( {' '.join(cases or waves)} )", f".include {MEASURE / measure}"]
    return standin.run(standin.deck(f"{measure} stand-in", sources, SWING_STOP, control), tmp_path)


def swing(tmp_path, waves, cases=None):
    return held_levels(tmp_path, waves, cases, "cases", "swing.inc")


def test_swing_levels(tmp_path):
    found = swing(tmp_path, {"one": swing_wave()})
    assert found["case one"]["low_v"] == pytest.approx(LOW, abs=1e-6)
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - HIGH, abs=1e-6)


def test_swing_senses_swapped(tmp_path):
    # an output that holds the other level in every window reads as a full swing missed
    found = swing(tmp_path, {"one": swing_wave(swapped=True)})
    assert found["case one"]["low_v"] == pytest.approx(HIGH, abs=1e-6)
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - LOW, abs=1e-6)


# low windows: halves 10 and 11, 16 and 17; high windows: halves 13 and 14, 19 and 20.
# Half 8 holds a high of the second operation, which is start-up.
@pytest.mark.parametrize("time, counted", [
    (9.998, False), (10.002, True), (11.998, True), (12.002, False)])
def test_swing_low_window_edges(tmp_path, time, counted):
    found = swing(tmp_path, {"one": swing_wave([(time, 1.5)])})
    assert found["case one"]["low_v"] == pytest.approx(1.5 if counted else LOW, abs=1e-6)


@pytest.mark.parametrize("time, counted", [
    (8.998, False), (12.998, False), (13.002, True), (14.998, True), (15.002, False)])
def test_swing_high_window_edges(tmp_path, time, counted):
    found = swing(tmp_path, {"one": swing_wave([(time, 3.5)])})
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - 3.5 if counted else VI - HIGH, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_swing_highest_low_in_either_window(tmp_path, first, second):
    found = swing(tmp_path, {"one": swing_wave([(10.5, first), (16.5, second)])})
    assert found["case one"]["low_v"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.7, 3.4), (3.4, 3.7)])
def test_swing_lowest_high_in_either_window(tmp_path, first, second):
    found = swing(tmp_path, {"one": swing_wave([(13.5, first), (19.5, second)])})
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - 3.4, abs=1e-6)


def test_swing_cases_kept_apart(tmp_path):
    found = swing(tmp_path, {"one": swing_wave([(10.5, 1.6)]), "two": swing_wave([(13.5, 3.4)])})
    assert found["case one"] == pytest.approx({"low_v": 1.6, "high_drop_v": VI - HIGH}, abs=1e-6)
    assert found["case two"] == pytest.approx({"low_v": LOW, "high_drop_v": VI - 3.4}, abs=1e-6)


def test_swing_missing_node_fails(tmp_path):
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        swing(tmp_path, {"one": swing_wave()}, cases=["one", "absent"])


# SWING, SECOND INPUT FALLING
def late_wave(bumps=(), swapped=False):
    """Output of the 12-half schedule: rises in half 6 + 12 m and falls in half 15 + 12 m."""
    low, high = (HIGH, LOW) if swapped else (LOW, HIGH)
    points = [(0.0, low)]
    for start in range(0, SWING_STOP, 12):
        points += [(start + 6.0, low), (start + 7.0, high), (start + 15.0, high), (start + 16.0, low)]
    stop = float(SWING_STOP + 1)
    points = [point for point in points if point[0] < stop] + [(stop, standin.interpolate(points, stop))]
    return standin.with_bumps(points, bumps)


def late(tmp_path, waves, cases=None):
    return held_levels(tmp_path, waves, cases, "late_cases", "swing_late.inc")


def test_late_levels(tmp_path):
    found = late(tmp_path, {"one": late_wave()})
    assert found["case one"] == pytest.approx({"low_v": LOW, "high_drop_v": VI - HIGH}, abs=1e-6)


def test_late_senses_swapped(tmp_path):
    found = late(tmp_path, {"one": late_wave(swapped=True)})
    assert found["case one"] == pytest.approx({"low_v": HIGH, "high_drop_v": VI - LOW}, abs=1e-6)


# high windows: halves 10 to 14 and 19 to 20; low windows: halves 16 and 17. Half 9 holds the
# high of the first operation, which is start-up; halves 15 and 18 are the output's own.
@pytest.mark.parametrize("time, counted", [
    (9.998, False), (10.002, True), (14.998, True), (15.002, False), (18.998, False), (19.002, True)])
def test_late_high_window_edges(tmp_path, time, counted):
    found = late(tmp_path, {"one": late_wave([(time, 3.5)])})
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - 3.5 if counted else VI - HIGH, abs=1e-6)


@pytest.mark.parametrize("time, counted", [(15.998, False), (16.002, True), (17.998, True), (18.002, False)])
def test_late_low_window_edges(tmp_path, time, counted):
    found = late(tmp_path, {"one": late_wave([(time, 1.5)])})
    assert found["case one"]["low_v"] == pytest.approx(1.5 if counted else LOW, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.7, 3.4), (3.4, 3.7)])
def test_late_lowest_high_in_either_cycle(tmp_path, first, second):
    found = late(tmp_path, {"one": late_wave([(11.5, first), (19.5, second)])})
    assert found["case one"]["high_drop_v"] == pytest.approx(VI - 3.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_late_highest_low_in_either_half(tmp_path, first, second):
    found = late(tmp_path, {"one": late_wave([(16.5, first), (17.5, second)])})
    assert found["case one"]["low_v"] == pytest.approx(1.6, abs=1e-6)


def test_late_cases_kept_apart(tmp_path):
    found = late(tmp_path, {"one": late_wave([(16.5, 1.6)]), "two": late_wave([(19.5, 3.4)])})
    assert found["case one"] == pytest.approx({"low_v": 1.6, "high_drop_v": VI - HIGH}, abs=1e-6)
    assert found["case two"] == pytest.approx({"low_v": LOW, "high_drop_v": VI - 3.4}, abs=1e-6)


def test_late_missing_node_fails(tmp_path):
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        late(tmp_path, {"one": late_wave()}, cases=["one", "absent"])


# CASCADE
def chain_waves(chain, bumps=None, swapped=False):
    waves = {}
    for level in range(4):
        sense = (lambda m, j=level: (m + j) % 2 == (1 if swapped else 0))
        points = standin.gate(2 + level, CASCADE_STOP, sense)
        waves[f"{chain}{level}"] = standin.with_bumps(points, (bumps or {}).get(level, ()))
    return waves


def cascade(tmp_path, waves, chains):
    sources = [f"V_{node} {node} 0 {standin.pwl(points)}" for node, points in waves.items()]
    control = [f"set chains = ( {' '.join(chains)} )", f".include {MEASURE / 'cascade.inc'}"]
    return standin.run(standin.deck("cascade stand-in", sources, CASCADE_STOP, control), tmp_path)


def test_cascade_levels(tmp_path):
    found = cascade(tmp_path, chain_waves("a"), ["a"])
    for level in range(4):
        assert found[f"chain a level {level}"] == pytest.approx({"low_v": LOW, "high_drop_v": VI - HIGH}, abs=1e-6)


def test_cascade_senses_swapped(tmp_path):
    found = cascade(tmp_path, chain_waves("a", swapped=True), ["a"])
    for level in range(4):
        assert found[f"chain a level {level}"] == pytest.approx({"low_v": HIGH, "high_drop_v": VI - LOW}, abs=1e-6)


# Level 0 is low in halves 6 and 7 and high in 9 and 10; its first operation (halves 3 and 4, high)
# is start-up. Level 3 is high in halves 9 and 10 and low in 12 and 13.
@pytest.mark.parametrize("level, time, value, counted", [
    (0, 4.998, 3.5, False), (0, 5.998, 1.5, False), (0, 6.002, 1.5, True), (0, 7.998, 1.5, True),
    (0, 8.002, 1.5, False), (0, 9.002, 3.5, True), (0, 10.998, 3.5, True), (0, 11.002, 3.5, False),
    (3, 8.998, 3.5, False), (3, 9.002, 3.5, True), (3, 10.998, 3.5, True), (3, 11.002, 3.5, False),
    (3, 11.998, 1.5, False), (3, 12.002, 1.5, True)])
def test_cascade_window_edges(tmp_path, level, time, value, counted):
    found = cascade(tmp_path, chain_waves("a", {level: [(time, value)]}), ["a"])
    figures = found[f"chain a level {level}"]
    if value < 2.5:
        assert figures["low_v"] == pytest.approx(value if counted else LOW, abs=1e-6)
    else:
        assert figures["high_drop_v"] == pytest.approx(VI - value if counted else VI - HIGH, abs=1e-6)


def test_cascade_bump_stays_on_its_level(tmp_path):
    found = cascade(tmp_path, chain_waves("a", {2: [(8.5, 1.6)]}), ["a"])
    assert found["chain a level 2"]["low_v"] == pytest.approx(1.6, abs=1e-6)
    for level in (0, 1, 3):
        assert found[f"chain a level {level}"]["low_v"] == pytest.approx(LOW, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_cascade_highest_low_in_either_window(tmp_path, first, second):
    found = cascade(tmp_path, chain_waves("a", {1: [(10.5, first), (16.5, second)]}), ["a"])
    assert found["chain a level 1"]["low_v"] == pytest.approx(1.6, abs=1e-6)


def test_cascade_missing_level_fails(tmp_path):
    waves = chain_waves("a")
    del waves["a2"]
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        cascade(tmp_path, waves, ["a"])


# ENERGY
# Each supply drives a resistor, so every figure has a closed form: a triangle from 0 to V over
# tau gives V^2 tau / (3 R) a half and V tau / (2 R) of charge.
R_PHI = 1e6
R_PWR = 1e7
R_SW = 2e6
R_STATIC = 4e6
TEDGE = 1e-9
Y_HIGH = 4.1                # output at the peak that ends half 12
Y_LOW = 0.8                 # output at the trough that ends half 15
ENERGY_STOP = 19


def energy_case(case, r_phi=R_PHI, extra=(), switched=True, switched_vpwr=True):
    triangle = "PWL(0 0 {tau} {vi} {2*tau} 0) r=0".replace("{tau}", f"{TAU:g}").replace("{2*tau}", f"{2 * TAU:g}")
    triangle = triangle.replace("{vi}", f"{VI:g}")
    lines = [f"VPHI_{case} vphi_{case} 0 {triangle}", f"R_PHI_{case} vphi_{case} 0 {r_phi:g}",
             f"VPWR_{case} vpwr_{case} 0 {VI}", f"R_PWR_{case} vpwr_{case} 0 {R_PWR:g}",
             f"VY_{case} y_{case} 0 PWL(0 0 {13 * TAU:g} {Y_HIGH} {16 * TAU:g} {Y_LOW} {20 * TAU:g} {Y_LOW})"]
    if switched:
        lines += [f"VPHI_SW_{case} vphi_sw_{case} 0 PULSE(0 {VI} {TAU / 2 - TEDGE / 2:g} {TEDGE:g} {TEDGE:g} "
                  f"{TAU - TEDGE:g} {2 * TAU:g})",
                  f"R_SW_{case} vphi_sw_{case} 0 {R_SW:g}"]
    if switched and switched_vpwr:
        lines += [f"VPWR_SW_{case} vpwr_sw_{case} 0 {VI}", f"R_PWR_SW_{case} vpwr_sw_{case} 0 {R_PWR:g}"]
    lines += list(extra)
    return lines


def pulse(node, time, name="IPULSE", charge=2e-12):
    """A current pulse out of a node, of the given charge over 2 ns."""
    start = time * TAU - 1e-9
    return [f"{name} {node} 0 PWL(0 0 {start:.9g} 0 {start + 1e-10:.9g} {charge / 2e-9:g} "
            f"{start + 2e-9:.9g} {charge / 2e-9:g} {start + 2.1e-9:.9g} 0)"]


def short_pulse(node, time, offset, name="IPULSE", charge=2e-13):
    """A current pulse out of a node, of the given charge over 0.2 ns, starting offset seconds after time tau."""
    start = time * TAU + offset
    return [f"{name} {node} 0 PWL(0 0 {start:.12g} 0 {start + 1e-11:.12g} {charge / 2e-10:g} "
            f"{start + 2e-10:.12g} {charge / 2e-10:g} {start + 2.1e-10:.12g} 0)"]


def energy(tmp_path, case_lines, cases, static_case, edge=True):
    sources = [f"VPWR_ST vpwr_st 0 {VI}", f"R_ST vpwr_st 0 {R_STATIC:g}", *case_lines]
    if edge:
        sources.insert(0, f"VTEDGE tedge_value 0 {TEDGE:g}")
    control = [f"set cases = ( {' '.join(cases)} )", f"set static_case = {static_case}",
               f".include {MEASURE / 'energy.inc'}"]
    return standin.run(standin.deck("energy stand-in", sources, ENERGY_STOP, control, step=TAU / 2000), tmp_path)


def triangle_half(r_phi=R_PHI):
    return VI ** 2 * TAU / (3 * r_phi) + VI ** 2 * TAU / R_PWR


def switched_cycle():
    high = TAU - TEDGE + 2 * TEDGE / 3
    return 3 * VI ** 2 * high / R_SW + 6 * VI ** 2 * TAU / R_PWR


def test_energy_figures(tmp_path):
    found = energy(tmp_path, energy_case("one"), ["one"], "one")
    figures = found["case one"]
    static = 6 * VI ** 2 * TAU / R_STATIC
    assert found["static reference"]["e_static_fj"] == pytest.approx(static * 1e15, rel=1e-3)
    assert found["static reference"]["q_static_fc"] == pytest.approx(6 * VI * TAU / R_STATIC * 1e15, rel=1e-3)
    assert figures["e_fj"] == pytest.approx(6 * triangle_half() * 1e15, rel=1e-3)
    assert figures["e_sw_fj"] == pytest.approx(switched_cycle() * 1e15, rel=1e-3)
    assert figures["adiabatic_gain"] == pytest.approx(6 * triangle_half() / switched_cycle(), rel=1e-3)
    for name in ("rise_fj", "hold1_fj", "hold2_fj", "fall_fj", "hold4_fj", "hold5_fj"):
        assert figures[name] == pytest.approx(triangle_half() * 1e15, rel=1e-3)
    assert figures["q_rise_fc"] == pytest.approx(VI * TAU / (2 * R_PHI) * 1e15, rel=1e-3)
    assert figures["vd1_v"] == pytest.approx(VI - Y_HIGH, abs=1e-6)
    assert figures["vd2_v"] == pytest.approx(Y_LOW, abs=1e-6)
    assert figures["static_ratio_case"] == pytest.approx(6 * triangle_half() / static, rel=1e-3)
    assert found["against static"]["static_ratio"] == pytest.approx(6 * triangle_half() / static, rel=1e-3)
    assert figures["q_pwr_rise_fc"] == pytest.approx(VI * TAU / R_PWR * 1e15, rel=1e-3)
    assert figures["q_pwr_fall_fc"] == pytest.approx(VI * TAU / R_PWR * 1e15, rel=1e-3)
    assert figures["q_sw_high_fc"] == pytest.approx(3 * VI * (TAU - TEDGE) / R_SW * 1e15, rel=1e-3)
    assert figures["q_sw_pwr_fc"] == pytest.approx(6 * VI * TAU / R_PWR * 1e15, rel=1e-3)


# A 2 pC pulse drawn from VPWR of the case adds 10 pJ inside the cycle from 12 tau to 18 tau.
@pytest.mark.parametrize("time, counted", [(11.99, False), (12.01, True), (17.99, True), (18.01, False)])
def test_energy_window_edges(tmp_path, time, counted):
    found = energy(tmp_path, energy_case("one", extra=pulse("vpwr_one", time)), ["one"], "one")
    expected = 6 * triangle_half() + (VI * 2e-12 if counted else 0)
    assert found["case one"]["e_fj"] == pytest.approx(expected * 1e15, rel=1e-3)


@pytest.mark.parametrize("time, half", [(12.99, "rise_fj"), (13.01, "hold1_fj"), (14.99, "hold2_fj"),
                                        (15.01, "fall_fj"), (15.99, "fall_fj"), (16.01, "hold4_fj")])
def test_energy_halves_edges(tmp_path, time, half):
    found = energy(tmp_path, energy_case("one", extra=pulse("vpwr_one", time)), ["one"], "one")
    figures = found["case one"]
    for name in ("rise_fj", "hold1_fj", "hold2_fj", "fall_fj", "hold4_fj", "hold5_fj"):
        expected = triangle_half() + (VI * 2e-12 if name == half else 0)
        assert figures[name] == pytest.approx(expected * 1e15, rel=1e-3), name


def test_energy_rise_and_fall_charge_kept_apart(tmp_path):
    # a pulse drawn from VPHI at its peak in the fall half adds to q_fall alone
    found = energy(tmp_path, energy_case("one", extra=pulse("vphi_one", 15.2)), ["one"], "one")
    base = VI * TAU / (2 * R_PHI)
    assert found["case one"]["q_rise_fc"] == pytest.approx(base * 1e15, rel=1e-3)
    assert found["case one"]["q_fall_fc"] == pytest.approx((base + 2e-12) * 1e15, rel=1e-3)


@pytest.mark.parametrize("order", [("light", "heavy"), ("heavy", "light")])
@pytest.mark.parametrize("static_case", ["light", "heavy"])
def test_energy_static_ratio_takes_its_case(tmp_path, order, static_case):
    resistance = {"light": 4e6, "heavy": 5e5}
    lines = [line for case in order for line in energy_case(case, r_phi=resistance[case])]
    found = energy(tmp_path, lines, list(order), static_case)
    static = 6 * VI ** 2 * TAU / R_STATIC
    expected = 6 * triangle_half(resistance[static_case]) / static
    assert found["against static"]["static_ratio"] == pytest.approx(expected, rel=1e-3)
    for case in order:
        assert found[f"case {case}"]["e_fj"] == pytest.approx(6 * triangle_half(resistance[case]) * 1e15, rel=1e-3)


def test_energy_missing_switched_case_fails(tmp_path):
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        energy(tmp_path, energy_case("one", switched=False), ["one"], "one")


# The switched VPHI sits at V_I from 12.5 tau + 0.5 ns to 13.5 tau - 0.5 ns, and likewise from 14.5 and
# 16.5 tau. A 0.2 pC pulse drawn from it counts in q_sw_high while it sits there, never on an edge or low.
@pytest.mark.parametrize("time, offset, counted", [
    (12.5, 0.2e-9, False), (12.5, 0.55e-9, True), (13.5, -0.75e-9, True), (13.5, -0.45e-9, False),
    (13.9, 0.0, False), (14.5, 0.55e-9, True), (17.5, -0.75e-9, True), (17.5, -0.45e-9, False),
    (11.6, 0.0, False), (18.6, 0.0, False)])
def test_energy_switched_high_charge_edges(tmp_path, time, offset, counted):
    found = energy(tmp_path, energy_case("one", extra=short_pulse("vphi_sw_one", time, offset)), ["one"], "one")
    expected = 3 * VI * (TAU - TEDGE) / R_SW + (2e-13 if counted else 0)
    assert found["case one"]["q_sw_high_fc"] == pytest.approx(expected * 1e15, rel=1e-4)


@pytest.mark.parametrize("time, counted", [(11.99, False), (12.01, True), (17.99, True), (18.01, False)])
def test_energy_switched_vpwr_charge_window_edges(tmp_path, time, counted):
    found = energy(tmp_path, energy_case("one", extra=pulse("vpwr_sw_one", time)), ["one"], "one")
    expected = 6 * VI * TAU / R_PWR + (2e-12 if counted else 0)
    assert found["case one"]["q_sw_pwr_fc"] == pytest.approx(expected * 1e15, rel=1e-3)
    assert found["case one"]["q_sw_high_fc"] == pytest.approx(3 * VI * (TAU - TEDGE) / R_SW * 1e15, rel=1e-3)


def test_energy_switched_energy_against_its_charge(tmp_path):
    # resistors draw at V_I on the plateaus and V^2 t / (3 R) on each edge, so e_sw less V_I times the
    # plateau and VPWR charge is the energy of the six edges
    found = energy(tmp_path, energy_case("one"), ["one"], "one")
    figures = found["case one"]
    edges = 6 * VI ** 2 * TEDGE / (3 * R_SW)
    charge = (figures["q_sw_high_fc"] + figures["q_sw_pwr_fc"]) * 1e-15
    assert figures["e_sw_fj"] * 1e-15 - VI * charge == pytest.approx(edges, rel=1e-2)


# The edge of half N runs from (N + 0.5) tau - 0.5 ns to (N + 0.5) tau + 0.5 ns. A resistor on a linear ramp
# draws V tedge / (2 R) over it and takes V^2 tedge / (3 R), rising or falling. The stand-in takes three or
# four points in an edge, and their trapezoids overstate the square of the ramp by about 4%.
def test_energy_switched_edge_figures(tmp_path):
    figures = energy(tmp_path, energy_case("one"), ["one"], "one")["case one"]
    for half in range(12, 18):
        assert figures[f"q_edge{half}_fc"] == pytest.approx(VI * TEDGE / (2 * R_SW) * 1e15, rel=1e-2), half
        assert figures[f"e_edge{half}_fj"] == pytest.approx(VI ** 2 * TEDGE / (3 * R_SW) * 1e15, rel=6e-2), half


def test_energy_switched_edges_hold_the_edge_term(tmp_path):
    figures = energy(tmp_path, energy_case("one"), ["one"], "one")["case one"]
    edges = figures["e_sw_fj"] - VI * (figures["q_sw_high_fc"] + figures["q_sw_pwr_fc"])
    within = sum(figures[f"e_edge{half}_fj"] for half in range(12, 18))
    assert within == pytest.approx(edges, abs=0.05)


@pytest.mark.parametrize("time, offset, half", [
    (12.5, -0.75e-9, None), (12.5, -0.45e-9, 12), (12.5, 0.2e-9, 12), (12.5, 0.55e-9, None),
    (13.5, -0.75e-9, None), (13.5, -0.45e-9, 13), (13.5, 0.55e-9, None), (15.5, 0.2e-9, 15),
    (17.5, 0.2e-9, 17), (17.5, 0.55e-9, None)])
def test_energy_switched_edge_windows(tmp_path, time, offset, half):
    found = energy(tmp_path, energy_case("one", extra=short_pulse("vphi_sw_one", time, offset)), ["one"], "one")
    for edge in range(12, 18):
        expected = VI * TEDGE / (2 * R_SW) + (2e-13 if edge == half else 0)
        assert found["case one"][f"q_edge{edge}_fc"] == pytest.approx(expected * 1e15, rel=1e-2), edge


# VPWR charge: half 12 is the rise, half 15 the fall
@pytest.mark.parametrize("time, half", [(11.99, None), (12.01, "rise"), (12.99, "rise"), (13.01, None),
                                        (14.99, None), (15.01, "fall"), (15.99, "fall"), (16.01, None)])
def test_energy_vpwr_rise_and_fall_kept_apart(tmp_path, time, half):
    found = energy(tmp_path, energy_case("one", extra=pulse("vpwr_one", time)), ["one"], "one")
    figures = found["case one"]
    for name in ("rise", "fall"):
        expected = VI * TAU / R_PWR + (2e-12 if name == half else 0)
        assert figures[f"q_pwr_{name}_fc"] == pytest.approx(expected * 1e15, rel=1e-3), name


def test_energy_vpwr_charge_of_each_case(tmp_path):
    lines = energy_case("one") + energy_case("two", extra=pulse("vpwr_two", 12.5, name="IPULSE_TWO")) \
        + energy_case("three", extra=pulse("vphi_sw_three", 13.0, name="IPULSE_THREE"))
    found = energy(tmp_path, lines, ["one", "two", "three"], "one")
    base = VI * TAU / R_PWR * 1e15
    high = 3 * VI * (TAU - TEDGE) / R_SW * 1e15
    assert found["case one"]["q_pwr_rise_fc"] == pytest.approx(base, rel=1e-3)
    assert found["case two"]["q_pwr_rise_fc"] == pytest.approx(base + 2000, rel=1e-3)
    assert found["case three"]["q_pwr_rise_fc"] == pytest.approx(base, rel=1e-3)
    assert found["case one"]["q_sw_high_fc"] == pytest.approx(high, rel=1e-3)
    assert found["case two"]["q_sw_high_fc"] == pytest.approx(high, rel=1e-3)
    assert found["case three"]["q_sw_high_fc"] == pytest.approx(high + 2000, rel=1e-3)


def test_energy_missing_switched_vpwr_fails(tmp_path):
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        energy(tmp_path, energy_case("one", switched_vpwr=False), ["one"], "one")


def test_energy_missing_edge_time_fails(tmp_path):
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        energy(tmp_path, energy_case("one"), ["one"], "one", edge=False)


def test_energy_missing_triangle_vpwr_fails(tmp_path):
    lines = [line for line in energy_case("one") if not line.startswith(("VPWR_one", "R_PWR_one"))]
    with pytest.raises(benchlog.LogError, match="ngspice says"):
        energy(tmp_path, lines, ["one"], "one")
