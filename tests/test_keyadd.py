import collections
import itertools
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ovphi import cells
from ovphi.block import keyadd

GOOD = ROOT / "tests/cases/keyadd/mapping.toml"
INSTANCE = re.compile(r"^  (ovphi__\w+) (\w+) \((.*)\);$", re.M)
CONNECTIONS = re.compile(r"\.\w+\([\w\[\]]*\)(, \.\w+\([\w\[\]]*\))*")
BENCH = ROOT / "tests/cases/keyadd/keyadd_tb.v"
FANOUT_CASES = ROOT / "tests/cases/fanout"
LAST = '{name = "y", cell = "ovphi__adcl_inv_1_matched", inputs = ["x_n"], output = "y[i]"},\n'
ONE_UNIT = {name: dict.fromkeys(cell.inputs, 1) for name, cell in keyadd.CELLS.items() if cell.adcl}
STANDIN = "ovphi__standin_xor2_1"
STANDIN_CELLS = {**keyadd.CELLS, STANDIN: keyadd.Cell(("A", "A_N", "B", "B_N"), ("X", "X_N"), True,
                                                      lambda a, a_n, b, b_n: {"X": a ^ b, "X_N": 1 - (a ^ b)})}


def sections():
    """The good mapping cut before each table: comments, bits 0 to 3, spare."""
    return re.split(r"(?m)^(?=\[)", GOOD.read_text())


def written(tmp_path, parts):
    path = tmp_path / "mapping.toml"
    path.write_text("".join(parts))
    return path


def edited(tmp_path, bit, old, new):
    parts = sections()
    assert old in parts[1 + bit]
    parts[1 + bit] = parts[1 + bit].replace(old, new)
    return written(tmp_path, parts)


def netlist(tmp_path):
    out = tmp_path / "ovphi_keyadd_sr.v"
    assert keyadd.main(["--out", str(out)]) == 0
    return out


# REFERENCE
@pytest.mark.parametrize("d, k, y", [(0, 0, 0), (15, 15, 0), (10, 5, 15), (12, 10, 6), (1, 0, 1), (0, 8, 8)])
def test_reference(d, k, y):
    assert keyadd.reference(d, k) == y


@pytest.mark.parametrize("d, k", [(16, 0), (0, 16), (-1, 3), (3, True)])
def test_reference_refuses_other_words(d, k):
    with pytest.raises(ValueError, match="keyadd: [dk] = .* is not a 4-bit word"):
        keyadd.reference(d, k)


# MAPPING
def test_mapping_is_the_reference():
    mapping = keyadd.load(GOOD)
    for d, k in itertools.product(range(16), repeat=2):
        assert keyadd.evaluate(mapping, d, k) == keyadd.reference(d, k), (d, k)


def test_levels():
    levels = {gate.instance: gate.level for gate in keyadd.load(GOOD).gates}
    assert levels["bit0_d_complement"] == 0
    assert levels["bit1_q"] == 1
    assert levels["bit2_x"] == 2
    assert [levels[f"bit{index}_y"] for index in range(4)] == [4, 4, 4, 4]
    assert levels["spare_nand"] == 1


def test_cells_are_the_library_models():
    library = cells.names()
    for name, cell in keyadd.CELLS.items():
        assert name in library
        ports = re.search(r"module \w+ \(([^)]*)\)", (ROOT / "verilog" / f"{name}.v").read_text())[1]
        pins = [pin.strip() for pin in ports.split(",") if pin.strip() not in ("VPWR", "VGND")]
        assert pins == [*cell.inputs, *(["VPHI"] if cell.adcl else []), *cell.outputs], name


def test_missing_bit(tmp_path):
    parts = sections()
    del parts[1 + 2]
    with pytest.raises(keyadd.MappingError, match="bit 2 is missing"):
        keyadd.load(written(tmp_path, parts))


@pytest.mark.parametrize("bit, old, new, message", [
    (2, "index = 2", "index = 1", "bit 1 is repeated"),
    (0, '["p", "q"]', '["p", "d"]', "unbalanced gate bit0_x: p0 at level 1, d0 at level 0"),
    (0, '["p", "q"]', '["d", "q"]', "unbalanced gate bit0_x: d0 at level 0, q0 at level 1"),
    (0, '["x_n"], output', '["x"], output',
     "unbalanced outputs: y[0] from bit0_y at level 3, y[1] from bit1_y at level 4"),
    (3, '["x_n"], output', '["x"], output', "y[2] from bit2_y at level 4, y[3] from bit3_y at level 3"),
    (1, "index = 1", "index = ", "is not TOML"),
    (1, "ovphi__adcl_nand2_1_matched", "ovphi__adcl_nor2_1", "bit1_p has the unknown cell 'ovphi__adcl_nor2_1'"),
    (1, '["d", "k_n"]', '["d", "k_bar"]', "bit1_p takes k_bar, which no gate above it drives"),
    (1, 'inputs = ["p", "q"]', 'inputs = "p"', "bit1_x inputs is not a list"),
    (1, '{name = "q", ', "{", "bit 1 gate 6 has no name"),
])
def test_bad_mapping(tmp_path, bit, old, new, message):
    path = edited(tmp_path, bit, old, new)
    with pytest.raises(keyadd.MappingError, match=re.escape(message)) as error:
        keyadd.load(path)
    assert str(error.value).startswith(f"keyadd: {path}")


@pytest.mark.parametrize("old, new, message", [
    ("index = 2", "index = 1", "bit 1 is repeated"),
    ('["p", "q"]', '["p", "p"]', "y = 0 for d = 0, k = 4, where the reference model gives 4"),
])
def test_command_refuses_a_bad_mapping(tmp_path, capsys, old, new, message):
    out = tmp_path / "ovphi_keyadd_sr.v"
    status = keyadd.main(["--mapping", str(edited(tmp_path, 2, old, new)), "--out", str(out)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# FANOUT
def loaded(tmp_path, lines):
    """The good mapping with lines added to bit 0."""
    return edited(tmp_path, 0, LAST, LAST + "".join(f"    {line}\n" for line in lines))


def extra_inverters(count):
    return [f'{{name = "extra{number}", cell = "ovphi__adcl_inv_1", inputs = ["x_n"], output = {{}}}},'
            for number in range(1, count + 1)]


def standin_gates(count):
    rails = [f'{{name = "{net}", cell = "ovphi__adcl_inv_1", inputs = ["{source}"]}},'
             for net, source in (("r", "d"), ("r_n", "d_n"), ("t", "k"), ("t_n", "k_n"))]
    return rails + [f'{{name = "s{number}", cell = "{STANDIN}", inputs = ["r", "r_n", "t", "t_n"], output = {{}}}},'
                    for number in range(1, count + 1)]


def test_fanout_of_the_good_mapping():
    counts = {net: sum(weight for _, weight in loads)
              for net, loads in keyadd.fanouts(keyadd.load(GOOD), ONE_UNIT).items()}
    expected = {net.format(index): 1 for index in range(4) for net in ("p{}", "q{}", "x{}", "x{}_n")}
    expected.update({f"y[{index}]": 0 for index in range(4)})
    assert counts == expected


def test_four_units_accepted(tmp_path):
    mapping = keyadd.load(loaded(tmp_path, extra_inverters(3)))
    assert sum(weight for _, weight in keyadd.fanouts(mapping, ONE_UNIT)["x0_n"]) == 4
    keyadd.check_fanout(mapping, ONE_UNIT)


def test_five_units_refused(tmp_path):
    path = loaded(tmp_path, extra_inverters(4))
    message = (f"keyadd: {path}: x0_n carries 5 fanout units, more than 4 "
               "(bit0_y.A 1, bit0_extra1.A 1, bit0_extra2.A 1, bit0_extra3.A 1, bit0_extra4.A 1)")
    with pytest.raises(keyadd.MappingError, match=re.escape(message)):
        keyadd.check_fanout(keyadd.load(path), ONE_UNIT)


def test_standin_input_rails(tmp_path):
    units = {**ONE_UNIT, **keyadd.pin_units({STANDIN: STANDIN_CELLS[STANDIN]}, FANOUT_CASES)}
    assert units[STANDIN] == dict.fromkeys(("A", "A_N", "B", "B_N"), 2)
    keyadd.check_fanout(keyadd.load(loaded(tmp_path, standin_gates(2)), STANDIN_CELLS), units)
    with pytest.raises(keyadd.MappingError, match=re.escape("r0 carries 6 fanout units, more than 4 "
                                                            "(bit0_s1.A 2, bit0_s2.A 2, bit0_s3.A 2)")):
        keyadd.check_fanout(keyadd.load(loaded(tmp_path, standin_gates(3)), STANDIN_CELLS), units)


def test_good_mapping_with_the_library_netlists():
    units = keyadd.pin_units()
    assert units == ONE_UNIT
    keyadd.check_fanout(keyadd.load(GOOD), units)


def test_command_refuses_seven_loads(tmp_path, capsys):
    out = tmp_path / "ovphi_keyadd_sr.v"
    assert keyadd.main(["--mapping", str(loaded(tmp_path, extra_inverters(6))), "--out", str(out)]) == 1
    assert "x0_n carries 7 fanout units, more than 4" in capsys.readouterr().err
    assert not out.exists()


def test_command_needs_the_netlists(tmp_path, capsys):
    out = tmp_path / "ovphi_keyadd_sr.v"
    assert keyadd.main(["--schematic", str(tmp_path), "--out", str(out)]) == 1
    assert f"fanout: {tmp_path / 'ovphi__adcl_inv_1.spice'} is missing" in capsys.readouterr().err
    assert not out.exists()


# NETLIST
def test_netlist(tmp_path):
    text = netlist(tmp_path).read_text()
    assert text.startswith("// Generated by python -m ovphi.block.keyadd from tests/cases/keyadd/mapping.toml; do not edit.\n")
    assert "module ovphi_keyadd_sr (d, k, VPHI, y);" in text
    found = INSTANCE.findall(text)
    counts = collections.Counter(name for _, name, _ in found)
    assert set(counts) == {gate.instance for gate in keyadd.load(GOOD).gates}
    assert len(counts) == 4 * 9 + 2 and set(counts.values()) == {1}
    assert len(found) == text.count("\n  ovphi__")
    for cell, name, connections in found:
        assert CONNECTIONS.fullmatch(connections), name
        assert (".VPHI(VPHI)" in connections) == ("adcl" in cell), name
    assert "VPWR" not in text and "VGND" not in text


def test_netlist_simulates_to_the_reference(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "keyadd_tb.vvp"
    models = [str(ROOT / "verilog" / f"{name}.v") for name in keyadd.CELLS]
    build = subprocess.run(["iverilog", "-o", str(binary), str(BENCH), str(netlist(tmp_path)), *models],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    vectors = [tuple(map(int, line.split())) for line in run.stdout.splitlines() if len(line.split()) == 3]
    assert len(vectors) == 256
    assert [y for d, k, y in vectors] == [keyadd.reference(d, k) for d, k, _ in vectors]
