import argparse
import ast
import operator
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from ovphi import benchlog, report

ROOT = pathlib.Path(__file__).resolve().parents[3]
RUN = ROOT / "build/signoff/ovphi"
OUT = ROOT / "doc/results/adcl_inv.md"
WORK = ROOT / "build/energy_check"
LIMITS = ROOT / "signoff/ovphi.limits.toml"
BENCHES = ("benches/energy.sp", "benches/measure/energy.inc", "benches/edge_grid.inc")
BEGIN = "<!-- energy checks: written by python -m ovphi.studies.energy_check; do not edit -->"
END = "<!-- end of energy checks -->"

STATIC_FIGURES = ("e_static_fj", "q_static_fc")
# The switched copy's edge of half N is at (N + 0.5) tau, rising for even N. The output moves at the edges
# of halves 12 and 15; the other four only charge and discharge what VPHI sees.
EDGES = (12, 13, 14, 15, 16, 17)
QUIET = (13, 14, 16, 17)
EDGE_FIGURES = tuple(f"q_edge{half}_fc" for half in EDGES) + tuple(f"e_edge{half}_fj" for half in EDGES)
CASE_FIGURES = ("e_sw_fj", "q_sw_high_fc", "q_sw_pwr_fc", "q_pwr_rise_fc", "q_pwr_fall_fc", "vd1_v", "vd2_v",
                *EDGE_FIGURES)
LOAD_CELL = "ovphi__adcl_inv_1"
LOAD_SUBCKT = "load4"

# e_sw over V_I times the charge drawn at V_I. The edges add what is drawn while VPHI climbs and take
# off what comes back while it falls. Y charges through D1 and MP over several ns, so at most a tenth
# of the charge moves within a 1 ns edge, and a fixed capacitance on VPHI gives back on the falling
# edge what it took on the rising one.
EDGE_RANGE = (0.9, 1.1)
# Energy of a quiet edge over V_I times its charge. A linear capacitance on a linear ramp takes exactly
# half; the bench gave 0.495 to 0.508 over every case at both corners, and 0.40 to 0.54 without its grid.
QUIET_RANGE = (0.48, 0.52)
# The edge term less the energy measured within the six edges. ngspice's integrals, split at the twelve
# edge bounds, leave the bench 0.45 to 0.60 fJ apart; without its grid, 6.4 to 8.3 fJ.
CLOSURE_LIMIT = 2.0         # fJ
EDGE_FLOOR = 0.1            # fC; a quiet edge that moves less has no ratio
# The bench's static energy over the idle run plus the hand estimate of the fanout.
STATIC_RANGE = (0.9, 1.1)
# VPWR charge of the rise and fall halves over C0's pMOS half times the held swing. The half leaves
# strong inversion near the top of the swing while Y's wiring and junctions to VPWR add to it.
ROW24_RANGE = (0.8, 1.2)
# The idle run needs no slow VPHI, so it runs with short halves and a step fine enough for 1 ns edges.
IDLE_TAU = 50e-9
IDLE_STEP = 10e-12
# The rerun of one switched case takes a time point every 10 ps from half a nanosecond before each edge
# of halves 12 to 17 until 20 ns after it, about the settling time of the slowest cell at ss, and 1 ns
# elsewhere. At tt its e_sw was 0.004% and its edge term 0.002 fJ from a run at 10 ps throughout, the
# bench's 0.079% and 0.17 fJ. Without its grid the bench moved by 0.70 to 0.97% and 4.0 to 7.6 fJ.
RERUN_CASE = "inv"
RERUN_SPACING = 10e-12
RERUN_LEAD = 0.5e-9
RERUN_TAIL = 20e-9
RERUN_STEP = 1e-9
# The bench stood 0.083% (tt) and 0.066% (ss) from the rerun on e_sw, 0.18 and 0.16 fJ on the edge
# term, on the cells of the run at bdad5c3.
RERUN_E_LIMIT = 0.003       # e_sw, relative
RERUN_EDGE_LIMIT = 1.0      # fJ

# KIT, sky130 models_fet.spice (nhv_model and phv_model at tt: toxe, cgso and cgdo, cjs and cjsws)
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE = {"nfet": EPSILON_OXIDE / 11.6e-9, "pfet": EPSILON_OXIDE / 11.75e-9}      # F/m2
OVERLAP = {"nfet": 2.754679e-10, "pfet": 1.94171e-10}                               # F/m, each side
JUNCTION = {"nfet": (8.310e-4, 8.643094e-11), "pfet": (7.408e-4, 9.960545e-11)}     # F/m2, F/m at 0 V


class CheckError(report.ReportError):
    pass


# READING
def read(path, what="file"):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"energy_check: {what} {path} is missing")
    return path.read_text(errors="replace")


def corners(path=LIMITS):
    try:
        data = tomllib.loads(read(path, "limits"))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"energy_check: {path} is not TOML ({error})") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise CheckError(f"energy_check: {path} names no corner")
    return names


def header_of(text, where):
    """The kit models, corner and cells of a signoff run deck, up to its cells."""
    match = re.search(r"^\.include\s+cells\.spice\s*$", text, re.M)
    if not match:
        raise CheckError(f"energy_check: {where} has no .include cells.spice line")
    return text[:match.end()] + "\n"


def one_value(text, pattern, name, where, verb):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise CheckError(f"energy_check: {where} {verb} {name} {len(found)} times, not once")
    try:
        return benchlog.number(found[0], f"{where}, {name}")
    except benchlog.LogError as error:
        raise CheckError(f"energy_check: {error}") from None


def vdd_of(text, where):
    return one_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd", where, "sets")


def cases_of(text, where):
    found = re.findall(r"^set\s+cases\s*=\s*\(([^)]*)\)", text, re.M)
    if len(found) != 1 or not found[0].split():
        raise CheckError(f"energy_check: {where} sets no list of cases")
    return found[0].split()


def static_case_of(text, where):
    found = re.findall(r"^set\s+static_case\s*=\s*(\w+)\s*$", text, re.M)
    if len(found) != 1:
        raise CheckError(f"energy_check: {where} names no static case")
    return found[0]


def figures(log, cases, where):
    try:
        found = benchlog.blocks(log, where)
        static = benchlog.need(found, "static reference", STATIC_FIGURES, where)
        return static, {case: benchlog.need(found, f"case {case}", CASE_FIGURES, where) for case in cases}
    except benchlog.LogError as error:
        raise CheckError(f"energy_check: {error}") from None


def subckt(text, name, where):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CheckError(f"energy_check: {where} has no subcircuit {name}")
    return match.group(1).split(), match.group(2)


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def devices(body, where):
    """Transistors of a subcircuit body: drain, gate, source, kind, W and L in um."""
    found = []
    for line in body.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx":
            continue
        kind = "nfet" if "nfet" in words[5] else "pfet" if "pfet" in words[5] else None
        if kind is None:
            continue
        values = parameters(line)
        if "w" not in values or "l" not in values:
            raise CheckError(f"energy_check: {where}: {words[0]} has no w and l")
        try:
            sizes = {key: benchlog.number(values.get(key, "0"), f"{where}, {words[0]} {key}")
                     for key in ("w", "l", "ad", "pd")}
        except benchlog.LogError as error:
            raise CheckError(f"energy_check: {error}") from None
        found.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "kind": kind,
                      **sizes})
    if not found:
        raise CheckError(f"energy_check: {where} holds no transistor")
    return found


def wiring(body, net, others=None, where="netlist"):
    """Extracted capacitance in F from net to the nets others, or to every other net."""
    total = 0.0
    for line in body.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and net in words[1:3] and words[1] != words[2]:
            other = words[2] if words[1] == net else words[1]
            if others is None or other in others:
                try:
                    total += benchlog.number(words[3], f"{where}, {words[0]}")
                except benchlog.LogError as error:
                    raise CheckError(f"energy_check: {error}") from None
    return total


def static_cell(text, where):
    found = re.findall(r"^xdut_st\s.*\s(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise CheckError(f"energy_check: {where} has {len(found)} xdut_st lines, not one")
    return found[0]


def loads_of(text, where):
    """Number of LOAD_CELL inputs that the bench's load subcircuit holds."""
    _, body = subckt(text, LOAD_SUBCKT, where)
    count = sum(1 for line in body.splitlines() if line.split() and line.split()[-1] == LOAD_CELL)
    if count == 0:
        raise CheckError(f"energy_check: {where}: {LOAD_SUBCKT} holds no {LOAD_CELL}")
    return count


# EDGE ENERGY
def edge_check(case, figures, vdd, low=EDGE_RANGE[0], high=EDGE_RANGE[1]):
    charge = figures["q_sw_high_fc"] + figures["q_sw_pwr_fc"]
    if charge <= 0:
        raise CheckError(f"energy_check: case {case} draws no charge at V_I ({charge:.1f} fC)")
    held = vdd * charge
    ratio = figures["e_sw_fj"] / held
    if not low <= ratio <= high:
        raise CheckError(f"energy_check: case {case}: e_sw {figures['e_sw_fj']:.1f} fJ is {ratio:.3f} times "
                         f"V_I Q = {held:.1f} fJ, outside {low} to {high}")
    return {"case": case, "e_sw": figures["e_sw_fj"], "q_high": figures["q_sw_high_fc"],
            "q_pwr": figures["q_sw_pwr_fc"], "held": held, "edges": figures["e_sw_fj"] - held, "ratio": ratio}


def edge_bound(case, figures, vdd, quiet_range=QUIET_RANGE, closure_limit=CLOSURE_LIMIT):
    """The edge term against the charge that moves within the edges. A quiet edge charges a linear
    capacitance, which takes V_I q / 2 on the way up and gives it back on the way down. Whatever else an
    edge moves passes the diodes at a voltage between 0 and V_I, so the edge term lies between V_I times
    the charge given back beyond the capacitance's and V_I times the charge drawn beyond it."""
    charge = {half: figures[f"q_edge{half}_fc"] for half in EDGES}
    energy = {half: figures[f"e_edge{half}_fj"] for half in EDGES}
    sense = {half: 1 if half % 2 == 0 else -1 for half in EDGES}
    edges = figures["e_sw_fj"] - vdd * (figures["q_sw_high_fc"] + figures["q_sw_pwr_fc"])

    # quiet edges
    ratios = {}
    for half in QUIET:
        if sense[half] * charge[half] < EDGE_FLOOR:
            raise CheckError(f"energy_check: case {case}: the edge of half {half} moves {charge[half]:.2f} fC, "
                             f"not {'drawn' if sense[half] > 0 else 'given back'}")
        ratios[half] = energy[half] / (vdd * charge[half])
        if not quiet_range[0] <= ratios[half] <= quiet_range[1]:
            raise CheckError(f"energy_check: case {case}: the quiet edge of half {half} takes {energy[half]:.2f} fJ, "
                             f"{ratios[half]:.3f} times V_I q = {vdd * charge[half]:.2f} fJ, outside "
                             f"{quiet_range[0]} to {quiet_range[1]}")

    # closure
    within = sum(energy.values())
    if abs(edges - within) > closure_limit:
        raise CheckError(f"energy_check: case {case}: the edge term {edges:.2f} fJ is {edges - within:+.2f} fJ from "
                         f"the {within:.2f} fJ measured within the edges, more than {closure_limit} fJ")

    # bound
    capacitive = sum(sense[half] * charge[half] for half in QUIET) / len(QUIET)
    beyond = [charge[half] - sense[half] * capacitive for half in EDGES]
    low = vdd * sum(min(0.0, value) for value in beyond)
    high = vdd * sum(max(0.0, value) for value in beyond)
    if not low <= edges <= high:
        raise CheckError(f"energy_check: case {case}: the edge term {edges:.2f} fJ is outside {low:.2f} to "
                         f"{high:.2f} fJ, V_I times the charge the edges move beyond a quiet edge's "
                         f"{capacitive:.2f} fC")
    return {"case": case, "edges": edges, "within": within, "capacitive": capacitive,
            "quiet_low": min(ratios.values()), "quiet_high": max(ratios.values()), "low": low, "high": high,
            "share": edges / high}


# SWITCHED RERUN
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def value_of(text, names, where):
    """A SPICE number or a braced expression of numbers and the given parameters, as a float."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    spelled = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)),
                         text)
    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise CheckError(f"energy_check: {where}: {text!r} is not an expression") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return evaluate(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = evaluate(node.left), evaluate(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise CheckError(f"energy_check: {where}: {text!r} divides by zero")
            return OPERATORS[type(node.op)](left, right)
        raise CheckError(f"energy_check: {where}: {text!r} holds more than numbers, +, -, *, / and "
                         f"{', '.join(sorted(names))}")

    return evaluate(tree)


def one_line(text, pattern, where):
    found = re.findall(pattern + r".*$", text, re.M | re.I)
    if len(found) != 1:
        raise CheckError(f"energy_check: {where} has {len(found)} lines like {pattern[1:]}, not one")
    return found[0]


def parameter(text, name, where):
    line = one_line(text, rf"^\.param\s+{name}\s*=", where)
    return value_of(line.split("=", 1)[1], {}, f"{where}, {name}")


def switched_edges(run_text, case, where, start=12, stop=18):
    """Start times in s of the switched VPHI edges of a case that begin within halves start to stop,
    from its PULSE source, and the run deck's tau and tedge."""
    names = {"tau": parameter(run_text, "tau", where), "tedge": parameter(run_text, "tedge", where),
             "vdd": vdd_of(header_of(run_text, where), where)}
    line = one_line(run_text, rf"^VPHI_SW_{case}\s", where)
    match = re.search(r"\bPULSE\s*\(([^)]*)\)", line, re.I)
    if not match:
        raise CheckError(f"energy_check: {where}: VPHI_SW_{case.upper()} is not a PULSE source")
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))
    if len(words) != 7:
        raise CheckError(f"energy_check: {where}: VPHI_SW_{case.upper()} has {len(words)} PULSE values, not 7")
    delay, rise, fall, width, period = (value_of(word, names, f"{where}, VPHI_SW_{case.upper()}")
                                        for word in words[2:])
    if min(rise, fall) <= 0 or width < 0 or period < rise + width + fall:
        raise CheckError(f"energy_check: {where}: VPHI_SW_{case.upper()} has no edges that repeat "
                         f"(rise {rise:g}, fall {fall:g}, width {width:g}, period {period:g} s)")
    edges = []
    cycle = 0
    while delay + cycle * period < stop * names["tau"]:
        for time, length in ((delay + cycle * period, rise), (delay + cycle * period + rise + width, fall)):
            if start * names["tau"] <= time + length and time < stop * names["tau"]:
                edges.append((time, length))
        cycle += 1
    return names, edges


def time_grid(edges, spacing=RERUN_SPACING, lead=RERUN_LEAD, tail=RERUN_TAIL):
    """Time points in s: every spacing from lead before each edge until tail after its end."""
    points = set()
    for time, length in edges:
        count = int(round((lead + length + tail) / spacing))
        points.update(round(time - lead + index * spacing, 15) for index in range(count + 1))
    return sorted(point for point in points if point > 0)


def rerun_deck(run_text, header, where, case=RERUN_CASE, step=RERUN_STEP, spacing=RERUN_SPACING, tail=RERUN_TAIL):
    """One switched case of the bench on its own, with the bench's tau, sources and subcircuits, a
    time point grid placed from its own switched source and energy.inc's windows."""
    names, edges = switched_edges(run_text, case, where)
    tau, tedge = names["tau"], names["tedge"]
    lines = [header.rstrip("\n"), one_line(run_text, r"^\.param\s+tau\s*=", where),
             one_line(run_text, r"^\.param\s+tedge\s*=", where)]
    for pattern in (r"^VPWR\s", r"^VPHI\s", r"^VDATA\s"):
        lines.append(one_line(run_text, pattern, where))
    cell_case = f"{case}_case"
    pins, body = subckt(run_text, cell_case, where)
    wanted = {line.split()[-1] for line in body.splitlines() if line.split() and line.split()[0][0] in "Xx"}
    for name in sorted(wanted & set(re.findall(r"^\.subckt\s+(\S+)", run_text, re.M | re.I))):
        inner_pins, inner = subckt(run_text, name, where)
        lines += [f".subckt {name} {' '.join(inner_pins)}", inner.rstrip("\n"), ".ends"]
    lines += [f".subckt {cell_case} {' '.join(pins)}", body.rstrip("\n"), ".ends"]
    for pattern in (rf"^VPHI_SW_{case}\s", rf"^VPWR_SW_{case}\s", rf"^xsw_{case}\s"):
        lines.append(one_line(run_text, pattern, where))

    # time points
    if spacing:
        points = time_grid(edges, spacing, RERUN_LEAD, tail)
        lines.append("VRERUN rerun_grid 0 PWL(0 0")
        lines += [f"+ {point:.12g} {index % 2}" for index, point in enumerate(points, 1)]
        lines += [f"+ {18 * tau:.12g} 0)", "RRERUN rerun_grid 0 1k"]
    # Without minbreak, ngspice stopped with its timestep too small at a source corner (4.4995 us at a 1 ns
    # step, 8 us at 10 ps). With 1 ps, which merges none of the grid's points, both ran.
    lines += [".option minbreak=1e-12", f".tran {step:.6g} {18 * tau:.12g}"]

    # figures, in energy.inc's windows
    source, node = case.upper(), case.lower()

    def window(value):
        return f"{value:.12g}"

    control = [".control", "set num_threads=1", "run",
               f"let i_sw = -i(VPHI_SW_{source})", f"let i_sw_vpwr = -i(VPWR_SW_{source})",
               f"let p_sw_phi = -v(vphi_sw_{node}) * i(VPHI_SW_{source})",
               f"let p_sw = p_sw_phi - v(vpwr_sw_{node}) * i(VPWR_SW_{source})",
               f"meas tran e_sw integ p_sw from={window(12 * tau)} to={window(18 * tau)}",
               f"meas tran q_sw_pwr integ i_sw_vpwr from={window(12 * tau)} to={window(18 * tau)}"]
    for index, half in enumerate((12, 14, 16), 1):
        control.append(f"meas tran q_top{index} integ i_sw from={window((half + 0.5) * tau + tedge / 2)} "
                       f"to={window((half + 1.5) * tau - tedge / 2)}")
    for half in EDGES:
        bounds = f"from={window((half + 0.5) * tau - tedge / 2)} to={window((half + 0.5) * tau + tedge / 2)}"
        control += [f"meas tran q_edge{half} integ i_sw {bounds}", f"meas tran e_edge{half} integ p_sw_phi {bounds}"]
    control += ["let e_sw_fj = e_sw * 1e15", "let q_sw_high_fc = (q_top1 + q_top2 + q_top3) * 1e15",
                "let q_sw_pwr_fc = q_sw_pwr * 1e15"]
    control += [f"let q_edge{half}_fc = q_edge{half} * 1e15" for half in EDGES]
    control += [f"let e_edge{half}_fj = e_edge{half} * 1e15" for half in EDGES]
    control += [f'echo "case {case}"', "print e_sw_fj q_sw_high_fc q_sw_pwr_fc",
                "print " + " ".join(f"q_edge{half}_fc" for half in EDGES),
                "print " + " ".join(f"e_edge{half}_fj" for half in EDGES), ".endc", ".end"]
    return "\n".join(lines + control) + "\n", edges


def ngspice(target, deck, text, log, timeout=600):
    """Run a deck in target and return its output, which is also written to log."""
    (target / deck).write_text(text)
    if shutil.which("ngspice") is None:
        raise CheckError("energy_check: ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=target, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"energy_check: ngspice on {target / deck} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (target / log).write_text(output)
    if result.returncode != 0 or benchlog.errors(output):
        raise CheckError(f"energy_check: ngspice failed on {target / deck}; see {target / log}")
    return output


def corner_copy(run_folder, corner, work):
    """The run deck of a corner, its header, and a work folder holding its cells."""
    folder = pathlib.Path(run_folder) / "spec/energy" / corner
    run_text = read(folder / "run.sp", "run deck")
    header = header_of(run_text, folder / "run.sp")
    cells_spice = folder / "cells.spice"
    if not cells_spice.is_file():
        raise CheckError(f"energy_check: {cells_spice} is missing")
    target = pathlib.Path(work) / corner
    target.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cells_spice, target / "cells.spice")
    return folder, run_text, header, target


def rerun(run_folder, corner, work=WORK, case=RERUN_CASE):
    """Figures of the rerun of one switched case, as the bench prints them."""
    folder, run_text, header, target = corner_copy(run_folder, corner, work)
    text, _ = rerun_deck(run_text, header, folder / "run.sp", case)
    output = ngspice(target, "rerun.sp", text, "rerun.log")
    return parse_rerun(output, case, target / "rerun.log")


def parse_rerun(text, case, where):
    try:
        return benchlog.need(benchlog.blocks(text, where), f"case {case}", ("e_sw_fj", "q_sw_high_fc", "q_sw_pwr_fc",
                                                                            *EDGE_FIGURES), where)
    except benchlog.LogError as error:
        raise CheckError(f"energy_check: {error}") from None


def rerun_check(case, bench, again, vdd, e_limit=RERUN_E_LIMIT, edge_limit=RERUN_EDGE_LIMIT):
    """The bench's e_sw and edge term against the rerun's."""
    edges = {name: figures["e_sw_fj"] - vdd * (figures["q_sw_high_fc"] + figures["q_sw_pwr_fc"])
             for name, figures in (("bench", bench), ("rerun", again))}
    if again["e_sw_fj"] <= 0:
        raise CheckError(f"energy_check: the rerun of case {case} gives e_sw {again['e_sw_fj']:.1f} fJ")
    moved = bench["e_sw_fj"] / again["e_sw_fj"] - 1
    if abs(moved) > e_limit:
        raise CheckError(f"energy_check: case {case}: the bench's e_sw {bench['e_sw_fj']:.1f} fJ is {moved:+.2%} from "
                         f"the rerun's {again['e_sw_fj']:.1f} fJ, more than {e_limit:.1%}")
    if abs(edges["bench"] - edges["rerun"]) > edge_limit:
        raise CheckError(f"energy_check: case {case}: the bench's edge term {edges['bench']:.2f} fJ is "
                         f"{edges['bench'] - edges['rerun']:+.2f} fJ from the rerun's {edges['rerun']:.2f} fJ, "
                         f"more than {edge_limit} fJ")
    return {"case": case, "bench": bench["e_sw_fj"], "rerun": again["e_sw_fj"], "moved": moved,
            "bench_edges": edges["bench"], "rerun_edges": edges["rerun"]}


# STATIC REFERENCE
def load_capacitance(cells_text, where):
    """Capacitance in F of one load's input A: gate (oxide of every device on A), wire (extracted, A to
    any net) and follow. follow is what moves with the load's output while its nMOS conducts, that is
    the nMOS gate (oxide and both overlaps), the pMOS drain overlap and the wiring from A to the output
    and to the nMOS source."""
    _, body = subckt(cells_text, LOAD_CELL, where)
    on_a = [device for device in devices(body, f"{where}, {LOAD_CELL}") if device["gate"] == "A"]
    if {device["kind"] for device in on_a} != {"nfet", "pfet"}:
        raise CheckError(f"energy_check: {where}: {LOAD_CELL} has no nMOS and pMOS on A")
    gate = sum(OXIDE[device["kind"]] * device["w"] * device["l"] * 1e-12 for device in on_a)
    follow = 0.0
    followers = {"Y"}
    for device in on_a:
        if device["kind"] == "nfet":
            follow += OXIDE["nfet"] * device["w"] * device["l"] * 1e-12 + 2 * OVERLAP["nfet"] * device["w"] * 1e-6
            followers.add(device["source"])
        else:
            follow += OVERLAP["pfet"] * device["w"] * 1e-6
    follow += wiring(body, "A", followers, f"{where}, {LOAD_CELL}")
    return {"gate": gate, "follow": follow, "wire": wiring(body, "A", where=f"{where}, {LOAD_CELL}")}


def driver_capacitance(cells_text, cell, where):
    """Zero-bias junction capacitance in F of a static cell's drains on Y, and its extracted wiring at Y."""
    _, body = subckt(cells_text, cell, where)
    drains = [device for device in devices(body, f"{where}, {cell}") if device["drain"] == "Y"]
    if not drains:
        raise CheckError(f"energy_check: {where}: {cell} has no drain on Y")
    junction = sum(JUNCTION[device["kind"]][0] * device["ad"] * 1e-12 + JUNCTION[device["kind"]][1] * device["pd"] * 1e-6
                   for device in drains)
    return {"drain": junction, "wire": wiring(body, "Y", where=f"{where}, {cell}")}


def fanout_estimate(count, capacitance, vdd, vd1, vd2):
    """Energy in fJ that a switching fanout adds: each load's output falls by its held swing with VPHI
    while A is held at V_I, and what follows it is recharged from the static supply."""
    swing = vdd - vd1 - vd2
    if swing <= 0:
        raise CheckError(f"energy_check: no held swing (VD1 {vd1} V, VD2 {vd2} V)")
    return vdd * count * capacitance["follow"] * swing * 1e15


def idle_deck(run_text, header, where, tau=IDLE_TAU, step=IDLE_STEP):
    """The bench's static reference alone with its loads' VPHI at 0 V."""
    lines = [header.rstrip("\n")]
    wanted = [r"^\.param\s+tedge\b", r"^VPWR\s", r"^VSTEP\s", r"^VPWR_ST\s", r"^xdrive_st\s", r"^xdut_st\s"]
    for pattern in wanted:
        found = re.findall(pattern + r".*$", run_text, re.M | re.I)
        if len(found) != 1:
            raise CheckError(f"energy_check: {where} has {len(found)} lines like {pattern[1:]}, not one")
        lines.append(found[0])
    load = re.findall(r"^xload_st\s.*$", run_text, re.M | re.I)
    if len(load) != 1 or len(load[0].split()) != 6 or load[0].split()[-1] != LOAD_SUBCKT:
        raise CheckError(f"energy_check: {where} has no xload_st line on {LOAD_SUBCKT}")
    pins, body = subckt(run_text, LOAD_SUBCKT, where)
    if "vphi" not in pins:
        raise CheckError(f"energy_check: {where}: {LOAD_SUBCKT} has no vphi pin")
    words = load[0].split()
    words[1 + pins.index("vphi")] = "0"
    lines.insert(1, f".param tau={tau:g}")
    lines += [f".subckt {LOAD_SUBCKT} {' '.join(pins)}", body.rstrip("\n"), ".ends", " ".join(words),
              f".tran {step:g} {{18*tau}}",
              ".control", "set num_threads=1", "run",
              "let i_idle = -i(VPWR_ST)",
              f"meas tran q_idle integ i_idle from={12 * tau:g} to={18 * tau:g}",
              "let q_idle_fc = q_idle * 1e15",
              "print q_idle_fc", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_run(run_folder, corner, work=WORK):
    """Charge in fC that the idle static reference draws over one output cycle."""
    folder, run_text, header, target = corner_copy(run_folder, corner, work)
    output = ngspice(target, "idle.sp", idle_deck(run_text, header, folder / "run.sp"), "idle.log")
    return parse_idle(output, target / "idle.log")


def parse_idle(text, where):
    return one_value(text, r"^q_idle_fc\s*=\s*(\S+)", "q_idle_fc", where, "printed")


def static_check(static, idle_fj, fanout_fj, low=STATIC_RANGE[0], high=STATIC_RANGE[1]):
    expected = idle_fj + fanout_fj
    if expected <= 0:
        raise CheckError(f"energy_check: idle run and fanout estimate give {expected:.1f} fJ")
    ratio = static["e_static_fj"] / expected
    if not low <= ratio <= high:
        raise CheckError(f"energy_check: static reference {static['e_static_fj']:.1f} fJ is {ratio:.3f} times "
                         f"the idle run plus the fanout estimate ({idle_fj:.1f} + {fanout_fj:.1f} fJ), "
                         f"outside {low} to {high}")
    return ratio


# ROW 24
def cell_of(run_text, case, where):
    """The cell under test of a case, from the xdut line of its NAME_case subcircuit."""
    _, body = subckt(run_text, f"{case}_case", where)
    found = [line.split()[-1] for line in body.splitlines() if line.split() and line.split()[0].lower() == "xdut"]
    if len(found) != 1:
        raise CheckError(f"energy_check: {where}: {case}_case has {len(found)} xdut lines, not one")
    return found[0]


def row24_check(case, figures, half, vdd, low=ROW24_RANGE[0], high=ROW24_RANGE[1]):
    hand = half * (vdd - figures["vd1_v"] - figures["vd2_v"]) * 1e15
    if hand <= 0:
        raise CheckError(f"energy_check: case {case} holds no swing")
    # VPWR takes the charge back while Y rises and gives it while Y falls
    ratios = {"rise": -figures["q_pwr_rise_fc"] / hand, "fall": figures["q_pwr_fall_fc"] / hand}
    for half_name, ratio in ratios.items():
        if not low <= ratio <= high:
            raise CheckError(f"energy_check: case {case}: VPWR charge of the {half_name} half is {ratio:.3f} times "
                             f"C0's pMOS half times the held swing ({hand:.1f} fC), outside {low} to {high}")
    return {"case": case, "rise": figures["q_pwr_rise_fc"], "fall": figures["q_pwr_fall_fc"], "half": half * 1e15,
            "hand": hand, "rise_ratio": ratios["rise"], "fall_ratio": ratios["fall"]}


def pmos_half(cells_text, cell, where):
    """Oxide capacitance in F of a cell's C0 pMOS half (gate Y, drain and source on VPWR)."""
    _, body = subckt(cells_text, cell, where)
    halves = [device for device in devices(body, f"{where}, {cell}")
              if device["kind"] == "pfet" and device["gate"] == "Y" and device["drain"] == device["source"] == "VPWR"]
    if len(halves) != 1:
        raise CheckError(f"energy_check: {where}: {cell} has {len(halves)} C0 pMOS halves, not one")
    return OXIDE["pfet"] * halves[0]["w"] * halves[0]["l"] * 1e-12


# CHECKS
def attempt(failures, corner, check, *arguments):
    """A check's result, or None with its error listed under failures."""
    try:
        return check(*arguments)
    except CheckError as error:
        failures.append(f"{corner}: {error}")
        return None


def edge_checks(run_folder, corner, work=WORK, simulate=True):
    """The edge bound of every case and, with simulate, the rerun of RERUN_CASE, at one corner."""
    folder = pathlib.Path(run_folder) / "spec/energy" / corner
    run_text = read(folder / "run.sp", "run deck")
    vdd = vdd_of(header_of(run_text, folder / "run.sp"), folder / "run.sp")
    cases = cases_of(run_text, folder / "run.sp")
    if RERUN_CASE not in cases:
        raise CheckError(f"energy_check: {folder / 'run.sp'} does not run case {RERUN_CASE}, which is rerun")
    _, found = figures(read(folder / "run.log", "run log"), cases, folder / "run.log")
    failures = []
    result = {"corner": corner, "vdd": vdd, "failures": failures, "rerun": None,
              "bounds": [attempt(failures, corner, edge_bound, case, found[case], vdd) for case in cases]}
    if simulate:
        again = rerun(run_folder, corner, work)
        result["rerun"] = attempt(failures, corner, rerun_check, RERUN_CASE, found[RERUN_CASE], again, vdd)
    return result


def check_corner(run_folder, corner, work=WORK, simulate=True):
    """Figures and ratios of one corner. A ratio out of its range is listed under failures, so that every
    failed check of a run is reported at once; a missing or garbled input raises."""
    folder = pathlib.Path(run_folder) / "spec/energy" / corner
    run_text = read(folder / "run.sp", "run deck")
    vdd = vdd_of(header_of(run_text, folder / "run.sp"), folder / "run.sp")
    cases = cases_of(run_text, folder / "run.sp")
    compared = static_case_of(run_text, folder / "run.sp")
    if compared not in cases:
        raise CheckError(f"energy_check: {folder / 'run.sp'} compares case {compared}, which it does not run")
    static, found = figures(read(folder / "run.log", "run log"), cases, folder / "run.log")
    cells_text = read(folder / "cells.spice", "netlist")
    failures = []

    # edges
    result = {"corner": corner, "vdd": vdd, "static": static, "failures": failures,
              "edges": [attempt(failures, corner, edge_check, case, found[case], vdd) for case in cases]}
    edges = edge_checks(run_folder, corner, work, simulate)
    failures += edges["failures"]
    result.update(bounds=edges["bounds"], rerun=edges["rerun"])

    # static reference
    capacitance = load_capacitance(cells_text, folder / "cells.spice")
    driver = driver_capacitance(cells_text, static_cell(run_text, folder / "run.sp"), folder / "cells.spice")
    count = loads_of(run_text, folder / "run.sp")
    reference = found[compared]
    result["fanout_fj"] = fanout_estimate(count, capacitance, vdd, reference["vd1_v"], reference["vd2_v"])
    result["parts_fj"] = {"gate": count * capacitance["gate"] * vdd ** 2 * 1e15,
                          "load_wire": count * capacitance["wire"] * vdd ** 2 * 1e15,
                          "drain": driver["drain"] * vdd ** 2 * 1e15,
                          "driver_wire": driver["wire"] * vdd ** 2 * 1e15}
    if simulate:
        result["idle_fj"] = vdd * idle_run(run_folder, corner, work)
        result["static_ratio"] = attempt(failures, corner, static_check, static, result["idle_fj"],
                                         result["fanout_fj"])

    # row 24
    result["row24"] = [attempt(failures, corner, row24_check, case, found[case],
                               pmos_half(cells_text, cell_of(run_text, case, folder / "run.sp"), folder / "cells.spice"),
                               vdd) for case in cases]
    return result


# REPORT
def render(results, command, commit):
    lines = [
        "## Energy checks",
        "",
        f"Run: `{command}` at {commit[:7]}, then `python -m ovphi.studies.energy_check`, which reads the energy bench's",
        "run.log, run.sp and cells.spice at each corner (spec/energy/CORNER/) and runs the idle static circuit on the",
        "same cells, models and corner (build/energy_check/CORNER/idle.sp) and one switched case again without",
        "the edge grid (rerun.sp).",
        "",
        "### 1 ns edges",
        "",
        "e_sw is V_I times the charge drawn from VPHI_SW while it sits at V_I, plus V_I times the net VPWR_SW",
        "charge, plus the energy taken during the six 1 ns edges themselves. The last part is what is drawn",
        "while VPHI climbs, less what comes back while it falls. Y charges through D1 and MP over several ns,",
        "so at most a tenth of the charge moves within an edge, and e_sw must lie within "
        f"{EDGE_RANGE[0]} to {EDGE_RANGE[1]} times V_I Q.",
        "",
        "| corner | case | e_sw (fJ) | Q at V_I (fC) | net VPWR (fC) | V_I Q (fJ) | edges (fJ) | e_sw over V_I Q |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in result["edges"]:
            lines.append(f"| {result['corner']} | {row['case']} | {row['e_sw']:.1f} | {row['q_high']:.1f} "
                         f"| {row['q_pwr']:.2f} | {row['held']:.1f} | {row['edges']:+.1f} | {row['ratio']:.3f} |")
    lines += [
        "",
        "That band leaves tens of fJ to an edge term of a few fJ, so the edge term is also held on its own, by",
        "the charge and energy of VPHI_SW within each edge. The four edges at which the output does not move",
        "(halves 13, 14, 16 and 17) charge and discharge what is in effect a linear capacitance, which a linear",
        f"ramp fills with exactly half of V_I q, and each must take {QUIET_RANGE[0]} to {QUIET_RANGE[1]} of V_I q. "
        "The edge term must",
        f"equal the energy measured within the six edges to {CLOSURE_LIMIT:g} fJ. Whatever an edge moves beyond a "
        "quiet edge's",
        "charge passes the diodes at a voltage between 0 and V_I, so the edge term must lie between V_I times the",
        "charge given back beyond it and V_I times the charge drawn beyond it. A doubled edge term lies past the",
        "upper bound, and without the edge grid the quiet edges read 0.40 to 0.54.",
        "",
        "| corner | case | edge term (fJ) | within the edges (fJ) | quiet edges, e over V_I q | quiet edge charge (fC) "
        "| bound (fJ) | edge term over upper bound |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in result["bounds"]:
            lines.append(f"| {result['corner']} | {row['case']} | {row['edges']:.2f} | {row['within']:.2f} "
                         f"| {row['quiet_low']:.3f} to {row['quiet_high']:.3f} | {row['capacitive']:.2f} "
                         f"| {row['low']:.1f} to {row['high']:.1f} | {row['share']:.3f} |")
    lines += [
        "",
        f"The bench's step and edge grid are held to a rerun of case {RERUN_CASE} alone on the same cells, models and",
        "corner (build/energy_check/CORNER/rerun.sp), which does not use the grid. It takes a time point every",
        f"{RERUN_SPACING * 1e12:.0f} ps from {RERUN_LEAD * 1e9:g} ns before each switched edge of halves 12 to 17 "
        f"until {RERUN_TAIL * 1e9:.0f} ns after it, placed from the",
        f"run deck's own VPHI_SW_{RERUN_CASE.upper()} source, and a {RERUN_STEP * 1e9:g} ns step elsewhere. "
        "Against one run of the case at a 10 ps",
        "step throughout (tt, on the cells of the run at bdad5c3: e_sw 863.68 fJ, edge term 9.14 fJ, 6 minutes)",
        "its e_sw was 0.004% and its edge term 0.002 fJ away, where the bench was 0.079% and 0.17 fJ away.",
        "Halves of 50 ns, as in the idle run, moved e_sw by 10% (tt) and 15% (ss), too far to hold the bench to.",
        f"The bench's e_sw must lie within {RERUN_E_LIMIT:.1%} of the rerun's and its edge term within "
        f"{RERUN_EDGE_LIMIT:g} fJ. Without",
        "the grid the bench moved by 0.70% (ss) to 0.97% (tt), and with its switched edges 5 ns past the grid",
        "its edge term moved by 3.0 (tt) to 3.2 fJ (ss).",
        "",
        "| corner | case | e_sw, bench (fJ) | e_sw, rerun (fJ) | bench over rerun | edge term, bench (fJ) "
        "| edge term, rerun (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        row = result["rerun"]
        lines.append(f"| {result['corner']} | {row['case']} | {row['bench']:.1f} | {row['rerun']:.1f} "
                     f"| {1 + row['moved']:.4f} | {row['bench_edges']:.2f} | {row['rerun_edges']:.2f} |")
    lines += [
        "",
        "### Static reference",
        "",
        "The idle run is the bench's static reference with its loads' VPHI at 0 V, so that no load switches.",
        f"It runs with halves of {IDLE_TAU * 1e9:.0f} ns and a {IDLE_STEP * 1e12:.0f} ps step, because nothing in it moves",
        "slowly, and so leaves out the leakage of the bench's 1 us halves. With its fanout switching, each load's",
        "output falls by the held swing with VPHI while the static output holds A at V_I, so the charge of the",
        "load's nMOS gate, its overlaps, the pMOS drain",
        "overlap and the extracted wiring from A to the output is drawn again from VPWR_ST. The bench's",
        f"static energy must lie within {STATIC_RANGE[0]} to {STATIC_RANGE[1]} times the idle run plus that estimate.",
        "",
        "The first four columns are C V_I^2 of the four loads' gates (drawn W L and the kit's oxide), of the",
        "extracted wiring at the loads' inputs, of the static cell's drain junctions at 0 V (AD and PD with the",
        "kit's tt junction capacitance) and of its extracted wiring at Y.",
        "",
        "| corner | loads' gates (fJ) | loads' wiring (fJ) | drains (fJ) | Y wiring (fJ) | idle run (fJ) "
        "| fanout estimate (fJ) | bench (fJ) | bench over idle plus fanout |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        parts = result["parts_fj"]
        lines.append(f"| {result['corner']} | {parts['gate']:.1f} | {parts['load_wire']:.1f} | {parts['drain']:.1f} "
                     f"| {parts['driver_wire']:.1f} | {result['idle_fj']:.1f} | {result['fanout_fj']:.1f} "
                     f"| {result['static']['e_static_fj']:.1f} | {result['static_ratio']:.3f} |")
    lines += [
        "",
        "### VPWR charge of C0's pMOS half",
        "",
        "Charge drawn from VPWR_case in the rise half (12) and the fall half (15) of the triangle cases, against",
        "the oxide capacitance of the cell's C0 pMOS half times the held swing (V_I - VD1 - VD2). VPWR takes the",
        "charge back while Y rises and gives it while Y falls, so the rise is negative. Each half must lie within",
        f"{ROW24_RANGE[0]} to {ROW24_RANGE[1]} times the hand figure.",
        "",
        "| corner | case | rise (fC) | fall (fC) | pMOS half (fF) | times held swing (fC) | rise over hand | fall over hand |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for row in result["row24"]:
            lines.append(f"| {result['corner']} | {row['case']} | {row['rise']:.1f} | {row['fall']:.1f} "
                         f"| {row['half']:.2f} | {row['hand']:.1f} | {row['rise_ratio']:.3f} "
                         f"| {row['fall_ratio']:.3f} |")
    return "\n".join(lines)


def replace_section(text, section, where):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CheckError(f"energy_check: {where} needs one {BEGIN} line followed by one {END} line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


def write(args):
    """The renewed section, once the run is known to be of this tree and every check passes; nothing
    is written otherwise."""
    source = pathlib.Path(args.source)
    root = pathlib.Path(args.root).resolve()
    # the document only takes the section, so it may have changed since the run
    reads = [root / bench for bench in BENCHES] + [pathlib.Path(args.limits).resolve()]
    outside = [str(path) for path in [*reads, source.resolve()] if not path.is_relative_to(root)]
    if outside:
        raise CheckError(f"energy_check: {', '.join(outside)} is not in the tree at {root}")
    record = report.record("energy_check", reads, args.run, root, error=CheckError)
    document = read(source, "document")
    # The idle runs go one after the other: two side by side on the two cores of CI ran ten times slower.
    results = [check_corner(args.run, corner, args.work) for corner in corners(args.limits)]
    failures = [failure for result in results for failure in result["failures"]]
    if failures:
        raise CheckError("\n".join(failures))
    args.out = args.out or str(source)
    pathlib.Path(args.out).write_text(replace_section(document, render(results, record["command"], record["commit"]),
                                                      source))
    return record


def main(argv=None):
    options = [(("--source",), {"default": str(OUT), "help": "document whose section is renewed, and written unless --out is given"}),
               (("--work",), {"default": str(WORK)}),
               (("--limits",), {"default": str(LIMITS)}),
               (("--root",), {"default": str(ROOT), "help": argparse.SUPPRESS})]
    return report.main(__spec__.name, write, argv, None, "second checks of the energy bench", options)


if __name__ == "__main__":
    sys.exit(main())
