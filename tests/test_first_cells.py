import json

import pytest

import gittree
from ovphi.studies import first_cells

LEF = """VERSION 5.7 ;
MACRO ovphi__fill_1
  CLASS CORE ;
  SIZE 0.480 BY 4.070 ;
END ovphi__fill_1
"""


def write_lef(folder, text=LEF, cell="ovphi__fill_1"):
    (folder / f"{cell}.lef").write_text(text)


def test_area_against_hand_calculation(tmp_path):
    write_lef(tmp_path)
    figures = {"ovphi__fill_1.area_um2": 1.9536, "ovphi__fill_1.wiring_fF": 0.47}
    [row] = first_cells.rows(["ovphi__fill_1"], figures, tmp_path)
    assert row["sites"] == 1
    assert row["area"] == pytest.approx(0.48 * 4.07)


@pytest.mark.parametrize("scale, fails", [(1.009, False), (1.011, True), (0.991, False), (0.989, True)])
def test_area_disagreement(tmp_path, scale, fails):
    write_lef(tmp_path)
    figures = {"ovphi__fill_1.area_um2": 1.9536 * scale, "ovphi__fill_1.wiring_fF": 0.47}
    if fails:
        with pytest.raises(first_cells.ReportError):
            first_cells.rows(["ovphi__fill_1"], figures, tmp_path)
    else:
        first_cells.rows(["ovphi__fill_1"], figures, tmp_path)


def test_missing_figure(tmp_path):
    write_lef(tmp_path)
    with pytest.raises(first_cells.ReportError, match="wiring_fF"):
        first_cells.rows(["ovphi__fill_1"], {"ovphi__fill_1.area_um2": 1.9536}, tmp_path)


def test_garbled_lef(tmp_path):
    write_lef(tmp_path, LEF.replace("SIZE 0.480 BY 4.070 ;", "SIZE 0.480 4.070"))
    with pytest.raises(first_cells.ReportError, match="SIZE"):
        first_cells.rows(["ovphi__fill_1"], {"ovphi__fill_1.area_um2": 1.9536, "ovphi__fill_1.wiring_fF": 0.4}, tmp_path)


def test_missing_lef(tmp_path):
    with pytest.raises(first_cells.ReportError, match="missing"):
        first_cells.rows(["ovphi__fill_1"], {}, tmp_path)


# RUN RECORD
CONFIG = '[library]\ncells = ["ovphi__fill_1"]\n'
FIGURES = {"ovphi__fill_1.area_um2": 1.9536, "ovphi__fill_1.wiring_fF": 0.416}


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/ovphi.toml").write_text(CONFIG)
    (root / "lef").mkdir()
    write_lef(root / "lef")
    gittree.commit_all(root)
    return root


def signoff_run(text=None):
    def make(folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.json").write_text(text if text is not None else json.dumps({"figures": FIGURES}))
        return folder
    return make


def test_report_from_a_run_of_this_tree_names_its_commit(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run())
    out = tmp_path / "first_cells.md"
    first_cells.write(out, run, tree)
    head = gittree.git(tree, "rev-parse", "HEAD")
    text = out.read_text()
    assert f"The figures come from the run `make test` at commit {head[:7]}." in text
    assert "| ovphi__fill_1 | 1 | 0.48 | 1.9536 | 1.9536 | 0.416 |" in text


@pytest.mark.parametrize("changed", ["lef/ovphi__fill_1.lef", "signoff/ovphi.toml"])
def test_report_from_a_run_of_another_tree_is_refused(tree, tmp_path, changed):
    run = gittree.recorded(tree, signoff_run())
    (tree / changed).write_text((tree / changed).read_text() + "\n")
    gittree.commit_all(tree, "later")
    out = tmp_path / "first_cells.md"
    with pytest.raises(first_cells.ReportError, match=f"first_cells: runrecord: {changed} changed since the run"):
        first_cells.write(out, run, tree)
    assert not out.exists()


def test_lef_edited_after_the_run_is_refused(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run())
    write_lef(tree / "lef", LEF.replace("0.480", "0.960"))
    with pytest.raises(first_cells.ReportError, match="ovphi__fill_1.lef changed since the run"):
        first_cells.write(tmp_path / "first_cells.md", run, tree)


def test_unrecorded_run_exits_with_the_message(tree, tmp_path, monkeypatch, capsys):
    run = signoff_run()(tree / "build/signoff/ovphi")
    monkeypatch.setattr(first_cells, "ROOT", tree)
    out = tmp_path / "first_cells.md"
    assert first_cells.main(["--run", str(run), "--out", str(out)]) == 2
    assert "first_cells: runrecord: " in capsys.readouterr().err
    assert not out.exists()


def test_garbled_report(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run("{not json"))
    with pytest.raises(first_cells.ReportError, match="not a signoff report"):
        first_cells.write(tmp_path / "first_cells.md", run, tree)


def test_report_without_figures(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run('{"verdict": "OPEN"}'))
    with pytest.raises(first_cells.ReportError, match="not a signoff report"):
        first_cells.write(tmp_path / "first_cells.md", run, tree)


def test_garbled_cell_list(tree, tmp_path):
    run = gittree.recorded(tree, signoff_run())
    (tree / "signoff/ovphi.toml").write_text("[library\ncells = ")
    with pytest.raises(first_cells.ReportError, match="first_cells: cells: .* is not TOML"):
        first_cells.write(tmp_path / "first_cells.md", run, tree)
