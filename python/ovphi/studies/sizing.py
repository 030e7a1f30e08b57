import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import pickle
import re
import subprocess
import sys
import tomllib

from ovphi import benchlog, template

ROOT = pathlib.Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "ovphi.limits.toml"
ENERGY_BENCH = ROOT / "benches" / "sizing" / "energy.sp"
CASCADE_BENCH = ROOT / "benches" / "sizing" / "cascade.sp"
MEASURE = ROOT / "benches" / "measure"
SCHEMATIC = ROOT / "build" / "schematic"
REPORT = ROOT / "doc" / "results" / "adcl_sizing.md"
RUNS = ROOT / "build" / "sizing"

SITE_WIDTH = 0.48
NMOS_ZONE_MAX = 1.43        # widest device that the nMOS zone may hold
MINIMUM_WIDTH = 0.42
OXIDE_FF_PER_UM2 = 2.977    # 3.9 eps0 / toxe, toxe 11.6 nm in the g5v0d10v5 models

# DRAWING ESTIMATE, after the strips of tech/adcl_inv.tcl
END_REGION = 0.265          # diffusion end, contact and contact to gate
LOGIC_END = 2.285           # diffusion end past the Y contact on li1 track 4 (cells/adcl_gate.tcl)
DIFF_SPACE = 0.30           # MV diffusion to MV diffusion
EDGE = 0.15                 # half the diffusion spacing to the cell edge

CELLS = ("ovphi__adcl_inv_1", "ovphi__adcl_inv_1_matched")
VARIANTS = {"min": "ovphi__adcl_inv_1", "mat": "ovphi__adcl_inv_1_matched"}


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    pullup: float
    pulldown: float
    c0n_width: float
    c0n_length: float
    c0p_width: float
    c0p_length: float
    zone: str = "drawn"

    def label(self):
        return (f"MP {self.pullup:g}, MN {self.pulldown:g}, C0 n {self.c0n_width:g}/{self.c0n_length:g}, "
                f"C0 p {self.c0p_width:g}/{self.c0p_length:g}, {self.zone} zones")


# SWEEP
def points():
    """C0 lengths first at minimum logic, with the pMOS half either short or as long as the nMOS half, which
    costs no width; then wider logic at C0 sizes on both sides of the smallest that passes."""
    sweep = []
    for length in (3.4, 4.0, 4.5, 5.0, 5.5):
        for p_length in sorted({2.0, length}):
            sweep.append(Point(0.42, 0.42, 0.95, length, 1.0, p_length, "drawn"))
    for length in (2.5, 3.0, 3.4, 4.0):
        for p_length in sorted({2.0, length}):
            sweep.append(Point(0.42, 0.42, 1.4, length, 1.0, p_length, "rebalanced"))
    for pullup, pulldown in ((0.75, 0.42), (1.5, 0.42), (0.42, 0.75), (0.75, 0.75), (1.5, 0.75)):
        sweep.append(Point(pullup, pulldown, 0.95, 4.5, 1.0, 4.5, "drawn"))
        sweep.append(Point(pullup, pulldown, 1.4, 3.4, 1.0, 3.4, "rebalanced"))
    for pullup, pulldown in ((0.55, 0.42), (0.75, 0.42), (1.0, 0.42), (0.42, 0.55)):
        sweep.append(Point(pullup, pulldown, 0.95, 5.0, 1.0, 5.0, "drawn"))
        sweep.append(Point(pullup, pulldown, 1.4, 4.0, 1.0, 4.0, "rebalanced"))
    for pullup in (0.42, 0.75):
        sweep.append(Point(pullup, 0.42, 1.4, 4.5, 1.0, 4.5, "rebalanced"))
    return sweep


# LIMITS
def limits(path=LIMITS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"sizing: {path} is missing")
    data = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    wanted = ("swing_low", "swing_high", "cascade_low", "cascade_high", "adiabatic_gain")
    missing = [name for name in wanted if name not in rows or "max" not in rows[name]]
    if missing:
        raise SizingError(f"sizing: {path} has no max for {', '.join(missing)}")
    taus = rows["swing_low"].get("at", {}).get("tau")
    if not taus:
        raise SizingError(f"sizing: {path} gives swing_low no tau")
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners:
        raise SizingError(f"sizing: {path} has no corner")
    return {
        "max": {name: float(rows[name]["max"]) for name in wanted},
        "taus": [seconds(value) for value in taus],
        "corners": corners,
    }


def seconds(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e-?\d+)?)\s*([munp]?)s?\s*", str(text))
    if not match:
        raise SizingError(f"sizing: {text!r} is not a time")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match[2]]
    return float(match[1]) * scale


# AREA
def zones(edges=None):
    if edges is None:
        edges = template.load()["edge"]
    nmos = round(edges["ndiff_top"] - edges["ndiff_bottom"], 3)
    pmos = round(edges["pdiff_top"] - edges["pdiff_bottom"], 3)
    return {
        "drawn": (nmos, pmos),
        "rebalanced": (NMOS_ZONE_MAX, round(pmos - (NMOS_ZONE_MAX - nmos), 3)),
    }


def row_length(c0_length):
    return LOGIC_END + DIFF_SPACE + END_REGION + c0_length + END_REGION + EDGE


def fits(point, zone_heights):
    try:
        for variant in VARIANTS:
            sites(point, variant, zone_heights)
    except SizingError:
        return False
    return True


def sites(point, variant, zone_heights):
    if point.zone not in zone_heights:
        raise SizingError(f"sizing: no zone set {point.zone!r}")
    nmos, pmos = zone_heights[point.zone]
    pullup_diode = point.pullup if variant == "mat" else MINIMUM_WIDTH
    pulldown_diode = point.pulldown if variant == "mat" else MINIMUM_WIDTH
    if max(point.c0n_width, point.pulldown, pulldown_diode) > nmos + 1e-9:
        raise SizingError(f"sizing: {point.label()} does not fit an nMOS zone of {nmos} um")
    if max(point.c0p_width, point.pullup, pullup_diode) > pmos + 1e-9:
        raise SizingError(f"sizing: {point.label()} does not fit a pMOS zone of {pmos} um")
    length = max(row_length(point.c0n_length), row_length(point.c0p_length))
    return math.ceil(length / SITE_WIDTH - 1e-9)


# DECKS
def netlist_lines(bench):
    bench = pathlib.Path(bench)
    if not bench.is_file():
        raise SizingError(f"sizing: {bench} is missing")
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if re.match(r"(?i)\s*\.param\s+tau\s*=", line) or re.match(r"(?i)\s*\.(tran|end)\b", line):
            continue
        body.append(line)
    return body


def swept_cells():
    common = """XMP Y A pullup VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={logic_p}
XMN Y A pulldown VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={logic_n}
XCN VGND Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 L={c0n_l} W={c0n_w}
XCP VPWR Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 L={c0p_l} W={c0p_w}"""
    cells = []
    for cell, (up, down) in (("ovphi__adcl_inv_1", ("0.42", "0.42")),
                             ("ovphi__adcl_inv_1_matched", ("{logic_p}", "{logic_n}"))):
        cells.append(f""".subckt {cell} A VPHI Y VPWR VGND
XD1 pullup pullup VPHI VPWR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={up}
{common}
XD2 pulldown pulldown VPHI VGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={down}
.ends""")
    return "\n".join(cells)


def schematic_cells(names, folder=SCHEMATIC):
    text = []
    for name in names:
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SizingError(f"sizing: {path} is missing; run make first")
        text.append(path.read_text())
    return "\n".join(text)


def header(corner):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SizingError(f"sizing: {library} is missing")
    return [f".lib {library} {corner['process']}", f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}", ".option seed=1"]


# Current-weighted drop from VPHI to Y of the drawn adcl_inv_1 while its charge flows. No bench
# measures it, so the study keeps it here; the charge that it is divided by comes from energy.inc.
DROP_MEASURE = """let drop_ramp = tau_value[0]
let drop_current = -i(VPHI_MIN)
let drop_power = (v(vphi_min) - v(y_min)) * drop_current
let rise_start = 12 * drop_ramp
let rise_stop = 13 * drop_ramp
let fall_start = 15 * drop_ramp
let fall_stop = 16 * drop_ramp
meas tran lost_rise integ drop_power from=$&rise_start to=$&rise_stop
meas tran lost_fall integ drop_power from=$&fall_start to=$&fall_stop
let lost_rise_fj = lost_rise * 1e15
let lost_fall_fj = lost_fall * 1e15
print lost_rise_fj lost_fall_fj"""


def include(name):
    path = MEASURE / f"{name}.inc"
    if not path.is_file():
        raise SizingError(f"sizing: {path} is missing")
    return f".include {path}"


def marker(measure, index, tau):
    return f'echo "sizing {measure} point {index} tau {tau:g}"'


def swing_lines(index, tau):
    return [marker("swing", index, tau), "set cases = ( min mat )", include("swing")]


def energy_lines(index, tau):
    return [marker("energy", index, tau), "set cases = ( min mat )", "set static_case = min", include("energy")]


def drop_lines(index, tau):
    return [marker("drop", index, tau), DROP_MEASURE]


def cascade_lines(index, tau):
    return [marker("cascade", index, tau), "set chains = ( min mat )", include("cascade")]


def parameters(point):
    return {"logic_p": point.pullup, "logic_n": point.pulldown, "c0n_w": point.c0n_width,
            "c0n_l": point.c0n_length, "c0p_w": point.c0p_width, "c0p_l": point.c0p_length}


def step(tau, fine):
    return tau / (2000 if fine else 400)


def sweep_deck(corner, sweep, taus, energy_tau, bench=ENERGY_BENCH):
    first = parameters(sweep[0])
    lines = ["ovphi sizing sweep on the energy bench circuit, schematic cells"]
    lines += header(corner)
    lines += [f".param tau={taus[0]:g}"]
    lines += [f".param {name}={value:g}" for name, value in first.items()]
    lines += [swept_cells(), schematic_cells(["ovphi__inv_1"])]
    lines += netlist_lines(bench)
    lines += [".control", "set noaskquit", "set num_threads=1"]
    for index, point in enumerate(sweep):
        for tau in taus:
            for name, value in parameters(point).items():
                lines.append(f"alterparam {name} = {value:g}")
            lines += [f"alterparam tau = {tau:g}", "reset", f"tran {step(tau, tau == energy_tau):g} {21 * tau:g}"]
            lines += swing_lines(index, tau)
            if tau == energy_tau:
                lines += energy_lines(index, tau)
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_loads(body):
    moved = [re.sub(r"^(xload_\w+\s+\S+\s+)vphi\b", r"\1vphi_idle", line) for line in body]
    if moved == body:
        raise SizingError("sizing: the bench has no xload_ instance on vphi")
    return moved + ["VIDLE vphi_idle 0 0"]


def reference_deck(corner, taus, energy_tau, bench=ENERGY_BENCH, idle=False):
    """The drawn cells' schematics in the energy circuit. With idle, the loads sit on a VPHI held at 0 V,
    so that they cannot switch."""
    body = netlist_lines(bench)
    if idle:
        body = idle_loads(body)
        taus = [energy_tau]
    lines = ["ovphi sizing reference: the inverters as drawn today, schematic netlists"]
    lines += header(corner)
    lines += [f".param tau={taus[0]:g}"]
    lines += [schematic_cells([*CELLS, "ovphi__inv_1"])]
    lines += body
    lines += [".control", "set noaskquit", "set num_threads=1"]
    for tau in taus:
        lines += [f"alterparam tau = {tau:g}", "reset", f"tran {step(tau, tau == energy_tau):g} {21 * tau:g}"]
        if not idle:
            lines += swing_lines(-1, tau)
        if tau == energy_tau:
            lines += energy_lines(-1, tau) + drop_lines(-1, tau)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cascade_deck(corner, picks, taus, bench=CASCADE_BENCH):
    first = parameters(picks[0][1])
    lines = ["ovphi sizing check of the chosen sizes on the cascade bench circuit, schematic cells"]
    lines += header(corner)
    lines += [f".param tau={taus[0]:g}"]
    lines += [f".param {name}={value:g}" for name, value in first.items()]
    lines += [swept_cells()]
    lines += netlist_lines(bench)
    lines += [".control", "set noaskquit", "set num_threads=1"]
    for index, point in picks:
        for tau in taus:
            for name, value in parameters(point).items():
                lines.append(f"alterparam {name} = {value:g}")
            lines += [f"alterparam tau = {tau:g}", "reset", f"tran {step(tau, False):g} {24 * tau:g}"]
            lines += cascade_lines(index, tau) + ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# OUTPUT
MARKER = re.compile(r"sizing (swing|energy|drop|cascade) point (-?\d+) tau (\S+)")
MARKER_LINE = re.compile(r"^[ \t]*(sizing \S+ point \S+ tau \S+)[ \t]*$", re.M)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"sizing: {text!r} is not a number in: {line}") from None
    if not math.isfinite(value):
        raise SizingError(f"sizing: {text} in: {line}")
    return value


def blocks(text, where):
    try:
        return benchlog.blocks(text, where)
    except benchlog.LogError as error:
        raise SizingError(f"sizing: {error}") from None


def need(found, header, names, where):
    try:
        return benchlog.need(found, header, names, where)
    except benchlog.LogError as error:
        raise SizingError(f"sizing: {error}") from None


def section(measure, index, tau):
    return (measure, index, f"{tau:g}")


def sections(text, where):
    """Benchlog blocks under each of the study's markers, keyed by (measure, point, tau as printed)."""
    if found := benchlog.errors(text):
        raise SizingError(f"sizing: {where}: ngspice says {found[0].strip()!r}")
    parts = MARKER_LINE.split(text)
    if any(blocks(parts[0], where).values()):
        raise SizingError(f"sizing: {where}: figures printed before the first marker")
    found = {}
    for line, body in zip(parts[1::2], parts[2::2]):
        match = MARKER.fullmatch(line)
        if not match:
            raise SizingError(f"sizing: {where}: garbled marker {line!r}")
        number(match[3], line)
        marked = (match[1], int(match[2]), match[3])
        if marked in found:
            raise SizingError(f"sizing: {where}: {line} printed twice")
        found[marked] = blocks(body, f"{where}, {line}")
    return found


def present(found, wanted, where):
    missing = [marked for marked in wanted if marked not in found]
    if missing:
        measure, index, tau = missing[0]
        raise SizingError(f"sizing: {where} has no {measure} result for point {index} tau {tau}"
                          f" (and {len(missing) - 1} more)")


def held(value, name, where):
    # -10 and V_I - 10 stand for a window with no sample
    if value < -2:
        raise SizingError(f"sizing: {where}: {name} = {value:g} is no measurement")
    return value


def integrated(values, where):
    # zero stands for a failed integral
    for name, value in values.items():
        if name.startswith(("e_", "q_")) and value == 0:
            raise SizingError(f"sizing: {where}: {name} = 0 is no measurement")
    return values


def swing_levels(found, where):
    levels = {}
    for variant in VARIANTS:
        case = need(found, f"case {variant}", ("low_v", "high_drop_v"), where)
        levels[f"{variant}_low"] = held(case["low_v"], f"{variant} low_v", where)
        levels[f"{variant}_drop"] = held(case["high_drop_v"], f"{variant} high_drop_v", where)
    return levels


def energies(found, where):
    values = {"e_static": need(found, "static reference", ("e_static_fj",), where)["e_static_fj"] * 1e-15}
    for variant in VARIANTS:
        case = need(found, f"case {variant}", ("e_fj", "e_sw_fj"), where)
        values[f"e_{variant}"] = case["e_fj"] * 1e-15
        values[f"e_{variant}_sw"] = case["e_sw_fj"] * 1e-15
    return integrated(values, where)


def point_figures(found, indices, taus, energy_tau, where):
    """Swing levels at every tau and energies at energy_tau, keyed by (point, tau)."""
    wanted = [section("swing", index, tau) for index in indices for tau in taus]
    wanted += [section("energy", index, energy_tau) for index in indices]
    present(found, wanted, where)
    table = {}
    for index in indices:
        for tau in taus:
            entry = swing_levels(found[section("swing", index, tau)], f"{where}, point {index} tau {tau:g}")
            if tau == energy_tau:
                entry.update(energies(found[section("energy", index, tau)], f"{where}, point {index} tau {tau:g}"))
            table[(index, tau)] = entry
    return table


def hand_figures(found, tau, where):
    """The drawn adcl_inv_1's figures for the hand estimate, in coulombs, joules and volts."""
    present(found, [section("energy", -1, tau), section("drop", -1, tau)], where)
    energy = found[section("energy", -1, tau)]
    case = need(energy, "case min", ("e_fj", "q_rise_fc", "q_fall_fc", "vd1_v", "vd2_v",
                                     "hold1_fj", "hold2_fj", "hold4_fj", "hold5_fj"), where)
    static = need(energy, "static reference", ("e_static_fj", "q_static_fc"), where)
    lost = need(found[section("drop", -1, tau)], "", ("lost_rise_fj", "lost_fall_fj"), where)
    hand = integrated({
        "q_rise": case["q_rise_fc"] * 1e-15, "q_fall": case["q_fall_fc"] * 1e-15,
        "vd1": case["vd1_v"], "vd2": case["vd2_v"], "e_min": case["e_fj"] * 1e-15,
        "hold1": case["hold1_fj"] * 1e-15, "hold2": case["hold2_fj"] * 1e-15,
        "hold4": case["hold4_fj"] * 1e-15, "hold5": case["hold5_fj"] * 1e-15,
        "q_static": static["q_static_fc"] * 1e-15, "e_static": static["e_static_fj"] * 1e-15}, where)
    hand["drop_rise"] = lost["lost_rise_fj"] / case["q_rise_fc"]
    hand["drop_fall"] = -lost["lost_fall_fj"] / case["q_fall_fc"]
    return hand


def chain_worst(found, chain, where):
    """Highest low and highest high drop over the four levels of a chain."""
    levels = [need(found, f"chain {chain} level {level}", ("low_v", "high_drop_v"), where) for level in range(4)]
    low = max(held(entry["low_v"], f"chain {chain} low_v", where) for entry in levels)
    drop = max(held(entry["high_drop_v"], f"chain {chain} high_drop_v", where) for entry in levels)
    return low, drop


def cascade_results(found, indices, taus, where):
    present(found, [section("cascade", index, tau) for index in indices for tau in taus], where)
    return {(index, tau): {variant: chain_worst(found[section("cascade", index, tau)], variant,
                                                f"{where}, point {index} tau {tau:g}") for variant in VARIANTS}
            for index in indices for tau in taus}


def run(deck, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "study.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"sizing: ngspice failed in {folder}; see study.log")
    check(done.stdout + done.stderr, folder)
    return done.stdout


def check(text, folder):
    errors = [line for line in text.splitlines() if re.search(r"(?i)\berror\b|aborted|timestep too small", line)]
    if errors:
        raise SizingError(f"sizing: ngspice printed {errors[0].strip()!r} in {folder}")


# JUDGING
def figures(results, index, taus, energy_tau):
    rows = {}
    for variant in VARIANTS:
        per_tau = [results[(index, tau)] for tau in taus]
        energy = results[(index, energy_tau)]
        rows[variant] = {
            "low_v": max(entry[f"{variant}_low"] for entry in per_tau),
            "high_drop_v": max(entry[f"{variant}_drop"] for entry in per_tau),
            "energy_fj": energy[f"e_{variant}"] * 1e15,
            "gain": energy[f"e_{variant}"] / energy[f"e_{variant}_sw"],
            "static_ratio": energy[f"e_{variant}"] / energy["e_static"],
        }
    return rows


def cascade_worst(per_tau):
    """Highest low and highest high drop of each chain over tau."""
    return {variant: (max(entry[variant][0] for entry in per_tau), max(entry[variant][1] for entry in per_tau))
            for variant in VARIANTS}


def misses(row, bounds):
    found = []
    for name, key in (("swing_low", "low_v"), ("swing_high", "high_drop_v"), ("adiabatic_gain", "gain")):
        excess = row[key] - bounds[name]
        if excess > 0:
            found.append((name, excess))
    return found


def worst(rows):
    """The worst of one point and variant over corners, for each figure."""
    if not rows:
        raise SizingError("sizing: no corner to take the worst of")
    return {key: max(row[key] for row in rows) for key in rows[0]}


def pick(candidates, bounds):
    """Least sites among points that pass at every corner; ties go to the lower energy."""
    passing = [entry for entry in candidates if not misses(entry["worst"], bounds)]
    if not passing:
        return None
    return min(passing, key=lambda entry: (entry["sites"], entry["worst"]["energy_fj"]))


def closest(candidates, bounds):
    """The point that misses the rows by the least, for the report when nothing passes."""
    if not candidates:
        raise SizingError("sizing: no candidate points")
    return min(candidates, key=lambda entry: (sum(excess for _, excess in misses(entry["worst"], bounds)),
                                              entry["sites"]))


def hand_estimate(hand):
    """Energy per output cycle of the ADCL gate from its charge and diode drops, and the static inverter's
    from its load capacitance."""
    top_ups = hand["hold1"] + hand["hold2"] + hand["hold4"] + hand["hold5"]
    diodes = hand["q_rise"] * (hand["vd1"] + hand["vd2"])
    ramp = hand["q_rise"] * (hand["drop_rise"] + hand["drop_fall"])
    return {"diodes": diodes, "top_ups": top_ups, "adcl": diodes + top_ups,
            "adcl_ratio": hand["e_min"] / (diodes + top_ups),
            "ramp": ramp + top_ups, "ramp_ratio": hand["e_min"] / (ramp + top_ups)}


def static_estimate(load_gate_um2, vdd, e_static):
    capacitance = load_gate_um2 * OXIDE_FF_PER_UM2 * 1e-15
    energy = capacitance * vdd ** 2
    return {"capacitance_ff": capacitance * 1e15, "energy": energy, "ratio": e_static / energy}


# REPORT
def volts(value):
    return f"{value:.3f}"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError("sizing: git cannot name the commit")
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def sizes(point, variant):
    up = point.pullup if variant == "mat" else MINIMUM_WIDTH
    down = point.pulldown if variant == "mat" else MINIMUM_WIDTH
    return f"{point.pullup:g} / {point.pulldown:g}", f"{up:g} / {down:g}"


def render(study, command, revision):
    bounds = study["limits"]["max"]
    corners = list(study["corners"])
    lines = ["<!-- Generated by python -m ovphi.studies.sizing; do not edit. -->", "# ADCL inverter sizing", ""]
    lines += [
        "We sized the ADCL inverter on schematic netlists in the circuit of benches/sizing/energy.sp (the energy bench before the NAND cases), which holds each "
        "variant where benches/swing.sp holds it: driven by adcl_inv_1 and loaded by four adcl_inv_1 inputs on "
        "one VPHI, with the data held three half periods. Every cell of the circuit, the drivers and the loads "
        "included, takes the point's logic widths and C0, and the loads keep minimum diodes, so both variants "
        "are measured under the same loads. The low and the high drop are taken over the settling half and the "
        "two halves that hold it, at every tau of the swing rows, and the worst over tau and corners is given. "
        "Energy is the cell's own VPHI plus VPWR energy per output cycle at tau 1 us. The levels, energies and "
        "cascade levels are taken by the benches' own measurements in benches/measure/, which the study's decks "
        "include.",
        "",
        f"Run: `{command}` at {revision}, one ngspice session per corner and circuit. "
        "Widths in sites are estimated from the strips of the layout generator (contacts, gates, diffusion "
        "spacing, edge margins) with C0 as one gate in each zone; the drawn cell decides.",
        "",
        zone_note(study.get("zones") or zones()),
        "",
    ]

    picks = study["picks"]
    lines += ["## Chosen sizes", ""]
    lines += ["| variant | MP / MN (um) | D1 / D2 (um) | C0 nMOS half W / L | C0 pMOS half W / L | zones | sites "
              "| corner | low (V) | high drop (V) | energy (fJ) | adiabatic gain | cascade low / drop (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for variant, entry in picks.items():
        if entry is None:
            continue
        point = entry["point"]
        logic, diodes = sizes(point, variant)
        for corner in corners:
            row = entry["corners"][corner]
            cascade = study["cascade"].get((entry["index"], corner))
            cascade_text = "not run" if cascade is None else f"{volts(cascade[variant][0])} / {volts(cascade[variant][1])}"
            lines.append(f"| {VARIANTS[variant]} | {logic} | {diodes} | {point.c0n_width:g} / {point.c0n_length:g} "
                         f"| {point.c0p_width:g} / {point.c0p_length:g} | {point.zone} | {entry['sites']} | {corner} "
                         f"| {volts(row['low_v'])} | {volts(row['high_drop_v'])} | {row['energy_fj']:.1f} "
                         f"| {row['gain']:.3f} | {cascade_text} |")
    lines.append("")
    lines += summary(study, bounds)

    lines += ["## Every point", "",
              "Each figure is the worst over tau 1, 2 and 4 us at that corner; energy and gain are at tau 1 us. "
              f"Limits: low and high drop at most {bounds['swing_low']:g} V and {bounds['swing_high']:g} V, "
              f"adiabatic gain at most {bounds['adiabatic_gain']:g}.", ""]
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| # | MP / MN | C0 nMOS half | C0 pMOS half | zones | sites | variant | low (V) | high drop (V) "
                  "| energy (fJ) | gain | static ratio | misses |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry in study["candidates"]:
            point = entry["point"]
            row = entry["corners"][corner]
            missed = ", ".join(f"{name} by {excess * 1000:.1f} mV" if name != "adiabatic_gain" else
                               f"{name} by {excess:.3f}" for name, excess in misses(row, bounds)) or "none"
            lines.append(f"| {entry['index']} | {point.pullup:g} / {point.pulldown:g} "
                         f"| {point.c0n_width:g} / {point.c0n_length:g} | {point.c0p_width:g} / {point.c0p_length:g} "
                         f"| {point.zone} | {entry['sites']} | {entry['variant']} | {volts(row['low_v'])} "
                         f"| {volts(row['high_drop_v'])} | {row['energy_fj']:.1f} | {row['gain']:.3f} "
                         f"| {row['static_ratio']:.3f} | {missed} |")
        lines.append("")

    lines += reference_section(study, corners)
    return "\n".join(lines) + "\n"


def zone_note(zone_heights):
    nmos, pmos = zone_heights["drawn"]
    wide_nmos, narrow_pmos = zone_heights["rebalanced"]
    return (f"Drawn zones are the template's today: an nMOS zone of {nmos:g} um and a pMOS zone of {pmos:g} um. "
            f"Rebalanced zones move height from the pMOS zone to the nMOS zone up to its {wide_nmos:g} um limit, "
            f"leaving {narrow_pmos:g} um for pMOS devices. That would move every cell of the library, and the "
            f"1.5 um pMOS of inv_1 and buf_2 would then be drawn in two fingers.")


def tightest(entry, bounds):
    """The swing row and corner with the least room left, and that room in volts."""
    room = [(name, corner, bounds[name] - entry["corners"][corner][key])
            for corner in entry["corners"] for name, key in (("swing_low", "low_v"), ("swing_high", "high_drop_v"))]
    return min(room, key=lambda item: item[2])


def summary(study, bounds):
    lines = []
    picks = study["picks"]
    for variant in VARIANTS:
        if picks[variant] is None:
            near = closest([entry for entry in study["candidates"] if entry["variant"] == variant], bounds)
            missed = ", ".join(f"{name} by {excess * 1000:.0f} mV" if name != "adiabatic_gain" else
                               f"{name} by {excess:.3f}" for name, excess in misses(near["worst"], bounds))
            lines.append(f"No point passes every row for {VARIANTS[variant]}. The closest is point {near['index']} "
                         f"({near['point'].label()}), which misses {missed}.")
    for variant, entry in picks.items():
        if entry is None:
            continue
        name, corner, value = tightest(entry, bounds)
        lines.append(f"{VARIANTS[variant]} keeps {value * 1000:.0f} mV on {name} at {corner}, its tightest row "
                     "on the schematic; the extracted cell adds wiring capacitance to Y.")
    found = [entry for entry in picks.values() if entry is not None]
    if len(found) == 2:
        minimum, matched = picks["min"], picks["mat"]
        if minimum["sites"] < matched["sites"]:
            lines.append(f"The minimum variant is {matched['sites'] - minimum['sites']} sites narrower than the "
                         "matched one.")
        else:
            lines.append("The minimum variant is no narrower than the matched one: C0 sets the width of both, and "
                         "the diodes stand across the zones without adding length.")
        if minimum["index"] == matched["index"]:
            point = minimum["point"]
            if point.pullup == MINIMUM_WIDTH and point.pulldown == MINIMUM_WIDTH:
                lines.append("At this point both logic devices are at minimum width, so the two variants coincide.")
                wider = [entry for entry in study["candidates"] if entry["variant"] == "mat"
                         and not misses(entry["worst"], bounds)
                         and (entry["point"].pullup, entry["point"].pulldown) != (MINIMUM_WIDTH, MINIMUM_WIDTH)]
                if wider:
                    best = min(wider, key=lambda entry: (entry["point"].pullup + entry["point"].pulldown,
                                                         entry["sites"]))
                    lines.append(f"The narrowest logic widths at which the pair differs and passes are MP "
                                 f"{best['point'].pullup:g} and MN {best['point'].pulldown:g} um (point "
                                 f"{best['index']}, {best['sites']} sites).")
                else:
                    lines.append("No point of this sweep with wider logic passes.")
    lines.append("")
    return lines


def reference_section(study, corners):
    lines = ["## The inverters as drawn today", "",
             "The schematic netlists of the drawn cells (MP 1.5, MN 0.75, C0 one nMOS gate of W 0.95 L 3.4, no "
             "pMOS half) were run in the same circuit, so that the schematic study can be set beside the "
             "extracted benches that `signoff run` measures.", "",
             "| corner | variant | low (V) | high drop (V) | energy (fJ) | gain |", "|---|---|---|---|---|---|"]
    for corner in corners:
        for variant, row in study["reference"][corner].items():
            lines.append(f"| {corner} | {VARIANTS[variant]} | {volts(row['low_v'])} | {volts(row['high_drop_v'])} "
                         f"| {row['energy_fj']:.1f} | {row['gain']:.3f} |")
    lines.append("")
    lines += ["## Energy against a hand calculation", ""]
    for corner in corners:
        hand = study["hand"][corner]
        estimate = hand_estimate(hand)
        vdd = study["corners"][corner]["vdd"]
        static = static_estimate(4 * study["load_gate_um2"], vdd, hand["e_static"])
        lines += [f"At {corner}, on the drawn adcl_inv_1 (schematic): the rise drew Q = {hand['q_rise'] * 1e15:.1f} fC "
                  f"and the fall returned {-hand['q_fall'] * 1e15:.1f} fC, with VD1 = {volts(hand['vd1'])} V and "
                  f"VD2 = {volts(hand['vd2'])} V. Q (VD1 + VD2) = {estimate['diodes'] * 1e15:.1f} fJ, and the four "
                  f"hold halves add {estimate['top_ups'] * 1e15:.1f} fJ, so the estimate is "
                  f"{estimate['adcl'] * 1e15:.1f} fJ against {hand['e_min'] * 1e15:.1f} fJ simulated (ratio "
                  f"{estimate['adcl_ratio']:.2f}). The static inv_1 drives four loads of "
                  f"{study['load_gate_um2']:.3f} um2 of gate each, {static['capacitance_ff']:.1f} fF at "
                  f"{OXIDE_FF_PER_UM2} fF/um2, so C V_I^2 = {static['energy'] * 1e15:.1f} fJ against "
                  f"{hand['e_static'] * 1e15:.1f} fJ simulated (ratio {static['ratio']:.2f}).", ""]
        quiet = study["idle"][corner]
        quiet_estimate = hand_estimate(quiet)
        quiet_static = static_estimate(4 * study["load_gate_um2"], vdd, quiet["e_static"])
        lines += [f"The drop from VPHI to Y while the charge flows is larger than the drop left at the extreme: "
                  f"weighted by the current it is {volts(hand['drop_rise'])} V in the rise and "
                  f"{volts(hand['drop_fall'])} V in the fall. With these in place of VD1 and VD2 the estimate is "
                  f"{estimate['ramp'] * 1e15:.1f} fJ (ratio {estimate['ramp_ratio']:.2f}). These drops do not explain "
                  f"the remaining {(hand['e_min'] - estimate['ramp']) * 1e15:.1f} fJ, and this study does not "
                  "split it further.", ""]
        lines += [f"With the loads' VPHI held at 0 V, so that the fanout cannot switch, the same circuit at {corner} "
                  f"gives {quiet['e_min'] * 1e15:.1f} fJ for the ADCL gate against an estimate of "
                  f"{quiet_estimate['adcl'] * 1e15:.1f} fJ (ratio {quiet_estimate['adcl_ratio']:.2f}), and "
                  f"{quiet['e_static'] * 1e15:.1f} fJ for the static inverter (ratio {quiet_static['ratio']:.2f}).", ""]
    return lines


# COMMAND
def collect(sweep, outputs, taus, energy_tau, zone_heights, corners):
    candidates = []
    for index, point in enumerate(sweep):
        for variant in VARIANTS:
            per_corner = {corner: figures(outputs[corner], index, taus, energy_tau)[variant] for corner in corners}
            candidates.append({"index": index, "point": point, "variant": variant,
                               "sites": sites(point, variant, zone_heights), "corners": per_corner,
                               "worst": worst(list(per_corner.values()))})
    return candidates


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.studies.sizing")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--render", action="store_true", help="write the report again from the last run's results")
    arguments = parser.parse_args(argv)
    command = "python -m ovphi.studies.sizing" + (f" --jobs {arguments.jobs}" if arguments.jobs != 4 else "")
    saved = RUNS / "study.pickle"

    try:
        if arguments.render:
            if not saved.is_file():
                raise SizingError(f"sizing: {saved} is missing; run the study first")
            last = pickle.loads(saved.read_bytes())
            pathlib.Path(arguments.report).write_text(render(last["study"], last["command"], last["revision"]))
            print(f"sizing: wrote {arguments.report} from {saved}")
            return 0
        revision = commit()
        limit = limits()
        corners = limit["corners"]
        taus = limit["taus"]
        energy_tau = bench_tau(ENERGY_BENCH)
        if energy_tau not in taus:
            raise SizingError(f"sizing: the energy bench's tau {energy_tau:g} is not one of the swing row's")
        zone_heights = zones()
        sweep = [point for point in points() if fits(point, zone_heights)]

        jobs = {}
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            for name, corner in corners.items():
                jobs[(name, "sweep")] = pool.submit(run, sweep_deck(corner, sweep, taus, energy_tau), RUNS / name / "sweep")
                jobs[(name, "reference")] = pool.submit(run, reference_deck(corner, taus, energy_tau),
                                                        RUNS / name / "reference")
                jobs[(name, "idle")] = pool.submit(run, reference_deck(corner, taus, energy_tau, idle=True),
                                                   RUNS / name / "idle")
            done = {key: job.result() for key, job in jobs.items()}

        outputs = {}
        reference = {}
        hand = {}
        idle = {}
        for name in corners:
            where = RUNS / name / "sweep"
            outputs[name] = point_figures(sections(done[(name, "sweep")], where), range(len(sweep)), taus,
                                          energy_tau, where)
            where = RUNS / name / "reference"
            found = sections(done[(name, "reference")], where)
            reference[name] = figures(point_figures(found, [-1], taus, energy_tau, where), -1, taus, energy_tau)
            hand[name] = hand_figures(found, energy_tau, where)
            where = RUNS / name / "idle"
            idle[name] = hand_figures(sections(done[(name, "idle")], where), energy_tau, where)

        candidates = collect(sweep, outputs, taus, energy_tau, zone_heights, corners)
        bounds = limit["max"]
        picks = {}
        for variant in VARIANTS:
            entry = pick([entry for entry in candidates if entry["variant"] == variant], bounds)
            picks[variant] = entry

        chosen = sorted({(entry["index"], entry["point"]) for entry in picks.values() if entry is not None})
        cascade = {}
        if chosen:
            with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
                checks = {name: pool.submit(run, cascade_deck(corner, chosen, taus), RUNS / name / "cascade")
                          for name, corner in corners.items()}
                for name, job in checks.items():
                    where = RUNS / name / "cascade"
                    levels = cascade_results(sections(job.result(), where), [index for index, _ in chosen], taus,
                                             where)
                    for index, _ in chosen:
                        cascade[(index, name)] = cascade_worst([levels[(index, tau)] for tau in taus])

        study = {"limits": limit, "corners": corners, "candidates": candidates, "picks": picks,
                 "cascade": cascade, "reference": reference, "hand": hand, "idle": idle,
                 "load_gate_um2": load_gate_area(SCHEMATIC / "ovphi__adcl_inv_1.spice")}
        saved.write_bytes(pickle.dumps({"study": study, "command": command, "revision": revision}))
        pathlib.Path(arguments.report).write_text(render(study, command, revision))
    except SizingError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"sizing: wrote {arguments.report}")
    return 0


def bench_tau(bench):
    found = re.findall(r"(?im)^\s*\.param\s+tau\s*=\s*(\S+)", pathlib.Path(bench).read_text())
    if len(found) != 1:
        raise SizingError(f"sizing: {bench} sets tau {len(found)} times, not once")
    return seconds(found[0])


def load_gate_area(netlist):
    """Gate area on input A of a schematic netlist, in um2."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise SizingError(f"sizing: {path} is missing")
    area = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] == "A":
            size = dict(re.findall(r"(?i)\b([WL])=([0-9.]+)", line))
            size = {key.upper(): float(value) for key, value in size.items()}
            if "W" not in size or "L" not in size:
                raise SizingError(f"sizing: no W or L in: {line}")
            area += size["W"] * size["L"]
    if area == 0:
        raise SizingError(f"sizing: {path} has no device on A")
    return area


if __name__ == "__main__":
    sys.exit(main())
