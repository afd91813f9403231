"""Liberty writer with LVF tables"""

from __future__ import annotations

import math
import os
from bisect import bisect_right
from collections.abc import Mapping, Sequence
from pathlib import Path

import jinja2
import numpy as np

from ugra.kit import libheader
from ugra.kit.libheader import THRESHOLD_ATTRIBUTES, WAVEFORM_VOLTAGES, Header, driver_waveform, thresholds_from_header

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# OpenSTA 3.1.0 looks for ocv_sigma_{rise,fall}_constraiint and skips the two
# standard constraint names below without a warning. The standard names are kept.
SIGMA_TABLES = {
    "cell_rise": "ocv_sigma_cell_rise",
    "cell_fall": "ocv_sigma_cell_fall",
    "rise_transition": "ocv_sigma_rise_transition",
    "fall_transition": "ocv_sigma_fall_transition",
    "rise_constraint": "ocv_sigma_rise_constraint",
    "fall_constraint": "ocv_sigma_fall_constraint",
}
CONSTRAINT_TYPES = frozenset({
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "min_pulse_width",
})
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
SIGNIFICANT_DIGITS = 7

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)


def number(value: float) -> str:
    return format(float(value), f".{SIGNIFICANT_DIGITS}g")


# Arc checks

def _arc_label(cell_name: str, arc: Mapping) -> str:
    label = f"cell {cell_name} arc {arc.get('related_pin')}->{arc.get('pin')} ({arc.get('timing_type')}"
    if arc.get("timing_sense"):
        label += f" {arc['timing_sense']}"
    if arc.get("when"):
        label += f" when {arc['when']}"
    return label + ")"


def _axis(values, label: str, name: str) -> list[float]:
    if values is None or len(values) == 0:
        raise ValueError(f"{label}: {name} is empty")
    axis = [float(value) for value in values]
    if not all(math.isfinite(value) for value in axis):
        raise ValueError(f"{label}: {name} has a non-finite value")
    if any(upper <= lower for lower, upper in zip(axis, axis[1:])):
        raise ValueError(f"{label}: {name} is not strictly increasing")
    return axis


def _table(values, shape: tuple[int, ...], label: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not a numeric table of shape {shape} ({error})") from error
    if array.shape != shape:
        raise ValueError(f"{label}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: non-finite value")
    return array


def _prepare_arc(cell_name: str, arc: Mapping, header: Header, templates: dict) -> dict:
    label = _arc_label(cell_name, arc)
    timing_type = arc.get("timing_type") or "combinational"
    constraint = timing_type in CONSTRAINT_TYPES
    names = CONSTRAINT_TABLES if constraint else DELAY_TABLES

    # Check indices
    index_1 = _axis(arc.get("index_1"), label, "index_1")
    if constraint and not arc.get("index_2"):
        index_2 = None
        shape = (len(index_1),)
        variables = CONSTRAINT_VARIABLES[:1]
    else:
        index_2 = _axis(arc.get("index_2"), label, "index_2")
        shape = (len(index_1), len(index_2))
        variables = CONSTRAINT_VARIABLES if constraint else DELAY_VARIABLES

    # Check nominal and sigma tables
    tables = arc.get("tables") or {}
    sigmas = arc.get("sigma") or {}
    for name in list(tables) + list(sigmas):
        if name not in names:
            raise ValueError(f"{label}: {name} is not a table of a {timing_type} arc")
    for name in names:
        if name not in tables:
            raise ValueError(f"{label}: {name} is missing")
        if sigmas and name not in sigmas:
            raise ValueError(f"{label}: {SIGMA_TABLES[name]} is missing")

    kind = "constraint" if constraint else "delay"

    def grid(axis_1: list[float], axis_2: list[float] | None) -> tuple[str, list[str], tuple[int, ...]]:
        sizes = (len(axis_1),) if axis_2 is None else (len(axis_1), len(axis_2))
        name = f"ugra_{kind}_" + "x".join(str(size) for size in sizes)
        templates[name] = {
            "name": name,
            "variables": variables,
            "placeholders": [", ".join(str(position + 1) for position in range(size)) for size in sizes],
        }
        lines = [", ".join(number(value / header.variable_scale(variables[0])) for value in axis_1)]
        if axis_2 is not None:
            lines.append(", ".join(number(value / header.variable_scale(variables[1])) for value in axis_2))
        return name, lines, sizes

    template_name, index_lines, shape = grid(index_1, index_2)

    # Sigma tables may have their own, coarser indices
    sigma_grid = (template_name, index_lines, shape)
    if arc.get("sigma_index_1") is not None:
        if index_2 is None:
            raise ValueError(f"{label}: own sigma indices need a two-dimensional arc")
        sigma_grid = grid(_axis(arc["sigma_index_1"], label, "sigma_index_1"),
                          _axis(arc.get("sigma_index_2"), label, "sigma_index_2"))

    prepared = []
    for name in names:
        groups = [(name, tables[name], None, (template_name, index_lines, shape))]
        if sigmas:
            groups.append((SIGMA_TABLES[name], sigmas[name], "early_and_late", sigma_grid))
        for group, values, sigma_type, (template, lines, sizes) in groups:
            array = _table(values, sizes, f"{label} {group}")
            if sigma_type and np.any(array < 0.0):
                raise ValueError(f"{label} {group}: negative sigma")
            rows = np.atleast_2d(array / header.time_scale)
            prepared.append({
                "group": group,
                "template": template,
                "sigma_type": sigma_type,
                "indices": lines,
                "rows": [", ".join(number(value) for value in row) for row in rows],
            })

    return {
        "related_pin": arc["related_pin"],
        "timing_type": timing_type,
        "timing_sense": arc.get("timing_sense"),
        "when": arc.get("when"),
        "tables": prepared,
    }


# Cells

def _capacitance(value, label: str, header: Header) -> str:
    value = float(value)
    if not math.isfinite(value) or value < 0.0:
        raise ValueError(f"{label}: capacitance {value} is not a finite non-negative value")
    return number(value / header.cap_scale)


def _prepare_cell(cell: Mapping, header: Header, templates: dict) -> dict:
    name = cell["name"]
    area = float(cell["area"])
    if not math.isfinite(area) or area <= 0.0:
        raise ValueError(f"cell {name}: area {area} is not positive")

    pins = []
    pin_names = set()
    for pin in cell["pins"]:
        label = f"cell {name} pin {pin['name']}"
        pin_names.add(pin["name"])
        attributes = []
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if pin.get(attribute) is not None:
                attributes.append((attribute, _capacitance(pin[attribute], f"{label} {attribute}", header)))
        if pin["direction"] == "input" and pin.get("capacitance") is None:
            raise ValueError(f"{label}: input pin without capacitance")
        for attribute in ("function", "related_power_pin", "related_ground_pin"):
            if pin.get(attribute):
                attributes.append((attribute, f'"{pin[attribute]}"'))
        pins.append({
            "name": pin["name"],
            "direction": pin["direction"],
            "clock": bool(pin.get("clock")),
            "attributes": attributes,
            "arcs": [],
        })

    # Attach arcs to their pins
    by_name = {pin["name"]: pin for pin in pins}
    for arc in cell.get("arcs", []):
        label = _arc_label(name, arc)
        if arc.get("pin") not in by_name or arc.get("related_pin") not in pin_names:
            raise ValueError(f"{label}: pin or related pin is not a pin of the cell")
        by_name[arc["pin"]]["arcs"].append(_prepare_arc(name, arc, header, templates))

    for pg_pin in cell.get("pg_pins", []):
        if not all(pg_pin.get(key) for key in ("name", "pg_type", "voltage_name")):
            raise ValueError(f"cell {name}: pg_pin {pg_pin} needs name, pg_type and voltage_name")
        if pg_pin["voltage_name"] not in header.voltage_map:
            raise ValueError(f"cell {name}: pg_pin {pg_pin['name']} voltage {pg_pin['voltage_name']} is not in the voltage_map")

    return {
        "name": name,
        "area": area,
        "cell_footprint": cell.get("cell_footprint"),
        "ff": cell.get("ff"),
        "pg_pins": cell.get("pg_pins", []),
        "pins": pins,
    }


def write_library(path: str | os.PathLike, header: Header, cells: Sequence[Mapping],
                  comment_lines: Sequence[str], name: str | None = None) -> Path:
    """Write cells (values in SI) in the units and with the thresholds of header."""
    library_name = name or f"ugra_{header.default_operating_conditions}"
    for line in comment_lines:
        if "*/" in line:
            raise ValueError(f"comment line closes the comment: {line!r}")
    names = [cell["name"] for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError("a cell name appears twice")

    templates: dict[str, dict] = {}
    prepared = [_prepare_cell(cell, header, templates) for cell in cells]
    thresholds = [(attribute, number(getattr(header, attribute)))
                  for attribute in (*THRESHOLD_ATTRIBUTES, "slew_derate_from_library")]

    # Driver waveform over every input transition of the tables
    transitions = sorted({float(value) for cell in cells for arc in cell.get("arcs", [])
                          for key in ("index_1", "sigma_index_1") for value in (arc.get(key) or [])}
                         | {float(value) for cell in cells for arc in cell.get("arcs", [])
                            if (arc.get("timing_type") or "combinational") in CONSTRAINT_TYPES
                            for key in ("index_2", "sigma_index_2") for value in (arc.get(key) or [])})
    waveform = None
    if transitions:
        rows = driver_waveform(thresholds_from_header(header), transitions)
        waveform = {
            "index_1": ", ".join(number(value / header.time_scale) for value in transitions),
            "index_2": ", ".join(number(value) for value in WAVEFORM_VOLTAGES),
            "rows": [", ".join(number(value / header.time_scale) for value in row) for row in rows],
            "placeholder_1": ", ".join(str(position + 1) for position in range(len(transitions))),
            "placeholder_2": ", ".join(str(position + 1) for position in range(len(WAVEFORM_VOLTAGES))),
        }

    text = _environment.get_template("library.lib.j2").render(
        name=library_name,
        header=header,
        thresholds=thresholds,
        waveform=waveform,
        templates=list(templates.values()),
        cells=prepared,
        comment_lines=list(comment_lines),
        number=number,
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Reading back

def read_table(path: str | os.PathLike, cell: str, related_pin: str, pin: str, table_name: str,
               timing_type: str | None = None, timing_sense: str | None = None,
               when: str | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Index_1, index_2 and values of one table in SI. Index_2 is empty for a 1-D table."""
    header = libheader.read_header(path)
    cell_group = libheader.cell_group(path, cell)

    matches = []
    for pin_group in cell_group.get_groups("pin"):
        if libheader.group_argument(pin_group) != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if libheader.attribute_string(timing, "related_pin") != related_pin:
                continue
            wanted = {"timing_type": timing_type, "timing_sense": timing_sense, "when": when}
            if any(value is not None and libheader.attribute_string(timing, key) != value
                   for key, value in wanted.items()):
                continue
            matches.extend(timing.get_groups(table_name))
    label = f"{path}: cell {cell} arc {related_pin}->{pin} {table_name}"
    if not matches:
        raise KeyError(label)
    if len(matches) > 1:
        raise ValueError(f"{label}: {len(matches)} tables match, give timing_type, timing_sense or when")
    return table_arrays(matches[0], header, label)


def table_arrays(table, header: Header, label: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Index_1, index_2 and values of a parsed table group in SI."""
    template = header.templates.get(libheader.group_argument(table))
    if template is None:
        raise ValueError(f"{label}: template {libheader.group_argument(table)!r} not in the header")
    axes = []
    for position, variable in enumerate(template.variables, start=1):
        values = libheader.index_values(table, f"index_{position}")
        axes.append(np.array(values) * header.variable_scale(variable))
    rows = np.array(libheader.table_rows(table)) * header.time_scale
    index_1 = axes[0] if axes else np.array([])
    index_2 = axes[1] if len(axes) > 1 else np.array([])
    values = rows if len(index_2) else rows.reshape(-1)
    expected = (len(index_1), len(index_2)) if len(index_2) else (len(index_1),)
    if values.shape != expected:
        raise ValueError(f"{label}: values shape {values.shape}, indices give {expected}")
    return index_1, index_2, values


# Interpolation

def _lower_index(axis: Sequence[float], value: float) -> int:
    """Start of the interval used for value, the first or last one outside the axis."""
    if len(axis) < 2 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, value) - 1


def interpolate(index_1: Sequence[float], index_2: Sequence[float], values, x1: float, x2: float) -> float:
    """Bilinear inside the grid and linear beyond it from the edge interval."""
    axis_1 = [float(value) for value in index_1]
    axis_2 = [float(value) for value in index_2]
    table = np.asarray(values, dtype=float)
    if table.shape != (len(axis_1), len(axis_2)):
        raise ValueError(f"table shape {table.shape} does not match indices ({len(axis_1)}, {len(axis_2)})")

    # Degenerate axes
    i = _lower_index(axis_1, x1)
    j = _lower_index(axis_2, x2)
    if len(axis_1) == 1 and len(axis_2) == 1:
        return float(table[0, 0])
    if len(axis_1) == 1:
        t2 = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
        return float((1 - t2) * table[0, j] + t2 * table[0, j + 1])
    if len(axis_2) == 1:
        t1 = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
        return float((1 - t1) * table[i, 0] + t1 * table[i + 1, 0])

    t1 = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    t2 = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return float(
        (1 - t1) * (1 - t2) * table[i, j]
        + t1 * (1 - t2) * table[i + 1, j]
        + t1 * t2 * table[i + 1, j + 1]
        + (1 - t1) * t2 * table[i, j + 1]
    )
