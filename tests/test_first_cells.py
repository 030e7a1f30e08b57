import pytest

from ovphi import first_cells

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


def test_garbled_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{not json")
    with pytest.raises(first_cells.ReportError):
        first_cells.main(["--report", str(report), "--out", str(tmp_path / "out.md")])
