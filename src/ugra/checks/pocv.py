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
from ugra.kit.function import FunctionError, parse_function
from ugra.spice.tools import STA_LIMIT_S, require_tool, run_tool

ROOT = Path(__file__).resolve().parents[3]
STA_SCRIPT = ROOT / "sta" / "pocv.tcl"
TOP = "ugra_pocv"
INSTANCE = "u1"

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


def read_arc(path: Path, cell_name: str, pin: str | None = None) -> Arc:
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

    cells = [cell for cell in library.get_groups("cell") if liberty_text(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise PocvCheckError(f"{path.name} holds {len(cells)} cells named {cell_name}")
    cell = cells[0]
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


def _off_grid(value: float | None, grid: np.ndarray, label: str) -> float:
    if value is None:
        k = min(1, len(grid) - 2)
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


def parse_pocv_report(text: str, arc: Arc, mode: str, sigma_factor: float) -> dict[str, StaArc]:
    """Arc delay per output edge from one pocv.tcl run."""
    banner = re.search(r"^ugra_pocv_mode (\S+) quantile (\S+)\s*$", text, re.M)
    if not banner:
        raise PocvCheckError("OpenSTA output has no POCV mode line")
    if banner.group(1) != mode or not math.isclose(float(banner.group(2)), sigma_factor):
        raise PocvCheckError(f"OpenSTA ran in mode {banner.group(1)} with quantile {banner.group(2)}, "
                             f"not {mode} with {sigma_factor:g}")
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
    run = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], workdir, STA_LIMIT_S, PocvCheckError)
    text = run.stdout + run.stderr
    (workdir / f"pocv_{mode}.log").write_text(text)
    problems = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if run.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or "no message"
        raise PocvCheckError(f"OpenSTA in {mode} mode failed (exit {run.returncode}): {detail}")
    return parse_pocv_report(text, arc, mode, sigma_factor), text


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
