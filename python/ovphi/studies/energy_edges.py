"""The energy bench's 1 ns-edge checks alone, on any folder that holds spec/energy/CORNER, with no report."""
import argparse
import pathlib
import sys

from ovphi.studies import energy_check

WORK = energy_check.ROOT / "build/energy_edges"


def corners_in(run):
    folder = pathlib.Path(run) / "spec/energy"
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise energy_check.CheckError(f"energy_edges: {folder} holds no corner")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.studies.energy_edges", description=__doc__)
    parser.add_argument("--run", default=str(energy_check.RUN), help="folder of a signoff run or sim")
    parser.add_argument("--corner", action="append", help="default: every corner the folder holds")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    try:
        results = [energy_check.edge_checks(args.run, corner, args.work) for corner in args.corner or corners_in(args.run)]
    except energy_check.CheckError as error:
        print(error, file=sys.stderr)
        return 2
    for result in results:
        for row in filter(None, result["bounds"]):
            print(f"{result['corner']} {row['case']}: edge term {row['edges']:.2f} fJ, bound {row['low']:.2f} to "
                  f"{row['high']:.2f} fJ, quiet edges {row['quiet_low']:.3f} to {row['quiet_high']:.3f}")
        if result["rerun"]:
            row = result["rerun"]
            print(f"{result['corner']} {row['case']}: e_sw {row['bench']:.1f} fJ against the rerun's {row['rerun']:.1f} fJ, "
                  f"edge term {row['bench_edges']:.2f} against {row['rerun_edges']:.2f} fJ")
    failures = [failure for result in results for failure in result["failures"]]
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
