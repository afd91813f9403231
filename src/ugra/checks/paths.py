"""Timed-path check"""

from __future__ import annotations

import itertools
import math
import re
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ugra.checks.checks import CheckError
from ugra.kit.function import FunctionError, parse_function
from ugra.kit.kit import KitError, open_kit
from ugra.spice.tools import SPICE_PATH_LIMIT_S, STA_LIMIT_S, YOSYS_MAP_LIMIT_S, require_tool, run_tool

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "yosys" / "adder4.v"
TOP = "adder4"
MAP_SCRIPT = ROOT / "yosys" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "path.tcl"

GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")

MAX_SIDE_INPUTS = 16
EDGE_NAMES = {"^": "rise", "v": "fall"}


class PathCheckError(CheckError):
    """A timed-path check that could not run or could not decide."""


class FalsePathError(PathCheckError):
    """An STA path that no assignment of the other inputs can sensitise."""


# Library reading

def liberty_text(value) -> str:
    return str(getattr(value, "value", value)).strip().strip('"')


@dataclass
class LibraryCell:
    name: str
    area: float
    inputs: list[str]
    outputs: dict[str, str]

    def evaluate(self, pin: str, values: dict[str, bool]) -> bool:
        return parse_function(self.outputs[pin])(values)

    def truth_table(self, pin: str) -> tuple:
        function = parse_function(self.outputs[pin])
        return tuple(function(dict(zip(self.inputs, bits)))
                     for bits in itertools.product((False, True), repeat=len(self.inputs)))


@dataclass
class Library:
    path: Path
    cells: dict[str, LibraryCell]
    header: dict[str, float]
    slew_indices: list[float]


HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "nom_voltage", "nom_temperature",
)


def read_library(path: Path) -> Library:
    path = Path(path)
    if not path.is_file():
        raise PathCheckError(f"no Liberty library at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PathCheckError(f"cannot parse Liberty library {path}: {error}") from error

    header = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise PathCheckError(f"{path.name} has no {key}")
        header[key] = float(value)
    derate = library.get("slew_derate_from_library")
    header["slew_derate_from_library"] = 1.0 if derate is None else float(derate)

    templates = {}
    for template in library.get_groups("lu_table_template"):
        if template.get("index_1") is not None:
            templates[liberty_text(template.args[0])] = [float(x) for x in template.get_array("index_1").ravel()]

    cells = {}
    slew_indices = []
    for cell in library.get_groups("cell"):
        name = liberty_text(cell.args[0])
        sequential = any(cell.get_groups(kind) for kind in ("ff", "latch", "statetable"))
        inputs, outputs = [], {}
        for pin in cell.get_groups("pin"):
            pin_name = liberty_text(pin.args[0])
            direction = liberty_text(pin.get("direction"))
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output" and pin.get("function") is not None and not sequential:
                outputs[pin_name] = liberty_text(pin.get("function"))
            for timing in pin.get_groups("timing"):
                for table_name in ("cell_rise", "cell_fall"):
                    for table in timing.get_groups(table_name):
                        if table.get("index_1") is not None:
                            slew_indices += [float(x) for x in table.get_array("index_1").ravel()]
                        elif liberty_text(table.args[0]) in templates:
                            slew_indices += templates[liberty_text(table.args[0])]
        area = cell.get("area")
        cells[name] = LibraryCell(name, float(area) if area is not None else 0.0, inputs, outputs)

        # Reject a function that cannot be read or names a pin the cell does not have
        for pin_name, function in outputs.items():
            try:
                parse_function(function)
            except FunctionError as error:
                raise PathCheckError(f"{name} pin {pin_name}: {error}") from error
            names = set(re.findall(r"[A-Za-z_][\w\[\]\.]*", function))
            if not names <= set(inputs):
                raise PathCheckError(f"{name} pin {pin_name} function \"{function}\" names "
                                     f"{', '.join(sorted(names - set(inputs)))}, which are not inputs")
    if not cells:
        raise PathCheckError(f"{path.name} holds no cells")
    return Library(path, cells, header, slew_indices)


def function_classes(library: Library) -> set:
    classes = set()
    for cell in library.cells.values():
        if len(cell.outputs) == 1:
            (pin,) = cell.outputs
            classes.add((len(cell.inputs), cell.truth_table(pin)))
    return classes


# Mapped netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


@dataclass
class Netlist:
    module: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance]
    canonical: dict[str, str] = field(default_factory=dict)

    def net(self, bit: str) -> str:
        return self.canonical.get(bit, bit)


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _identifier(text: str) -> str:
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].strip()
    return text


def parse_netlist(text: str) -> Netlist:
    """Read a flat structural netlist as written by Yosys write_verilog -noattr."""
    body = _strip_comments(text)
    header = re.search(r"\bmodule\s+(\\\S+|\w+)\s*(\([^;]*\))?\s*;", body)
    if not header or "endmodule" not in body[header.end():]:
        raise PathCheckError("mapped netlist has no complete module")
    module = _identifier(header.group(1))
    statements = body[header.end():body.index("endmodule", header.end())].split(";")

    widths: dict[str, tuple[int, int] | None] = {}
    directions: dict[str, str] = {}
    instances = []
    assigns = []
    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)", statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            if kind == "inout":
                raise PathCheckError(f"mapped netlist has an inout port: {statement}")
            for name in names.split(","):
                name = _identifier(name)
                widths[name] = (int(msb), int(lsb)) if msb is not None else None
                if kind != "wire":
                    directions[name] = kind
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if assign:
            assigns.append(assign.groups())
            continue
        instance = re.fullmatch(r"(\\\S+|\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if instance:
            connections = {}
            for pin, expression in re.findall(r"\.(\w+)\s*\(([^()]*)\)", instance.group(3)):
                connections[pin] = expression.strip()
            instances.append((_identifier(instance.group(1)), _identifier(instance.group(2)), connections))
            continue
        raise PathCheckError(f"cannot read netlist statement: {statement}")

    def bits(expression: str) -> list[str]:
        expression = expression.strip()
        if expression.startswith("{") and expression.endswith("}"):
            result = []
            for part in _split_concatenation(expression[1:-1]):
                result += bits(part)
            return result
        constant = re.fullmatch(r"(\d+)'([bh])([0-9a-fA-F_]+)", expression)
        if constant:
            size, base, digits = int(constant.group(1)), constant.group(2), constant.group(3).replace("_", "")
            value = int(digits, 2 if base == "b" else 16)
            return [f"1'b{(value >> k) & 1}" for k in reversed(range(size))]
        select = re.fullmatch(r"(\\\S+|\w+)\s*\[(\d+)\]", expression)
        if select:
            name = _identifier(select.group(1))
            if name not in widths or widths[name] is None:
                raise PathCheckError(f"bit select of undeclared or scalar net: {expression}")
            return [f"{name}[{select.group(2)}]"]
        name = _identifier(expression)
        if name not in widths:
            raise PathCheckError(f"undeclared net in mapped netlist: {expression}")
        if widths[name] is None:
            return [name]
        msb, lsb = widths[name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{k}]" for k in range(msb, lsb + step, step)]

    def port_bits(direction: str) -> list[str]:
        result = []
        for name, kind in directions.items():
            if kind == direction:
                result += bits(name)
        return result

    # Merge assigned nets, keeping port names
    inputs, outputs = port_bits("input"), port_bits("output")
    parent: dict[str, str] = {}

    def find(bit: str) -> str:
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    rank = {bit: 0 for bit in ("1'b0", "1'b1")}
    rank.update({bit: 1 for bit in inputs})
    rank.update({bit: 2 for bit in outputs})
    for left, right in assigns:
        left_bits, right_bits = bits(left), bits(right)
        if len(left_bits) != len(right_bits):
            raise PathCheckError(f"assign with unequal widths: {left} = {right}")
        for a, b in zip(left_bits, right_bits):
            root_a, root_b = find(a), find(b)
            if root_a == root_b:
                continue
            if rank.get(root_b, 9) < rank.get(root_a, 9):
                root_a, root_b = root_b, root_a
            parent[root_b] = root_a

    cells = []
    for cell, name, connections in instances:
        pins = {}
        for pin, expression in connections.items():
            if not expression:
                continue
            pin_bits = bits(expression)
            if len(pin_bits) != 1:
                raise PathCheckError(f"instance {name} pin {pin} connects {len(pin_bits)} bits")
            pins[pin] = pin_bits[0]
        cells.append(Instance(name, cell, pins))

    canonical = {}
    for bit in set(parent) | {b for i in cells for b in i.pins.values()} | set(inputs) | set(outputs):
        canonical[bit] = find(bit)
    for instance in cells:
        instance.pins = {pin: canonical[bit] for pin, bit in instance.pins.items()}
    return Netlist(module, inputs, outputs, cells, canonical)


def _split_concatenation(text: str) -> list[str]:
    parts, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part.strip() for part in parts if part.strip()]


def evaluate(netlist: Netlist, library: Library, inputs: dict[str, bool]) -> dict[str, bool]:
    """Logic value of every net for one assignment of the primary inputs."""
    drivers = {}
    for instance in netlist.instances:
        cell = library.cells.get(instance.cell)
        if cell is None:
            raise PathCheckError(f"instance {instance.name} uses {instance.cell}, which the library does not hold")
        for pin in cell.outputs:
            if pin in instance.pins:
                drivers[instance.pins[pin]] = (instance, cell, pin)

    values = {"1'b0": False, "1'b1": True}
    for bit in netlist.inputs:
        if bit not in inputs:
            raise PathCheckError(f"no value given for input {bit}")
        values[netlist.net(bit)] = bool(inputs[bit])
    pending = set()

    def value(net: str) -> bool:
        if net in values:
            return values[net]
        if net not in drivers:
            raise PathCheckError(f"net {net} has no driver")
        if net in pending:
            raise PathCheckError(f"combinational loop through net {net}")
        pending.add(net)
        instance, cell, pin = drivers[net]
        pin_values = {}
        for input_pin in cell.inputs:
            if input_pin not in instance.pins:
                raise PathCheckError(f"instance {instance.name} leaves input {input_pin} open")
            pin_values[input_pin] = value(instance.pins[input_pin])
        values[net] = cell.evaluate(pin, pin_values)
        pending.discard(net)
        return values[net]

    for net in list(drivers):
        value(net)
    for bit in netlist.outputs:
        value(netlist.net(bit))
    return values


# Design function

@dataclass(frozen=True)
class Reference:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: Callable[[dict[str, bool]], dict[str, bool]]


def _bus_value(values: dict[str, bool], name: str, width: int) -> int:
    return sum(int(values[f"{name}[{k}]"]) << k for k in range(width))


def _adder_outputs(values: dict[str, bool]) -> dict[str, bool]:
    total = _bus_value(values, "a", 4) + _bus_value(values, "b", 4) + int(values["cin"])
    return {**{f"sum[{k}]": bool(total >> k & 1) for k in range(4)}, "cout": bool(total >> 4 & 1)}


ADDER = Reference("a+b+cin", tuple(f"{bus}[{k}]" for bus in "ab" for k in range(4)) + ("cin",),
                  tuple(f"sum[{k}]" for k in range(4)) + ("cout",), _adder_outputs)


def _bus_text(values: dict[str, bool]) -> str:
    """Bits grouped into their buses, as decimal values (a=5 b=12 cin=1)."""
    buses: dict[str, int] = {}
    for bit, value in values.items():
        match = re.fullmatch(r"(.+)\[(\d+)\]", bit)
        name, position = (match.group(1), int(match.group(2))) if match else (bit, 0)
        buses[name] = buses.get(name, 0) | (int(value) << position)
    return " ".join(f"{name}={value}" for name, value in buses.items())


def check_function(netlist: Netlist, library: Library, reference: Reference) -> int:
    """Compare the netlist with the reference on every input vector and return the vector count."""
    for label, found, expected in (("inputs", netlist.inputs, reference.inputs),
                                   ("outputs", netlist.outputs, reference.outputs)):
        if sorted(found) != sorted(expected):
            raise PathCheckError(f"mapped netlist {label} {', '.join(found) or 'none'} differ from the "
                                 f"{label} of {reference.name}: {', '.join(expected)}")

    # Evaluate every vector, keeping the first that differs
    first = None
    misses = 0
    vectors = list(itertools.product((False, True), repeat=len(reference.inputs)))
    for bits in vectors:
        vector = dict(zip(reference.inputs, bits))
        expected = reference.function(vector)
        values = evaluate(netlist, library, vector)
        found = {bit: values[netlist.net(bit)] for bit in reference.outputs}
        if found != {bit: expected[bit] for bit in reference.outputs}:
            misses += 1
            if first is None:
                first = (vector, found, expected)
    if first is not None:
        vector, found, expected = first
        raise PathCheckError(
            f"mapped netlist differs from {reference.name} on {misses} of {len(vectors)} vectors, first at "
            f"{_bus_text(vector)}: gives {_bus_text(found)}, expected "
            f"{_bus_text({bit: expected[bit] for bit in reference.outputs})}")
    print(f"paths: mapped netlist equals {reference.name} on {len(vectors)} vectors", flush=True)
    return len(vectors)


# STA report

@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    input_edge: str
    output_pin: str
    output_edge: str
    delay_s: float
    arrival_s: float


@dataclass
class StaPath:
    start: str
    start_edge: str
    end: str
    end_edge: str
    stages: list[Stage]
    arrival_s: float


_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_EXTERNAL = re.compile(r"^\s*(?:-?\d+\.\d+\s+){2}[\^v]\s+input external delay\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_TABLE_HEADER = ["Cap", "Slew", "Delay", "Time", "Description"]


def parse_sta_report(text: str, section: str = "ugra_report") -> list[StaPath]:
    """Read the paths of report_checks -format full -fields {slew cap input_pins}, times in ns."""
    begin, end = text.find(f"{section}_begin"), text.find(f"{section}_end")
    if begin < 0 or end < 0 or end < begin:
        raise PathCheckError(f"STA output has no complete {section} section")
    lines = text[begin:end].splitlines()[1:]
    starts = [k for k, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        raise PathCheckError("STA report holds no path")
    if any(line.strip() for line in lines[:starts[0]]):
        raise PathCheckError(f"cannot read STA report line: {lines[0].strip()}")
    return [_parse_path(lines[first:last]) for first, last in zip(starts, starts[1:] + [len(lines)])]


def _parse_path(lines: list[str]) -> StaPath:
    def field_value(label: str) -> str:
        for line in lines:
            match = re.match(rf"^{label}:\s+(\S+)(?:\s+\((.*)\))?\s*$", line)
            if match:
                return match.group(1)
        raise PathCheckError(f"STA report path has no {label} line")

    start, end_pin = field_value("Startpoint"), field_value("Endpoint")
    if field_value("Path Type") != "max":
        raise PathCheckError("STA report path is not a max path")

    header = next((k for k, line in enumerate(lines) if line.split() == _TABLE_HEADER), None)
    if header is None or header + 1 >= len(lines) or set(lines[header + 1].strip()) != {"-"}:
        raise PathCheckError("STA report path has no table header with Cap, Slew, Delay, Time")

    rows = []
    arrival = None
    closed = None
    for number, line in enumerate(lines[header + 2:], header + 2):
        if set(line.strip()) == {"-"}:
            closed = number
            break
        if not line.strip() or _EXTERNAL.match(line):
            continue
        match = _ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1)) * 1e-9
            continue
        match = _ROW.match(line)
        if not match:
            raise PathCheckError(f"cannot read STA report line: {line.strip()}")
        numbers = [float(x) for x in match.group(1).split()]
        edge = EDGE_NAMES[match.group(2)]
        rows.append((match.group(3), match.group(4), edge, numbers[-2] * 1e-9, numbers[-1] * 1e-9))
    if closed is None:
        raise PathCheckError(f"STA report path {start} -> {end_pin} has no closing line")
    if arrival is None:
        raise PathCheckError(f"STA report path {start} -> {end_pin} has no data arrival time")
    trailer = [line.strip() for line in lines[closed + 1:] if line.strip()]
    if trailer != ["(Path is unconstrained)"]:
        raise PathCheckError(f"STA report path {start} -> {end_pin} ends with unexpected text: {trailer[:2]}")
    if len(rows) < 4 or rows[0][1] != "in" or rows[-1][1] != "out":
        raise PathCheckError("STA report path does not run from an input port to an output port")
    if rows[0][0] != start or rows[-1][0] != end_pin:
        raise PathCheckError("STA report path rows do not match its start and end points")

    stages = []
    cell_rows = rows[1:-1]
    if len(cell_rows) % 2:
        raise PathCheckError("STA report path has an unpaired cell pin")
    for entry, exit_ in zip(cell_rows[0::2], cell_rows[1::2]):
        if "/" not in entry[0] or "/" not in exit_[0]:
            raise PathCheckError(f"STA report stage {entry[0]} -> {exit_[0]} has no instance pin")
        instance, input_pin = entry[0].rsplit("/", 1)
        exit_instance, output_pin = exit_[0].rsplit("/", 1)
        if instance != exit_instance or entry[1] != exit_[1]:
            raise PathCheckError(f"STA report stage {entry[0]} -> {exit_[0]} is not one cell")
        stages.append(Stage(instance, entry[1], input_pin, entry[2], output_pin, exit_[2], exit_[3], exit_[4]))
    if not math.isclose(rows[-1][4], arrival, rel_tol=0, abs_tol=1e-15):
        raise PathCheckError("STA report end point time differs from its data arrival time")
    return StaPath(start, rows[0][2], end_pin, rows[-1][2], stages, arrival)


# Sensitisation

@dataclass
class Sensitisation:
    values: dict[str, bool]
    quiet: bool


def sensitise(netlist: Netlist, library: Library, path: StaPath) -> Sensitisation:
    """Pick side-input values that make exactly the STA path switch, with its edges."""
    if path.start not in netlist.inputs:
        raise PathCheckError(f"path start {path.start} is not a primary input")
    instances = {instance.name: instance for instance in netlist.instances}
    stages = []
    for stage in path.stages:
        instance = instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise PathCheckError(f"STA stage {stage.instance} ({stage.cell}) is not in the mapped netlist")
        if stage.input_pin not in instance.pins or stage.output_pin not in instance.pins:
            raise PathCheckError(
                f"STA stage {stage.instance} pins {stage.input_pin}, {stage.output_pin} are unconnected")
        sides = [net for pin, net in instance.pins.items()
                 if pin != stage.input_pin and pin in library.cells[instance.cell].inputs]
        stages.append((stage, instance.pins[stage.input_pin], instance.pins[stage.output_pin], sides))

    others = [bit for bit in netlist.inputs if bit != path.start]
    if len(others) > MAX_SIDE_INPUTS:
        raise PathCheckError(f"{len(others)} side inputs are too many to search every assignment")
    before = path.start_edge == "fall"
    end_net = netlist.net(path.end)

    # A side input fed from the start input can glitch even when it settles
    # where it began, so such a path is marked as not quiet.
    fanin = _fanin_cones(netlist, library)
    start_net = netlist.net(path.start)
    quiet = not any(start_net in fanin[side] | {side} for *_, sides in stages for side in sides)

    for bits in itertools.product((False, True), repeat=len(others)):
        assignment = dict(zip(others, bits))
        old = evaluate(netlist, library, {**assignment, path.start: before})
        new = evaluate(netlist, library, {**assignment, path.start: not before})
        if not _switches(old, new, end_net, path.end_edge):
            continue
        if all(_switches(old, new, net_in, stage.input_edge)
               and _switches(old, new, net_out, stage.output_edge)
               and all(old[side] == new[side] for side in sides)
               for stage, net_in, net_out, sides in stages):
            return Sensitisation(assignment, quiet)
    raise FalsePathError(
        f"no assignment of the other inputs sensitises {path.start} {path.start_edge} -> "
        f"{path.end} {path.end_edge} along the STA path")


def worst_true_path(reported: list[StaPath], netlist: Netlist,
                    library: Library) -> tuple[StaPath, Sensitisation, list[StaPath]]:
    """Latest-arriving STA path that can be sensitised, and the later ones that cannot."""
    if not reported:
        raise PathCheckError("STA reported no path")
    false_paths = []
    for path in sorted(reported, key=lambda p: -p.arrival_s):
        try:
            return path, sensitise(netlist, library, path), false_paths
        except FalsePathError:
            false_paths.append(path)
    raise FalsePathError(f"none of the {len(reported)} worst STA paths can be sensitised "
                         f"(worst {_path_name(false_paths[0])})")


def _path_name(path: StaPath) -> str:
    return f"{path.start} {path.start_edge} -> {path.end} {path.end_edge} ({path.arrival_s * 1e12:.2f} ps)"


def _switches(old: dict, new: dict, net: str, edge: str) -> bool:
    return (old[net], new[net]) == ((False, True) if edge == "rise" else (True, False))


def _fanin_cones(netlist: Netlist, library: Library) -> dict[str, set[str]]:
    drivers = {}
    for instance in netlist.instances:
        cell = library.cells[instance.cell]
        for pin in cell.outputs:
            if pin in instance.pins:
                drivers[instance.pins[pin]] = [instance.pins[p] for p in cell.inputs if p in instance.pins]
    cones: dict[str, set[str]] = {}

    def cone(net: str) -> set[str]:
        if net not in cones:
            cones[net] = set()
            result = set()
            for source in drivers.get(net, []):
                result |= {source} | cone(source)
            cones[net] = result
        return cones[net]

    for net in set(drivers) | set(netlist.canonical.values()):
        cone(net)
    return cones


# Comparison

def compare_delays(sta_s: float, spice_s: float, bound: float) -> tuple[float, bool]:
    """Signed relative error of STA against SPICE and whether it is within the bound."""
    for label, value in (("STA", sta_s), ("SPICE", spice_s)):
        if not math.isfinite(value) or value <= 0:
            raise PathCheckError(f"{label} path delay {value} is not a positive number")
    error = (sta_s - spice_s) / spice_s
    return error, abs(error) <= bound


# Yosys internal gates that abc -g can target, with their functions
GATES = {
    "NOT": (["A"], lambda v: not v["A"]),
    "NAND": (["A", "B"], lambda v: not (v["A"] and v["B"])),
    "NOR": (["A", "B"], lambda v: not (v["A"] or v["B"])),
    "AND": (["A", "B"], lambda v: v["A"] and v["B"]),
    "OR": (["A", "B"], lambda v: v["A"] or v["B"]),
    "XOR": (["A", "B"], lambda v: v["A"] != v["B"]),
    "XNOR": (["A", "B"], lambda v: v["A"] == v["B"]),
    "ANDNOT": (["A", "B"], lambda v: v["A"] and not v["B"]),
    "ORNOT": (["A", "B"], lambda v: v["A"] or not v["B"]),
    "MUX": (["A", "B", "S"], lambda v: v["B"] if v["S"] else v["A"]),
    "NMUX": (["A", "B", "S"], lambda v: not (v["B"] if v["S"] else v["A"])),
    "AOI3": (["A", "B", "C"], lambda v: not ((v["A"] and v["B"]) or v["C"])),
    "OAI3": (["A", "B", "C"], lambda v: not ((v["A"] or v["B"]) and v["C"])),
    "AOI4": (["A", "B", "C", "D"], lambda v: not ((v["A"] and v["B"]) or (v["C"] and v["D"]))),
    "OAI4": (["A", "B", "C", "D"], lambda v: not ((v["A"] or v["B"]) and (v["C"] or v["D"]))),
}
COMPLETE_GATES = ("NAND", "NOR", "AND", "OR", "ANDNOT", "ORNOT")


def gate_cells(library: Library) -> dict[str, tuple[LibraryCell, dict[str, str]]]:
    """Smallest library cell for each Yosys gate, with its pin for each gate pin."""
    found = {}
    for gate, (gate_pins, function) in GATES.items():
        rows = list(itertools.product((False, True), repeat=len(gate_pins)))
        target = [function(dict(zip(gate_pins, bits))) for bits in rows]
        for cell in sorted(library.cells.values(), key=lambda c: (c.area, c.name)):
            if len(cell.outputs) != 1 or len(cell.inputs) != len(gate_pins):
                continue
            (output,) = cell.outputs
            for order in itertools.permutations(cell.inputs):
                if [cell.evaluate(output, dict(zip(order, bits))) for bits in rows] == target:
                    found[gate] = (cell, dict(zip(gate_pins, order)))
                    break
            if gate in found:
                break
    return found


def techmap_text(cells: dict[str, tuple[LibraryCell, dict[str, str]]]) -> str:
    modules = []
    for gate, (cell, pins) in cells.items():
        (output,) = cell.outputs
        ports = ", ".join(f"input {pin}" for pin in pins)
        connections = ", ".join(f".{cell_pin}({gate_pin})" for gate_pin, cell_pin in pins.items())
        modules.append(f"module \\$_{gate}_ ({ports}, output Y);\n"
                       f"  {cell.name} _TECHMAP_REPLACE_ ({connections}, .{output}(Y));\n"
                       f"endmodule\n")
    return "".join(modules)


def library_mapper(library: Library, workdir: Path, error: type[Exception] = PathCheckError) -> tuple[dict, str]:
    """Yosys settings that map logic onto the library, and a description of the mapper.

    ABC refuses a Liberty library with fewer than three function classes, and
    its &nf mapper crashes on a library without a buffer. Such a library is
    mapped to the Yosys gates that its own cells implement, then onto them.
    """
    classes = function_classes(library)
    if len(classes) >= 3 and (1, (False, True)) in classes:
        return {"UGRA_MAPPER": "liberty"}, "abc -liberty"
    cells = gate_cells(library)
    if "NOT" not in cells or not any(gate in cells for gate in COMPLETE_GATES):
        raise error(f"{library.path.name} cannot be mapped by ABC and has no inverter and two-input gate "
                    f"to map onto")
    techmap = workdir / "library_gates.v"
    techmap.write_text(techmap_text(cells))
    gates = ",".join(gate for gate in cells if gate != "NOT")
    mapper = f"abc -g {gates} and a techmap onto " + ", ".join(
        f"{cell.name} ({gate})" for gate, (cell, _) in cells.items())
    return {"UGRA_MAPPER": "gates", "UGRA_GATES": gates, "UGRA_TECHMAP": str(techmap.resolve())}, mapper


def yosys_setup(library: Library, design: Path, top: str, script: Path, workdir: Path,
                error: type[Exception] = PathCheckError) -> tuple[dict, str, Path, Path]:
    """Environment of a Yosys mapping run, the mapper it uses, and the paths of its netlist and log."""
    require_tool("yosys", error)
    for path in (design, script):
        if not path.is_file():
            raise error(f"missing {path}")
    netlist_path = workdir / f"{top}_mapped.v"

    # Yosys caches the converted library under TMPDIR by path and time stamp,
    # so a private folder keeps a rewritten library from meeting a stale copy.
    scratch = workdir / "yosys_tmp"
    scratch.mkdir(exist_ok=True)
    env = {"TMPDIR": str(scratch.resolve()), "UGRA_LIBERTY": str(library.path.resolve()),
           "UGRA_DESIGN": str(design.resolve()), "UGRA_TOP": top, "UGRA_NETLIST": str(netlist_path)}
    settings, mapper = library_mapper(library, workdir, error)
    env.update(settings)
    return env, mapper, netlist_path, workdir / "yosys.log"


def map_design(library: Library, design: Path, top: str, reference: Reference,
               workdir: Path) -> tuple[Netlist, Path, str]:
    """Map the design with Yosys, check its function and return the netlist, its file and the mapper used."""
    env, mapper, netlist_path, log = yosys_setup(library, design, top, MAP_SCRIPT, workdir, PathCheckError)
    if netlist_path.exists():
        netlist_path.unlink()
    run = run_tool(["yosys", "-Q", "-T", "-l", str(log), "-c", str(MAP_SCRIPT)], workdir, YOSYS_MAP_LIMIT_S,
                   PathCheckError, env)
    output = log.read_text() if log.exists() else run.stdout + run.stderr

    # ABC's own notices (a combinational network in its sequential passes, no
    # buffer in the library) are its console text, which Yosys does not count
    # as warnings. They are shown, and an ABC error fails.
    for notice in dict.fromkeys(line.strip() for line in output.splitlines()
                                if line.startswith("ABC:") and "Warning" in line):
        print(f"paths: {notice}", flush=True)
    problems = [line for line in output.splitlines()
                if line.startswith(("Warning:", "ERROR")) or (line.startswith("ABC:") and "Error" in line)]
    if run.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise PathCheckError(f"Yosys failed (exit {run.returncode}): {detail}")
    if not netlist_path.is_file():
        raise PathCheckError("Yosys wrote no mapped netlist")

    netlist = parse_netlist(netlist_path.read_text())
    foreign = sorted({i.cell for i in netlist.instances} - set(library.cells))
    if foreign:
        raise PathCheckError(f"mapped netlist uses cells that the library does not hold: {', '.join(foreign)}")
    if not netlist.instances:
        raise PathCheckError("mapped netlist has no cells")

    # Compare with the design's function, because STA and ngspice time a wrong
    # netlist as readily as a right one and would agree with each other
    check_function(netlist, library, reference)
    return netlist, netlist_path, mapper


def sta_output(script_path: Path, settings: dict[str, str], workdir: Path) -> str:
    """OpenSTA's output of a script run with the caller's ugra_ variables; a warning or an error fails."""
    require_tool("sta", PathCheckError)
    if not script_path.is_file():
        raise PathCheckError(f"missing {script_path}")
    script = workdir / f"{script_path.stem}_run.tcl"
    script.write_text("".join(f"set ugra_{name} {value}\n" for name, value in settings.items())
                      + f"source {{{script_path}}}\n")
    run = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], workdir, STA_LIMIT_S, PathCheckError)
    text = run.stdout + run.stderr
    (workdir / "sta.log").write_text(text)
    problems = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if run.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or "no message"
        raise PathCheckError(f"OpenSTA failed (exit {run.returncode}): {detail}")
    return text


def run_sta(library: Library, netlist_path: Path, top: str, input_slew_s: float,
            output_load_f: float, workdir: Path) -> tuple[list[StaPath], str]:
    text = sta_output(STA_SCRIPT, {
        "liberty": f"{{{library.path.resolve()}}}",
        "netlist": f"{{{netlist_path.resolve()}}}",
        "top": top,
        "input_slew_ns": f"{input_slew_s * 1e9:.6g}",
        "output_load_pf": f"{output_load_f * 1e12:.6g}",
    }, workdir)
    return parse_sta_report(text), text


# Transistor-level run

def _subckt_ports(cases: Path, cell: str) -> tuple[Path, list[str]]:
    path = cases / f"{cell}.sp"
    if not path.is_file():
        raise PathCheckError(f"no transistor netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return path, words[2:]
    raise PathCheckError(f"{path} has no .subckt {cell}")


def _node_names(netlist: Netlist) -> dict[str, str]:
    names = {"1'b0": "0", "1'b1": "vdd"}
    used = {"0", "vdd"}
    nets = list(dict.fromkeys([netlist.net(b) for b in netlist.inputs + netlist.outputs]
                              + [n for i in netlist.instances for n in i.pins.values()]))
    for net in nets:
        if net in names:
            continue
        base = "n_" + re.sub(r"\W", "_", net).strip("_")
        name, count = base, 1
        while name.lower() in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name.lower())
        names[net] = name
    return names


def _wire_loads(netlist: Netlist, nodes: dict[str, str], net_loads: dict[str, float]) -> dict[str, float]:
    """Deck node and capacitance of each net given extra load, which must be a net of the netlist."""
    wires = {}
    for net, load_f in net_loads.items():
        node = nodes.get(netlist.net(net))
        if node is None or node in ("0", "vdd"):
            raise PathCheckError(f"{netlist.module} has no net {net} to load")
        if not (math.isfinite(load_f) and load_f > 0):
            raise PathCheckError(f"net {net} load {load_f} is not a positive capacitance")
        if node in wires:
            raise PathCheckError(f"net {net} is loaded twice")
        wires[node] = load_f
    return wires


def write_deck(netlist: Netlist, library: Library, path: StaPath, side: dict[str, bool], cases: Path,
               input_slew_s: float, output_load_f: float, deck: Path,
               net_loads: dict[str, float] | None = None) -> dict:
    """Deck of the path with every side input at VDD or ground and any extra net capacitance in farads."""
    header = library.header
    vdd = header["nom_voltage"]
    start_edge, end_edge = path.start_edge, path.end_edge
    lower = header[f"slew_lower_threshold_pct_{start_edge}"]
    upper = header[f"slew_upper_threshold_pct_{start_edge}"]
    ramp = input_slew_s * header["slew_derate_from_library"] / ((upper - lower) / 100)
    trigger_v = vdd * header[f"input_threshold_pct_{start_edge}"] / 100
    target_v = vdd * header[f"output_threshold_pct_{end_edge}"] / 100
    step = min(input_slew_s / 50, 1e-12)
    begin = 0.1e-9
    stop = begin + ramp + 4 * path.arrival_s + 0.5e-9

    # Check the side inputs and loaded nets against the netlist
    nodes = _node_names(netlist)
    wires = _wire_loads(netlist, nodes, net_loads or {})
    others = [bit for bit in netlist.inputs if bit != path.start]
    if path.start not in netlist.inputs or set(side) != set(others):
        raise PathCheckError(f"side inputs {', '.join(sorted(side)) or 'none'} are not the inputs of "
                             f"{netlist.module} other than the start {path.start}: {', '.join(others) or 'none'}")

    try:
        models = open_kit().model_library
    except KitError as error:
        raise PathCheckError(str(error)) from error
    lines = [f"* {netlist.module}: {path.start} {path.start_edge} to {path.end} {path.end_edge}",
             f'.lib "{models}" tt']
    for cell in sorted({i.cell for i in netlist.instances}):
        cell_path, _ = _subckt_ports(cases, cell)
        lines.append(f'.include "{cell_path.resolve()}"')
    lines += [f".temp {header['nom_temperature']:g}", "", f"vsupply vdd 0 {vdd:g}", ""]

    # Drive the primary inputs
    for bit in netlist.inputs:
        node = nodes[netlist.net(bit)]
        if bit == path.start:
            low, high = (0, vdd) if start_edge == "rise" else (vdd, 0)
            lines.append(f"v{node} {node} 0 pwl(0 {low:g} {begin:.6g} {low:g} {begin + ramp:.6g} {high:g})")
        else:
            lines.append(f"v{node} {node} 0 {vdd if side[bit] else 0:g}")
    lines.append("")

    # Place every cell
    for instance in netlist.instances:
        _, ports = _subckt_ports(cases, instance.cell)
        connections = []
        for port in ports:
            if port in GROUND_PINS:
                connections.append("0")
            elif port in POWER_PINS:
                connections.append("vdd")
            elif port in instance.pins:
                connections.append(nodes[instance.pins[port]])
            else:
                raise PathCheckError(f"instance {instance.name} leaves port {port} of {instance.cell} open")
        instance_name = re.sub(r"\W", "_", instance.name)
        lines.append(f"x{instance_name} {' '.join(connections)} {instance.cell}")
    lines.append("")

    # Load the outputs and measure
    for bit in netlist.outputs:
        node = nodes[netlist.net(bit)]
        lines.append(f"cload_{node} {node} 0 {output_load_f:.6g}")
    for node, load_f in wires.items():
        lines.append(f"cwire_{node} {node} 0 {load_f:.6g}")

    start_node, end_node = nodes[netlist.net(path.start)], nodes[netlist.net(path.end)]
    lines += ["", ".control", "set num_threads=1",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"meas tran path_delay trig v({start_node}) val={trigger_v:.6g} {start_edge}=1 "
              f"targ v({end_node}) val={target_v:.6g} {end_edge}=LAST",
              f"meas tran first_delay trig v({start_node}) val={trigger_v:.6g} {start_edge}=1 "
              f"targ v({end_node}) val={target_v:.6g} {end_edge}=1",
              f"meas tran end_level find v({end_node}) at={stop * 0.999:.6g}",
              "echo ugra_deck_done", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    return {"vdd": vdd, "stop": stop, "step": step, "ramp": ramp}


def run_spice(deck: Path, end_edge: str, settings: dict) -> tuple[float, float]:
    run = run_tool(["ngspice", "-b", deck.name], deck.parent, SPICE_PATH_LIMIT_S, PathCheckError,
                   {"OMP_NUM_THREADS": "1"})
    text = run.stdout + run.stderr
    (deck.parent / "ngspice.log").write_text(text)
    if run.returncode != 0 or "ugra_deck_done" not in text:
        raise PathCheckError(f"ngspice failed (exit {run.returncode}) on {deck}")
    values = {}
    for name in ("path_delay", "first_delay", "end_level"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise PathCheckError(f"ngspice measure {name} failed on {deck}")
        values[name] = float(match.group(1))
    level = values["end_level"] / settings["vdd"]
    if not (level > 0.9 if end_edge == "rise" else level < 0.1):
        raise PathCheckError(f"path end point settles at {values['end_level']:.3f} V, not at the {end_edge} level")
    return values["path_delay"], values["first_delay"]


# Check

@dataclass
class PathResult:
    start: str
    start_edge: str
    end: str
    end_edge: str
    stages: list[Stage]
    side_values: dict[str, bool]
    quiet_sides: bool
    mapper: str
    input_slew_s: float
    output_load_f: float
    sta_delay_s: float
    spice_delay_s: float
    spice_first_crossing_s: float
    error: float
    bound: float
    passed: bool
    worst_sta_delay_s: float
    false_paths: list[str]
    paths_reported: int

    @property
    def cells(self) -> list[str]:
        return [stage.cell for stage in self.stages]

    def lines(self) -> list[str]:
        verdict = "pass" if self.passed else "MISS"
        return [f"{verdict} paths {self.start} {self.start_edge} -> {self.end} {self.end_edge}, "
                f"{len(self.stages)} stages: sta {self.sta_delay_s * 1e12:.2f} ps, "
                f"spice {self.spice_delay_s * 1e12:.2f} ps, error {self.error * 100:+.2f}% "
                f"limit {self.bound * 100:.0f}%",
                f"     mapped by {self.mapper}, {len(self.false_paths)} worse STA paths false "
                f"(worst reported {self.worst_sta_delay_s * 1e12:.2f} ps)"]


def check_paths(library: Path, cases: Path, workdir: Path, input_slew_s: float = 100e-12,
                output_load_f: float = 10e-15, bound: float = 0.10, design: Path = DESIGN,
                top: str = TOP, reference: Reference = ADDER) -> PathResult:
    """Time the worst true path of a Yosys-mapped design in OpenSTA and ngspice and compare."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = Path(cases)
    lib = read_library(Path(library))
    if not lib.slew_indices:
        raise PathCheckError(f"{lib.path.name} has no slew index on its delay tables")
    if not min(lib.slew_indices) <= input_slew_s * 1e9 <= max(lib.slew_indices):
        raise PathCheckError(f"input slew {input_slew_s * 1e12:.1f} ps lies outside the library's slew index")

    print(f"paths: mapping {design.name} with {lib.path.name}", flush=True)
    netlist, netlist_path, mapper = map_design(lib, Path(design), top, reference, workdir)
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    print(f"paths: {len(netlist.instances)} cells by {mapper}: "
          + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())), flush=True)

    print(f"paths: timing in OpenSTA, input slew {input_slew_s * 1e12:.1f} ps, "
          f"output load {output_load_f * 1e15:.2f} fF", flush=True)
    reported, _ = run_sta(lib, netlist_path, top, input_slew_s, output_load_f, workdir)

    # Take the worst path that can be sensitised, because STA does not know
    # that a path is false and a false path's delay cannot be simulated
    path, choice, false_paths = worst_true_path(reported, netlist, lib)
    if false_paths:
        print(f"paths: {len(false_paths)} worse STA paths are false, the worst is {_path_name(false_paths[0])}",
              flush=True)
    held = " ".join(f"{bit}={int(value)}" for bit, value in sorted(choice.values.items()))
    print(f"paths: path {_path_name(path)}, side inputs {held}"
          + ("" if choice.quiet else " (a side input is fed from the start input)"), flush=True)

    deck = workdir / "path.sp"
    settings = write_deck(netlist, lib, path, choice.values, cases, input_slew_s, output_load_f, deck)
    print(f"paths: simulating {len(netlist.instances)} cells in ngspice, step {settings['step'] * 1e12:.2f} ps, "
          f"window {settings['stop'] * 1e9:.2f} ns", flush=True)
    spice_s, first_s = run_spice(deck, path.end_edge, settings)

    error, passed = compare_delays(path.arrival_s, spice_s, bound)
    if abs(first_s - spice_s) > 1e-12:
        print(f"paths: {path.end} first crossed at {first_s * 1e12:.2f} ps and settled at "
              f"{spice_s * 1e12:.2f} ps, the later crossing is compared", flush=True)
    for number, stage in enumerate(path.stages, 1):
        print(f"  {number:2d} {stage.instance:>8} {stage.cell:26} {stage.input_pin} {stage.input_edge:4} -> "
              f"{stage.output_pin} {stage.output_edge:4} {stage.delay_s * 1e12:8.2f} ps  "
              f"at {stage.arrival_s * 1e12:8.2f} ps", flush=True)
    print(f"paths: {path.start} {path.start_edge} -> {path.end} {path.end_edge}, {len(path.stages)} stages, "
          f"sta {path.arrival_s * 1e12:.2f} ps, spice {spice_s * 1e12:.2f} ps, error {error * 100:+.2f}% "
          f"(bound {bound * 100:.0f}%): {'pass' if passed else 'FAIL'}", flush=True)
    return PathResult(path.start, path.start_edge, path.end, path.end_edge, path.stages, choice.values,
                      choice.quiet, mapper, input_slew_s, output_load_f, path.arrival_s, spice_s, first_s,
                      error, bound, passed, max(p.arrival_s for p in reported),
                      [_path_name(p) for p in false_paths], len(reported))
