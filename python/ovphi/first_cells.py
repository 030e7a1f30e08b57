import argparse
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
SITE_WIDTH = 0.48
AREA_TOLERANCE = 0.01


class ReportError(Exception):
    pass


def lef_size(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"first_cells: {path} is missing")
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise ReportError(f"first_cells: {path} has {len(found)} SIZE lines, not one")
    return float(found[0][0]), float(found[0][1])


def figure(figures, name):
    if name not in figures:
        raise ReportError(f"first_cells: report has no figure {name}")
    value = figures[name]
    if not isinstance(value, (int, float)):
        raise ReportError(f"first_cells: figure {name} is {value!r}, not a number")
    return float(value)


def rows(cells, figures, lef_folder):
    table = []
    for cell in cells:
        width, height = lef_size(pathlib.Path(lef_folder) / f"{cell}.lef")
        area = width * height
        signoff_area = figure(figures, f"{cell}.area_um2")
        if abs(signoff_area - area) > AREA_TOLERANCE * area:
            raise ReportError(f"first_cells: {cell} LEF area {area:.4f} um2 against signoff's {signoff_area:.4f} um2")
        table.append({
            "cell": cell,
            "sites": round(width / SITE_WIDTH),
            "width": width,
            "area": area,
            "signoff_area": signoff_area,
            "wiring": figure(figures, f"{cell}.wiring_fF"),
        })
    return table


def render(table, command, commit):
    lines = [
        "# First cells",
        "",
        f"Written by `python -m ovphi.first_cells` from the run `{command}` at commit {commit}.",
        "Width and area come from the committed LEF; CELL.area_um2 and CELL.wiring_fF are signoff's figures from that run.",
        "",
        "| cell | sites | width (um) | area (um2) | CELL.area_um2 | CELL.wiring_fF |",
        "|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(f"| {row['cell']} | {row['sites']} | {row['width']:.2f} | {row['area']:.4f} | "
                     f"{row['signoff_area']:.4f} | {row['wiring']:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.first_cells")
    parser.add_argument("--config", default=str(ROOT / "signoff/ovphi.toml"))
    parser.add_argument("--report", default=str(ROOT / "build/signoff/ovphi/report.json"))
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--command", default="make test")
    parser.add_argument("--out", default=str(ROOT / "doc/results/first_cells.md"))
    args = parser.parse_args(argv)
    report_path = pathlib.Path(args.report)
    if not report_path.is_file():
        raise ReportError(f"first_cells: {report_path} is missing; run signoff first")
    try:
        report = json.loads(report_path.read_text())
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError) as error:
        raise ReportError(f"first_cells: {report_path} is not a signoff report ({error})")
    cells = tomllib.loads(pathlib.Path(args.config).read_text())["library"]["cells"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    pathlib.Path(args.out).write_text(render(rows(cells, figures, args.lef), args.command, commit or "unknown"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
