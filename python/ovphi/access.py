import argparse
import math
import pathlib
import re
import sys

from ovphi import cells, template

MINIMUM_CROSSINGS = 2
LONGEST_MET1 = 1.0          # in-cell met1 apart from the rails
MCON_HALF = 0.085
RAILS = ("VPWR", "VGND")


class AccessError(Exception):
    pass


# LEF
def parse(text, name="LEF"):
    macros = {}
    macro = pin = None
    layer = None
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.replace(";", " ").split()
        key = words[0]
        if key == "MACRO":
            macro = {"size": None, "pins": {}, "obs": []}
            macros[words[1]] = macro
        elif macro is None:
            continue
        elif key == "SIZE":
            try:
                macro["size"] = (float(words[1]), float(words[3]))
            except (IndexError, ValueError):
                raise AccessError(f"access: {name} line {number}: cannot read {line!r}")
        elif key == "PIN":
            pin = {"use": "SIGNAL", "rects": []}
            macro["pins"][words[1]] = pin
            section = "pin"
        elif key == "USE" and section == "pin":
            pin["use"] = words[1]
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            try:
                box = tuple(float(value) for value in words[1:5])
            except ValueError:
                box = ()
            if len(box) != 4 or len(words) != 5 or layer is None:
                raise AccessError(f"access: {name} line {number}: cannot read {line!r}")
            target = pin["rects"] if section == "pin" else macro["obs"]
            target.append((layer, box))
        elif key == "END" and len(words) == 2 and section == "pin" and words[1] in macro["pins"]:
            section = None
            layer = None
        elif key == "END" and len(words) == 1 and section == "obs":
            section = None
            layer = None
    if not macros:
        raise AccessError(f"access: {name} holds no MACRO")
    for cell, macro in macros.items():
        if macro["size"] is None:
            raise AccessError(f"access: {name}: {cell} has no SIZE")
    return macros


# TRACKS
def tracks(offset, pitch, extent):
    count = int(math.floor((extent - offset) / pitch + 1e-9)) + 1
    return [round(offset + index * pitch, 4) for index in range(max(count, 0))]


def covered(boxes, x, y):
    """True where an mcon centred on x, y lies inside the union of boxes, which Magic's LEF writer
    gives as a polygon cut into rectangles."""
    square = (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
    clipped = []
    for x0, y0, x1, y1 in boxes:
        box = (max(x0, square[0]), max(y0, square[1]), min(x1, square[2]), min(y1, square[3]))
        if box[2] > box[0] + 1e-9 and box[3] > box[1] + 1e-9:
            clipped.append(box)
    xs = sorted({value for box in clipped for value in (box[0], box[2])} | {square[0], square[2]})
    ys = sorted({value for box in clipped for value in (box[1], box[3])} | {square[1], square[3]})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if right - left < 1e-9 or top - bottom < 1e-9:
                continue
            middle = ((left + right) / 2, (bottom + top) / 2)
            if not any(b[0] <= middle[0] <= b[2] and b[1] <= middle[1] <= b[3] for b in clipped):
                return False
    return True


def crossings(pin, size, grid):
    (li_pitch, li_offset), (met1_pitch, met1_offset) = grid["li1"], grid["met1"]
    boxes = [box for layer, box in pin["rects"] if layer == "li1"]
    found = []
    for x in tracks(li_offset, li_pitch, size[0]):
        for y in tracks(met1_offset, met1_pitch, size[1]):
            if boxes and covered(boxes, x, y):
                found.append((x, y))
    return found


def is_rail(name, box, size):
    x0, y0, x1, y1 = box
    spans = x0 <= 1e-6 and x1 >= size[0] - 1e-6
    return name in RAILS and spans and (y0 <= 1e-6 or y1 >= size[1] - 1e-6)


def met1_shapes(macro):
    for name, pin in macro["pins"].items():
        for layer, box in pin["rects"]:
            if layer == "met1" and not is_rail(name, box, macro["size"]):
                yield name, box
    for layer, box in macro["obs"]:
        if layer == "met1":
            yield "OBS", box


# JUDGEMENT
def judge(macros, grid):
    rows = []
    for cell, macro in macros.items():
        signals = {name: pin for name, pin in macro["pins"].items() if pin["use"] == "SIGNAL"}
        for name, pin in signals.items():
            count = len(crossings(pin, macro["size"], grid))
            rows.append((cell, f"pin {name}", f"{count} crossings", count >= MINIMUM_CROSSINGS))
        longest = 0.0
        for _, box in met1_shapes(macro):
            longest = max(longest, box[2] - box[0], box[3] - box[1])
        rows.append((cell, "in-cell met1", f"{longest:.3f} um longest", longest <= LONGEST_MET1 + 1e-9))
    return rows


def grid_from_template(values):
    track = values["track"]
    for layer in ("li1", "met1"):
        if layer not in track:
            raise AccessError(f"access: the template has no {layer} tracks")
    return {layer: track[layer] for layer in ("li1", "met1")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.access")
    parser.add_argument("lef", nargs="*", help="LEF files; default: lef/CELL.lef of every listed cell")
    args = parser.parse_args(argv)
    try:
        grid = grid_from_template(template.load())
        paths = args.lef or [cells.ROOT / "lef" / f"{cell}.lef" for cell in cells.names()]
        rows = []
        for path in map(pathlib.Path, paths):
            if not path.is_file():
                raise AccessError(f"access: {path} is missing")
            rows += judge(parse(path.read_text(), str(path)), grid)
    except (AccessError, cells.CellError, template.TemplateError) as error:
        print(error, file=sys.stderr)
        return 2
    print("| cell | item | figure | result |")
    print("|---|---|---|---|")
    for cell, item, figure, good in rows:
        print(f"| {cell} | {item} | {figure} | {'pass' if good else 'FAIL'} |")
    return 0 if all(row[3] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
