import argparse
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "tech" / "template.tcl"
BEGIN = "<!-- template table: written by `make readme` from tech/template.tcl -->"
END = "<!-- end of template table -->"

DUMP = r"""
source {PATH}
foreach name [lsort [array names ovphi::edge]] {
    puts "edge $name $ovphi::edge($name)"
}
foreach name {site_name site_width site_height rail_width pmos_width vphi_x vphi_width vphi_bottom vphi_top tap_distance} {
    puts "value $name [set ovphi::$name]"
}
dict for {layer entry} $ovphi::tracks {
    puts "track $layer [lindex $entry 0] [lindex $entry 1]"
}
"""


class TemplateError(Exception):
    pass


def load(path=TEMPLATE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TemplateError(f"template: {path} is missing")
    if shutil.which("tclsh") is None:
        raise TemplateError("template: tclsh is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        script = pathlib.Path(folder) / "dump.tcl"
        script.write_text(DUMP.replace("{PATH}", "{" + str(path) + "}"))
        run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    if run.returncode != 0:
        raise TemplateError(f"template: {path}: {run.stderr.strip() or 'tclsh failed'}")
    return parse(run.stdout)


def parse(text):
    values = {"edge": {}, "value": {}, "track": {}}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "edge" and len(fields) == 3:
            values["edge"][fields[1]] = float(fields[2])
        elif kind == "value" and len(fields) == 3:
            text_value = fields[2]
            values["value"][fields[1]] = text_value if fields[1] == "site_name" else float(text_value)
        elif kind == "track" and len(fields) == 4:
            values["track"][fields[1]] = (float(fields[2]), float(fields[3]))
        else:
            raise TemplateError(f"template: cannot read line {line!r}")
    for kind in ("edge", "value", "track"):
        if not values[kind]:
            raise TemplateError(f"template: no {kind} lines")
    return values


def span(values, bottom, top):
    edge = values["edge"]
    return f"{edge[bottom]:.3f} to {edge[top]:.3f}"


def table(values):
    value = values["value"]
    track = values["track"]
    rows = [
        ("site", f"`{value['site_name']}`, CLASS CORE, {value['site_width']:.2f} by {value['site_height']:.2f}, SYMMETRY Y"),
        ("rails", f"VGND and VPWR on li1 and met1, {value['rail_width']:.2f} wide, centred on the bottom and top edges"),
        ("signal pins", "li1, covering two or more crossings of a li1 x track and a met1 y track, never on the VPHI column"),
        ("tracks (pitch, offset)", ", ".join(f"{layer} {pitch:g} / {offset:g}" for layer, (pitch, offset) in track.items())),
        ("n-well", span(values, "nwell_bottom", "nwell_top")),
        ("hvi", span(values, "hvi_bottom", "hvi_top")),
        ("nMOS diffusion", span(values, "ndiff_bottom", "ndiff_top")),
        ("pMOS diffusion", span(values, "pdiff_bottom", "pdiff_top")),
        ("nsdm", span(values, "nsdm_bottom", "nsdm_top")),
        ("psdm", f"{span(values, 'psdm_bottom', 'psdm_top')}, and 0.000 to {values['edge']['ptap_psdm_top']:.3f}"),
        ("hvntm", span(values, "hvntm_bottom", "hvntm_top")),
        ("tap_1 p-tap / n-tap", f"{span(values, 'ptap_bottom', 'ptap_top')} / {span(values, 'ntap_bottom', 'ntap_top')}"),
        ("tap spacing", f"every cell within {value['tap_distance']:.0f} um of a tap_1"),
        ("VPHI strap", f"met2, {value['vphi_width']:.2f} wide on x = {value['vphi_x']:.2f}, y = {value['vphi_bottom']:.2f} to {value['vphi_top']:.2f}"),
    ]
    lines = ["| item | value (um, from the cell's bottom edge) |", "|---|---|"]
    lines += [f"| {item} | {text} |" for item, text in rows]
    return "\n".join(lines)


def replace_table(readme, text, begin=BEGIN, end=END):
    if readme.count(begin) != 1 or readme.count(end) != 1:
        raise TemplateError(f"template: README needs exactly one {begin} and one {end}")
    head, rest = readme.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{text}\n{end}{tail}"


# A README table between markers, written or, with check, compared
def renew(path, text, check, begin=BEGIN, end=END):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TemplateError(f"template: {path} is missing")
    old = path.read_text()
    new = replace_table(old, text, begin, end)
    if check:
        if new != old:
            print(f"{path}: the table after {begin} is stale; run make readme", file=sys.stderr)
            return 1
        return 0
    path.write_text(new)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.template")
    parser.add_argument("--readme", help="README whose template table is renewed")
    parser.add_argument("--check", action="store_true", help="fail if the README table is stale")
    args = parser.parse_args(argv)
    values = load()
    if not args.readme:
        print(table(values))
        return 0
    return renew(args.readme, table(values), args.check)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TemplateError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
