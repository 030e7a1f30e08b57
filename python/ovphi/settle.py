"""Settling of each extracted ADCL cell after a VPHI step, which sets the logic check's step_ns."""
import argparse
import math
import os
import pathlib
import subprocess
import sys
import tomllib

from ovphi import benchlog, cells

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/ovphi.toml"
LIMITS = ROOT / "signoff/ovphi.limits.toml"
EXTRACTED = ROOT / "build/extracted"
WORK = ROOT / "build/settle"

EDGE = 5e-9 / 6             # VPHI and input edges, as the logic check draws them
HOLD = 1e-6                 # each phase, long enough for every node to settle
LOAD = 2e-15                # output load of the logic check
LEVEL = 1.2                 # swing level that the [[cell]] entries give the output
FACTOR = 2.0                # step_ns over the worst settling time
ROUND_NS = 5


class SettleError(Exception):
    pass


# CASES
def pull_ups(ports):
    """Input patterns that turn the pull-up on: each input low alone, then all low."""
    inputs = [port for port in ports if port not in ("VPHI", "Y", "VPWR", "VGND")]
    if not inputs:
        raise SettleError(f"settle: no input among the ports {' '.join(ports)}")
    patterns = [{name: name == low for name in inputs} for low in inputs] if len(inputs) > 1 else []
    patterns.append({name: True for name in inputs})
    return inputs, [{name: not low for name, low in pattern.items()} for pattern in patterns]


def cases(cell_ports):
    """(case name, cell, ports, inputs high while the pull-up acts)."""
    result = []
    for cell, ports in cell_ports.items():
        inputs, patterns = pull_ups(ports)
        for index, pattern in enumerate(patterns):
            result.append((f"{cell}_{index}", cell, ports, pattern))
    return result


# DECK
def header(corner):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SettleError(f"settle: {library} is missing")
    return [f".lib {library} {corner['process']}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            ".option seed=1"]


def wave(points):
    return "PWL(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def step(level_before, level_after, at):
    return [(at, level_before), (at + EDGE, level_after)]


def deck(corner, case_list, netlists):
    """Phase 0: pull-down on, VPHI low. Phase 1: pull-up inputs, VPHI low (held). Phase 2: VPHI
    steps high, the output rises. Phase 3: pull-down inputs, VPHI high (held). Phase 4: VPHI steps
    low, the output falls."""
    low, high = f"{LEVEL}", f"{{vdd - {LEVEL}}}"
    lines = ["ovphi settling of the ADCL cells after a VPHI step", *header(corner)]
    lines += [pathlib.Path(path).read_text() for path in netlists]
    lines += ["VPWR vpwr 0 {vdd}",
              "VPHI vphi 0 " + wave([(0, 0), *step(0, "{vdd}", 2 * HOLD), *step("{vdd}", 0, 4 * HOLD)])]
    for name, cell, ports, pattern in case_list:
        nodes = []
        for port in ports:
            if port == "VPHI":
                nodes.append("vphi")
            elif port == "Y":
                nodes.append(f"y_{name}")
            elif port == "VPWR":
                nodes.append("vpwr")
            elif port == "VGND":
                nodes.append("0")
            else:
                during = high if pattern[port] else low
                lines.append(f"V_{name}_{port} {port.lower()}_{name} 0 "
                             + wave([(0, high), *step(high, during, HOLD), *step(during, high, 3 * HOLD)]))
                nodes.append(f"{port.lower()}_{name}")
        lines.append(f"X_{name} {' '.join(nodes)} {cell}")
        lines.append(f"C_{name} y_{name} 0 {LOAD:g}")
    lines += [f".tran {EDGE / 4:.4g} {5 * HOLD:g}", ".control", "set num_threads=1", "run", f"let vi_high = v(vpwr)[0] - {LEVEL}",
              f"let rise_start = {2 * HOLD:g}", f"let fall_start = {4 * HOLD:g}"]
    for name, *_ in case_list:
        lines += ["unlet rise_at fall_at rise_ns fall_ns",
                  f"meas tran rise_at when v(y_{name})=$&vi_high rise=1 from=$&rise_start",
                  f"meas tran fall_at when v(y_{name})={LEVEL} fall=1 from=$&fall_start",
                  "let rise_ns = (rise_at - rise_start) * 1e9",
                  "let fall_ns = (fall_at - fall_start) * 1e9",
                  f"echo \"case {name}\"", "print rise_ns fall_ns"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULT
def worst(found, case_list):
    """Longest rise and fall over the cases, each with its case."""
    result = {}
    for figure in ("rise_ns", "fall_ns"):
        values = {}
        for name, *_ in case_list:
            values[name] = benchlog.need(found, f"case {name}", [figure], "settle")[figure]
            if values[name] <= 0:
                raise SettleError(f"settle: {name} {figure} = {values[name]} is no settling time")
        where = max(values, key=values.get)
        result[figure] = (values[where], where)
    return result


def step_ns(longest, factor=FACTOR, rounding=ROUND_NS):
    if longest <= 0:
        raise SettleError(f"settle: longest settling time {longest} ns is not positive")
    return rounding * math.ceil(factor * longest / rounding - 1e-9)


def corners(path=LIMITS):
    data = tomllib.loads(pathlib.Path(path).read_text())
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise SettleError(f"settle: {path} names no corner")
    return found


def adcl_ports(config=CONFIG, folder=EXTRACTED):
    result = {}
    for cell in cells.names(config):
        if "__adcl_" not in cell:
            continue
        path = pathlib.Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise SettleError(f"settle: {path} is missing; run signoff extract first")
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:2] == [".subckt", cell]:
                result[cell] = words[2:]
                break
        else:
            raise SettleError(f"settle: {path} has no .subckt {cell}")
    if not result:
        raise SettleError("settle: no ADCL cell in the cell list")
    return result


def run(corner_name, work=WORK):
    corner = corners()[corner_name]
    ports = adcl_ports()
    case_list = cases(ports)
    folder = pathlib.Path(work) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settle.sp"
    path.write_text(deck(corner, case_list, [EXTRACTED / f"{cell}.spice" for cell in ports]))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=1800)
    (folder / "settle.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SettleError(f"settle: ngspice failed on {path}; see settle.log")
    return worst(benchlog.blocks(result.stdout + result.stderr, folder / "settle.log"), case_list)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.settle", description=__doc__)
    parser.add_argument("--corner", action="append", help="corner names (default: every corner)")
    args = parser.parse_args(argv)
    try:
        names = args.corner or list(corners())
        print("| corner | longest rise (ns) | case | longest fall (ns) | case | step_ns at x%g |" % FACTOR)
        print("|---|---|---|---|---|---|")
        for name in names:
            result = run(name)
            (rise, rise_case), (fall, fall_case) = result["rise_ns"], result["fall_ns"]
            print(f"| {name} | {rise:.1f} | {rise_case} | {fall:.1f} | {fall_case} | {step_ns(max(rise, fall))} |")
    except (SettleError, benchlog.LogError, cells.CellError, OSError) as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
