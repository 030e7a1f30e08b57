import pytest

from ovphi import report, runrecord

RECORD = {"commit": "0123456789abcdef", "command": "make test"}


def test_written_report_names_its_run(tmp_path, capsys):
    out = tmp_path / "study.md"

    def write(args):
        out.write_text(f"from {args.run}\n")
        return RECORD

    assert report.main("ovphi.studies.stand_in", write, ["--run", "run", "--out", str(out)]) == 0
    assert out.read_text() == "from run\n"
    assert capsys.readouterr().out == f"wrote {out} from the run at 0123456 (make test)\n"


@pytest.mark.parametrize("error", [report.ReportError("stand_in: no figures"),
                                   runrecord.RecordError("runrecord: run.json is missing"),
                                   KeyError("unlisted")])
def test_refused_report_exits_2_with_its_message(tmp_path, capsys, error):
    def write(args):
        raise error

    assert report.main("ovphi.studies.stand_in", write, ["--out", str(tmp_path / "study.md")],
                       errors=(KeyError,)) == 2
    assert str(error) in capsys.readouterr().err


def test_error_that_the_report_does_not_list_is_not_swallowed(tmp_path):
    def write(args):
        raise ValueError("garbled")

    with pytest.raises(ValueError):
        report.main("ovphi.studies.stand_in", write, ["--out", str(tmp_path / "study.md")])


def test_report_options_reach_write(tmp_path):
    seen = {}

    def write(args):
        seen.update(work=args.work)
        return RECORD

    options = [(("--work",), {"default": "build/stand_in"})]
    assert report.main("ovphi.studies.stand_in", write, ["--work", "elsewhere"], tmp_path / "study.md",
                       options=options) == 0
    assert seen == {"work": "elsewhere"}


def test_record_names_the_report(tmp_path):
    with pytest.raises(report.ReportError, match="^stand_in: runrecord: .*run.json is missing"):
        report.record("stand_in", [], tmp_path, tmp_path)
