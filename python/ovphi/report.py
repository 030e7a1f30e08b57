import argparse
import pathlib
import sys

from ovphi import runrecord

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/ovphi"


class ReportError(Exception):
    pass


def record(name, reads, run=RUN, root=ROOT, built=(), error=ReportError):
    """The record of the signoff run that the report name quotes, once the run is known to be of this
    tree, of the files it reads (reads) and of the built files it reads (built)."""
    try:
        return runrecord.check(reads, run, root, built)
    except runrecord.RecordError as problem:
        raise error(f"{name}: {problem}") from None


def main(module, write, argv=None, out=None, description=None, options=(), errors=()):
    """Command line of a report: --run, --out and the report's own options. write(args) writes the
    report and returns the run's record, which the last line names."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("--run", default=str(RUN), help="folder of a finished signoff run")
    parser.add_argument("--out", default=str(out) if out else None, help="report to write")
    for flags, settings in options:
        parser.add_argument(*flags, **settings)
    args = parser.parse_args(argv)
    try:
        found = write(args)
    except (ReportError, runrecord.RecordError, *errors) as problem:
        print(problem, file=sys.stderr)
        return 2
    print(f"wrote {args.out} from the run at {found['commit'][:7]} ({found['command']})")
    return 0
