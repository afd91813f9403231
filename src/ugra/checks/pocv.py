"""POCV read-back check"""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ugra.checks.checks import CheckError
from ugra.checks.paths import PathCheckError, liberty_text, parse_sta_report
from ugra.checks.pending import PendingError, read_pending
from ugra.kit.function import FunctionError, parse_function
from ugra.spice.tools import STA_LIMIT_S, require_tool, run_tool

ROOT = Path(__file__).resolve().parents[3]
STA_SCRIPT = ROOT / "sta" / "pocv.tcl"
SETUP_SCRIPT = ROOT / "sta" / "pocv_setup.tcl"
PENDING = ROOT / "signoff" / "pending"
TOP = "ugra_pocv"
SETUP_TOP = "ugra_pocv_setup"
INSTANCE = "u1"

FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"
CLOCK_PIN = "CLK"
DATA_PIN = "D"
OUTPUT_PIN = "Q"
CLOCK_PORT = "clk"
DATA_PORT = "d"
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
CONSTRAINT_VARIABLES = ["related_pin_transition", "constrained_pin_transition"]
SETUP_ROW = "pocv:setup_constraint_sigma"

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class PocvCheckError(CheckError):
    """A POCV check that could not run or could not decide."""


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation of a two-axis table, extrapolating from the end intervals."""
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    values = np.asarray(values, float).reshape(len(index_1), len(index_2))
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    corners = values[i:i + 2, j:j + 2]
    return float((1 - tx) * (1 - ty) * corners[0, 0] + tx * (1 - ty) * corners[1, 0]
                 + (1 - tx) * ty * corners[0, 1] + tx * ty * corners[1, 1])


def within_tolerance(reported_s: float, expected_s: float, relative: float = 0.005,
                     absolute_s: float = 0.1e-12) -> tuple[float, float, bool]:
    """Difference, allowed difference and verdict for one figure."""
    for label, value in (("reported", reported_s), ("expected", expected_s)):
        if not math.isfinite(value):
            raise PocvCheckError(f"{label} delay {value} is not a number")
    difference = reported_s - expected_s
    allowed = max(relative * abs(expected_s), absolute_s)
    return difference, allowed, abs(difference) <= allowed


# Library tables

@dataclass
class Table:
    name: str
    slews_s: np.ndarray
    loads_f: np.ndarray
    values_s: np.ndarray

    def at(self, slew_s: float, load_f: float) -> float:
        return bilinear(self.slews_s, self.loads_f, self.values_s, slew_s, load_f)


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    inputs: list[str]
    function: str
    tables: dict[str, Table]


def _unit_scale(library, path: Path) -> tuple[float, float]:
    time_unit = liberty_text(library.get("time_unit") or "").replace(" ", "").lower()
    if time_unit not in TIME_UNITS:
        raise PocvCheckError(f"{path.name} has time_unit '{time_unit}', which the check does not know")
    cap = library.get_attributes("capacitive_load_unit") if hasattr(library, "get_attributes") else None
    if not cap:
        raise PocvCheckError(f"{path.name} has no capacitive_load_unit")
    number, unit = cap[0]
    unit = liberty_text(unit).lower()
    if unit not in CAP_UNITS:
        raise PocvCheckError(f"{path.name} has capacitive load unit '{unit}', which the check does not know")
    return TIME_UNITS[time_unit], float(number) * CAP_UNITS[unit]


def _table(group, name: str, templates: dict, time_scale: float, cap_scale: float) -> Table:
    template = templates.get(liberty_text(group.args[0]) if group.args else "", {})
    variables = [template.get("variable_1"), template.get("variable_2")]
    indices = []
    for axis in ("index_1", "index_2"):
        if group.get(axis) is not None:
            indices.append(np.asarray(group.get_array(axis), float).ravel())
        elif axis in template:
            indices.append(np.asarray(template[axis], float))
        else:
            raise PocvCheckError(f"{name} has no {axis}")
    if variables == ["total_output_net_capacitance", "input_net_transition"]:
        indices.reverse()
        values = np.asarray(group.get_array("values"), float).T
    elif variables == ["input_net_transition", "total_output_net_capacitance"]:
        values = np.asarray(group.get_array("values"), float)
    else:
        raise PocvCheckError(f"{name} has template variables {variables}, not input slew and output load")
    slews, loads = indices
    if values.shape != (len(slews), len(loads)):
        raise PocvCheckError(f"{name} has {values.shape} values for a {len(slews)} x {len(loads)} grid")
    if len(slews) < 2 or len(loads) < 2:
        raise PocvCheckError(f"{name} needs at least two points on each axis")
    return Table(name, slews * time_scale, loads * cap_scale, values * time_scale)


def _open_library(path: Path):
    """Parsed library, its time and capacitance scales and its table templates."""
    path = Path(path)
    if not path.is_file():
        raise PocvCheckError(f"no Liberty library at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PocvCheckError(f"cannot parse Liberty library {path}: {error}") from error
    time_scale, cap_scale = _unit_scale(library, path)

    templates = {}
    for template in library.get_groups("lu_table_template"):
        entry = {key: liberty_text(template.get(key)) for key in ("variable_1", "variable_2")
                 if template.get(key) is not None}
        for axis in ("index_1", "index_2"):
            if template.get(axis) is not None:
                entry[axis] = [float(x) for x in np.asarray(template.get_array(axis)).ravel()]
        templates[liberty_text(template.args[0])] = entry
    return library, time_scale, cap_scale, templates


def _cell(library, path: Path, cell_name: str):
    cells = [cell for cell in library.get_groups("cell") if liberty_text(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise PocvCheckError(f"{Path(path).name} holds {len(cells)} cells named {cell_name}")
    return cells[0]


def read_arc(path: Path, cell_name: str, pin: str | None = None) -> Arc:
    library, time_scale, cap_scale, templates = _open_library(path)
    cell = _cell(library, path, cell_name)
    inputs = [liberty_text(p.args[0]) for p in cell.get_groups("pin") if liberty_text(p.get("direction")) == "input"]
    outputs = [p for p in cell.get_groups("pin")
               if liberty_text(p.get("direction")) == "output" and p.get("function") is not None]
    if len(outputs) != 1:
        raise PocvCheckError(f"{cell_name} has {len(outputs)} outputs with a function, the check needs one")
    output = outputs[0]
    pin = pin or (inputs[0] if len(inputs) == 1 else None)
    if pin not in inputs:
        raise PocvCheckError(f"{cell_name} has inputs {inputs}: name the related pin")

    timings = [t for t in output.get_groups("timing") if liberty_text(t.get("related_pin")) == pin]
    if len(timings) != 1:
        raise PocvCheckError(f"{cell_name} has {len(timings)} timing groups from {pin}, the check needs one")
    timing = timings[0]

    tables = {}
    for edge in ("rise", "fall"):
        means = timing.get_groups(f"cell_{edge}")
        if len(means) != 1:
            raise PocvCheckError(f"{cell_name} {pin} has {len(means)} cell_{edge} tables")
        tables[f"cell_{edge}"] = _table(means[0], f"cell_{edge}", templates, time_scale, cap_scale)

        # Take the late sigma, which a max path uses
        sigmas = {}
        for group in timing.get_groups(f"ocv_sigma_cell_{edge}"):
            kind = liberty_text(group.get("sigma_type") or "early_and_late")
            sigmas[kind] = group
        group = sigmas.get("late", sigmas.get("early_and_late"))
        if group is None:
            raise PocvCheckError(f"{cell_name} {pin} has no late ocv_sigma_cell_{edge} table")
        tables[f"ocv_sigma_cell_{edge}"] = _table(group, f"ocv_sigma_cell_{edge}", templates, time_scale, cap_scale)

    return Arc(cell_name, pin, liberty_text(output.args[0]), inputs, liberty_text(output.get("function")), tables)


def _off_grid(value: float | None, grid: np.ndarray, label: str, interval: int = 1) -> float:
    if value is None:
        k = min(interval, len(grid) - 2)
        return float((grid[k] + grid[k + 1]) / 2)
    if not grid[0] < value < grid[-1]:
        raise PocvCheckError(f"{label} {value:.4g} lies outside the table")
    if np.any(np.isclose(grid, value, rtol=1e-9, atol=0)):
        raise PocvCheckError(f"{label} {value:.4g} lies on a grid line")
    return float(value)


def side_values(arc: Arc) -> dict[str, int]:
    """Values of the other inputs under which the output follows the related pin."""
    others = [p for p in arc.inputs if p != arc.pin]
    try:
        function = parse_function(arc.function)
    except FunctionError as error:
        raise PocvCheckError(str(error)) from error
    for bits in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, bits))
        if function({**values, arc.pin: False}) != function({**values, arc.pin: True}):
            return {p: int(v) for p, v in values.items()}
    raise PocvCheckError(f"{arc.cell} output never follows {arc.pin}")


# OpenSTA run

@dataclass
class StaArc:
    edge: str
    delay_s: float
    row: str


def check_mode_line(text: str, mode: str, sigma_factor: float) -> None:
    """The POCV mode and quantile that the script printed must be the ones asked for."""
    banner = re.search(r"^ugra_pocv_mode (\S+) quantile (\S+)\s*$", text, re.M)
    if not banner:
        raise PocvCheckError("OpenSTA output has no POCV mode line")
    if banner.group(1) != mode or not math.isclose(float(banner.group(2)), sigma_factor):
        raise PocvCheckError(f"OpenSTA ran in mode {banner.group(1)} with quantile {banner.group(2)}, "
                             f"not {mode} with {sigma_factor:g}")


def parse_pocv_report(text: str, arc: Arc, mode: str, sigma_factor: float) -> dict[str, StaArc]:
    """Arc delay per output edge from one pocv.tcl run."""
    check_mode_line(text, mode, sigma_factor)
    arcs = {}
    for edge in ("rise", "fall"):
        try:
            paths = parse_sta_report(text, section=f"ugra_{edge}")
        except PathCheckError as error:
            raise PocvCheckError(f"{mode} {edge}: {error}") from error
        if len(paths) != 1 or len(paths[0].stages) != 1:
            raise PocvCheckError(f"{mode} {edge}: OpenSTA report is not one path through one cell")
        path, stage = paths[0], paths[0].stages[0]
        if (stage.instance, stage.cell, stage.input_pin, stage.output_pin, stage.output_edge) != \
                (INSTANCE, arc.cell, arc.pin, arc.output, edge):
            raise PocvCheckError(f"{mode} {edge}: OpenSTA reported {stage.instance}/{stage.input_pin} -> "
                                 f"{stage.output_pin} {stage.output_edge} of {stage.cell}")
        section = text[text.index(f"ugra_{edge}_begin"):text.index(f"ugra_{edge}_end")]
        row = next(line.strip() for line in section.splitlines() if f"{INSTANCE}/{arc.output} (" in line)
        arcs[edge] = StaArc(edge, stage.delay_s, row)
    return arcs


def run_sta(library: Path, arc: Arc, held: dict[str, int], slew_s: float, load_f: float,
            mode: str, sigma_factor: float, workdir: Path) -> tuple[dict[str, StaArc], str]:
    require_tool("sta", PocvCheckError)
    if not STA_SCRIPT.is_file():
        raise PocvCheckError(f"missing {STA_SCRIPT}")
    ports = arc.inputs + [arc.output]
    connections = ", ".join(f".{p}({p})" for p in ports)
    netlist = workdir / "pocv_cell.v"
    netlist.write_text(
        f"module {TOP} ({', '.join(ports)});\n"
        + "".join(f"  input {p};\n" for p in arc.inputs)
        + f"  output {arc.output};\n  {arc.cell} {INSTANCE} ({connections});\nendmodule\n")
    held_text = " ".join(f"{port} {value}" for port, value in held.items())
    script = workdir / f"pocv_{mode}.tcl"
    script.write_text(
        f"set ugra_liberty {{{Path(library).resolve()}}}\n"
        f"set ugra_netlist {{{netlist.resolve()}}}\n"
        f"set ugra_top {TOP}\n"
        f"set ugra_input {arc.pin}\n"
        f"set ugra_output {arc.output}\n"
        f"set ugra_held {{{held_text}}}\n"
        f"set ugra_input_slew_ns {slew_s * 1e9:.9g}\n"
        f"set ugra_output_load_pf {load_f * 1e12:.9g}\n"
        f"set ugra_pocv_mode {mode}\n"
        f"set ugra_sigma_factor {sigma_factor:g}\n"
        f"source {{{STA_SCRIPT}}}\n")
    text = sta_output(workdir, script, f"pocv_{mode}.log", f"OpenSTA in {mode} mode")
    return parse_pocv_report(text, arc, mode, sigma_factor), text


def sta_output(workdir: Path, script: Path, log_name: str, label: str) -> str:
    """OpenSTA on one script, its output kept in the log; an exit code, a warning or an error fails it."""
    run = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], workdir, STA_LIMIT_S, PocvCheckError)
    text = run.stdout + run.stderr
    (workdir / log_name).write_text(text)
    problems = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if run.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or "no message"
        raise PocvCheckError(f"{label} failed (exit {run.returncode}): {detail}")
    return text


# Check

@dataclass
class PocvItem:
    kind: str
    arc: str
    edge: str
    input_slew_s: float
    output_load_f: float
    mean_s: float
    sigma_s: float
    expected_s: float
    reported_s: float
    scalar_s: float
    pocv_difference_s: float
    scalar_difference_s: float
    allowed_s: float
    passed: bool
    rows: dict[str, str]


@dataclass
class PocvResult:
    cell: str
    pin: str
    output: str
    side_values: dict[str, int]
    sigma_factor: float
    items: list[PocvItem] = field(default_factory=list)
    printed: dict[str, str] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return bool(self.items) and all(item.passed for item in self.items)

    def lines(self) -> list[str]:
        return [f"{'pass' if item.passed else 'MISS'} pocv {self.cell} {item.arc} {item.edge} {item.kind}: "
                f"OpenSTA {item.reported_s * 1e12:.3f} ps, mean + {self.sigma_factor:g} sigma "
                f"{item.expected_s * 1e12:.3f} ps, POCV off {item.scalar_s * 1e12:.3f} ps against mean "
                f"{item.mean_s * 1e12:.3f} ps, allowed {item.allowed_s * 1e12:.3f} ps" for item in self.items]


def check_pocv(library: Path, workdir: Path, cell: str = "sky130_fd_sc_hd__inv_1", pin: str | None = None,
               input_slew_s: float | None = None, output_load_f: float | None = None,
               sigma_factor: float = 3.0, relative: float = 0.005, absolute_s: float = 0.1e-12) -> PocvResult:
    """Compare OpenSTA's POCV arc delay with the mean plus sigma_factor sigmas of the written tables."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    arc = read_arc(Path(library), cell, pin)
    grid = arc.tables["cell_rise"]
    slew_s = _off_grid(input_slew_s, grid.slews_s, "input slew")
    load_f = _off_grid(output_load_f, grid.loads_f, "output load")
    held = side_values(arc)
    print(f"pocv: {cell} {arc.pin} -> {arc.output} at {slew_s * 1e12:.2f} ps, {load_f * 1e15:.3f} fF, "
          f"sigma factor {sigma_factor:g}", flush=True)

    reports = {}
    result = PocvResult(cell, arc.pin, arc.output, held, sigma_factor)
    for mode in ("scalar", "normal"):
        print(f"pocv: OpenSTA in {mode} mode", flush=True)
        reports[mode], result.printed[mode] = run_sta(Path(library), arc, held, slew_s, load_f, mode,
                                                      sigma_factor, workdir)

    for edge in ("rise", "fall"):
        mean = arc.tables[f"cell_{edge}"].at(slew_s, load_f)
        sigma = arc.tables[f"ocv_sigma_cell_{edge}"].at(slew_s, load_f)
        expected = mean + sigma_factor * sigma
        reported, scalar = reports["normal"][edge].delay_s, reports["scalar"][edge].delay_s
        pocv_difference, allowed, pocv_ok = within_tolerance(reported, expected, relative, absolute_s)
        scalar_difference, scalar_allowed, scalar_ok = within_tolerance(scalar, mean, relative, absolute_s)

        # Refuse a sigma too small to tell POCV on from off
        decided = sigma > 0 and sigma_factor * sigma > max(allowed, scalar_allowed)
        item = PocvItem("delay", f"{arc.pin} -> {arc.output}", edge, slew_s, load_f, mean, sigma, expected,
                        reported, scalar, pocv_difference, scalar_difference, allowed,
                        pocv_ok and scalar_ok and decided,
                        {mode: reports[mode][edge].row for mode in reports})
        result.items.append(item)
        print(f"  {edge:4} mean {mean * 1e12:8.3f} ps  sigma {sigma * 1e12:7.3f} ps  "
              f"expected {expected * 1e12:8.3f} ps  OpenSTA normal {reported * 1e12:8.3f} ps  "
              f"scalar {scalar * 1e12:8.3f} ps  allowed {allowed * 1e12:.3f} ps", flush=True)
        for mode, row in item.rows.items():
            print(f"       OpenSTA {mode:6}: {row}", flush=True)
        if not decided:
            print(f"  {edge:4} {sigma_factor:g} sigma is not above the tolerance, so POCV on and off "
                  "cannot be told apart", flush=True)
    print(f"pocv: {cell} {arc.pin} -> {arc.output}: {'pass' if result.passed else 'FAIL'}", flush=True)
    return result


# Constraint tables

@dataclass
class ConstraintTable:
    name: str
    clock_slews_s: np.ndarray
    data_slews_s: np.ndarray
    values_s: np.ndarray

    @property
    def shape(self) -> tuple[int, int]:
        return self.values_s.shape

    def at(self, clock_slew_s: float, data_slew_s: float) -> float:
        if self.shape == (1, 1):
            return float(self.values_s[0, 0])
        return bilinear(self.clock_slews_s, self.data_slews_s, self.values_s, clock_slew_s, data_slew_s)


@dataclass
class Constraint:
    timing_type: str
    edge: str
    mean: ConstraintTable
    sigma: ConstraintTable

    def point(self) -> tuple[float, float]:
        """A one-point sigma table's own transitions, or else the middle of the grid."""
        if self.sigma.shape == (1, 1):
            return float(self.sigma.clock_slews_s[0]), float(self.sigma.data_slews_s[0])
        return float(self.mean.clock_slews_s[len(self.mean.clock_slews_s) // 2]), \
            float(self.mean.data_slews_s[len(self.mean.data_slews_s) // 2])


def _axis(values: np.ndarray, name: str, axis: str) -> np.ndarray:
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise PocvCheckError(f"{name} {axis} has a value that is not a number")
    if np.any(values < 0) or np.any(np.diff(values) <= 0):
        raise PocvCheckError(f"{name} {axis} ({', '.join(f'{x:g}' for x in values)}) is not a rising list of "
                             "transitions")
    return values


def _constraint_table(group, name: str, templates: dict, time_scale: float) -> ConstraintTable:
    template = templates.get(liberty_text(group.args[0]) if group.args else "", {})
    variables = [template.get("variable_1"), template.get("variable_2")]
    if variables != CONSTRAINT_VARIABLES:
        raise PocvCheckError(f"{name} has template variables {variables}, not {CONSTRAINT_VARIABLES}")
    indices = []
    for axis in ("index_1", "index_2"):
        if group.get(axis) is not None:
            values = np.asarray(group.get_array(axis), float).ravel()
        elif axis in template:
            values = np.asarray(template[axis], float)
        else:
            raise PocvCheckError(f"{name} has no {axis}")
        indices.append(_axis(values, name, axis))
    try:
        values = np.asarray(group.get_array("values"), float)
    except Exception as error:
        raise PocvCheckError(f"{name} has values that cannot be read: {error}") from error
    clock, data = indices
    if values.shape != (len(clock), len(data)):
        raise PocvCheckError(f"{name} has {values.shape} values for a {len(clock)} x {len(data)} grid")
    if not np.all(np.isfinite(values)):
        raise PocvCheckError(f"{name} has a value that is not a number")
    return ConstraintTable(name, clock * time_scale, data * time_scale, values * time_scale)


def _data_timings(path: Path, cell_name: str) -> tuple[dict, dict, float]:
    """Setup and hold groups of the data pin against the clock, the templates and the time scale."""
    library, time_scale, _, templates = _open_library(path)
    cell = _cell(library, path, cell_name)
    pins = [pin for pin in cell.get_groups("pin") if liberty_text(pin.args[0]) == DATA_PIN]
    if len(pins) != 1:
        raise PocvCheckError(f"{cell_name} has {len(pins)} pins named {DATA_PIN}")
    timings = {}
    for timing_type in CONSTRAINT_TYPES:
        found = [t for t in pins[0].get_groups("timing") if liberty_text(t.get("timing_type")) == timing_type]
        if len(found) != 1:
            raise PocvCheckError(f"{cell_name} pin {DATA_PIN} has {len(found)} {timing_type} groups, "
                                 "the check needs one")
        related = liberty_text(found[0].get("related_pin") or "")
        if related != CLOCK_PIN:
            raise PocvCheckError(f"{cell_name} {timing_type} on {DATA_PIN} is related to '{related}', "
                                 f"not {CLOCK_PIN}")
        timings[timing_type] = found[0]
    return timings, templates, time_scale


def _mean_table(timing, timing_type: str, edge: str, cell_name: str, templates: dict,
                time_scale: float) -> ConstraintTable:
    label = f"{cell_name} {timing_type} {edge}_constraint"
    means = timing.get_groups(f"{edge}_constraint")
    if len(means) != 1:
        raise PocvCheckError(f"{label}: {len(means)} tables, the check needs one")
    mean = _constraint_table(means[0], label, templates, time_scale)
    if min(mean.shape) < 2:
        raise PocvCheckError(f"{label} needs at least two points on each axis, has {mean.shape}")
    return mean


def constraint_table(path: Path, timing_type: str, edge: str, cell_name: str = FLIP_FLOP) -> ConstraintTable:
    """One nominal setup or hold table of the data pin, in seconds."""
    timings, templates, time_scale = _data_timings(Path(path), cell_name)
    if timing_type not in timings or edge not in ("rise", "fall"):
        raise PocvCheckError(f"no {timing_type} {edge}_constraint table is read by this check")
    return _mean_table(timings[timing_type], timing_type, edge, cell_name, templates, time_scale)


def read_constraints(path: Path, cell_name: str = FLIP_FLOP) -> dict[tuple[str, str], Constraint]:
    """Setup and hold tables of the data pin and their late sigma, in seconds, by timing type and edge.

    The nominal grid needs two points or more on each axis. The sigma table
    is either on that grid or a single point of it.
    """
    timings, templates, time_scale = _data_timings(Path(path), cell_name)
    constraints = {}
    for timing_type, timing in timings.items():
        for edge in ("rise", "fall"):
            mean = _mean_table(timing, timing_type, edge, cell_name, templates, time_scale)

            # Take the late sigma, which a setup check uses
            sigmas = {}
            for group in timing.get_groups(f"ocv_sigma_{edge}_constraint"):
                sigmas[liberty_text(group.get("sigma_type") or "early_and_late")] = group
            group = sigmas.get("late", sigmas.get("early_and_late"))
            if group is None:
                raise PocvCheckError(f"{cell_name} {timing_type} has no late ocv_sigma_{edge}_constraint table")
            sigma = _constraint_table(group, f"{cell_name} {timing_type} ocv_sigma_{edge}_constraint",
                                      templates, time_scale)
            constraint = Constraint(timing_type, edge, mean, sigma)
            _check_sigma_grid(constraint)
            if np.any(sigma.values_s <= 0):
                raise PocvCheckError(f"{sigma.name} holds a sigma that is not positive")
            constraints[(timing_type, edge)] = constraint
    return constraints


def _check_sigma_grid(constraint: Constraint) -> None:
    mean, sigma = constraint.mean, constraint.sigma
    if sigma.shape == mean.shape:
        if not (np.allclose(sigma.clock_slews_s, mean.clock_slews_s, rtol=1e-6, atol=0)
                and np.allclose(sigma.data_slews_s, mean.data_slews_s, rtol=1e-6, atol=0)):
            raise PocvCheckError(f"{sigma.name} is on another grid than {mean.name}")
        return
    if sigma.shape != (1, 1):
        raise PocvCheckError(f"{sigma.name} has shape {sigma.shape}, neither one point nor {mean.name}'s "
                             f"{mean.shape}")
    clock, data = constraint.point()
    if not (np.any(np.isclose(mean.clock_slews_s, clock, rtol=1e-6, atol=0))
            and np.any(np.isclose(mean.data_slews_s, data, rtol=1e-6, atol=0))):
        raise PocvCheckError(f"{sigma.name} stands at {clock * 1e12:.3f} ps, {data * 1e12:.3f} ps, which is not a "
                             f"point of the grid of {mean.name}")


@dataclass
class ReadBackItem:
    timing_type: str
    edge: str
    grid: tuple[int, int]
    clock_slew_s: float
    data_slew_s: float
    mean_s: float
    sigma_s: float
    pocv_s: float

    def line(self, quantile: float) -> str:
        return (f"pass pocv read-back {FLIP_FLOP} {self.timing_type} {self.edge}_constraint: "
                f"{self.grid[0]}x{self.grid[1]} grid, at CLK {self.clock_slew_s * 1e12:.1f} ps and "
                f"{DATA_PIN} {self.data_slew_s * 1e12:.1f} ps mean {self.mean_s * 1e12:.3f} ps, sigma "
                f"{self.sigma_s * 1e12:.3f} ps, mean + {quantile:g} sigma {self.pocv_s * 1e12:.3f} ps")


def read_back(library: Path, quantile: float = 3.0) -> list[ReadBackItem]:
    """Constraint tables read with liberty-parser, and the POCV constraint at the point of a one-point sigma
    table, or else at the middle of the grid."""
    if not math.isfinite(quantile) or quantile <= 0:
        raise PocvCheckError(f"quantile {quantile} is not a positive number")
    items = []
    for (timing_type, edge), constraint in read_constraints(Path(library)).items():
        clock_slew, data_slew = constraint.point()
        mean = constraint.mean.at(clock_slew, data_slew)
        sigma = constraint.sigma.at(clock_slew, data_slew)
        items.append(ReadBackItem(timing_type, edge, constraint.mean.shape, clock_slew, data_slew, mean, sigma,
                                  mean + quantile * sigma))
    return items


# OpenSTA setup run

@dataclass
class SetupReport:
    edge: str
    setup_s: float
    clock_slew_s: float
    data_slew_s: float
    row: str


_NUMBERS = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)(\S.*)$")
_SETUP_HEADING = {
    "Startpoint": f"{DATA_PORT} (input port clocked by {CLOCK_PORT})",
    "Endpoint": f"{INSTANCE} (rising edge-triggered flip-flop clocked by {CLOCK_PORT})",
    "Path Group": CLOCK_PORT,
    "Path Type": "max",
}


def _setup_rows(section: str, edge: str) -> dict[str, list[list[float]]]:
    """Numbers of each known row of one report_checks path, by the row's name."""
    mark = "^" if edge == "rise" else "v"
    known = {
        f"clock {CLOCK_PORT} (rise edge)": ("clock", 3),
        "clock network delay (ideal)": ("network", 2),
        "clock reconvergence pessimism": ("pessimism", 2),
        f"{mark} input external delay": ("input delay", 2),
        f"{mark} {DATA_PORT} (in)": ("port", 4),
        f"{mark} {INSTANCE}/{DATA_PIN} ({FLIP_FLOP})": ("data pin", 3),
        f"^ {INSTANCE}/{CLOCK_PIN} ({FLIP_FLOP})": ("clock pin", 1),
        "library setup time": ("setup", 2),
        "data arrival time": ("arrival", 1),
        "data required time": ("required", 1),
        "slack (MET)": ("slack", 1),
        "slack (VIOLATED)": ("slack", 1),
    }
    heading = {}
    rows: dict[str, list[list[float]]] = {}
    table = False
    for line in section.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if not table:
            match = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", stripped)
            if match and match.group(1) not in heading:
                heading[match.group(1)] = match.group(2)
                continue
            if stripped.split() == ["Cap", "Slew", "Delay", "Time", "Description"]:
                table = True
                continue
            raise PocvCheckError(f"cannot read OpenSTA setup {edge} line: {stripped}")
        match = _NUMBERS.match(line)
        name, count = known.get(match.group(2).strip(), (None, 0)) if match else (None, 0)
        numbers = [float(x) for x in match.group(1).split()] if match else []
        if name is None or len(numbers) != count:
            raise PocvCheckError(f"cannot read OpenSTA setup {edge} line: {stripped}")
        rows.setdefault(name, []).append(numbers)
    if heading != _SETUP_HEADING:
        raise PocvCheckError(f"OpenSTA setup {edge} path has heading {heading}, expected {_SETUP_HEADING}")
    return rows


def parse_setup_report(text: str, mode: str, sigma_factor: float) -> dict[str, SetupReport]:
    """Library setup time and the two slews per data edge from one pocv_setup.tcl run."""
    check_mode_line(text, mode, sigma_factor)
    reports = {}
    for edge in ("rise", "fall"):
        begin, end = text.find(f"ugra_setup_{edge}_begin"), text.find(f"ugra_setup_{edge}_end")
        if begin < 0 or end < begin:
            raise PocvCheckError(f"OpenSTA output has no complete setup {edge} section")
        section = text[begin:end].split("\n", 1)[1] if "\n" in text[begin:end] else ""
        if not section.strip() or "No paths found." in section:
            raise PocvCheckError(f"OpenSTA reported no setup {edge} path to {INSTANCE}/{DATA_PIN}")
        rows = _setup_rows(section, edge)
        counts = {"clock": 2, "network": 2, "pessimism": 1, "input delay": 1, "port": 1, "data pin": 1,
                  "clock pin": 1, "setup": 1, "arrival": 2, "required": 2, "slack": 1}
        wrong = [f"{len(rows.get(name, []))} '{name}'" for name, count in counts.items()
                 if len(rows.get(name, [])) != count]
        if wrong:
            raise PocvCheckError(f"OpenSTA setup {edge} path has {', '.join(wrong)} rows")

        # Check that the capture rows agree with each other
        clock_slews = {row[0] for row in rows["clock"]}
        edge_time = rows["clock pin"][0][0]
        setup_delay, required = rows["setup"][0]
        if len(clock_slews) != 1:
            raise PocvCheckError(f"OpenSTA setup {edge} path has launch and capture clock slews {clock_slews}")
        if abs(edge_time + setup_delay - required) > 2e-6 or \
                any(abs(row[0] - required) > 1e-9 for row in rows["required"]):
            raise PocvCheckError(f"OpenSTA setup {edge} path times disagree: clock at {edge_time}, setup "
                                 f"{setup_delay}, required {required}")
        values = [setup_delay, *clock_slews, rows["data pin"][0][0]]
        if not all(math.isfinite(value) for value in values):
            raise PocvCheckError(f"OpenSTA setup {edge} path has a figure that is not a number")
        row = next(line.strip() for line in section.splitlines() if "library setup time" in line)
        reports[edge] = SetupReport(edge, -setup_delay * 1e-9, clock_slews.pop() * 1e-9,
                                    rows["data pin"][0][0] * 1e-9, row)
    return reports


def run_setup_sta(library: Path, clock_slew_s: float, data_slew_s: float, mode: str, sigma_factor: float,
                  workdir: Path) -> tuple[dict[str, SetupReport], str]:
    require_tool("sta", PocvCheckError)
    if not SETUP_SCRIPT.is_file():
        raise PocvCheckError(f"missing {SETUP_SCRIPT}")
    netlist = workdir / "pocv_setup.v"
    netlist.write_text(
        f"module {SETUP_TOP} ({CLOCK_PORT}, {DATA_PORT}, q);\n  input {CLOCK_PORT};\n  input {DATA_PORT};\n"
        f"  output q;\n  {FLIP_FLOP} {INSTANCE} (.{CLOCK_PIN}({CLOCK_PORT}), .{DATA_PIN}({DATA_PORT}), "
        f".{OUTPUT_PIN}(q));\nendmodule\n")
    script = workdir / f"pocv_setup_{mode}.tcl"
    script.write_text(
        f"set ugra_liberty {{{Path(library).resolve()}}}\n"
        f"set ugra_netlist {{{netlist.resolve()}}}\n"
        f"set ugra_top {SETUP_TOP}\n"
        f"set ugra_clock {CLOCK_PORT}\n"
        f"set ugra_data {DATA_PORT}\n"
        f"set ugra_data_pin {INSTANCE}/{DATA_PIN}\n"
        f"set ugra_clock_slew_ns {clock_slew_s * 1e9:.9g}\n"
        f"set ugra_data_slew_ns {data_slew_s * 1e9:.9g}\n"
        f"set ugra_pocv_mode {mode}\n"
        f"set ugra_sigma_factor {sigma_factor:g}\n"
        f"source {{{SETUP_SCRIPT}}}\n")
    text = sta_output(workdir, script, f"pocv_setup_{mode}.log", f"OpenSTA setup run in {mode} mode")
    return parse_setup_report(text, mode, sigma_factor), text


# Setup check

@dataclass
class SetupItem:
    edge: str
    clock_slew_s: float
    data_slew_s: float
    mean_s: float
    sigma_s: float
    expected_s: float
    reported_s: float
    scalar_s: float
    allowed_s: float
    status: str
    rows: dict[str, str]

    @property
    def passed(self) -> bool:
        return self.status == "pass"

    def line(self, sigma_factor: float) -> str:
        verdicts = {"pass": "pass", "sigma left out": "MISS", "miss": "MISS", "undecided": "MISS"}
        text = (f"{verdicts[self.status]} pocv setup {FLIP_FLOP} {DATA_PIN} {self.edge} at CLK "
                f"{self.clock_slew_s * 1e12:.2f} ps, {DATA_PIN} {self.data_slew_s * 1e12:.2f} ps: OpenSTA POCV "
                f"{self.reported_s * 1e12:.3f} ps, expected mean + {sigma_factor:g} sigma "
                f"{self.expected_s * 1e12:.3f} ps (mean {self.mean_s * 1e12:.3f} ps, sigma "
                f"{self.sigma_s * 1e12:.3f} ps), POCV off {self.scalar_s * 1e12:.3f} ps, allowed "
                f"{self.allowed_s * 1e12:.3f} ps")
        notes = {"sigma left out": ", OpenSTA gave the mean and left the library's ocv_sigma_"
                                   f"{self.edge}_constraint out",
                 "undecided": f", {sigma_factor:g} sigma is not above the tolerance, so POCV on and off cannot "
                              "be told apart"}
        return text + notes.get(self.status, "")


def judge_setup(edge: str, clock_slew_s: float, data_slew_s: float, mean_s: float, sigma_s: float,
                reported_s: float, scalar_s: float, sigma_factor: float, relative: float = 0.005,
                absolute_s: float = 0.1e-12, rows: dict[str, str] | None = None) -> SetupItem:
    """Verdict on one POCV setup time: pass, sigma left out, miss or undecided."""
    expected = mean_s + sigma_factor * sigma_s
    _, allowed, pocv_ok = within_tolerance(reported_s, expected, relative, absolute_s)
    _, scalar_allowed, scalar_ok = within_tolerance(scalar_s, mean_s, relative, absolute_s)
    _, _, at_mean = within_tolerance(reported_s, mean_s, relative, absolute_s)
    if not (sigma_s > 0 and sigma_factor * sigma_s > max(allowed, scalar_allowed)):
        status = "undecided"
    elif pocv_ok and scalar_ok:
        status = "pass"
    elif at_mean and scalar_ok:
        status = "sigma left out"
    else:
        status = "miss"
    return SetupItem(edge, clock_slew_s, data_slew_s, mean_s, sigma_s, expected, reported_s, scalar_s, allowed,
                     status, rows or {})


def check_setup(library: Path, workdir: Path, clock_slew_s: float | None = None, data_slew_s: float | None = None,
                sigma_factor: float = 3.0, relative: float = 0.005, absolute_s: float = 0.1e-12) -> list[SetupItem]:
    """Compare OpenSTA's POCV setup time of the flip-flop with its mean plus sigma_factor sigmas."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    constraints = read_constraints(Path(library))
    grid = constraints[("setup_rising", "rise")].mean

    # Take the slews from different intervals, so that swapped axes show
    clock_slew = _off_grid(clock_slew_s, grid.clock_slews_s, "CLK slew", interval=0)
    data_slew = _off_grid(data_slew_s, grid.data_slews_s, "D slew", interval=1)
    print(f"pocv: {FLIP_FLOP} setup at CLK {clock_slew * 1e12:.2f} ps, {DATA_PIN} {data_slew * 1e12:.2f} ps, "
          f"sigma factor {sigma_factor:g}", flush=True)

    reports = {}
    for mode in ("scalar", "normal"):
        print(f"pocv: OpenSTA setup in {mode} mode", flush=True)
        reports[mode], _ = run_setup_sta(Path(library), clock_slew, data_slew, mode, sigma_factor, workdir)

    items = []
    for edge in ("rise", "fall"):
        normal, scalar = reports["normal"][edge], reports["scalar"][edge]
        for report in (normal, scalar):
            if not (math.isclose(report.clock_slew_s, clock_slew, rel_tol=1e-5)
                    and math.isclose(report.data_slew_s, data_slew, rel_tol=1e-5)):
                raise PocvCheckError(f"OpenSTA setup {edge} path has CLK slew {report.clock_slew_s * 1e12:.3f} ps "
                                     f"and {DATA_PIN} slew {report.data_slew_s * 1e12:.3f} ps, not the "
                                     f"{clock_slew * 1e12:.3f} ps and {data_slew * 1e12:.3f} ps it was given")
        constraint = constraints[("setup_rising", edge)]
        mean = constraint.mean.at(normal.clock_slew_s, normal.data_slew_s)
        sigma = constraint.sigma.at(normal.clock_slew_s, normal.data_slew_s)
        item = judge_setup(edge, normal.clock_slew_s, normal.data_slew_s, mean, sigma, normal.setup_s,
                           scalar.setup_s, sigma_factor, relative, absolute_s,
                           {"normal": normal.row, "scalar": scalar.row})
        items.append(item)
        print(f"  {item.line(sigma_factor)}", flush=True)
    return items


# Whole check

@dataclass
class LibraryPocvResult:
    library: Path
    sigma_factor: float
    delay: PocvResult
    setup: list[SetupItem]
    read_back: list[ReadBackItem]
    pending: Path
    held: bool = False
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.delay.passed and bool(self.read_back) and bool(self.setup) and not self.problems

    def lines(self) -> list[str]:
        lines = self.delay.lines() + [item.line(self.sigma_factor) for item in self.setup]
        lines += [item.line(self.sigma_factor) for item in self.read_back]
        if self.held:
            lines.append(f"pocv: the setup sigma that OpenSTA left out stands in {self.pending} under {SETUP_ROW}, "
                         "and the read-back of the constraint tables stands in for it")
        lines += [f"pocv: FAIL: {problem}" for problem in self.problems]
        lines.append(f"pocv: {self.library.name}: {'PASS' if self.passed else 'FAIL'}")
        return lines


def setup_row(pending: Path) -> str | None:
    """Reason of the pending row for the setup sigma that OpenSTA leaves out, or None."""
    try:
        rows = read_pending(Path(pending))
    except PendingError as error:
        raise PocvCheckError(str(error)) from error
    return next((row.reason for row in rows if row.key == SETUP_ROW), None)


def hold_setup(items: list[SetupItem], reason: str | None, pending: Path) -> list[str]:
    """Problems left once the pending row has held the setup items that only lack their sigma."""
    problems = []
    left_out = [item for item in items if item.status == "sigma left out"]
    others = [item for item in items if item.status in ("miss", "undecided")]
    if others:
        problems.append(f"OpenSTA's POCV setup time of {', '.join(item.edge for item in others)} misses mean + "
                        "sigma, which no pending row can hold")
    if left_out and reason is None:
        problems.append(f"OpenSTA left the setup sigma out ({', '.join(item.edge for item in left_out)}) and "
                        f"{pending} holds no row {SETUP_ROW}")
    if left_out and reason is not None and not reason.startswith("tool:"):
        problems.append(f"{pending} row {SETUP_ROW} must give a reason that starts with 'tool:'")
    if not left_out and reason is not None:
        problems.append(f"nothing fails under {pending} row {SETUP_ROW}, so it must be removed")
    return problems


def check_library(library: Path, workdir: Path, pending: Path = PENDING, sigma_factor: float = 3.0) -> LibraryPocvResult:
    """The inverter's POCV delay, the flip-flop's POCV setup time and the read-back of the constraint tables.

    OpenSTA's setup time that lacks only its sigma passes while the pending
    list holds the setup row with a 'tool:' reason and the read-back passes.
    """
    workdir = Path(workdir).resolve()
    delay = check_pocv(Path(library), workdir / "delay", sigma_factor=sigma_factor)
    setup = check_setup(Path(library), workdir / "setup", sigma_factor=sigma_factor)
    print("pocv: constraint tables read back with liberty-parser", flush=True)
    items = read_back(Path(library), sigma_factor)
    for item in items:
        print(f"  {item.line(sigma_factor)}", flush=True)
    reason = setup_row(pending)
    problems = hold_setup(setup, reason, pending)
    held = any(item.status == "sigma left out" for item in setup) and not problems
    return LibraryPocvResult(Path(library), sigma_factor, delay, setup, items, Path(pending), held, problems)
