"""Liberty library from the results store"""

import hashlib
import subprocess
from pathlib import Path

import numpy as np

from ugra.kit.libheader import TIMING_FIGURES, Header
from ugra.liberty import liberty
from ugra.measure.capacitance import pin_capacitances
from ugra.measure.pulse_width import load_pulse_widths
from ugra.spice.runs import CellSetup
from ugra.spice.store import STORE, StoreError, load_nominal, nominal_tables
from ugra.stats.surfaces import surface_of


def cell_model(setup: CellSetup, fit_data: dict, variation: str, store: Path = STORE,
               constraints: dict | None = None) -> dict:
    nominal = load_nominal(setup, store)
    tables = nominal_tables(setup, nominal)
    capacitances = pin_capacitances(setup, nominal)
    columns_of = setup.mismatch_columns if variation == "local" else None

    pins = []
    for pin in setup.info.pins:
        entry = {"name": pin.name, "direction": pin.direction, "related_power_pin": "VPWR",
                 "related_ground_pin": "VGND", "clock": pin.clock}
        if pin.direction == "input":
            if pin.name not in capacitances:
                raise StoreError(f"{setup.cell.name}: input {pin.name} has no measured capacitance")
            entry.update(capacitances[pin.name])
        else:
            entry["function"] = pin.function
            entry["max_capacitance"] = max(arc.index_2[-1] for arc in setup.arcs if arc.pin == pin.name)
        pins.append(entry)

    arcs = []
    for arc_index, arc in enumerate(setup.arcs):
        rows, columns = sigma_grid(setup, fit_data)
        sigma = {}
        for figure in TIMING_FIGURES:
            values = [[surface_of(fit_data, arc_index, row * len(arc.index_2) + column, figure).sigma(columns_of)
                       for column in columns] for row in rows]
            sigma[figure] = np.array(values)
        entry = {
            "related_pin": arc.related_pin,
            "pin": arc.pin,
            "timing_sense": arc.sense,
            "timing_type": arc.timing_type,
            "when": arc.when,
            "index_1": list(arc.index_1),
            "index_2": list(arc.index_2),
            "tables": {figure: tables[arc_index][figure] for figure in TIMING_FIGURES},
            "sigma": sigma,
        }
        if (len(rows), len(columns)) != (len(arc.index_1), len(arc.index_2)):
            entry["sigma_index_1"] = [arc.index_1[row] for row in rows]
            entry["sigma_index_2"] = [arc.index_2[column] for column in columns]
        arcs.append(entry)

    # Add setup and hold on D, then the clock's pulse widths, which carry no sigma yet
    if setup.flop is not None:
        if constraints is None:
            raise StoreError(f"{setup.cell.name}: a flip-flop is written with its setup and hold")
        arcs += constraint_arcs(setup, constraints)
        arcs.append(pulse_width_arc(setup, store))

    return {
        "name": setup.cell.name,
        "area": setup.info.area,
        "cell_footprint": setup.info.cell_footprint,
        "ff": None if setup.info.ff is None else {"names": list(setup.info.ff.names),
                                                  "clocked_on": setup.info.ff.clocked_on,
                                                  "next_state": setup.info.ff.next_state},
        "pg_pins": [{"name": pg.name, "pg_type": pg.pg_type, "voltage_name": pg.voltage_name}
                    for pg in setup.info.pg_pins],
        "pins": pins,
        "arcs": arcs,
    }


def sigma_grid(setup: CellSetup, fit_data: dict) -> tuple[list[int], list[int]]:
    """Rows and columns of the grid that the fit covered, which must be a whole sub-grid."""
    columns_count = len(setup.arcs[0].index_2)
    points = fit_data.get("points", list(range(len(setup.arcs[0].points))))
    rows = sorted({point // columns_count for point in points})
    columns = sorted({point % columns_count for point in points})
    if sorted(points) != sorted(row * columns_count + column for row in rows for column in columns):
        raise StoreError(f"{setup.cell.name}: the fitted points do not form a whole sub-grid")
    return rows, columns


def constraint_arcs(setup: CellSetup, constraints: dict) -> list[dict]:
    """setup_rising and hold_rising on the data pin, each on its own grid, with their sigma at the fitted point.

    constraints holds each timing group's axes (grids, CLK then D transitions), the nominal tables of
    setup_rise, setup_fall, hold_rise and hold_fall, the fitted point's transitions (sigma_at) and each
    figure's sigma there.
    """
    clock_at, data_at = constraints["sigma_at"]
    arcs = []
    for timing_type, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
        clock, data = (list(axis) for axis in constraints["grids"][timing_type])
        tables, sigma = {}, {}
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            values = np.asarray(constraints["tables"][f"{kind}_{edge}"], dtype=float)
            if values.shape != (len(clock), len(data)) or not np.isfinite(values).all():
                raise StoreError(f"{setup.cell.name}: the {kind}_{edge} table is not a finite "
                                 f"{len(clock)}x{len(data)} table")
            tables[table] = values
            if constraints["sigma"] is not None:
                sigma[table] = np.array([[float(constraints["sigma"][f"{kind}_{edge}"])]])
        arcs.append({
            "related_pin": setup.flop.clock,
            "pin": setup.flop.data,
            "timing_type": timing_type,
            "index_1": clock,
            "index_2": data,
            "tables": tables,
            "sigma": sigma,
        })
        if sigma:
            arcs[-1].update({"sigma_index_1": [clock_at], "sigma_index_2": [data_at]})
    return arcs


def pulse_width_arc(setup: CellSetup, store: Path = STORE) -> dict:
    """min_pulse_width on the clock, on its refined grid: the high pulse as rise_constraint and the low pulse as
    fall_constraint."""
    transitions, widths = load_pulse_widths(setup, store)
    return {
        "related_pin": setup.flop.clock,
        "pin": setup.flop.clock,
        "timing_type": "min_pulse_width",
        "index_1": list(transitions),
        "tables": {"rise_constraint": widths["pulse_high"], "fall_constraint": widths["pulse_low"]},
    }


POPULATIONS = {
    "local": ["ocv_sigma tables hold the local sigma of each fitted surface: the mismatch parameters alone,",
              "with the global parameters at the tt point. Use them for POCV beside corner libraries."],
    "total": ["ocv_sigma tables hold the total sigma of each fitted surface, global and mismatch parameters",
              "together. Use them only in a flow that has no corner libraries."],
}


GIT_LIMIT_S = 60
RELEASE_LINE = "Release library, written by `make run` at commit"
SAMPLE_DIGEST = "SHA-256 of the CI sample written by the same run"


def source_commit(started: str, root: Path = Path(".")) -> str:
    """The commit checked out under root, which must be the one the run started from, with no change beside it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True,
                              timeout=GIT_LIMIT_S).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                 check=True, timeout=GIT_LIMIT_S).stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        raise StoreError(f"a release names the commit that wrote it, and git cannot give it: {error}") from error
    if head != started:
        raise StoreError(f"the run started at commit {started} and HEAD is now {head}: run `make run` again")
    if changes:
        raise StoreError(f"a release names the commit that wrote it, and the tree differs from {head} "
                         f"({changes.splitlines()[0].strip()}): commit first and run `make run` again")
    return head


def sample_digest(sample: Path) -> str:
    if not sample.is_file():
        raise StoreError(f"no CI sample at {sample}: write it with `ugra lib --cells-from` before the release")
    return hashlib.sha256(sample.read_bytes()).hexdigest()


def release_lines(sample: Path, commit: str) -> list[str]:
    """Header lines of a release: the commit that wrote it and the digest of the CI sample of the same run."""
    return [f"{RELEASE_LINE} {commit}.", f"{SAMPLE_DIGEST} ({sample.name}): {sample_digest(sample)}"]



def write_cells(out: Path, header: Header, models: list[dict], method: str, variation: str, full: bool,
                release: list[str]) -> Path:
    """The library of cell models that passed their checks, with the header comment of their run."""
    if not models:
        raise StoreError("no cell to write")
    comments = [
        *release,
        f"Generated by `ugra lib --method {method} --variation {variation}{' --full' if full else ''}` from UGRA's "
        f"own ngspice runs",
        f"of {', '.join(model['name'] for model in models)}. NLDM tables are nominal runs.",
        *POPULATIONS[variation],
        "Header units, thresholds and derate are read from the kit's tt Liberty. Inputs are driven with the",
        "normalized_driver_waveform below, except the clock edges of the minimum pulse widths, which are straight",
        "ramps. Index grids start from the kit's grids and gain points where the between-point bound needs",
        "them. Do not edit.",
    ]
    return liberty.write_library(out, header, models, comments, name="ugra_tt_025C_1v80")
