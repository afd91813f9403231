"""Liberty header and cell reader"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

TIME_PREFIXES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAP_PREFIXES = {"pf": 1e-12, "ff": 1e-15}

# Delay and slew tables of a timing arc
TIMING_FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Timing tables in the order that picks the grid of an arc
GRID_TABLES = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    temperature: float
    process: float
    tree_type: str | None


@dataclass(frozen=True)
class TableTemplate:
    name: str
    variables: tuple[str, ...]


@dataclass(frozen=True)
class Header:
    name: str
    time_unit: str
    voltage_unit: str
    capacitive_load_unit: tuple[float, str]
    current_unit: str | None
    leakage_power_unit: str | None
    pulling_resistance_unit: str | None
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    voltage_map: dict[str, float]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float | None
    driver_model: str | None
    driver_waveform_template: str | None
    driver_waveform_name: str | None
    templates: dict[str, TableTemplate] = field(default_factory=dict)

    @property
    def time_scale(self) -> float:
        return parse_time_unit(self.time_unit)

    @property
    def cap_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        scale = CAP_PREFIXES.get(unit.lower())
        if scale is None:
            raise ValueError(f"capacitive_load_unit: unknown unit {unit!r}")
        return value * scale

    def variable_scale(self, variable: str) -> float:
        """SI factor of one table axis, chosen by its variable name."""
        if variable.endswith("transition") or variable.endswith("time"):
            return self.time_scale
        if variable.endswith("capacitance"):
            return self.cap_scale
        raise ValueError(f"no unit known for table variable {variable!r}")


@dataclass(frozen=True)
class Thresholds:
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    shape: float = 0.3

    def ramp(self, transition: float, rising: bool) -> float:
        """Length of the source ramp whose shaped edge has the given table transition."""
        lower = 1 - self.slew_upper_fall if not rising else self.slew_lower_rise
        upper = 1 - self.slew_lower_fall if not rising else self.slew_upper_rise
        return transition * self.derate / (shaped_time(upper, self.shape) - shaped_time(lower, self.shape))

    def lead(self, transition: float, rising: bool, share: float) -> float:
        """Time from the start of a source ramp until its shaped edge has moved by the share of its swing."""
        return self.ramp(transition, rising) * shaped_time(share, self.shape)

    def edge(self, transition: float, rising: bool) -> float:
        """Time from the start of a source ramp until its shaped edge is within 1% of the far rail."""
        if self.shape == 0:
            return self.ramp(transition, rising)
        return self.lead(transition, rising, SETTLED_SHARE)


# Input edges. Every input is a straight ramp through a single-pole low-pass whose time constant is
# INPUT_SHAPE times the ramp, so that it ends in the tail of a gate's output edge. The value fits the
# driven edge of the fanout-of-four inv_1 chain (README, Input edges). A shape of 0 is a straight ramp.
INPUT_SHAPE = Thresholds.shape
SETTLED_SHARE = 0.99

# Normalized voltages of the library's driver waveform
WAVEFORM_VOLTAGES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995,
                     1.0)


def shaped_level(time: float, shape: float = INPUT_SHAPE) -> float:
    """Share of the swing that a shaped edge has moved at a time in units of its source ramp."""
    if time <= 0:
        return 0.0
    if shape == 0:
        return min(time, 1.0)
    if time <= 1:
        return time - shape * (1 - math.exp(-time / shape))
    return 1 - shape * math.expm1(1 / shape) * math.exp(-time / shape)


def shaped_time(share: float, shape: float = INPUT_SHAPE) -> float:
    """Time in units of the source ramp at which a shaped edge has moved by the share of its swing."""
    if not 0 <= share < 1:
        raise ValueError(f"a shaped edge never reaches share {share} of its swing")
    if share == 0 or shape == 0:
        return share
    low, high = 0.0, 1.0
    while shaped_level(high, shape) < share:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if shaped_level(middle, shape) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def driver_waveform(thresholds: Thresholds, transitions: list[float]) -> list[list[float]]:
    """Times of the shaped rising edge at WAVEFORM_VOLTAGES, a row per transition, from its start.

    The last voltage, which the edge only nears, takes the time at 99.9% of the swing.
    """
    rows = []
    for transition in transitions:
        row = [thresholds.lead(transition, True, min(voltage, 0.999)) for voltage in WAVEFORM_VOLTAGES]
        rows.append(row)
    return rows


def thresholds_from_header(header: Header) -> Thresholds:
    return Thresholds(
        vdd=header.nom_voltage,
        input_rise=header.input_threshold_pct_rise / 100,
        input_fall=header.input_threshold_pct_fall / 100,
        output_rise=header.output_threshold_pct_rise / 100,
        output_fall=header.output_threshold_pct_fall / 100,
        slew_lower_rise=header.slew_lower_threshold_pct_rise / 100,
        slew_upper_rise=header.slew_upper_threshold_pct_rise / 100,
        slew_lower_fall=header.slew_lower_threshold_pct_fall / 100,
        slew_upper_fall=header.slew_upper_threshold_pct_fall / 100,
        derate=header.slew_derate_from_library,
    )


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str | None
    voltage_name: str | None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    clock: bool


@dataclass(frozen=True)
class FlipFlop:
    """A cell's ff group: its two state names, clock and next state."""

    names: tuple[str, str]
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class ArcInfo:
    """One timing group. Index values are in SI (s, F) and taken from grid_table."""

    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    grid_table: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    tables: tuple[str, ...]


@dataclass(frozen=True)
class CellInfo:
    name: str
    area: float
    cell_footprint: str | None
    pg_pins: tuple[PgPin, ...]
    pins: tuple[Pin, ...]
    arcs: tuple[ArcInfo, ...]
    ff: FlipFlop | None = None

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name}: no pin {name}")


def clock_arc(info: CellInfo) -> ArcInfo | None:
    """The first rising_edge arc of a cell's entry, or None for a combinational cell."""
    return next((arc for arc in info.arcs if arc.timing_type == "rising_edge"), None)


def parse_time_unit(text: str) -> float:
    match = re.fullmatch(r"\s*(1|10|100)\s*([a-zA-Z]+)\s*", text)
    if not match or match.group(2).lower() not in TIME_PREFIXES:
        raise ValueError(f"time_unit: cannot read {text!r}")
    return int(match.group(1)) * TIME_PREFIXES[match.group(2).lower()]


# Text cache

_texts: dict[str, tuple[tuple[int, int], str]] = {}
_headers: dict[str, tuple[tuple[int, int], Header]] = {}
_cells: dict[tuple[str, str], tuple[tuple[int, int], CellInfo]] = {}


def _stamp(path: Path) -> tuple[int, int]:
    status = os.stat(path)
    return status.st_mtime_ns, status.st_size


def _read_text(path: str | os.PathLike) -> tuple[str, tuple[int, int]]:
    resolved = Path(path).resolve()
    if not resolved.is_file():
        raise FileNotFoundError(f"Liberty file not found: {path}")
    key = str(resolved)
    stamp = _stamp(resolved)
    cached = _texts.get(key)
    if cached and cached[0] == stamp:
        return cached[1], stamp
    try:
        text = resolved.read_text()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file ({error})") from error
    # Keep a few files only, because the kit's tt library is 13 MB
    if len(_texts) >= 4:
        _texts.pop(next(iter(_texts)))
    _texts[key] = (stamp, text)
    return text, stamp


def _parse(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise ValueError(f"{what}: cannot parse Liberty ({error})") from error


# Slicing

_CELL_START = re.compile(r"^\s*cell\s*\(", re.M)
_BRACE_TOKENS = re.compile(r'[{}]|"(?:\\.|[^"\\])*"|/\*.*?\*/', re.S)


def _group_end(text: str, open_brace: int) -> int:
    """Index just past the brace that closes the group opened at open_brace."""
    depth = 0
    for match in _BRACE_TOKENS.finditer(text, open_brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise ValueError("unbalanced braces")


def _header_text(text: str) -> str:
    match = _CELL_START.search(text)
    if match is None:
        return text
    return text[: match.start()] + "\n}\n"


def _cell_text(text: str, cell_name: str) -> str | None:
    pattern = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(cell_name) + r'"?\s*\)\s*\{', re.M)
    match = pattern.search(text)
    if match is None:
        return None
    end = _group_end(text, match.end() - 1)

    # A cell that is one brace short takes the library's closing brace
    if "}" not in text[end:]:
        raise ValueError("library group is not closed after the cell")
    return text[match.start(): end]


# Attribute access

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def attribute_string(group: Group, name: str) -> str | None:
    value = group.get_attributes(name)
    if not value:
        return None
    return str(_plain(value[0]))


def _number(group: Group, name: str, required: bool, where: str) -> float | None:
    values = group.get_attributes(name)
    if not values:
        if required:
            raise ValueError(f"{where}: missing attribute {name}")
        return None
    value = _plain(values[0])
    if isinstance(value, WithUnit):
        raise ValueError(f"{where}: {name} has a unit suffix ({value})")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where}: {name} is not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{where}: {name} is not finite")
    return number


def _required_string(group: Group, name: str, where: str) -> str:
    value = attribute_string(group, name)
    if value is None:
        raise ValueError(f"{where}: missing attribute {name}")
    return value


def index_values(group: Group, name: str) -> tuple[float, ...]:
    values = group.get_attributes(name)
    if not values:
        return ()
    items = _plain(values[0])
    if not isinstance(items, list):
        items = [items]
    text = ",".join(str(item) for item in items)
    return tuple(float(part) for part in text.replace("\\", " ").split(",") if part.strip())


def table_rows(group: Group) -> list[list[float]]:
    """Rows of a values attribute, one quoted string a row."""
    values = group.get_attributes("values")
    if len(values) != 1:
        raise ValueError(f"{group.group_name}: expected one values attribute, found {len(values)}")
    items = _plain(values[0])
    if not isinstance(items, list):
        items = [items]
    return [
        [float(part) for part in str(item).replace("\\", " ").split(",") if part.strip()]
        for item in items
    ]


def group_argument(group: Group) -> str:
    return str(_plain(group.args[0])) if group.args else ""


# Header

def read_header(path: str | os.PathLike) -> Header:
    text, stamp = _read_text(path)
    key = str(Path(path).resolve())
    cached = _headers.get(key)
    if cached and cached[0] == stamp:
        return cached[1]

    library = _parse(_header_text(text), str(path))
    if library.group_name != "library":
        raise ValueError(f"{path}: top group is {library.group_name}, not library")
    header = _build_header(library, str(path))
    _headers[key] = (stamp, header)
    return header


def _build_header(library: Group, where: str) -> Header:
    # Read units
    cap_unit = _plain(library.get_attributes("capacitive_load_unit"))
    if not cap_unit:
        raise ValueError(f"{where}: missing attribute capacitive_load_unit")
    if len(cap_unit[0]) != 2:
        raise ValueError(f"{where}: capacitive_load_unit must hold a value and a unit")
    cap_value, cap_name = float(cap_unit[0][0]), str(cap_unit[0][1])

    # Read thresholds and derate
    thresholds = {name: _number(library, name, True, where) for name in THRESHOLD_ATTRIBUTES}
    for name, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise ValueError(f"{where}: {name} = {value} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise ValueError(f"{where}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    derate = _number(library, "slew_derate_from_library", True, where)
    if not 0.0 < derate <= 1.0:
        raise ValueError(f"{where}: slew_derate_from_library = {derate} is outside (0, 1]")

    # Read operating conditions
    default_name = _required_string(library, "default_operating_conditions", where)
    groups = library.get_groups("operating_conditions", default_name)
    if len(groups) != 1:
        raise ValueError(f"{where}: operating_conditions {default_name} not found exactly once")
    group = groups[0]
    conditions_where = f"{where}: operating_conditions {default_name}"
    conditions = OperatingConditions(
        name=default_name,
        voltage=_number(group, "voltage", True, conditions_where),
        temperature=_number(group, "temperature", True, conditions_where),
        process=_number(group, "process", True, conditions_where),
        tree_type=attribute_string(group, "tree_type"),
    )

    # Read voltage map
    voltage_map: dict[str, float] = {}
    for entry in library.get_attributes("voltage_map"):
        entry = _plain(entry)
        if len(entry) != 2:
            raise ValueError(f"{where}: voltage_map entry {entry} is not a name and a voltage")
        voltage_map[str(entry[0])] = float(entry[1])
    if not voltage_map:
        raise ValueError(f"{where}: missing attribute voltage_map")

    # Read templates and driver waveform
    templates = {}
    for template in library.get_groups("lu_table_template"):
        name = group_argument(template)
        variables = tuple(
            attribute_string(template, f"variable_{index}")
            for index in (1, 2, 3)
            if attribute_string(template, f"variable_{index}") is not None
        )
        templates[name] = TableTemplate(name, variables)
    waveforms = library.get_groups("normalized_driver_waveform")
    waveform = waveforms[0] if waveforms else None

    header = Header(
        name=group_argument(library),
        time_unit=_required_string(library, "time_unit", where),
        voltage_unit=_required_string(library, "voltage_unit", where),
        capacitive_load_unit=(cap_value, cap_name),
        current_unit=attribute_string(library, "current_unit"),
        leakage_power_unit=attribute_string(library, "leakage_power_unit"),
        pulling_resistance_unit=attribute_string(library, "pulling_resistance_unit"),
        nom_voltage=_number(library, "nom_voltage", True, where),
        nom_temperature=_number(library, "nom_temperature", True, where),
        nom_process=_number(library, "nom_process", True, where),
        default_operating_conditions=default_name,
        operating_conditions=conditions,
        voltage_map=voltage_map,
        **thresholds,
        slew_derate_from_library=derate,
        default_max_transition=_number(library, "default_max_transition", False, where),
        driver_model=attribute_string(library, "driver_model"),
        driver_waveform_template=group_argument(waveform) if waveform else None,
        driver_waveform_name=attribute_string(waveform, "driver_waveform_name") if waveform else None,
        templates=templates,
    )

    # Check units
    parse_time_unit(header.time_unit)
    if cap_name.lower() not in CAP_PREFIXES:
        raise ValueError(f"{where}: capacitive_load_unit: unknown unit {cap_name!r}")
    return header


# Cells

def read_cell(path: str | os.PathLike, cell_name: str) -> CellInfo:
    header = read_header(path)
    _, stamp = _read_text(path)
    key = (str(Path(path).resolve()), cell_name)
    cached = _cells.get(key)
    if cached and cached[0] == stamp:
        return cached[1]

    cell = _build_cell(cell_group(path, cell_name), header, f"{path}: cell {cell_name}")
    _cells[key] = (stamp, cell)
    return cell


def cell_group(path: str | os.PathLike, cell_name: str) -> Group:
    """Parsed cell group, cut out of the file so that the rest is never parsed."""
    text, _ = _read_text(path)
    try:
        sliced = _cell_text(text, cell_name)
    except ValueError as error:
        raise ValueError(f"{path}: cell {cell_name}: {error}") from error
    if sliced is None:
        raise KeyError(cell_name)
    return _parse(sliced, f"{path}: cell {cell_name}")


def _build_cell(group: Group, header: Header, where: str) -> CellInfo:
    pg_pins = tuple(
        PgPin(group_argument(pg), attribute_string(pg, "pg_type"), attribute_string(pg, "voltage_name"))
        for pg in group.get_groups("pg_pin")
    )

    pins = []
    arcs = []
    for pin_group in group.get_groups("pin"):
        pin_name = group_argument(pin_group)
        direction = _required_string(pin_group, "direction", f"{where} pin {pin_name}")
        clock = (attribute_string(pin_group, "clock") or "false").lower() == "true"
        pins.append(Pin(pin_name, direction, attribute_string(pin_group, "function"), clock))
        for timing in pin_group.get_groups("timing"):
            arcs.append(_build_arc(timing, pin_name, header, f"{where} pin {pin_name}"))

    # Read the storage group of a flip-flop
    ff = None
    groups = group.get_groups("ff")
    if len(groups) > 1:
        raise ValueError(f"{where}: {len(groups)} ff groups")
    if groups:
        names = tuple(str(argument).strip('"') for argument in groups[0].args)
        clocked_on = attribute_string(groups[0], "clocked_on")
        next_state = attribute_string(groups[0], "next_state")
        if len(names) != 2 or not clocked_on or not next_state:
            raise ValueError(f"{where}: ff group needs two names, clocked_on and next_state")
        ff = FlipFlop(names, clocked_on, next_state)

    return CellInfo(
        name=group_argument(group),
        area=_number(group, "area", True, where),
        cell_footprint=attribute_string(group, "cell_footprint"),
        pg_pins=pg_pins,
        pins=tuple(pins),
        arcs=tuple(arcs),
        ff=ff,
    )


def _build_arc(timing: Group, pin_name: str, header: Header, where: str) -> ArcInfo:
    related_pin = _required_string(timing, "related_pin", where)
    where = f"{where} arc from {related_pin}"
    present = [group.group_name for group in timing.groups]
    grid_name = next((name for name in GRID_TABLES if name in present), None)
    if grid_name is None:
        raise ValueError(f"{where}: no delay, transition or constraint table")
    table = timing.get_groups(grid_name)[0]

    # Take indices from the table, else from its template
    template_name = group_argument(table)
    template = header.templates.get(template_name)
    if template is None:
        raise ValueError(f"{where}: table template {template_name!r} not in the header")
    indices = []
    for number, variable in enumerate(template.variables, start=1):
        values = index_values(table, f"index_{number}")
        if not values:
            raise ValueError(f"{where}: {grid_name} has no index_{number}")
        scale = header.variable_scale(variable)
        indices.append(tuple(value * scale for value in values))

    return ArcInfo(
        related_pin=related_pin,
        pin=pin_name,
        timing_type=attribute_string(timing, "timing_type") or "combinational",
        timing_sense=attribute_string(timing, "timing_sense"),
        when=attribute_string(timing, "when"),
        grid_table=grid_name,
        variables=template.variables,
        index_1=indices[0] if indices else (),
        index_2=indices[1] if len(indices) > 1 else (),
        tables=tuple(name for name in present if name in GRID_TABLES or name.startswith("ocv_")),
    )
