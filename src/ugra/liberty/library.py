"""Liberty library from the results store"""

import hashlib
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.checks.pending import read_pending
from ugra.checks.verdicts import VERDICTS, CheckMiss, VerdictError, cell_misses, uncovered
from ugra.flow import (STORE, FlowError, load_fit, load_nominal, load_pulse_widths, load_setup, nominal_tables,
                       surface_of)
from ugra.kit.kit import Kit
from ugra.liberty import liberty
from ugra.measure.combinational import TIMING_FIGURES
from ugra.spice.runs import CellSetup


def pin_capacitances(setup: CellSetup, nominal: pd.DataFrame) -> dict[str, dict[str, float]]:
    """Charge over the swing at the middle grid point, for each input pin.

    A flip-flop's bench draws the clock's charge from CLK and the data's from D in the same transient.
    """
    vdd = setup.thresholds.vdd
    middle = len(setup.arcs[0].points) // 2
    found: dict[str, list[tuple[float, float]]] = {}
    for bench in setup.benches:
        rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == middle) & (nominal["status"] == "ok")]
        charges = {row.figure: row.value for row in rows.itertuples()}
        sources = [(bench.arc.related_pin, "charge_rise", "charge_fall")]
        if setup.flop is not None:
            sources.append((setup.flop.data, "data_charge_rise", "data_charge_fall"))
        for pin, rising, falling in sources:
            if rising not in charges or falling not in charges:
                raise FlowError(f"{setup.cell.name} pin {pin}: no nominal charge at the middle point")
            rise, fall = -charges[rising] / vdd, charges[falling] / vdd
            if not (rise > 0 and fall > 0):
                raise FlowError(f"{setup.cell.name} pin {pin}: charge has the wrong sign "
                                f"({rise:.3g} F rising, {fall:.3g} F falling)")
            found.setdefault(pin, []).append((rise, fall))

    capacitances = {}
    for pin, pairs in found.items():
        rise = float(np.mean([pair[0] for pair in pairs]))
        fall = float(np.mean([pair[1] for pair in pairs]))
        capacitances[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
    return capacitances


def cell_model(setup: CellSetup, fit_data: dict, variation: str, store: Path = STORE) -> dict:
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
                raise FlowError(f"{setup.cell.name}: input {pin.name} has no measured capacitance")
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

    # Add the clock's pulse widths, which carry no sigma yet
    if setup.flop is not None:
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
        raise FlowError(f"{setup.cell.name}: the fitted points do not form a whole sub-grid")
    return rows, columns


def pulse_width_arc(setup: CellSetup, store: Path = STORE) -> dict:
    """min_pulse_width on the clock: the high pulse as rise_constraint and the low pulse as fall_constraint."""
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
        raise FlowError(f"a release names the commit that wrote it, and git cannot give it: {error}") from error
    if head != started:
        raise FlowError(f"the run started at commit {started} and HEAD is now {head}: run `make run` again")
    if changes:
        raise FlowError(f"a release names the commit that wrote it, and the tree differs from {head} "
                        f"({changes.splitlines()[0].strip()}): commit first and run `make run` again")
    return head


def sample_digest(sample: Path) -> str:
    if not sample.is_file():
        raise FlowError(f"no CI sample at {sample}: write it with `ugra lib --cells-from` before the release")
    return hashlib.sha256(sample.read_bytes()).hexdigest()


def release_lines(sample: Path, commit: str) -> list[str]:
    """Header lines of a release: the commit that wrote it and the digest of the CI sample of the same run."""
    return [f"{RELEASE_LINE} {commit}.", f"{SAMPLE_DIGEST} ({sample.name}): {sample_digest(sample)}"]



def build_library(kit: Kit, cells: list[str], method: str, out: Path, variation: str = "local",
                  pending: Path = Path("signoff/pending"), store: Path = STORE,
                  verdicts: Path = VERDICTS, full: bool = False, sample: Path | None = None,
                  commit: str | None = None) -> tuple[Path, list[str], list[CheckMiss]]:
    """Write the cells whose checks passed; a missed cell is left out and must stand in signoff/pending.

    A release (full) takes each flip-flop's whole-grid fit and the verdicts judged on it, and with a sample
    its header names the commit that the run started from and the CI sample's SHA-256.
    """
    if variation not in POPULATIONS:
        raise FlowError(f"unknown variation {variation!r}, expected one of {', '.join(POPULATIONS)}")
    if sample is not None and not full:
        raise FlowError("a release names its CI sample, and is written on whole grids (full)")
    if sample is not None and not commit:
        raise FlowError("a release names the commit that its run started from, and none was given")
    release = release_lines(sample, source_commit(commit)) if sample is not None else []
    rows = read_pending(pending)
    models = []
    written = []
    left_out = []
    header = None
    for name in cells:
        setup = load_setup(kit, name, store)
        header = setup.header
        fit_data = load_fit(setup, method, store, full)
        misses = cell_misses(kit, setup, fit_data, variation, verdicts, full)
        if misses:
            missing = uncovered(misses, rows)
            if missing:
                needed = "\n".join(f"  {miss.row()}" for miss in missing)
                raise VerdictError(f"{setup.cell.name} missed its checks and {pending} does not hold "
                                   f"{'it' if len(missing) == 1 else 'them'} with the measured error:\n{needed}")
            left_out += misses
            continue
        models.append(cell_model(setup, fit_data, variation, store))
        written.append(setup.cell.name)
    if header is None or not models:
        raise FlowError("no cell to write")
    comments = [
        *release,
        f"Generated by `ugra lib --method {method} --variation {variation}{' --full' if full else ''}` from UGRA's "
        f"own ngspice runs",
        f"of {', '.join(written)}. NLDM tables are nominal runs.",
        *POPULATIONS[variation],
        "Header units, thresholds and derate are read from the kit's tt Liberty. Index grids start from its",
        "grids and gain points where the between-point bound needs them. Do not edit.",
    ]
    path = liberty.write_library(out, header, models, comments, name="ugra_tt_025C_1v80")
    return path, written, left_out
