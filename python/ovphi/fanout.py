import math
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "schematic"
UNIT_CELL = "ovphi__adcl_inv_1"
UNIT_PIN = "A"
TOLERANCE = 1e-9
PARAMETER = re.compile(r"([a-z]\w*)=(\S+)", re.I)


class FanoutError(Exception):
    pass


def size(value, key, path, line):
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        raise FanoutError(f"fanout: {path} gives {key}={value} in: {line}")
    return number


def devices(path):
    """Gate net and gate area in um2 of every MOSFET in a schematic netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FanoutError(f"fanout: {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or "fet" not in words[5].lower():
            continue
        parameters = {key.lower(): value for key, value in PARAMETER.findall(" ".join(words[6:]))}
        for key in ("w", "l"):
            if key not in parameters:
                raise FanoutError(f"fanout: {path} has no {key.upper()} in: {line}")
        # W is the total width over every finger in the kit's models, so nf leaves the area as it is.
        width = size(parameters["w"], "W", path, line)
        length = size(parameters["l"], "L", path, line)
        multiplier = next((key for key in ("m", "mult") if key in parameters), None)
        count = size(parameters[multiplier], multiplier, path, line) if multiplier else 1
        found.append((words[2], width * length * count))
    return found


def gate_area(path, pin):
    """Sum of W x L x m over the devices whose gate is pin, in um2."""
    area = sum(area for gate, area in devices(path) if gate == pin)
    if area == 0:
        raise FanoutError(f"fanout: {path} has no device with its gate on {pin}")
    return area


def units(area, unit):
    return math.ceil(area / unit - TOLERANCE)


def loads(cell, pins, folder=SCHEMATIC):
    """fanout_load of each input pin of an ADCL cell, in units of adcl_inv_1's A."""
    folder = pathlib.Path(folder)
    unit = gate_area(folder / f"{UNIT_CELL}.spice", UNIT_PIN)
    return {pin: units(gate_area(folder / f"{cell}.spice", pin), unit) for pin in pins}
