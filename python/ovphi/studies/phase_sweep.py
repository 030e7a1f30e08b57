"""Study 3, phase sweep: energy and levels of the ADCL inverters with a data edge moved against VPHI,
and the window that bisection finds on each side."""
import argparse
import json
import pathlib
import re
import shutil
import sys
import time
import tomllib

from ovphi import benchlog, report, spice

ROOT = pathlib.Path(__file__).resolve().parents[3]
RUN = ROOT / "build/signoff/ovphi"
WORK = ROOT / "build/phase_sweep"
OUT = ROOT / "doc/results/phase_sweep.md"
LIMITS = "signoff/ovphi.limits.toml"
BENCH = "benches/studies/phase_sweep.sp"
MEASURE = "benches/studies/phase_sweep.inc"
MODULES = ("python/ovphi/studies/phase_sweep.py", "python/ovphi/spice.py")
SIGNOFF_BENCHES = ("benches/energy.sp", "benches/measure/energy.inc", "benches/edge_grid.inc", "benches/swing.sp",
                   "benches/measure/swing.inc", "benches/measure/swing_late.inc")

CELLS = ("ovphi__adcl_inv_1", "ovphi__adcl_inv_1_matched")
TAU = 1e-6
# the phase-difference study's Table 1 steps, in tau
STEPS = (1.0, 0.75, 0.5, 0.25, 0.0, -0.25, -0.5, -0.75)
RESOLUTION = 0.01           # of tau
ENERGY_TOLERANCE = 0.02     # of the energy per cycle at zero phase
STEP_LIMIT = 0.005          # largest change of a figure at twice the step count
STEP_FLOOR = {"e_fj": 1.0, "held_v": 1e-3, "turn_v": 1e-3, "reached_v": 1e-3, "vd_v": 1e-3}
STEP_COUNT = 100
FIGURES = ("e_fj", "held_v", "turn_v", "reached_v", "vd_v")

# Second simulation: signoff's energy and swing benches hold each cell in a case of its own, driven
# and loaded as here, at tau 1 us.
SIGNOFF_CASES = {"ovphi__adcl_inv_1": "inv", "ovphi__adcl_inv_1_matched": "inv_mat"}
SWING_POINT = "tau_1u"
CHECK_ENERGY = 0.02         # relative
CHECK_DROP = 0.020          # V
CHECK_LEVEL = 0.050         # V

# Each case moves one edge of A: the output rises when A falls
EDGES = {"sf": ("fall", "static"), "sr": ("rise", "static"), "af": ("fall", "adcl"), "ar": ("rise", "adcl")}
SIDES = ("late", "early")
CASES = tuple(f"{edge}_{side}" for edge in EDGES for side in SIDES)


class StudyError(report.ReportError):
    pass


# LIMITS
def swing_limits(path):
    """Highest held low and largest drop of a held high, from the swing rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"phase_sweep: {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"phase_sweep: {path} is not TOML ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    found = {}
    for name, key in (("swing_low", "low"), ("swing_high", "high_drop")):
        value = rows.get(name, {}).get("max")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise StudyError(f"phase_sweep: {path} has no {name} row with a max")
        found[key] = float(value)
    corners = {corner.get("name"): corner.get("vdd") for corner in data.get("corner", [])}
    if not corners or not all(isinstance(name, str) and isinstance(vdd, (int, float)) for name, vdd in corners.items()):
        raise StudyError(f"phase_sweep: {path} names no corner with its vdd")
    found["corners"] = corners
    return found


# JUDGING A POINT
def energy_ratio(point, zero):
    if zero["e_fj"] <= 0:
        raise StudyError(f"phase_sweep: the energy at zero phase is {zero['e_fj']:.1f} fJ")
    return point["e_fj"] / zero["e_fj"]


def levels_hold(case, point, vdd, limits):
    """Whether the old level holds until the extreme and the new one reaches the swing row's level."""
    edge, _ = EDGES[case.split("_")[0]]
    low, high = limits["low"], vdd - limits["high_drop"]
    if edge == "fall":
        return point["held_v"] <= low and point["reached_v"] >= high
    return point["held_v"] >= high and point["reached_v"] <= low


def passes(case, point, zero, vdd, limits, tolerance=ENERGY_TOLERANCE):
    """The late side is judged on energy alone, the early side on levels and energy."""
    energy_ratio(point, zero)
    energy = abs(point["e_fj"] - zero["e_fj"]) <= tolerance * zero["e_fj"]
    if case.endswith("_late"):
        return energy
    return energy and levels_hold(case, point, vdd, limits)


# SEARCH
def bracket(side):
    """From [(phase, passes)] ordered from zero outward, the last passing phase before the first
    failing one, or None where every phase passes."""
    if not side or side[0][0] != 0:
        raise StudyError("phase_sweep: a side of the sweep must start at zero phase")
    if not side[0][1]:
        raise StudyError("phase_sweep: the cell fails at zero phase, so it has no window")
    for (inside, _), (outside, result) in zip(side, side[1:]):
        if not result:
            return (inside, outside)
    return None


def bisect(brackets, known, evaluate, resolution=RESOLUTION):
    """Bisect every bracket {case: (inside, outside)} together, one evaluate({case: phase}) ->
    {case: passes} a round, until each is at most resolution wide. known holds the result at each
    end, {(case, phase): passes}: the inside must pass and the outside fail."""
    brackets = dict(brackets)
    for case, (inside, outside) in brackets.items():
        if (case, inside) not in known or (case, outside) not in known:
            raise StudyError(f"phase_sweep: {case}: the ends {inside} and {outside} have not been run")
        if not known[(case, inside)] or known[(case, outside)]:
            raise StudyError(f"phase_sweep: {case}: no crossing between {inside} (passes: {known[(case, inside)]}) "
                             f"and {outside} (passes: {known[(case, outside)]})")
    rounds = 0
    while any(abs(outside - inside) > resolution for inside, outside in brackets.values()):
        middles = {case: (inside + outside) / 2 for case, (inside, outside) in brackets.items()
                   if abs(outside - inside) > resolution}
        results = evaluate(middles)
        missing = set(middles) - set(results)
        if missing:
            raise StudyError(f"phase_sweep: no result for {', '.join(sorted(missing))}")
        for case, middle in middles.items():
            inside, outside = brackets[case]
            brackets[case] = (middle, outside) if results[case] else (inside, middle)
        rounds += 1
    return brackets, rounds


def narrowest(bounds):
    """The bound nearest zero phase, and its case, from {case: phase}."""
    if not bounds:
        raise StudyError("phase_sweep: no bounds to take the narrowest of")
    case = min(bounds, key=lambda name: abs(bounds[name]))
    return case, bounds[case]


def step_change(coarse, fine, floor=STEP_FLOOR):
    """Largest change of any figure at the finer step, relative to the finer value or its floor."""
    worst = (0.0, None)
    for case in CASES:
        for name in FIGURES:
            scale = max(abs(fine[case][name]), floor[name])
            change = abs(coarse[case][name] - fine[case][name]) / scale
            if change > worst[0]:
                worst = (change, f"{case} {name}")
    return worst


# SESSION
def dut_wrapper(cell, pins):
    """The cell under test as the bench's dut (A, VPHI, Y, VPWR, VGND)."""
    ports = {"VPHI": "vphi", "Y": "y", "VPWR": "vpwr", "VGND": "vgnd"}
    data = [pin for pin in pins if pin not in ports]
    if len(data) != 1 or set(pins) - set(data) != set(ports):
        raise StudyError(f"phase_sweep: {cell} has ports {' '.join(pins)}; the sweep takes one data pin "
                         "with VPHI, Y, VPWR and VGND")
    nets = [ports.get(pin, "a") for pin in pins]
    return f".subckt dut a vphi y vpwr vgnd\nx1 {' '.join(nets)} {cell}\n.ends\n"


def parse_point(text, where):
    found = spice.printed(text, where)
    point = {}
    for case in CASES:
        header = f"case {case}"
        if header not in found:
            raise StudyError(f"phase_sweep: {where} has no {header}")
        missing = [name for name in FIGURES if name not in found[header]]
        if missing:
            raise StudyError(f"phase_sweep: {where}, {header} has no {', '.join(missing)}")
        point[case] = {name: found[header][name] for name in FIGURES}
    return point


class Sweep:
    """One cell at one corner: an ngspice session whose every point sets the phase of all cases."""

    def __init__(self, folder, measure_lines):
        self.folder = pathlib.Path(folder)
        self.measure = measure_lines
        self.count = 0
        self.session = spice.Session(self.folder, self.folder / "load.sp")

    def run(self, phases, steps=STEP_COUNT):
        commands = [f"alterparam phase_{case}={phases.get(case, 0.0):.6g}" for case in CASES]
        commands += [f"alterparam steps={steps}", "reset", "run", *self.measure]
        self.count += 1
        name = f"point_{self.count:02d}.sp"
        spice.point_deck(self.folder / name, self.folder / "load.sp", commands)
        text = self.session.send([*commands, "destroy all"])
        return parse_point(text, self.folder / name)

    def close(self):
        self.session.close()


def sweep_cell(job):
    """Sweep, step check and bisection for one cell and corner."""
    cell, corner, run, work, root, checked = job
    root = pathlib.Path(root)
    folder = pathlib.Path(work) / cell / corner
    if folder.exists():
        shutil.rmtree(folder)
    header = spice.corner_files(run, corner, folder)
    vdd = spice.vdd_of(header)
    limits = swing_limits(root / LIMITS)
    (folder / "dut.spice").write_text(dut_wrapper(cell, spice.pins_of(folder / "cells.spice", cell)))
    spice.load_deck(folder / "load.sp", root / BENCH, ["header.spice"])
    measure = [line for line in (root / MEASURE).read_text().splitlines() if line.strip()]
    alterations = [f"alterparam tau={TAU:g}"]

    sweep = Sweep(folder, alterations + measure)
    try:
        # sweep: late cases step out to +tau and early ones to -3/4 tau
        late = [step for step in STEPS if step >= 0][::-1]
        early = [step for step in STEPS if step <= 0]
        table = {case: {} for case in CASES}
        for index, step in enumerate(late):
            phases = {case: step if case.endswith("_late") else early[min(index, len(early) - 1)] for case in CASES}
            point = sweep.run(phases)
            for case in CASES:
                table[case][phases[case]] = point[case]
        zero = {case: table[case][0.0] for case in CASES}
        known = {(case, phase): passes(case, figures, zero[case], vdd, limits)
                 for case in CASES for phase, figures in table[case].items()}

        # step check on the quarter-tau point
        change, where = None, None
        if checked:
            quarter = {case: 0.25 if case.endswith("_late") else -0.25 for case in CASES}
            fine = sweep.run(quarter, steps=2 * STEP_COUNT)
            coarse = {case: table[case][quarter[case]] for case in CASES}
            change, where = step_change(coarse, fine)

        # bisection
        brackets = {}
        for case in CASES:
            side = [(phase, known[(case, phase)]) for phase in (late if case.endswith("_late") else early)]
            found = bracket(side)
            if found is not None:
                brackets[case] = found

        def evaluate(phases):
            point = sweep.run(phases)
            results = {}
            for case, phase in phases.items():
                known[(case, phase)] = passes(case, point[case], zero[case], vdd, limits)
                table[case][phase] = point[case]
                results[case] = known[(case, phase)]
            return results

        found, rounds = bisect(brackets, known, evaluate)
    finally:
        sweep.close()
    bounds = {case: found[case][0] if case in found else None for case in CASES}
    return {"cell": cell, "corner": corner, "vdd": vdd, "table": table, "bounds": bounds, "rounds": rounds,
            "points": sweep.count, "step_change": change, "step_where": where, "limits": limits}


# REPORT
def margin(result):
    """The computed margin (VD1 + VD2) / V_I tau of the study's equation (10), from the zero-phase
    ADCL cases, which are the cell in ordinary use."""
    vd1 = result["table"]["af_late"][0.0]["vd_v"]
    vd2 = result["table"]["ar_late"][0.0]["vd_v"]
    return vd1, vd2, (vd1 + vd2) / result["vdd"]


# SECOND SIMULATION
def signoff_case(deck, pattern, cell, where):
    text = read_text(deck)
    if not re.search(pattern, text, re.M | re.S):
        raise StudyError(f"phase_sweep: {deck} does not hold {cell} where {where} should")
    return text


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"phase_sweep: {path} is missing; run make signoff first")
    return path.read_text(errors="replace")


def signoff_figures(run, corner, cell):
    """Energy per cycle and drops from signoff's energy bench, and held levels from its swing bench at
    tau 1 us, for the case that holds the cell."""
    if cell not in SIGNOFF_CASES:
        raise StudyError(f"phase_sweep: no case of signoff's benches is known to hold {cell}")
    case = SIGNOFF_CASES[cell]
    energy = pathlib.Path(run) / "spec/energy" / corner
    swing = pathlib.Path(run) / "spec/swing" / f"{corner}_{SWING_POINT}"
    signoff_case(energy / "run.sp", rf"^\.subckt\s+{case}_case\b[^\n]*\n(?:(?!^\.ends).)*^xdut\s[^\n]*\s{cell}\s*$",
                 cell, f"case {case}")
    signoff_case(swing / "run.sp", rf"^xdut_{case}\s[^\n]*\s{cell}\s*$", cell, f"case {case}")
    try:
        found = benchlog.need(benchlog.blocks(read_text(energy / "run.log"), energy / "run.log"), f"case {case}",
                              ("e_fj", "vd1_v", "vd2_v"), energy / "run.log")
        found.update(benchlog.need(benchlog.blocks(read_text(swing / "run.log"), swing / "run.log"), f"case {case}",
                                   ("low_v", "high_drop_v"), swing / "run.log"))
    except benchlog.LogError as error:
        raise StudyError(f"phase_sweep: {error}") from None
    return dict(found, case=case)


def second_check(result, figures):
    """Zero-phase figures of the ADCL cases against signoff's benches, as rows; a row out of its
    tolerance fails."""
    fall = result["table"]["af_late"][0.0]
    rise = result["table"]["ar_late"][0.0]
    vdd = result["vdd"]
    rows = [
        ("energy per cycle, A falling (fJ)", fall["e_fj"], figures["e_fj"], CHECK_ENERGY * figures["e_fj"]),
        ("energy per cycle, A rising (fJ)", rise["e_fj"], figures["e_fj"], CHECK_ENERGY * figures["e_fj"]),
        ("VD1 (V)", fall["vd_v"], figures["vd1_v"], CHECK_DROP),
        ("VD2 (V)", rise["vd_v"], figures["vd2_v"], CHECK_DROP),
        ("held high (V)", fall["reached_v"], vdd - figures["high_drop_v"], CHECK_LEVEL),
        ("held low (V)", rise["reached_v"], figures["low_v"], CHECK_LEVEL),
    ]
    checked = [{"figure": name, "here": here, "signoff": there, "tolerance": tolerance,
                "passes": abs(here - there) <= tolerance} for name, here, there, tolerance in rows]
    return checked


def windows(result):
    """Late and early bound of each edge and input kind, in tau."""
    rows = []
    for edge, (direction, kind) in EDGES.items():
        rows.append({"edge": direction, "input": kind, "late": result["bounds"][f"{edge}_late"],
                     "early": result["bounds"][f"{edge}_early"]})
    return rows


def not_found(results):
    """Pending keys for every bound that a cell or corner could not find."""
    missing = []
    for result in results:
        for row in windows(result):
            for side in SIDES:
                if row[side] is None:
                    missing.append(f"{result['cell']} {result['corner']} A {row['edge']} {row['input']} {side}")
    return missing


def short(cell):
    return cell.removeprefix("ovphi__")


def simulated(result, kind):
    """The narrowest early and late bound of either edge for one input kind, with its edge."""
    found = {}
    for side in SIDES:
        bounds = {f"{edge}_{side}": result["bounds"][f"{edge}_{side}"] for edge, (_, edge_kind) in EDGES.items()
                  if edge_kind == kind and result["bounds"][f"{edge}_{side}"] is not None}
        found[side] = narrowest(bounds) if bounds else (None, None)
    return found


def ratio_range(results, kind, low, high):
    """Smallest and largest energy ratio of every point of an input kind with a phase from low to high."""
    ratios = []
    for result in results:
        for edge, (_, edge_kind) in EDGES.items():
            if edge_kind != kind:
                continue
            for side in SIDES:
                case = f"{edge}_{side}"
                zero = result["table"][case][0.0]
                ratios += [energy_ratio(figures, zero) for phase, figures in result["table"][case].items()
                           if low <= phase <= high]
    if not ratios:
        raise StudyError(f"phase_sweep: no {kind} point between {low} and {high} tau")
    return min(ratios), max(ratios)


def bound_text(value):
    return "not found" if value is None else f"{value:+.3f}"


def render(results, record, seconds):
    limits = results[0]["limits"]
    lines = [
        "# Phase sweep",
        "",
        "Each data edge of adcl_inv_1 and adcl_inv_1_matched is moved against the VPHI extreme that starts the",
        "half in which the output should change, by a phase in units of tau (positive is late), and the",
        "energy per output cycle and the output levels are taken at each phase. A falling A belongs at a",
        "trough and makes the output rise, a rising A belongs at a peak and makes it fall. Each edge is",
        "moved alone, as a static edge (50% point at the extreme plus the phase, edge tau/50) and as an",
        "ADCL edge (A from an adcl_inv_1 whose own VPHI reaches the extreme late by the phase, so that the",
        "driver's whole ramp moves). The cell under test has its own VPHI and VPWR sources and is loaded by",
        "four adcl_inv_1 inputs, as in the swing bench. Data toggles every three half periods, and the steps",
        "are those of the phase-difference study's Table 1 and 2, from +tau to -3/4 tau.",
        "",
        f"Run: `{record['command']}` at {record['commit'][:7]}, then `python -m ovphi.studies.phase_sweep` on the extracted",
        f"cells of that run (benches/studies/phase_sweep.sp, tau {TAU * 1e6:g} us, {STEP_COUNT} steps a tau). "
        f"The {len(results)} ngspice sessions, one for each cell and corner, took {seconds:.0f} s side by side.",
        "",
        "## Sweep",
        "",
        "E/E0 is the energy per cycle over that at zero phase. The levels are the old level over the two",
        "halves before the extreme (highest low or lowest high), the level from which the output turns in",
        "its own half (lowest before a rise, highest before a fall), and the new level over the two halves",
        "after.",
        "",
    ]
    for result in results:
        lines += [f"### {short(result['cell'])}, {result['corner']}", ""]
        head = "| phase (tau) |"
        rule = "|---|"
        for edge, (direction, kind) in EDGES.items():
            head += f" A {direction}s, {kind}: E/E0 | levels (V) |"
            rule += "---|---|"
        lines += [head, rule]
        for step in STEPS:
            row = f"| {step:+.2f} |"
            for edge in EDGES:
                case = f"{edge}_late" if step >= 0 else f"{edge}_early"
                figures = result["table"][case][step]
                ratio = energy_ratio(figures, result["table"][case][0.0])
                row += (f" {ratio:.3f} | {figures['held_v']:.2f}, {figures['turn_v']:.2f}, "
                        f"{figures['reached_v']:.2f} |")
            lines.append(row)
        zero = ", ".join(f"{EDGES[edge][1]} A {EDGES[edge][0]}s {result['table'][f'{edge}_late'][0.0]['e_fj']:.1f} fJ"
                         for edge in EDGES)
        lines += ["", f"E0: {zero}.", ""]

    lines += [
        "## Window",
        "",
        "Each side is refined by bisection from the sweep's last passing and first failing phase until the",
        f"bracket is at most {RESOLUTION:g} tau wide, and the bound is the bracket's passing end. The late bound is",
        f"the latest phase at which the energy per cycle stays within {ENERGY_TOLERANCE:.0%} of that at zero phase. The early",
        "bound is the earliest at which the energy also stays within it, the old level holds until the",
        f"extreme and the new one reaches the swing row's level (at most {limits['low']:g} V low, at least",
        f"V_I - {limits['high_drop']:g} V high).",
        "",
        "| cell | corner | edge of A | input | early (tau) | late (tau) | early (ns) | late (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in windows(result):
            early_ns = "" if row["early"] is None else f"{row['early'] * TAU * 1e9:+.0f}"
            late_ns = "" if row["late"] is None else f"{row['late'] * TAU * 1e9:+.0f}"
            lines.append(f"| {short(result['cell'])} | {result['corner']} | {row['edge']} | {row['input']} "
                         f"| {bound_text(row['early'])} | {bound_text(row['late'])} | {early_ns} | {late_ns} |")
    lines += [
        "",
        "The simulated margin is the narrower bound of the two edges on each side. The computed margin is",
        "(VD1 + VD2) / V_I tau, the phase-difference study's equation (10), with VD1 and VD2 taken at zero",
        "phase from the ADCL cases, which are the cell in ordinary use (study 2 takes them the same way).",
        "",
        "| cell | corner | VD1 (V) | VD2 (V) | computed margin (tau) | simulated, static edge (tau) "
        "| simulated, ADCL edge (tau) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        vd1, vd2, computed = margin(result)
        cells = []
        for kind in ("static", "adcl"):
            found = simulated(result, kind)
            cells.append(f"{bound_text(found['early'][1])} to {bound_text(found['late'][1])}")
        lines.append(f"| {short(result['cell'])} | {result['corner']} | {vd1:.3f} | {vd2:.3f} | ±{computed:.3f} "
                     f"| {cells[0]} | {cells[1]} |")

    static_late = ratio_range(results, "static", 0.05, 0.5)
    static_early = ratio_range(results, "static", -0.5, -0.0625)
    adcl_early = ratio_range(results, "adcl", -0.5, 0.0)
    first = results[0]
    turns = {step: first["table"]["sf_late" if step >= 0 else "sf_early"][step]["turn_v"] for step in (0.0, 0.25, -0.25)}
    adcl = [row for result in results for row in windows(result) if row["input"] == "adcl"]
    adcl_late = [row["late"] for row in adcl if row["late"] is not None]
    adcl_leads = [row["early"] for row in adcl if row["early"] is not None]
    if not adcl_late or not adcl_leads:
        raise StudyError("phase_sweep: no ADCL edge found both of its bounds, so the window cannot be explained")
    lines += [
        "",
        "## Why the window differs from equation (10)",
        "",
        "Equation (10) counts only the diode drops: a late step finds VPHI above the held level plus the",
        "drops only after (VD1 + VD2) / V_I tau, and until then the cell is as adiabatic as at zero phase.",
        "The drops here are measured on the extracted cells, so the diodes' body effect, which the study",
        "gives as the reason for its own wider simulated window, is already in the computed margin. The",
        "simulated window differs from it for other reasons, which the sweep shows.",
        "",
        "- A static edge cuts the old network off at once, while the held level is still settling through",
        "  its diode, which conducts below its drop too. Late, the pull-down stays on while VPHI turns, and",
        "  D2 drains the low further until VPHI catches up with it. Early, the low stops following VPHI",
        f"  before the trough. For {short(first['cell'])} at {first['corner']} with a falling A the output turns from",
        f"  {turns[0.0]:.2f} V at zero phase, {turns[0.25]:.2f} V at +0.25 tau and {turns[-0.25]:.2f} V at -0.25 tau, and the",
        "  energy of the next rise follows the charge it moves. From -0.0625 to -0.5 tau the energy is",
        f"  {static_early[0]:.3f} to {static_early[1]:.3f} of E0, and from +0.05 to +0.5 tau it is "
        f"{static_late[0]:.3f} to {static_late[1]:.3f}, a plateau",
        f"  across the {ENERGY_TOLERANCE:.0%} line. The static late bound therefore falls anywhere on that plateau and is",
        "  not a stable figure. The static early bound is the width of the step, about a hundredth of tau,",
        "  far inside the computed margin.",
        "- An ADCL edge is a ramp of its own. Late, the driver is still ramping while the cell's VPHI",
        "  turns, the energy rises smoothly, and the late bound is "
        f"{min(adcl_late):+.3f} to {max(adcl_late):+.3f} tau, inside the computed",
        f"  margin. Early, the energy stays within {adcl_early[0]:.3f} to {adcl_early[1]:.3f} of E0 from -0.5 tau to zero "
        "and the old",
        f"  level holds until the driver leads by {abs(max(adcl_leads)):.3f} to {abs(min(adcl_leads)):.3f} tau, "
        "beyond the computed margin.",
        "  Past that, the old level starts to break before the extreme and the energy rises with it.",
        "",
        "## Against signoff's benches",
        "",
        "At zero phase the ADCL cases are the cell in ordinary use, which signoff's energy bench (energy per",
        "cycle, VD1 and VD2) and swing bench (held levels, tau 1 us) simulate again in the same run, driven and",
        "loaded in the same way. Each figure must lie within the tolerance of signoff's. The swing bench takes",
        "its levels as the worst over several operations, and this bench over one.",
        "",
        "| cell | corner | signoff case | figure | here | signoff | tolerance |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in result.get("second", []):
            lines.append(f"| {short(result['cell'])} | {result['corner']} | {SIGNOFF_CASES[result['cell']]} "
                         f"| {row['figure']} | {row['here']:.4g} | {row['signoff']:.4g} | ±{row['tolerance']:.3g} |")
    lines += [
        "",
        "## Time step",
        "",
        f"The sessions of {short(CELLS[0])} reran their quarter-tau point at twice the step count, and no figure may",
        f"move by more than {STEP_LIMIT:.1%} (levels under 1 mV and energies under 1 fJ are taken against that floor). The",
        "matched variant runs the same bench.",
        "",
        "| cell | corner | bisection rounds | points | largest change at twice the steps |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        change = "not run" if result["step_change"] is None else f"{result['step_change']:.2%} ({result['step_where']})"
        lines.append(f"| {short(result['cell'])} | {result['corner']} | {result['rounds']} | {result['points']} "
                     f"| {change} |")
    return "\n".join(lines) + "\n"


def reads():
    return [BENCH, MEASURE, LIMITS, *MODULES, *SIGNOFF_BENCHES]


def write(args):
    """The report and the bounds, once the run is known to be of this tree and every second check
    agrees; nothing is written otherwise."""
    root = pathlib.Path(args.root)
    record = report.record("phase_sweep", [root / path for path in reads()], args.run, root, error=StudyError)
    corners = swing_limits(root / LIMITS)["corners"]
    # the matched variant shares the bench, so the first cell alone takes the step check
    jobs = [(cell, corner, args.run, args.work, str(root), cell == CELLS[0]) for cell in CELLS for corner in corners]
    start = time.monotonic()
    results = spice.spread(sweep_cell, jobs, args.workers)
    seconds = time.monotonic() - start
    failures = [f"{result['cell']} {result['corner']}: twice the step count moves {result['step_where']} by "
                f"{result['step_change']:.2%}, more than {STEP_LIMIT:.1%}"
                for result in results if result["step_change"] is not None and result["step_change"] > STEP_LIMIT]
    if all(result["step_change"] is None for result in results):
        raise StudyError("phase_sweep: no session ran the step check")
    for result in results:
        result["second"] = second_check(result, signoff_figures(args.run, result["corner"], result["cell"]))
        failures += [f"{result['cell']} {result['corner']}: {row['figure']} is {row['here']:.4g} here and "
                     f"{row['signoff']:.4g} in signoff's bench, more than {row['tolerance']:.3g} apart"
                     for row in result["second"] if not row["passes"]]
    if failures:
        raise StudyError("phase_sweep: " + "\nphase_sweep: ".join(failures))
    pathlib.Path(args.out).write_text(render(results, record, seconds))
    bounds = [{"cell": result["cell"], "corner": result["corner"], "tau": TAU, "windows": windows(result)}
              for result in results]
    (pathlib.Path(args.work) / "bounds.json").write_text(json.dumps(bounds, indent=1) + "\n")
    for missing in not_found(results):
        print(f"phase_sweep: bound not found: {missing}")
    return record


def main(argv=None):
    options = [(("--work",), {"default": str(WORK)}),
               (("--workers",), {"type": int, "default": None, "help": "sessions side by side (default: the usable cores)"}),
               (("--root",), {"default": str(ROOT), "help": argparse.SUPPRESS})]
    return report.main(__spec__.name, write, argv, OUT, "study 3, phase sweep", options, (spice.SpiceError,))


if __name__ == "__main__":
    sys.exit(main())
