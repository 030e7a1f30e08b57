"""Study 1, RC energy: the energy dissipated in R of a series RC charged by a step, a ramp and a late ramp."""
import math
import pathlib
import re
import sys

from ovphi import report, spice

ROOT = pathlib.Path(__file__).resolve().parents[3]
RUN = ROOT / "build/signoff/ovphi"
WORK = ROOT / "build/rc_energy"
OUT = ROOT / "doc/results/rc_energy.md"
DECK = "benches/studies/rc_energy.sp"
READS = (DECK, "python/ovphi/studies/rc_energy.py", "python/ovphi/spice.py")

RATIOS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)      # tau / RC
FRACTIONS = (0, 0.25, 0.5, 0.75, 1)                     # phi / tau
INTERVALS = 2000            # Simpson intervals over the ramp, and again over the decay
INTEGRATION_LIMIT = 0.001   # numerical integration against a closed form
SPICE_LIMIT = 0.01          # numerical integration against ngspice, ngspice against a closed form
NEEDED = ("r", "c", "vi", "tail", "steps")

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([^{}\s]+)\s*$", re.M | re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StudyError(report.ReportError):
    pass


# BENCH DECK
def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise StudyError(f"rc_energy: {where}: {text!r} is not a number")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def bench(path):
    """Title, body (the lines between the title and .end) and plain parameters of the bench deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"rc_energy: {path} is missing")
    lines = path.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise StudyError(f"rc_energy: {path} has no .end line")
    body = "\n".join(lines[1:ends[0]]) + "\n"
    parameters = {}
    for name, text in PARAM.findall(body):
        name = name.lower()
        if name in parameters:
            raise StudyError(f"rc_energy: {path} sets {name} twice")
        parameters[name] = spice_number(text, f"{path}, {name}")
    missing = [name for name in NEEDED if name not in parameters]
    if missing:
        raise StudyError(f"rc_energy: {path} sets no {', '.join(missing)}")
    return {"path": path, "title": lines[0], "body": body, "parameters": parameters}


# CLOSED FORMS
def step_closed(circuit):
    return circuit["c"] * circuit["vi"] ** 2 / 2


def ramp_closed(circuit, tau):
    rc = circuit["r"] * circuit["c"]
    return rc / tau * circuit["c"] * circuit["vi"] ** 2 * (1 - rc / tau * (1 - math.exp(-tau / rc)))


def late_closed(circuit, tau, phase):
    r, c, vi = circuit["r"], circuit["c"], circuit["vi"]
    rc = r * c
    end = tau - phase
    slope = rc * vi / tau
    jump = vi * phase / tau
    ramp = (slope ** 2 * end + 2 * slope * (jump - slope) * rc * (1 - math.exp(-end / rc))
            + (jump - slope) ** 2 * rc / 2 * (1 - math.exp(-2 * end / rc))) / r
    return ramp + c / 2 * (slope + (jump - slope) * math.exp(-end / rc)) ** 2


# VOLTAGE ACROSS R
def unit(time):
    return 1.0 if time >= 0 else 0.0


def step_voltage(circuit, time):
    return circuit["vi"] * math.exp(-time / (circuit["r"] * circuit["c"]))


def ramp_voltage(circuit, tau, time):
    rc = circuit["r"] * circuit["c"]
    return rc * circuit["vi"] / tau * ((1 - math.exp(-time / rc))
                                       - (1 - math.exp(-(time - tau) / rc)) * unit(time - tau))


def late_voltage(circuit, tau, phase, time):
    rc = circuit["r"] * circuit["c"]
    end = tau - phase
    return (rc * circuit["vi"] / tau * ((1 - math.exp(-time / rc))
                                        - (1 - math.exp(-(time - end) / rc)) * unit(time - end))
            + circuit["vi"] * phase / tau * math.exp(-time / rc))


# NUMERICAL INTEGRATION
def simpson(function, start, stop, intervals=INTERVALS):
    if intervals < 2 or intervals % 2:
        raise StudyError(f"rc_energy: Simpson's rule needs an even number of intervals, not {intervals}")
    width = (stop - start) / intervals
    total = function(start) + function(stop)
    total += 4 * sum(function(start + index * width) for index in range(1, intervals, 2))
    total += 2 * sum(function(start + index * width) for index in range(2, intervals, 2))
    return total * width / 3


def dissipated(circuit, voltage, end):
    """Integral of v_R^2 / R over the ramp (0 to end) and over tail RC of decay after it. The two
    stretches are taken apart because v_R has a kink at the end of the ramp."""
    power = lambda time: voltage(time) ** 2 / circuit["r"]
    decay = circuit["tail"] * circuit["r"] * circuit["c"]
    energy = simpson(power, 0.0, end) if end > 0 else 0.0
    return energy + simpson(power, end, end + decay)


def step_numerical(circuit):
    return dissipated(circuit, lambda time: step_voltage(circuit, time), 0.0)


def ramp_numerical(circuit, tau):
    return dissipated(circuit, lambda time: ramp_voltage(circuit, tau, time), tau)


def late_numerical(circuit, tau, phase):
    return dissipated(circuit, lambda time: late_voltage(circuit, tau, phase, time), tau - phase)


# NGSPICE
def point_name(ratio, fraction):
    return f"tau_{ratio:g}_phase_{fraction:g}"


def point_commands(circuit, ratio, fraction):
    tau = ratio * circuit["r"] * circuit["c"]
    # The current through R is the source's, with its sign turned
    return [f"alterparam tau={tau:.12g}", f"alterparam phase={fraction * tau:.12g}", "reset", "run",
            "let p_r = (v(in) - v(out)) * -i(v1)", "meas tran e_r integ p_r",
            f"echo \"case {point_name(ratio, fraction)}\"", "print e_r", "destroy all"]


def energy_of(text, name, where):
    found = spice.printed(text, where)
    header = f"case {name}"
    if header not in found:
        raise StudyError(f"rc_energy: {where} printed no {header}")
    if "e_r" not in found[header]:
        raise StudyError(f"rc_energy: {where}, {header} printed no e_r")
    return found[header]["e_r"]


def simulate(deck, points, work):
    """E_R from ngspice at each (tau / RC, phi / tau), one session for all, with a deck for each point."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    load = spice.load_deck(work / "load.sp", deck["path"], [])
    found = {}
    with spice.Session(work, load) as session:
        for ratio, fraction in points:
            name = point_name(ratio, fraction)
            commands = point_commands(deck["parameters"], ratio, fraction)
            spice.point_deck(work / f"{name}.sp", load, commands)
            try:
                text = session.send(commands)
            except spice.SpiceError as error:
                raise StudyError(f"rc_energy: {name}: {error}") from None
            found[(ratio, fraction)] = energy_of(text, name, work / "session.log")
    return found


# COMPARISON
def difference(value, reference):
    if reference == 0:
        raise StudyError("rc_energy: a reference of zero energy")
    return abs(value - reference) / abs(reference)


def largest(pairs):
    """Largest relative difference over {where: (value, reference)} and where it was found."""
    if not pairs:
        raise StudyError("rc_energy: nothing to compare")
    where = max(pairs, key=lambda key: difference(*pairs[key]))
    return difference(*pairs[where]), where


def place(where):
    if where is None:
        return "every tau/RC"
    ratio, fraction = where
    return f"tau/RC {ratio:g}, phi/tau {fraction:g}"


def judge(case, reference, pairs, limit):
    worst, where = largest(pairs)
    if worst > limit:
        raise StudyError(f"rc_energy: {case} differs from {reference} by {100 * worst:.4g}% at {place(where)}, "
                         f"over the {100 * limit:g}% limit")
    return {"case": case, "reference": reference, "largest": worst, "where": where, "limit": limit}


# STUDY
def study(deck_path, work=WORK, ratios=RATIOS, fractions=FRACTIONS):
    deck = bench(deck_path)
    circuit = deck["parameters"]
    rc = circuit["r"] * circuit["c"]
    points = [(ratio, fraction) for ratio in ratios for fraction in fractions]
    numerical = {(ratio, fraction): late_numerical(circuit, ratio * rc, fraction * ratio * rc)
                 for ratio, fraction in points}
    closed = {(ratio, fraction): late_closed(circuit, ratio * rc, fraction * ratio * rc)
              for ratio, fraction in points}
    measured = simulate(deck, points, work)

    ramps = {(ratio, 0): (ramp_numerical(circuit, ratio * rc), ramp_closed(circuit, ratio * rc)) for ratio in ratios}
    rows = [
        judge("step, numerical", "closed form", {None: (step_numerical(circuit), step_closed(circuit))},
              INTEGRATION_LIMIT),
        judge("ramp, numerical", "closed form", ramps, INTEGRATION_LIMIT),
        judge("late ramp, numerical", "ngspice", {point: (numerical[point], measured[point]) for point in points},
              SPICE_LIMIT),
        judge("late ramp, numerical", "derived closed form",
              {point: (numerical[point], closed[point]) for point in points}, INTEGRATION_LIMIT),
    ]
    if 0 in fractions:
        rows.append(judge("ramp at phi = 0, ngspice", "closed form",
                          {(ratio, 0): (measured[(ratio, 0)], ramp_closed(circuit, ratio * rc)) for ratio in ratios},
                          SPICE_LIMIT))
    if 1 in fractions:
        rows.append(judge("step at phi = tau, ngspice", "closed form",
                          {(ratio, 1): (measured[(ratio, 1)], step_closed(circuit)) for ratio in ratios},
                          SPICE_LIMIT))
    scale = step_closed(circuit)
    table = {point: value / scale for point, value in numerical.items()}
    return {"circuit": circuit, "work": shown(work), "ratios": list(ratios), "fractions": list(fractions),
            "table": table, "rows": rows}


# REPORT
def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(result, record):
    circuit = result["circuit"]
    rc = circuit["r"] * circuit["c"]
    lines = [
        "<!-- Generated by python -m ovphi.studies.rc_energy; do not edit. -->",
        "# Study 1: RC energy",
        "",
        f"A source v_i charges C = {circuit['c'] * 1e12:g} pF through R = {circuit['r'] / 1e3:g} kOhm "
        f"(RC = {rc * 1e9:g} ns). C starts at 0 V and the source ends at V_I = {circuit['vi']:g} V. E_R is the energy "
        "dissipated in R, the integral of v_R^2 / R over all time. The source follows the three cases of section "
        "2.1 and Fig. 1 of \"A study on effects of phase difference between input signal and AC supply on low-power "
        "consumption for adiabatic dynamic CMOS logic\" (the phase-difference study).",
        "",
        "- Step, eq. (4) to (6). v_i jumps to V_I at t = 0.",
        "- Ramp, eq. (7) to (9). v_i rises from 0 to V_I over tau and holds.",
        "- Late ramp, eq. (1) to (3), with a phase phi from 0 to tau. v_i jumps to V_I phi / tau at t = 0, rises "
        "with slope V_I / tau, reaches V_I at T = tau - phi and holds. phi = 0 is the ramp and phi = tau the step.",
        "",
        f"Run: `{record['command']}` at {record['commit'][:7]}, then `python -m ovphi.studies.rc_energy`.",
        "",
        "## Method",
        "",
        "The numerical integration takes v_R from the study's eq. (5), (8) and (2) and integrates v_R^2 / R by "
        f"composite Simpson's rule with {INTERVALS} intervals from 0 to T, and again over {circuit['tail']:g} RC of "
        "decay after T. The kink of v_R at T falls on the boundary of the two stretches. What is left beyond the "
        f"decay is a fraction exp(-{2 * circuit['tail']:g}) of the energy at T and is neglected. We square eq. (2) "
        "rather than use eq. (3), because eq. (3) as printed multiplies its phase term, a voltage, by R along "
        "with the current terms.",
        "",
        f"The ngspice circuit is {DECK}. One ngspice session loads it once and, for every tau/RC and phi/tau of the "
        "table, sets tau and phase with alterparam, resets, runs the transient and takes E_R with meas integ of the "
        "resistor's power. A deck that repeats each point on its own is written beside it in "
        f"{result['work']}. The "
        f"transient lasts T + {circuit['tail']:g} RC, with a maximum step of min(tau, RC) / steps and steps = "
        f"{circuit['steps']:g}. {steps_text(result)}",
        "",
        "The closed forms of the step and the ramp follow from integrating eq. (6) and eq. (9) over all time.",
        "",
        "```",
        "step  E_R = C V_I^2 / 2",
        "ramp  E_R = (RC/tau) C V_I^2 (1 - (RC/tau)(1 - exp(-tau/RC)))",
        "```",
        "",
        "## Energy",
        "",
        "E_R / (C V_I^2 / 2) from the numerical integration. The column phi/tau 0 is the ramp and phi/tau 1 the step.",
        "",
        "| tau/RC | " + " | ".join(f"phi/tau {fraction:g}" for fraction in result["fractions"]) + " |",
        "|---|" + "---|" * len(result["fractions"]),
    ]
    for ratio in result["ratios"]:
        lines.append(f"| {ratio:g} | " + " | ".join(f"{result['table'][(ratio, fraction)]:.4f}"
                                                     for fraction in result["fractions"]) + " |")
    lines += [
        "",
        "## Closed form of the late ramp",
        "",
        "The study gives v_R for the late ramp but no closed form of E_R. With a = RC V_I / tau and "
        "s = V_I phi / tau, eq. (2) is v_R = a + (s - a) exp(-t/RC) for 0 <= t <= T and "
        "v_R(T) exp(-(t - T)/RC) after T. Squaring, dividing by R and integrating each part gives",
        "",
        "```",
        "E_R = (1/R) [a^2 T + 2a (s - a) RC (1 - exp(-T/RC)) + (s - a)^2 (RC/2) (1 - exp(-2T/RC))]",
        "      + (C/2) (a + (s - a) exp(-T/RC))^2",
        "```",
        "",
        "The last term is the decay after T, C v_R(T)^2 / 2. At phi = 0 (s = 0, T = tau) the terms in exp(-tau/RC) "
        "collect to the ramp's closed form, and at phi = tau (T = 0) only C V_I^2 / 2 remains.",
        "",
        "## Differences",
        "",
        "Each row is the largest relative difference over the table's points, taken against the reference. A "
        "difference over its limit stops the study without a report.",
        "",
        "| case | reference | largest difference (%) | limit (%) | where |",
        "|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['case']} | {row['reference']} | {100 * row['largest']:.2e} | {100 * row['limit']:g} "
                     f"| {place(row['where'])} |")
    return "\n".join(lines) + "\n"


def steps_text(result):
    ends = [row for row in result["rows"] if row["case"].endswith(", ngspice")]
    if not ends:
        return ""
    worst = max(row["largest"] for row in ends)
    margin = f"{SPICE_LIMIT / worst:.0f} times inside" if worst > 0 else "well inside"
    return (f"At this count ngspice lands within {100 * worst:.2g}% of the closed forms at phi = 0 and phi = tau, "
            f"{margin} the {100 * SPICE_LIMIT:g}% limit, so the time step of ngspice does not enter the comparison "
            "with the late ramp. The count was chosen for that margin.")


def record_of(run=RUN, root=ROOT):
    return report.record("rc_energy", READS, run, root, error=StudyError)


def write(out=OUT, run=RUN, work=WORK, root=ROOT):
    """The report, once the run is known to be of this tree and every difference is within its limit;
    nothing is written otherwise."""
    record = record_of(run, root)
    result = study(pathlib.Path(root) / DECK, work)
    text = render(result, record)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return record, result


def main(argv=None):
    def written(args):
        record, result = write(args.out, args.run, args.work, ROOT)
        for row in result["rows"]:
            print(f"{row['case']} against {row['reference']}: {100 * row['largest']:.2e}% at {place(row['where'])}")
        return record

    work = (("--work",), {"default": str(WORK), "help": "folder for the ngspice session and the point decks"})
    return report.main(__spec__.name, written, argv, OUT, __doc__.splitlines()[0], [work], (spice.SpiceError,))


if __name__ == "__main__":
    sys.exit(main())
