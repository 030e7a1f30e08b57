import argparse
import dataclasses
import itertools
import pathlib
import re
import sys
import tomllib

from ovphi import fanout

ROOT = pathlib.Path(__file__).resolve().parents[3]
MAPPING = ROOT / "tests/cases/keyadd/mapping.toml"
NETLIST = ROOT / "block/ovphi_keyadd_sr.v"
MODULE = "ovphi_keyadd_sr"
WIDTH = 4
INPUTS = ("d", "k")
OUTPUT = "y"
NAME = re.compile(r"[a-z][a-z0-9]*(_[a-z0-9]+)*")
PORT_BIT = re.compile(r"([a-z][a-z0-9]*)\[i\]")
MAX_FANOUT = 4


class MappingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    inputs: tuple
    outputs: tuple
    adcl: bool
    function: object


@dataclasses.dataclass
class Gate:
    section: str
    instance: str
    cell: str
    inputs: dict                # pin: net
    outputs: dict               # pin: net, None when open
    level: int


@dataclasses.dataclass
class Mapping:
    path: pathlib.Path
    gates: list
    cells: dict


# CELLS
CELLS = {
    "ovphi__buf_2": Cell(("A",), ("X",), False, lambda a: {"X": a}),
    "ovphi__inv_1": Cell(("A",), ("Y",), False, lambda a: {"Y": 1 - a}),
    "ovphi__tie_1": Cell((), ("HI", "LO"), False, lambda: {"HI": 1, "LO": 0}),
    "ovphi__adcl_inv_1": Cell(("A",), ("Y",), True, lambda a: {"Y": 1 - a}),
    "ovphi__adcl_inv_1_matched": Cell(("A",), ("Y",), True, lambda a: {"Y": 1 - a}),
    "ovphi__adcl_nand2_1": Cell(("A", "B"), ("Y",), True, lambda a, b: {"Y": 1 - (a & b)}),
    "ovphi__adcl_nand2_1_matched": Cell(("A", "B"), ("Y",), True, lambda a, b: {"Y": 1 - (a & b)}),
}


# REFERENCE
def word(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << WIDTH:
        raise ValueError(f"keyadd: {name} = {value!r} is not a {WIDTH}-bit word")
    return value


def reference(d, k):
    return word("d", d) ^ word("k", k)


# READER
class Reader:
    def __init__(self, path, cells):
        self.path = path
        self.cells = cells
        self.gates = []
        self.instances = set()
        self.levels = {f"{name}[{index}]": 0 for name in INPUTS for index in range(WIDTH)}
        self.drivers = {}

    def fail(self, message):
        raise MappingError(f"keyadd: {self.path}: {message}")

    def table(self, value, where, required, optional=()):
        if not isinstance(value, dict):
            self.fail(f"{where} is not a table")
        for key in required:
            if key not in value:
                self.fail(f"{where} has no {key}")
        for key in value:
            if key not in required and key not in optional:
                self.fail(f"{where} has an unknown key {key}")
        return value

    def net(self, local, instance, index, output):
        port = PORT_BIT.fullmatch(local) if isinstance(local, str) else None
        if port:
            if index is None:
                self.fail(f"{instance} names the port bit {local} outside a [[bit]]")
            if port[1] not in ((OUTPUT,) if output else INPUTS):
                self.fail(f"{instance} {'drives' if output else 'takes'} {local}, "
                          f"which is not an {'output' if output else 'input'} port bit")
            return f"{port[1]}[{index}]"
        if not isinstance(local, str) or not NAME.fullmatch(local):
            self.fail(f"{instance} names the net {local!r}, which is not a lower-case net name")
        if index is None:
            return f"spare_{local}"
        base, separator, rest = local.partition("_")
        return f"{base}{index}{separator}{rest}"

    def outputs(self, output, cell, instance, index):
        if isinstance(output, str):
            if len(cell.outputs) != 1:
                self.fail(f"{instance} has the outputs {', '.join(cell.outputs)}, so its output must be a table of pins")
            output = {cell.outputs[0]: output}
        elif not isinstance(output, dict):
            self.fail(f"{instance} output is neither a net nor a table of pins")
        for pin in output:
            if pin not in cell.outputs:
                self.fail(f"{instance} has no output pin {pin}")
        return {pin: self.net(output[pin], instance, index, True) if pin in output else None for pin in cell.outputs}

    def gate(self, entry, where, section, prefix, index):
        entry = self.table(entry, where, ("name", "cell", "inputs"), ("output",))
        name, cell_name, inputs = entry["name"], entry["cell"], entry["inputs"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            self.fail(f"{where} has the name {name!r}, which is not a lower-case name")
        instance = prefix + name
        if instance in self.instances:
            self.fail(f"instance {instance} is repeated")
        self.instances.add(instance)
        if not isinstance(cell_name, str) or cell_name not in self.cells:
            self.fail(f"{instance} has the unknown cell {cell_name!r} (known: {', '.join(self.cells)})")
        cell = self.cells[cell_name]
        if not isinstance(inputs, list):
            self.fail(f"{instance} inputs is not a list")
        if len(inputs) != len(cell.inputs):
            self.fail(f"{instance} ({cell_name}) takes {len(cell.inputs)} inputs, not {len(inputs)}")

        # inputs and level
        nets = {}
        for pin, local in zip(cell.inputs, inputs):
            net = self.net(local, instance, index, False)
            if net not in self.levels:
                self.fail(f"{instance} takes {local}, which no gate above it drives")
            nets[pin] = net
        seen = ", ".join(f"{net} at level {self.levels[net]}" for net in nets.values())
        levels = {self.levels[net] for net in nets.values()}
        if cell.adcl:
            if len(levels) > 1:
                self.fail(f"unbalanced gate {instance}: {seen}")
            level = levels.pop() + 1
        else:
            if levels - {0}:
                self.fail(f"static gate {instance} takes {seen}, but static cells only belong at level 0")
            level = 0

        # outputs
        outputs = self.outputs(entry.get("output", name), cell, instance, index)
        for net in filter(None, outputs.values()):
            if net in self.drivers:
                self.fail(f"{net} is driven by both {self.drivers[net]} and {instance}")
            self.drivers[net] = instance
            self.levels[net] = level
        self.gates.append(Gate(section, instance, cell_name, nets, outputs, level))

    def section(self, gates, where, prefix, index):
        if not isinstance(gates, list):
            self.fail(f"{where} gates is not a list")
        for position, entry in enumerate(gates, 1):
            self.gate(entry, f"{where} gate {position}", where, prefix, index)

    def read(self, data):
        if "bit" not in data:
            self.fail("there are no [[bit]] tables")
        for key in data:
            if key not in ("bit", "spare"):
                self.fail(f"unknown table or key {key}")
        if not isinstance(data["bit"], list):
            self.fail("bit is not an array of [[bit]] tables")

        # bits
        bits = {}
        for position, bit in enumerate(data["bit"], 1):
            bit = self.table(bit, f"[[bit]] number {position}", ("index", "gates"))
            index = bit["index"]
            if type(index) is not int or not 0 <= index < WIDTH:
                self.fail(f"[[bit]] number {position} has the index {index!r}, not one of 0 to {WIDTH - 1}")
            if index in bits:
                self.fail(f"bit {index} is repeated")
            bits[index] = bit
        missing = [str(index) for index in range(WIDTH) if index not in bits]
        if missing:
            self.fail(f"bit {', '.join(missing)} {'is' if len(missing) == 1 else 'are'} missing")
        for index in range(WIDTH):
            self.section(bits[index]["gates"], f"bit {index}", f"bit{index}_", index)
        if "spare" in data:
            spare = self.table(data["spare"], "[spare]", ("gates",))
            self.section(spare["gates"], "spare", "spare_", None)

        # output levels
        ports = [f"{OUTPUT}[{index}]" for index in range(WIDTH)]
        for port in ports:
            if port not in self.drivers:
                self.fail(f"no gate drives {port}")
        if len({self.levels[port] for port in ports}) > 1:
            seen = ", ".join(f"{port} from {self.drivers[port]} at level {self.levels[port]}" for port in ports)
            self.fail(f"unbalanced outputs: {seen}")

        # names shared by a net and an instance
        clash = sorted(self.instances & set(self.drivers))
        if clash:
            self.fail(f"{clash[0]} names both a net and an instance")
        return Mapping(self.path, self.gates, self.cells)


def load(path=MAPPING, cells=CELLS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MappingError(f"keyadd: {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MappingError(f"keyadd: {path} is not TOML ({error})")
    return Reader(path, cells).read(data)


# LOGIC
def evaluate(mapping, d, k):
    values = {}
    for name, value in zip(INPUTS, (d, k)):
        value = word(name, value)
        values.update({f"{name}[{index}]": value >> index & 1 for index in range(WIDTH)})
    for gate in mapping.gates:
        result = mapping.cells[gate.cell].function(*(values[net] for net in gate.inputs.values()))
        values.update({net: result[pin] for pin, net in gate.outputs.items() if net})
    return sum(values[f"{OUTPUT}[{index}]"] << index for index in range(WIDTH))


def compare(mapping):
    for d, k in itertools.product(range(1 << WIDTH), repeat=2):
        found, expected = evaluate(mapping, d, k), reference(d, k)
        if found != expected:
            raise MappingError(f"keyadd: {mapping.path}: y = {found} for d = {d}, k = {k}, "
                               f"where the reference model gives {expected}")


# FANOUT
def pin_units(cells=CELLS, folder=fanout.SCHEMATIC):
    """Fanout units of every input pin of every ADCL cell, by cell and pin."""
    return {name: fanout.loads(name, cell.inputs, folder) for name, cell in cells.items() if cell.adcl}


def fanouts(mapping, units):
    """The loads on every net that an ADCL cell drives, as (instance.pin, units) pairs."""
    found = {net: [] for gate in mapping.gates if mapping.cells[gate.cell].adcl
             for net in gate.outputs.values() if net}
    for gate in mapping.gates:
        for pin, net in gate.inputs.items():
            if net in found:
                found[net].append((f"{gate.instance}.{pin}", units[gate.cell][pin]))
    return found


def check_fanout(mapping, units):
    for net, loads in fanouts(mapping, units).items():
        count = sum(weight for _, weight in loads)
        if count > MAX_FANOUT:
            listed = ", ".join(f"{pin} {weight}" for pin, weight in loads)
            raise MappingError(f"keyadd: {mapping.path}: {net} carries {count} fanout units, "
                               f"more than {MAX_FANOUT} ({listed})")


# VERILOG
def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def verilog(mapping):
    lines = [f"// Generated by python -m ovphi.block.keyadd from {shown(mapping.path)}; do not edit.",
             f"module {MODULE} ({', '.join(INPUTS)}, VPHI, {OUTPUT});"]
    lines += [f"  input [{WIDTH - 1}:0] {name};" for name in INPUTS]
    lines += ["  input VPHI;", f"  output [{WIDTH - 1}:0] {OUTPUT};"]
    for section, gates in itertools.groupby(mapping.gates, key=lambda gate: gate.section):
        gates = list(gates)
        wires = [net for gate in gates for net in gate.outputs.values() if net and "[" not in net]
        lines += ["", f"  // {section.upper()}"]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
        for gate in gates:
            supply = {"VPHI": "VPHI"} if mapping.cells[gate.cell].adcl else {}
            pins = {**gate.inputs, **supply, **gate.outputs}
            connections = ", ".join(f".{pin}({net or ''})" for pin, net in pins.items())
            lines.append(f"  {gate.cell} {gate.instance} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovphi.block.keyadd")
    parser.add_argument("--mapping", default=str(MAPPING))
    parser.add_argument("--out", default=str(NETLIST))
    parser.add_argument("--schematic", default=str(fanout.SCHEMATIC), help="folder of the cells' schematic netlists")
    args = parser.parse_args(argv)
    try:
        mapping = load(args.mapping)
        compare(mapping)
        check_fanout(mapping, pin_units(CELLS, args.schematic))
    except (MappingError, fanout.FanoutError) as error:
        print(error, file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(mapping))
    return 0


if __name__ == "__main__":
    sys.exit(main())
