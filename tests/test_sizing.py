import re
import shutil

import pytest

from conftest import ROOT
from ovphi import sizing

BOUNDS = {"swing_low": 1.2, "swing_high": 1.2, "cascade_low": 1.2, "cascade_high": 1.2, "adiabatic_gain": 0.9}
ZONES = {"drawn": (0.99, 1.5), "rebalanced": (1.43, 1.06)}
TAUS = [1e-6, 2e-6, 4e-6]


def row(low=1.0, drop=1.0, gain=0.5, energy=200.0, static=0.3):
    return {"low_v": low, "high_drop_v": drop, "gain": gain, "energy_fj": energy, "static_ratio": static}


def result_line(point, tau, low=1.0, drop=1.0, energy=2e-13, switched=5e-13, static=6e-13):
    return (f"result {point} {tau:g} {low} {drop} {low} {drop} {energy} {energy} "
            f"{switched} {switched} {static}")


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
    results = {(0, tau): sizing.parse(result_line(0, tau, low, drop))[(0, tau)]
               for tau, (low, drop) in zip(TAUS, values)}
    figures = sizing.figures(results, 0, TAUS, 1e-6)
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
def test_parse():
    text = "noise\n" + result_line(3, 2e-6, 1.05, 0.98) + "\n"
    results = sizing.parse(text, expected=[(3, 2e-6)])
    assert results[(3, 2e-6)]["mat_drop"] == 0.98


def test_parse_missing_point():
    with pytest.raises(sizing.SizingError, match="no result"):
        sizing.parse(result_line(0, 1e-6), expected=[(0, 1e-6), (1, 1e-6)])


def test_parse_no_output():
    with pytest.raises(sizing.SizingError, match="no result line"):
        sizing.parse("ngspice stopped\n")


@pytest.mark.parametrize("line", [
    "result 0 1e-06 1.0 1.0 1.0 1.0 2e-13 2e-13 5e-13 5e-13",
    "result 0 1e-06 1.0 1.0 1.0 1.0 2e-13 2e-13 5e-13 5e-13 6e-13 7",
    "result 0 1e-06 1.0 nan 1.0 1.0 2e-13 2e-13 5e-13 5e-13 6e-13",
    "result 0 1e-06 1.0 1,0 1.0 1.0 2e-13 2e-13 5e-13 5e-13 6e-13",
    "result 0 1e-06 -10 -5 -10 -5 2e-13 2e-13 5e-13 5e-13 6e-13",
    "result 0 1e-06 1.0 1.0 1.0 1.0 0 2e-13 5e-13 5e-13 6e-13",
])
def test_parse_garbled(line):
    with pytest.raises(sizing.SizingError):
        sizing.parse(line)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 4.4995e-06",
                                  "tran simulation(s) aborted", "Error: measure  low_min  find(AT) : out of interval"])
def test_ngspice_trouble_fails(line):
    with pytest.raises(sizing.SizingError):
        sizing.check("Circuit: sweep\n" + line + "\n", "build/sizing")


def test_ngspice_clean_output():
    sizing.check("Circuit: sweep\nNo. of Data Rows : 8761\n", "build/sizing")


def test_parse_twice():
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.parse(result_line(0, 1e-6) + "\n" + result_line(0, 1e-6))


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
    text = sizing.render(study_of(entries, {"min": None, "mat": None}), "python -m ovphi.sizing", "abc1234")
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
    text = sizing.render(study_of(entries, picks), "python -m ovphi.sizing", "abc1234")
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
