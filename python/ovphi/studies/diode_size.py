"""Study 4, diode size: area, swing and energy of the minimum and matched ADCL variants."""
import json
import math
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
WORK = ROOT / "build/diode_size"
OUT = ROOT / "doc/results/diode_size.md"
LIMITS_FILE = "signoff/ovphi.limits.toml"
BENCHES = ("benches/swing.sp", "benches/energy.sp")
ROWS = ("swing_low", "swing_high")

# Each family: its two cells, the energy bench's cases of each moving input, and the swing bench's
# cases, which add the NAND's second input falling while Y holds high.
FAMILIES = [
    {"family": "inverter", "moving": ["A"],
     "minimum": "ovphi__adcl_inv_1", "matched": "ovphi__adcl_inv_1_matched",
     "cases": {"minimum": ["inv"], "matched": ["inv_mat"]},
     "swing_cases": {"minimum": ["inv"], "matched": ["inv_mat"]}},
    {"family": "nand2", "moving": ["A", "B", "both"],
     "minimum": "ovphi__adcl_nand2_1", "matched": "ovphi__adcl_nand2_1_matched",
     "cases": {"minimum": ["nand_a", "nand_b", "nand_ab"],
               "matched": ["nand_mat_a", "nand_mat_b", "nand_mat_ab"]},
     "swing_cases": {"minimum": ["nand_a", "nand_b", "nand_ab", "nand_b_late", "nand_a_late"],
                     "matched": ["nand_mat_a", "nand_mat_b", "nand_mat_ab", "nand_mat_b_late", "nand_mat_a_late"]}},
]
SWING_FIGURES = ("low_v", "high_drop_v")
ENERGY_FIGURES = ("e_fj", "q_rise_fc", "vd1_v", "vd2_v")

# The diode-shrink report, section 5: area with conventional diodes (Wp/Wn 8.2/2 um)
# and with diodes of 0.42/0.42 um, and the drop it prints.
REPORT = [
    {"gate": "NOT", "where": "section 5.2, Table 2 and Fig. 8", "before": 88.44, "after": 47.876, "printed": 45.87},
    {"gate": "2-input NAND", "where": "section 5.3, Table 4 and Fig. 11", "before": 108.259, "after": 58.516, "printed": 45.95},
    {"gate": "3-input NAND", "where": "section 5.4, Table 6 and Fig. 14", "before": 124.036, "after": 73.247, "printed": 45.95},
]
# The report's logic devices, Table 1 (W um, pMOS and nMOS), which its conventional diodes match.
REPORT_LOGIC = (8.2, 2.0)

# VD1 from the DC check must lie within this fraction of the bench's VD1.
VD1_TOLERANCE = 0.05
# The energy bench runs at tau 1 us.
TAU = 1e-6
# A LEF area must match the signoff run's CELL.area_um2 to this fraction.
AREA_TOLERANCE = 0.001


class StudyError(report.ReportError):
    pass


# READING
def number(text, where):
    try:
        return benchlog.number(text, where)
    except benchlog.LogError as error:
        raise StudyError(f"diode_size: {error}") from None


def conditions(path):
    """Corners and taus of the swing rows, which say where the run logs are."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"diode_size: {path} is not TOML ({error})")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners:
        raise StudyError(f"diode_size: {path} names no corner")
    if "swing_low" not in rows:
        raise StudyError(f"diode_size: {path} has no swing_low row")
    taus = rows["swing_low"].get("at", {}).get("tau")
    if not taus:
        raise StudyError(f"diode_size: {path}: swing_low runs at no tau")
    return {"corners": corners, "taus": list(taus)}


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing; run signoff first")
    return path.read_text(errors="replace")


def log_blocks(path):
    try:
        return benchlog.blocks(read_log(path), path)
    except benchlog.LogError as error:
        raise StudyError(str(error)) from None


def need(found, case, figures, where):
    try:
        return benchlog.need(found, f"case {case}", figures, where)
    except benchlog.LogError as error:
        raise StudyError(str(error)) from None


def report_of(run):
    path = pathlib.Path(run) / "report.json"
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"diode_size: {path} is not a signoff report ({error})")
    if not isinstance(report, dict):
        raise StudyError(f"diode_size: {path} is not a signoff report")
    return report


def signoff_areas(run):
    """CELL.area_um2 figures of a signoff run."""
    figures = report_of(run).get("figures")
    if not isinstance(figures, dict):
        raise StudyError(f"diode_size: {pathlib.Path(run) / 'report.json'} holds no figures")
    return {name[:-len(".area_um2")]: value for name, value in figures.items() if name.endswith(".area_um2")}


def compare_area(cell, lef_area, areas, tolerance=AREA_TOLERANCE):
    if cell not in areas:
        raise StudyError(f"diode_size: the signoff run has no {cell}.area_um2")
    value = areas[cell]
    if not isinstance(value, (int, float)) or abs(value - lef_area) > tolerance * lef_area:
        raise StudyError(f"diode_size: {cell} is {lef_area:.4f} um2 in the LEF and {value} um2 in the signoff run")
    return float(value)


def size_of(path):
    """Width and height from a LEF's one SIZE line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing")
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise StudyError(f"diode_size: {path} has {len(found)} SIZE lines, not one")
    return float(found[0][0]), float(found[0][1])


def lef_size(cell, root=ROOT):
    return size_of(pathlib.Path(root) / "lef" / f"{cell}.lef")


def devices(cell, root=ROOT):
    """Width and length of each device of a cell's schematic, {name: (W, L)}."""
    path = pathlib.Path(root) / "cells" / cell / f"{cell}.sch"
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing")
    found = {}
    for name, width, length in re.findall(r"\{name=(\w+)\nW=([0-9.]+)\nL=([0-9.]+)\n", path.read_text()):
        found[name] = (float(width), float(length))
    for name in ("D1", "D2", "C0N", "C0P"):
        if name not in found:
            raise StudyError(f"diode_size: {path} has no device {name} with W and L")
    return found


def site_width(root=ROOT):
    return size_of(pathlib.Path(root) / "lef" / "ovphi_site.lef")[0]


# SIGNOFF'S WORD
# Signoff prints a spec item as "VALUE UNIT (at most LIMIT) at CORNER tau=TAU; N values from A to B".
ITEM = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)(?:;.*)?")


def read_item(item, where):
    """Corner, tau and limit from one spec item's text."""
    text = item.get("text")
    match = ITEM.fullmatch(text.strip()) if isinstance(text, str) else None
    limit = re.fullmatch(r"at most (\S+)", match.group("limit")) if match else None
    words = match.group("where").split() if match else []
    taus = [word[len("tau="):] for word in words[1:] if word.startswith("tau=")]
    if not match or not limit or len(taus) != 1:
        raise StudyError(f"diode_size: {where}: cannot read the {item.get('name')} item "
                         f"(status {item.get('status')!r}, text {text!r})")
    return {"corner": words[0], "tau": taus[0], "unit": match.group("unit") or "",
            "limit_text": match.group("limit"), "limit": number(limit.group(1), f"{where}, {item.get('name')} limit")}


def signoff_rows(run):
    """Verdict, worst figure, place and limit of each swing row, as the run's spec check gave them."""
    path = pathlib.Path(run) / "report.json"
    checks = report_of(run).get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise StudyError(f"diode_size: {path} has no spec check, so signoff judged no swing row")
    if not isinstance(spec.get("items"), list):
        raise StudyError(f"diode_size: {path}: the spec check holds no list of items")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict):
            raise StudyError(f"diode_size: {path}: the spec check holds an item that is not a table")
        if item.get("name") in items:
            raise StudyError(f"diode_size: {path}: the spec check has two {item.get('name')} items")
        items[item.get("name")] = item
    figures = spec.get("figures", {})
    rows = []
    for name in ROWS:
        if name not in items:
            raise StudyError(f"diode_size: {path}: the spec check has no {name} item")
        figure = figures.get(f"spec.{name}") if isinstance(figures, dict) else None
        value = figure.get("value") if isinstance(figure, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StudyError(f"diode_size: {path}: the spec check has no spec.{name} figure")
        status = items[name].get("status")
        if not isinstance(status, str) or not status:
            raise StudyError(f"diode_size: {path}: the {name} item has no status")
        place = read_item(items[name], path)
        rows.append(dict(place, row=name, verdict=status, figure=float(value), margin=place["limit"] - float(value)))
    return rows


# RUN RECORD
def includes(bench, root=ROOT):
    """Files of the tree that a bench includes by a relative path."""
    path = pathlib.Path(root) / bench
    if not path.is_file():
        raise StudyError(f"diode_size: {path} is missing")
    found = []
    for name in re.findall(r"^\.inc(?:lude)?\s+(\S+)", path.read_text(), re.M | re.I):
        name = name.strip("'\"")
        if not name.startswith(("/", "$")):
            found.append(str(pathlib.PurePosixPath(bench).parent / name))
    return found


def reads(root=ROOT):
    """Every file of the tree that the study reads."""
    files = ["lef/ovphi_site.lef", LIMITS_FILE]
    for family in FAMILIES:
        for variant in ("minimum", "matched"):
            cell = family[variant]
            files += [f"lef/{cell}.lef", f"cells/{cell}/{cell}.sch"]
    for bench in BENCHES:
        files += [bench, *includes(bench, root)]
    return files


def record_of(run=RUN, root=ROOT):
    return report.record("diode_size", reads(root), run, root, error=StudyError)


# FIGURES
def worst(values):
    """Highest value and where it was found, from {where: value}."""
    if not values:
        raise StudyError("diode_size: no values to take the worst of")
    where = max(values, key=lambda key: values[key])
    return values[where], where


def area(family, root=ROOT):
    site = site_width(root)
    result = {}
    for variant in ("minimum", "matched"):
        width, height = lef_size(family[variant], root)
        sites = width / site
        if abs(sites - round(sites)) > 1e-6:
            raise StudyError(f"diode_size: {family[variant]} is {width} um wide, not a whole number of sites")
        result[variant] = {"sites": int(round(sites)), "area": width * height}
    drop = result["matched"]["area"] - result["minimum"]["area"]
    result["drop"] = drop
    result["drop_percent"] = 100.0 * drop / result["matched"]["area"]
    return result


def swing(run, family, variant, corner, taus):
    lows, drops = {}, {}
    for tau in taus:
        where = pathlib.Path(run) / "spec/swing" / f"{corner}_tau_{tau}" / "run.log"
        found = log_blocks(where)
        for case in family["swing_cases"][variant]:
            figures = need(found, case, SWING_FIGURES, where)
            lows[(tau, case)] = figures["low_v"]
            drops[(tau, case)] = figures["high_drop_v"]
    return worst(lows), worst(drops)


def energy(run, family, variant, corner):
    where = pathlib.Path(run) / "spec/energy" / corner / "run.log"
    found = log_blocks(where)
    return {case: need(found, case, ENERGY_FIGURES, where) for case in family["cases"][variant]}


def report_drops():
    rows = []
    for row in REPORT:
        computed = 100.0 * (1.0 - row["after"] / row["before"])
        rows.append(dict(row, computed=computed))
    return rows


# SECOND MEASUREMENT
# At the VPHI peak the output still follows VPHI, so D1 and the pull-up carry
# C dV/dt = C V_I / tau, with C the charge of the rise over the held swing.  A DC
# operating point of the extracted cell with that current drawn from Y and VPHI
# at V_I gives VD1 a second time.
def current(point, vdd, tau=TAU):
    swing = vdd - point["vd1"] - point["vd2"]
    if swing <= 0:
        raise StudyError(f"diode_size: {point['cell']} holds no swing (VD1 {point['vd1']} V, VD2 {point['vd2']} V)")
    return point["charge"] / swing * vdd / tau


def dc_deck(header, points, vdd):
    lines = [header.rstrip("\n"), f".param vi={vdd}"]
    for index, point in enumerate(points):
        cell = point["cell"]
        low = point["vd2"]
        high = vdd - point["vd1"]
        lines.append(f"VPHI{index} vphi{index} 0 {{vi}}")
        lines.append(f"VA{index} a{index} 0 {low}")
        if "nand2" in cell:
            lines.append(f"VB{index} b{index} 0 {high}")
            lines.append(f"X{index} a{index} b{index} vphi{index} y{index} vpwr 0 {cell}")
        else:
            lines.append(f"X{index} a{index} vphi{index} y{index} vpwr 0 {cell}")
        lines.append(f"I{index} y{index} 0 {point['current']:.6e}")
    lines += ["VPWR vpwr 0 {vi}", ".control", "set num_threads=1", "op"]
    for index in range(len(points)):
        lines.append(f"let vd1_{index} = v(vphi{index}) - v(y{index})")
        lines.append(f"print vd1_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_of(run_sp):
    """The kit models, corner and cells of a signoff run deck, up to its cells."""
    text = read_log(run_sp)
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if re.fullmatch(r"\.include\s+cells\.spice\s*", line.strip()):
            return "\n".join(lines) + "\n"
    raise StudyError(f"diode_size: {run_sp} has no .include cells.spice line")


def vdd_of(header, where):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if len(found) != 1:
        raise StudyError(f"diode_size: {where} sets vdd {len(found)} times, not once")
    return number(found[0], f"{where}, vdd")


def parse_dc(text, count, where):
    found = dict(re.findall(r"^vd1_(\d+)\s*=\s*(\S+)", text, re.M))
    values = []
    for index in range(count):
        if str(index) not in found:
            raise StudyError(f"diode_size: {where} printed no vd1_{index}")
        values.append(number(found[str(index)], f"{where}, vd1_{index}"))
    return values


def compare_vd1(bench, dc, tolerance=VD1_TOLERANCE):
    if bench <= 0:
        raise StudyError(f"diode_size: bench VD1 {bench} V is not positive")
    ratio = dc / bench
    if abs(ratio - 1.0) > tolerance:
        raise StudyError(f"diode_size: VD1 from the DC point ({dc:.3f} V) is {ratio:.3f} times the bench's ({bench:.3f} V)")
    return ratio


def dc_check(run, corner, points, work=WORK):
    energy_dir = pathlib.Path(run) / "spec/energy" / corner
    header = header_of(energy_dir / "run.sp")
    vdd = vdd_of(header, energy_dir / "run.sp")
    folder = pathlib.Path(work) / corner
    folder.mkdir(parents=True, exist_ok=True)
    cells_spice = energy_dir / "cells.spice"
    if not cells_spice.is_file():
        raise StudyError(f"diode_size: {cells_spice} is missing")
    shutil.copyfile(cells_spice, folder / "cells.spice")
    for point in points:
        point["current"] = current(point, vdd)
    deck = folder / "vd1.sp"
    deck.write_text(dc_deck(header, points, vdd))
    if shutil.which("ngspice") is None:
        raise StudyError("diode_size: ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=600)
    except subprocess.TimeoutExpired:
        raise StudyError(f"diode_size: ngspice on {deck} ran past 600 s")
    (folder / "vd1.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise StudyError(f"diode_size: ngspice failed on {deck}; see {folder / 'vd1.log'}")
    return parse_dc(result.stdout, len(points), folder / "vd1.log")


# STUDY
def study(run=RUN, root=ROOT, work=WORK, dc=True):
    sweep = conditions(pathlib.Path(root) / LIMITS_FILE)
    areas = signoff_areas(run)
    result = {"conditions": sweep, "rows": signoff_rows(run), "families": [], "check": []}
    for family in FAMILIES:
        entry = {"family": family, "area": area(family, root), "corners": {},
                 "devices": {variant: devices(family[variant], root) for variant in ("minimum", "matched")}}
        for variant in ("minimum", "matched"):
            entry["area"][variant]["signoff"] = compare_area(family[variant], entry["area"][variant]["area"], areas)
        for corner in sweep["corners"]:
            entry["corners"][corner] = {}
            for variant in ("minimum", "matched"):
                (low, low_at), (drop, drop_at) = swing(run, family, variant, corner, sweep["taus"])
                entry["corners"][corner][variant] = {
                    "low": low, "low_at": low_at, "drop": drop, "drop_at": drop_at,
                    "energy": energy(run, family, variant, corner)}
        result["families"].append(entry)
    if dc:
        for corner in sweep["corners"]:
            points = []
            for entry in result["families"]:
                for variant in ("minimum", "matched"):
                    case = entry["family"]["cases"][variant][0]
                    figures = entry["corners"][corner][variant]["energy"][case]
                    points.append({"cell": entry["family"][variant], "case": case,
                                   "charge": figures["q_rise_fc"] * 1e-15,
                                   "vd1": figures["vd1_v"], "vd2": figures["vd2_v"]})
            values = dc_check(run, corner, points, work)
            for point, value in zip(points, values):
                ratio = compare_vd1(point["vd1"], value)
                result["check"].append(dict(point, corner=corner, dc=value, ratio=ratio))
    return result


# REPORT
def mean_energy(figures):
    return sum(case["e_fj"] for case in figures.values()) / len(figures)


def render(result, record):
    sweep = result["conditions"]
    lines = [
        "<!-- Generated by python -m ovphi.studies.diode_size; do not edit. -->",
        "# Study 4: diode size",
        "",
        f"Run: `{record['command']}` at {record['commit'][:7]}, then `python -m ovphi.studies.diode_size`. The run's record",
        "(run.json beside its report.json) shows a clean tree at that commit, and every file read here is unchanged",
        "since. These are the LEF, the cells' schematics, the swing and energy benches with their measurements, and the",
        "limits file for the corners and taus.",
        "",
        "Swing and energy come from that run's swing and energy benches on the extracted cells (spec/swing/*/run.log,",
        "spec/energy/*/run.log), area from the committed LEF, each equal to the run's CELL.area_um2 to 0.1%. In both",
        "benches the two variants of a family sit in the same circuit: the same driver, the same four adcl_inv_1 loads",
        "and the same VPHI waveform, so that only the diodes differ.",
        "",
        "## Swing rows",
        "",
        "Signoff judged the swing rows in this run. Each row's verdict, its worst figure with the corner and tau where it",
        "was found, and its limit are quoted from the run's spec check in report.json. The margin is signoff's limit less",
        "signoff's figure.",
        "",
        "| row | signoff's verdict | worst figure | corner | tau | limit | margin |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        unit = f" {row['unit']}" if row["unit"] else ""
        lines.append(
            f"| {row['row']} | {row['verdict']} | {row['figure']:.7g}{unit} | {row['corner']} | {row['tau']} "
            f"| {row['limit_text']} | {row['margin']:+.6f}{unit} |")
    lines += [
        "",
        "## Area",
        "",
        "| family | minimum variant | sites | area (um2) | matched variant | sites | area (um2) | drop (um2) | drop (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in result["families"]:
        family, size = entry["family"], entry["area"]
        lines.append(
            f"| {family['family']} | {family['minimum']} | {size['minimum']['sites']} | {size['minimum']['area']:.3f} "
            f"| {family['matched']} | {size['matched']['sites']} | {size['matched']['area']:.3f} "
            f"| {size['drop']:.3f} | {size['drop_percent']:.2f} |")
    lines += [
        "",
        "| family | variant | D1 W (um) | D2 W (um) | pull-up W (um) | pull-down W (um) | C0 nMOS half W / L (um) |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in result["families"]:
        for variant in ("minimum", "matched"):
            found = entry["devices"][variant]
            lines.append(
                f"| {entry['family']['family']} | {variant} | {found['D1'][0]} | {found['D2'][0]} "
                f"| {pull(found, 'MP')} | {pull(found, 'MN')} | {found['C0N'][0]} / {found['C0N'][1]} |")
    lines += [
        "",
        "## Diode drops, swing and energy",
        "",
        "VD1 is V_I less the output at the VPHI peak that ends its rise, VD2 the output at the trough that ends its",
        f"fall, both in the energy bench at tau 1 us. The swing columns are each variant's worst over tau "
        f"{', '.join(sweep['taus'])}",
        "and over the swing bench's cases of each variant, the NAND's second input falling while Y holds high among",
        "them, as figures. Signoff's verdicts are those of the swing rows above. Energy is the cell's VPHI plus VPWR",
        "energy over one output cycle (halves 12 to 17) at tau 1 us, for each moving input.",
        "",
        "| corner | family | variant | VD1 (V) | VD2 (V) | worst low (V) | worst high drop (V) | energy per cycle (fJ) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in sweep["corners"]:
        for entry in result["families"]:
            family = entry["family"]
            for variant in ("minimum", "matched"):
                data = entry["corners"][corner][variant]
                first = data["energy"][family["cases"][variant][0]]
                energies = ", ".join(
                    f"{moving} {data['energy'][case]['e_fj']:.1f}"
                    for moving, case in zip(family["moving"], family["cases"][variant]))
                lines.append(
                    f"| {corner} | {family['family']} | {variant} | {first['vd1_v']:.3f} | {first['vd2_v']:.3f} "
                    f"| {data['low']:.3f} | {data['drop']:.3f} | {energies} |")
    lines += [
        "",
        "## What the area drop costs",
        "",
        "| corner | family | area drop (um2) | area drop (%) | VD1 minimum less matched (mV) | worst high drop, minimum less matched (mV) | worst low, minimum less matched (mV) | energy, minimum against matched (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in sweep["corners"]:
        for entry in result["families"]:
            family, size = entry["family"], entry["area"]
            minimum = entry["corners"][corner]["minimum"]
            matched = entry["corners"][corner]["matched"]
            vd1 = 1000 * (minimum["energy"][family["cases"]["minimum"][0]]["vd1_v"]
                          - matched["energy"][family["cases"]["matched"][0]]["vd1_v"])
            energy_change = 100.0 * (mean_energy(minimum["energy"]) / mean_energy(matched["energy"]) - 1.0)
            lines.append(
                f"| {corner} | {family['family']} | {size['drop']:.3f} | {size['drop_percent']:.2f} | {vd1:+.1f} "
                f"| {1000 * (minimum['drop'] - matched['drop']):+.1f} | {1000 * (minimum['low'] - matched['low']):+.1f} "
                f"| {energy_change:+.2f} |")
    lines += [
        "",
        "The energy column compares the mean over the moving inputs of each variant.",
        "",
        cost_text(result),
        "",
        "## Against the diode-shrink report",
        "",
        "The diode-shrink report gives these areas for its gates with conventional diodes (Wp/Wn 8.2/2 um, as wide",
        "as its logic devices) and with diodes of 0.42/0.42 um. The drop is computed here from its two areas.",
        "",
        "| gate | where | area before (um2) | area after (um2) | drop printed (%) | drop from its areas (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in report_drops():
        lines.append(f"| {row['gate']} | {row['where']} | {row['before']} | {row['after']} | {row['printed']} | {row['computed']:.2f} |")
    lines += ["", why_text(result)]
    if result["check"]:
        lines += [
            "",
            "## Second measurement of VD1",
            "",
            "At the VPHI peak the output still follows VPHI, so D1 and the pull-up carry C V_I / tau, with C the charge",
            "of the rise over the held swing (C = Q_rise / (V_I - VD1 - VD2)). A DC operating point of the same",
            "extracted cell, with VPHI at V_I, the input at VD2 (a held high on the other NAND input) and that current",
            "drawn from Y, gives VD1 a second time (build/diode_size/CORNER/vd1.sp). The study fails if the two differ",
            f"by more than {100 * VD1_TOLERANCE:.0f}%.",
            "",
            "| corner | cell | case | Q_rise (fC) | current (nA) | VD1, bench (V) | VD1, DC point (V) | DC over bench |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in result["check"]:
            lines.append(
                f"| {row['corner']} | {row['cell']} | {row['case']} | {row['charge'] * 1e15:.1f} "
                f"| {row['current'] * 1e9:.1f} | {row['vd1']:.3f} | {row['dc']:.3f} | {row['ratio']:.3f} |")
    return "\n".join(lines) + "\n"


def pull(found, prefix):
    """Width of a family's logic devices on one side, one value when they are equal."""
    widths = sorted({width for name, (width, _) in found.items() if name == prefix or name.startswith(prefix + "_")})
    if not widths:
        raise StudyError(f"diode_size: no {prefix} device in the schematic")
    return " / ".join(f"{width}" for width in widths)


def cost_text(result):
    sweep = result["conditions"]
    parts = []
    for entry in result["families"]:
        family, size = entry["family"], entry["area"]
        drops = []
        energies = []
        for corner in sweep["corners"]:
            minimum = entry["corners"][corner]["minimum"]
            matched = entry["corners"][corner]["matched"]
            difference = 1000 * (minimum["drop"] - matched["drop"])
            change = 100.0 * (mean_energy(minimum["energy"]) / mean_energy(matched["energy"]) - 1.0)
            drops.append(f"{abs(difference):.1f} mV {'larger' if difference > 0 else 'smaller'} at {corner}")
            energies.append(f"{abs(change):.2f}% {'higher' if change > 0 else 'lower'} at {corner}")
        saved = ("saves no area" if abs(size["drop"]) < 1e-9
                 else f"saves {size['drop']:.3f} um2 ({size['drop_percent']:.2f}%)")
        parts.append(f"The minimum {family['family']} {saved}. Against the matched variant its worst high drop is "
                     f"{' and '.join(drops)}, and its energy per cycle is {' and '.join(energies)}.")
    return " ".join(parts)


def narrowing(minimum, matched):
    parts = []
    for name in ("D1", "D2"):
        step = matched[name][0] - minimum[name][0]
        parts.append(f"narrows {name} by {step:.2f} um" if abs(step) > 1e-9 else f"keeps {name}")
    return " and ".join(parts)


def why_text(result):
    report = report_drops()
    lines = []
    ours = ", ".join(f"{entry['area']['drop_percent']:.2f}% ({entry['family']['family']})" for entry in result["families"])
    lines.append(f"Our drop is {ours}, against {report[0]['printed']}% for the report's NOT gate.")
    entry = result["families"][0]
    minimum, matched = entry["devices"]["minimum"], entry["devices"]["matched"]
    lines.append(
        f"The report's conventional diodes are as wide as its logic devices ({REPORT_LOGIC[0]} and {REPORT_LOGIC[1]} um),"
        f" so shrinking them to 0.42 um removes most of two large devices. Our logic devices are already near the"
        f" minimum ({pull(matched, 'MP')} and {pull(matched, 'MN')} um), so the matched diodes are {matched['D1'][0]} and"
        f" {matched['D2'][0]} um, and the minimum variant {narrowing(minimum, matched)}.")
    lengths = " and ".join(f"{other['devices']['minimum']['C0N'][1]} um in the {other['family']['family']} cells"
                           for other in result["families"])
    lines.append(
        "Our gates also stand across the row, so a device's width is its height in its zone and moves no edge of the cell."
        f" The cell's width is set by C0, whose gate length is {lengths}, and by the strips of the logic.")
    mismatched = [row for row in report if round(row["computed"], 2) != row["printed"]]
    for row in mismatched:
        lines.append(
            f"The report prints {row['printed']}% for its {row['gate']} ({row['where']}), while its own areas give"
            f" {row['computed']:.2f}%.")
    return " ".join(lines)


def write(out=OUT, run=RUN, root=ROOT, work=WORK, dc=True):
    """The report, once the run is known to be of this tree; nothing is written otherwise."""
    record = record_of(run, root)
    text = render(study(run, root, work, dc), record)
    pathlib.Path(out).write_text(text)
    return record


def main(argv=None):
    return report.main(__spec__.name, lambda args: write(args.out, args.run, ROOT), argv, OUT,
                       __doc__.splitlines()[0])


if __name__ == "__main__":
    sys.exit(main())
