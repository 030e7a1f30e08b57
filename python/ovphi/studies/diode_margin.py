import math
import pathlib
import re
import sys
import tomllib

from ovphi import benchlog, cells, report, spice

ROOT = pathlib.Path(__file__).resolve().parents[3]
RUN = ROOT / "build/signoff/ovphi"
WORK = ROOT / "build/diode_margin"
OUT = ROOT / "doc/results/diode_margin.md"
BENCH = "benches/studies/diode_margin.sp"
MODULE = "python/ovphi/studies/diode_margin.py"
SPICE = "python/ovphi/spice.py"
LIMITS_FILE = "signoff/ovphi.limits.toml"
CONFIG_FILE = "signoff/ovphi.toml"

PREFIX = "ovphi__adcl_"
DRIVER = "ovphi__adcl_inv_1"
SUPPLY_PINS = {"VPHI", "Y", "VPWR", "VGND"}
TAUS = (1e-6, 2e-6, 4e-6)
RISE_END = 13           # VD1 instant, in tau
FALL_END = 16           # VD2 instant, in tau

# The energy bench prints its drops at tau 1 us; ours must lie within this of them.
COMPARE_TAU = 1e-6
TOLERANCE = 0.020

# The phase-difference study, section 4: its drops, V_I and tau for equation (10), the margin that
# equation (11) prints, and the first phase step phi_1 of Table 1.
STUDY = {"vd1": 0.9, "vd2": 0.82, "vi": 5.0, "tau": 15e-6, "printed": 5.332e-6, "phi_1": 15.5e-6}


class StudyError(report.ReportError):
    pass


# CELLS AND CASES
def adcl_cells(config):
    try:
        found = cells.names(config)
    except cells.CellError as error:
        raise StudyError(f"diode_margin: {error}") from None
    chosen = [name for name in found if name.startswith(PREFIX)]
    if not chosen:
        raise StudyError(f"diode_margin: {config} lists no {PREFIX} cell")
    return chosen


def data_pins(cell, pins):
    found = [pin for pin in pins if pin.upper() not in SUPPLY_PINS]
    if not found:
        raise StudyError(f"diode_margin: {cell} has no data pin (ports {' '.join(pins)})")
    missing = SUPPLY_PINS - {pin.upper() for pin in pins}
    if missing:
        raise StudyError(f"diode_margin: {cell} has no {', '.join(sorted(missing))} port")
    return found


def cases_of(cell, pins):
    """Each data pin moving alone, then all of them together when there are several, as
    [(name, moving pins)]. The others are held high."""
    inputs = data_pins(cell, pins)
    found = [(pin.lower(), (pin,)) for pin in inputs]
    if len(inputs) > 1:
        found.append(("".join(pin.lower() for pin in inputs), tuple(inputs)))
    return found


def cases_text(cell, pins, cases):
    inputs = data_pins(cell, pins)
    lines = []
    for name, moving in cases:
        held = [pin for pin in inputs if pin not in moving]
        lines.append(f"* CASE {name}")
        nets = {"VPHI": "vphi", "Y": f"y_{name}", "VPWR": "vpwr", "VGND": "0"}
        for pin in inputs:
            nets[pin.upper()] = f"{pin.lower()}_{name}"
        for pin in moving:
            lines.append(f"xdrive_{name}_{pin.lower()} data vphi {nets[pin.upper()]} vpwr 0 {DRIVER}")
        for pin in held:
            lines.append(f"xhold_{name}_{pin.lower()} {nets[pin.upper()]} vphi vpwr 0 high")
        lines.append(f"xdut_{name} {' '.join(nets[pin.upper()] for pin in pins)} {cell}")
        lines.append(f"xload_{name} y_{name} vphi vpwr 0 load4")
        lines.append("")
    return "\n".join(lines)


# SESSION
def tau_label(tau):
    return f"{tau * 1e6:g}u"


def point_commands(cases, tau):
    commands = [f"alterparam tau={tau_label(tau)}", "reset", "run",
                "let tau_s = v(tau_value)[0]", "print tau_s"]
    for name, _ in cases:
        commands += [
            f'echo "case {name}"',
            f"meas tran high_{name} find v(y_{name}) at={RISE_END * tau:.6g}",
            f"meas tran low_{name} find v(y_{name}) at={FALL_END * tau:.6g}",
            f"let vd1_v = v(vpwr)[0] - high_{name}",
            f"let vd2_v = low_{name}",
            "print vd1_v vd2_v",
        ]
    return commands


def read_point(text, cases, tau, where):
    """VD1 and VD2 of each case from a session's answer, {case: {"vd1", "vd2"}}."""
    try:
        found = spice.printed(text, where)
        ran = benchlog.need(found, "", ["tau_s"], where)["tau_s"]
        if not math.isclose(ran, tau, rel_tol=1e-6):
            raise StudyError(f"diode_margin: {where} ran at tau {ran:g} s, not {tau:g} s")
        result = {}
        for name, _ in cases:
            figures = benchlog.need(found, f"case {name}", ["vd1_v", "vd2_v"], where)
            result[name] = {"vd1": figures["vd1_v"], "vd2": figures["vd2_v"]}
        return result
    except (spice.SpiceError, benchlog.LogError) as error:
        raise StudyError(f"diode_margin: {error}") from None


def steps_of(bench):
    path = pathlib.Path(bench)
    if not path.is_file():
        raise StudyError(f"diode_margin: {path} is missing")
    found = re.findall(r"^\.param\s+steps\s*=\s*(\d+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise StudyError(f"diode_margin: {path} sets .param steps {len(found)} times, not once")
    return int(found[0])


def measure_cell(job):
    """One ngspice session on one cell at one corner, every tau in turn."""
    run, corner, cell, work, bench, taus = job
    folder = pathlib.Path(work) / cell / corner
    try:
        header = spice.corner_files(run, corner, folder)
        vi = spice.vdd_of(header)
        pins = spice.pins_of(folder / "cells.spice", cell)
    except spice.SpiceError as error:
        raise StudyError(f"diode_margin: {error}") from None
    cases = cases_of(cell, pins)
    (folder / "cases.spice").write_text(cases_text(cell, pins, cases))
    try:
        deck = spice.load_deck(folder / "session.sp", bench, ["header.spice"])
    except spice.SpiceError as error:
        raise StudyError(f"diode_margin: {error}") from None
    figures = {}
    try:
        with spice.Session(folder, deck) as session:
            for tau in taus:
                commands = point_commands(cases, tau)
                spice.point_deck(folder / f"tau_{tau_label(tau)}.sp", deck, commands)
                text = session.send(commands)
                figures[tau] = read_point(text, cases, tau, f"{cell} at {corner}, tau {tau_label(tau)}")
                session.send(["destroy all"])
    except spice.SpiceError as error:
        raise StudyError(f"diode_margin: {cell} at {corner}: {error}") from None
    return {"cell": cell, "corner": corner, "vi": vi, "cases": cases, "figures": figures}


# FIGURES
def margin(vd1, vd2, vi, tau):
    """Half-width of the synchronisation margin, the phase-difference study's equation (10)."""
    if vi <= 0:
        raise StudyError(f"diode_margin: V_I {vi} V is not positive")
    return (vd1 + vd2) / vi * tau


def smallest(margins):
    """Smallest margin and its case, from {case: margin}."""
    if not margins:
        raise StudyError("diode_margin: no margins to take the smallest of")
    case = min(margins, key=lambda key: margins[key])
    return margins[case], case


def compare(ours, bench, where, tolerance=TOLERANCE):
    """Differences of VD1 and VD2 from the energy bench's, which must lie within tolerance."""
    differences = {}
    for name, label in (("vd1", "VD1"), ("vd2", "VD2")):
        difference = ours[name] - bench[name]
        if abs(difference) > tolerance:
            raise StudyError(
                f"diode_margin: {where}: {label} is {ours[name]:.4f} V here and {bench[name]:.4f} V in the energy "
                f"bench, {1000 * difference:+.1f} mV apart (at most {1000 * tolerance:.0f} mV)")
        differences[name] = difference
    return differences


def study_arithmetic(values=STUDY):
    ratio = (values["vd1"] + values["vd2"]) / values["vi"]
    return {"ratio": ratio, "equation_10": ratio * values["tau"], "with_phi_1": ratio * values["phi_1"],
            "tau_for_printed": values["printed"] / ratio}


# SIGNOFF'S ENERGY BENCH
def corners_of(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"diode_margin: {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"diode_margin: {path} is not TOML ({error})") from None
    corners = []
    for corner in data.get("corner", []):
        name, vdd = corner.get("name"), corner.get("vdd")
        if not isinstance(name, str) or not isinstance(vdd, (int, float)) or isinstance(vdd, bool):
            raise StudyError(f"diode_margin: {path} has a corner without a name and vdd")
        corners.append({"name": name, "vdd": float(vdd)})
    if not corners:
        raise StudyError(f"diode_margin: {path} names no corner")
    return corners


def energy_folder(run, corner):
    folder = pathlib.Path(run) / "spec/energy" / corner
    for name in ("run.sp", "run.log", "cells.spice"):
        if not (folder / name).is_file():
            raise StudyError(f"diode_margin: {folder / name} is missing; run make signoff first")
    return folder


def bench_cases(run_sp, cells_spice):
    """Cell under test and moving pins of each case subcircuit of the energy bench,
    {case: (cell, moving pins)}. A pin moves when a cell whose A input is the data source drives it,
    and is held when a high cell drives it."""
    text = pathlib.Path(run_sp).read_text(errors="replace")
    found = {}
    for name, body in re.findall(r"^\.subckt\s+(\w+)_case\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        instances = [line.split() for line in body.splitlines() if line[:1].lower() == "x"]
        duts = [words for words in instances if words[0].lower() == "xdut"]
        if len(duts) != 1:
            raise StudyError(f"diode_margin: {run_sp}: case {name} has {len(duts)} xdut lines, not one")
        cell = duts[0][-1]
        driven, held = set(), set()
        for words in instances:
            if words is duts[0]:
                continue
            if words[-1] == "high":
                held.add(words[1])
                continue
            if not words[-1].startswith("ovphi__"):
                continue
            try:
                nets = dict(zip(spice.pins_of(cells_spice, words[-1]), words[1:-1]))
            except spice.SpiceError as error:
                raise StudyError(f"diode_margin: {run_sp}, case {name}: {error}") from None
            if nets.get("A") == "data" and "Y" in nets:
                driven.add(nets["Y"])
        try:
            pins = spice.pins_of(cells_spice, cell)
        except spice.SpiceError as error:
            raise StudyError(f"diode_margin: {run_sp}, case {name}: {error}") from None
        nets = dict(zip(pins, duts[0][1:-1]))
        moving = []
        for pin in data_pins(cell, pins):
            if (nets.get(pin) in driven) == (nets.get(pin) in held):
                raise StudyError(f"diode_margin: {run_sp}, case {name}: pin {pin} of {cell} must be either "
                                 "driven from the data or held high")
            if nets[pin] in driven:
                moving.append(pin)
        found[name] = (cell, tuple(moving))
    if not found:
        raise StudyError(f"diode_margin: {run_sp} has no case subcircuit")
    return found


def bench_figures(run, corner):
    """VD1 and VD2 that signoff's energy bench printed at one corner, keyed by (cell, moving pins)."""
    folder = energy_folder(run, corner)
    log = folder / "run.log"
    try:
        found = benchlog.blocks(log.read_text(errors="replace"), log)
        result = {}
        for case, key in bench_cases(folder / "run.sp", folder / "cells.spice").items():
            figures = benchlog.need(found, f"case {case}", ["vd1_v", "vd2_v"], log)
            if key in result:
                raise StudyError(f"diode_margin: {folder / 'run.sp'}: cases {result[key]['case']} and {case} "
                                 f"both hold {key[0]} with {', '.join(key[1])} moving")
            result[key] = {"case": case, "vd1": figures["vd1_v"], "vd2": figures["vd2_v"]}
    except benchlog.LogError as error:
        raise StudyError(str(error)) from None
    return result


# STUDY
def study(run=RUN, root=ROOT, work=WORK, workers=None, taus=TAUS):
    root = pathlib.Path(root)
    corners = corners_of(root / LIMITS_FILE)
    chosen = adcl_cells(root / CONFIG_FILE)
    steps = steps_of(root / BENCH)
    energy = {corner["name"]: bench_figures(run, corner["name"]) for corner in corners}
    jobs = [(str(run), corner["name"], cell, str(work), str(root / BENCH), tuple(taus))
            for corner in corners for cell in chosen]
    try:
        sessions = spice.spread(measure_cell, jobs, workers)
    except spice.SpiceError as error:
        raise StudyError(f"diode_margin: {error}") from None

    rows, comparison, cell_margins = [], [], []
    for corner in corners:
        for session in (entry for entry in sessions if entry["corner"] == corner["name"]):
            cell, vi = session["cell"], session["vi"]
            if not math.isclose(vi, corner["vdd"], rel_tol=1e-9):
                raise StudyError(f"diode_margin: the run sets vdd {vi} V at {corner['name']} and "
                                 f"{LIMITS_FILE} {corner['vdd']} V")
            margins = {tau: {} for tau in taus}
            for name, moving in session["cases"]:
                row = {"corner": corner["name"], "cell": cell, "case": name, "drops": {}, "margins": {}}
                for tau in taus:
                    drops = session["figures"][tau][name]
                    row["drops"][tau] = drops
                    row["margins"][tau] = margins[tau][name] = margin(drops["vd1"], drops["vd2"], vi, tau)
                rows.append(row)

                where = f"{cell} case {name} at {corner['name']}"
                if (cell, moving) not in energy[corner["name"]]:
                    raise StudyError(f"diode_margin: {where}: signoff's energy bench has no case with "
                                     f"{', '.join(moving)} moving")
                theirs = energy[corner["name"]][(cell, moving)]
                ours = row["drops"][COMPARE_TAU]
                comparison.append({"corner": corner["name"], "cell": cell, "case": name, "bench_case": theirs["case"],
                                   "ours": ours, "bench": theirs, "difference": compare(ours, theirs, where)})
            cell_margins.append({"corner": corner["name"], "cell": cell,
                                 "smallest": {tau: smallest(margins[tau]) for tau in taus}})
    return {"corners": corners, "taus": list(taus), "steps": steps, "rows": rows,
            "comparison": comparison, "cells": cell_margins, "arithmetic": study_arithmetic()}


# REPORT
def microseconds(value):
    return f"{value * 1e6:g} us"


def millivolts(value):
    # Adding zero turns a rounded -0.0 into 0.0, so that no difference shows as -0.000.
    return f"{round(1000 * value, 3) + 0.0:+.3f}"


def findings(result):
    first, last = result["taus"][0], result["taus"][-1]
    growth = [entry["smallest"][last][0] / entry["smallest"][first][0] for entry in result["cells"]]
    lowest = min(result["cells"], key=lambda entry: entry["smallest"][first][0])
    spread = 0.0
    for entry in result["cells"]:
        for tau in result["taus"]:
            values = [row["margins"][tau] for row in result["rows"]
                      if row["corner"] == entry["corner"] and row["cell"] == entry["cell"]]
            spread = max(spread, max(values) - min(values))
    return (f"From tau {microseconds(first)} to {microseconds(last)} a cell's margin grows {min(growth):.2f} to "
            f"{max(growth):.2f} times, less than tau itself, because both drops fall on a slower ramp. The smallest "
            f"margin at {microseconds(first)} is {1e9 * lowest['smallest'][first][0]:.1f} ns ({lowest['cell']}, case "
            f"{lowest['smallest'][first][1]}, {lowest['corner']}). The cases of one cell differ by at most "
            f"{1e9 * spread:.1f} ns, so the case that sets a cell's margin matters little.")


def render(result, record):
    taus = result["taus"]
    labels = [microseconds(tau) for tau in taus]
    arithmetic = result["arithmetic"]
    lines = [
        "<!-- Generated by python -m ovphi.studies.diode_margin; do not edit. -->",
        "# Study 2: diode drops and margin",
        "",
        f"Run: `{record['command']}` at {record['commit'][:7]}, then `python -m ovphi.studies.diode_margin`.",
        "",
        "## Bench",
        "",
        "We simulate every single-rail ADCL cell of the library from its extracted netlist, with the kit models,",
        f"corner and cells of the signoff run, at {' and '.join(corner['name'] for corner in result['corners'])}. "
        "The bench",
        f"({BENCH}) places the cell as the energy bench does. An adcl_inv_1 drives each moving",
        "input from the data source, an adcl_inv_1 whose input is low holds every other input high, and four",
        "adcl_inv_1 A pins load the output. Each data pin moves alone, and for a cell with several data pins all of",
        "them also move together (for a NAND: a, b, ab). One ngspice session runs each cell and corner at tau",
        f"{', '.join(labels)}, with {result['steps']} time steps per tau.",
        "",
        "VPHI is a triangle from 0 to V_I with ramp time tau, and half k runs from k tau. The output rises in half 12",
        "and falls in half 15, so we take VD1 as V_I less the output at 13 tau and VD2 as the output at 16 tau, the",
        "instants of the energy bench. Equation (10) of \"A study on effects of phase difference between input signal",
        "and AC supply on low-power consumption for adiabatic dynamic CMOS logic\" (the phase-difference study,",
        "section 3.2) bounds the phase difference between input and VPHI to plus or minus",
        "",
        "    phi_M = (VD1 + VD2) / V_I x tau",
        "",
        "and a cell's margin is the smallest phi_M over its cases.",
    ]
    for corner in result["corners"]:
        rows = [row for row in result["rows"] if row["corner"] == corner["name"]]
        lines += [
            "",
            f"## Diode drops at {corner['name']} (V_I {corner['vdd']:g} V)",
            "",
            "| cell | case | " + " | ".join(f"VD1 at {label} (V)" for label in labels) + " | "
            + " | ".join(f"VD2 at {label} (V)" for label in labels) + " | "
            + " | ".join(f"phi_M at {label} (ns)" for label in labels) + " |",
            "|---|---|" + "---|" * (3 * len(taus)),
        ]
        for row in rows:
            lines.append(
                f"| {row['cell']} | {row['case']} | "
                + " | ".join(f"{row['drops'][tau]['vd1']:.3f}" for tau in taus) + " | "
                + " | ".join(f"{row['drops'][tau]['vd2']:.3f}" for tau in taus) + " | "
                + " | ".join(f"{1e9 * row['margins'][tau]:.1f}" for tau in taus) + " |")
    lines += [
        "",
        "## Margin of each cell",
        "",
        "Each entry is the smallest phi_M over the cell's cases, with the case that sets it.",
        "",
        "| corner | cell | " + " | ".join(f"phi_M at {label} (ns)" for label in labels) + " |",
        "|---|---|" + "---|" * len(taus),
    ]
    for entry in result["cells"]:
        lines.append(f"| {entry['corner']} | {entry['cell']} | " + " | ".join(
            f"{1e9 * entry['smallest'][tau][0]:.1f} ({entry['smallest'][tau][1]})" for tau in taus) + " |")
    lines += ["", findings(result)]
    lines += [
        "",
        "## Against the energy bench",
        "",
        f"At tau {microseconds(COMPARE_TAU)} every case is compared with the vd1_v and vd2_v that signoff's energy bench",
        "printed for the same cell and moving inputs in the same run and corner (spec/energy/CORNER/run.log). The",
        f"study fails if either differs by more than {1000 * TOLERANCE:.0f} mV.",
        "",
        "The two circuits are electrically the same, so they should agree to ngspice's print precision. The check",
        "catches a drop taken at the wrong instant, VD1 and VD2 swapped or a case built on the wrong cell.",
        "",
        "| corner | cell | case | energy bench case | VD1 here (V) | VD1 energy bench (V) | difference (mV) "
        "| VD2 here (V) | VD2 energy bench (V) | difference (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in result["comparison"]:
        lines.append(
            f"| {entry['corner']} | {entry['cell']} | {entry['case']} | {entry['bench_case']} "
            f"| {entry['ours']['vd1']:.4f} | {entry['bench']['vd1']:.4f} | {millivolts(entry['difference']['vd1'])} "
            f"| {entry['ours']['vd2']:.4f} | {entry['bench']['vd2']:.4f} | {millivolts(entry['difference']['vd2'])} |")
    lines += [
        "",
        "## Equation (10) against equation (11)",
        "",
        f"Section 4 of the phase-difference study takes VD1 {STUDY['vd1']:g} V, VD2 {STUDY['vd2']:g} V, V_I "
        f"{STUDY['vi']:g} V and tau {microseconds(STUDY['tau'])}.",
        "Equation (10) then gives",
        "",
        f"    ({STUDY['vd1']:g} + {STUDY['vd2']:g}) / {STUDY['vi']:g} x {STUDY['tau'] * 1e6:g} us "
        f"= {arithmetic['ratio']:.3f} x {STUDY['tau'] * 1e6:g} us = {arithmetic['equation_10'] * 1e6:.3f} us",
        "",
        f"while equation (11) prints {STUDY['printed'] * 1e6:.3f} us. That is the same ratio times "
        f"{microseconds(arithmetic['tau_for_printed'])},",
        "",
        f"    {arithmetic['ratio']:.3f} x {STUDY['phi_1'] * 1e6:g} us = {arithmetic['with_phi_1'] * 1e6:.3f} us",
        "",
        f"and {microseconds(STUDY['phi_1'])} is the first phase step phi_1 of the study's Table 1, so equation (11)",
        "was presumably worked with that value as tau. Our margins take tau as the ramp time of our own VPHI.",
    ]
    return "\n".join(lines) + "\n"


# RUN RECORD
def reads():
    return [BENCH, MODULE, SPICE, LIMITS_FILE, CONFIG_FILE]


def record_of(run=RUN, root=ROOT):
    return report.record("diode_margin", reads(), run, root, error=StudyError)


def write(out=OUT, run=RUN, root=ROOT, work=WORK, workers=None):
    """The report, once the run is known to be of this tree and every case agrees with the energy
    bench; nothing is written otherwise."""
    record = record_of(run, root)
    text = render(study(run, root, work, workers), record)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return record


def main(argv=None):
    options = [(("--work",), {"default": str(WORK), "help": "session folders, one for each cell and corner"}),
               (("--workers",), {"type": int, "help": "sessions side by side (default: the usable cores)"})]
    return report.main(__spec__.name, lambda args: write(args.out, args.run, ROOT, args.work, args.workers), argv,
                       OUT, "Study 2: diode drops and synchronisation margin of the ADCL cells", options)


if __name__ == "__main__":
    sys.exit(main())
