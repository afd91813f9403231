"""Characterisation, Monte Carlo and fit jobs over the results store"""

import dataclasses
import itertools
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.checks.pending import read_pending
from ugra.checks.checks import heldout_error
from ugra.checks.constraints import ConstraintFigure, reference_sizes, run_reference, surface_kurtosis
from ugra.checks.verdicts import (VERDICTS, CheckMiss, VerdictError, arc_misses, cell_misses, digest, load_verdict,
                                  uncovered)
from ugra.kit.kit import Kit, resolve_cell, short_name
from ugra.kit.variation import zero_gauss_terms
from ugra.liberty import library
from ugra.measure import capacitance, clock_to_output, constraints, pulse_width, search
from ugra.measure.benches import setup_cell
from ugra.measure.capacitance import CapacitanceReport
from ugra.measure.clock_to_output import FlopWindow, point_window
from ugra.measure.flop_capacitance import check_flop_capacitance
from ugra.spice.runs import CellSetup, arc_values, run_job, with_grid
from ugra.spice.session import SessionError
from ugra.spice.store import (STORE, StoreError, all_point_indices, cell_dir, cell_grid, check_point_indices,
                              fit_path, fit_point_indices, grid_stamp, load_fit, load_nominal, mc_dir, scope_suffix,
                              screen_dir, stored_grid, varied_names)
from ugra.stats import designs
from ugra.stats import screen as screening
from ugra.stats.surfaces import Surface, capped_count, curved_least, curved_samples, fit_capped, fit_curved

# Refinement rounds of the index grids, and the share of the between-point bound that triggers one
REFINE_ROUNDS = 3
REFINE_SHARE = 0.8
BETWEEN_PERCENT = 5.0
BETWEEN_PS = 2.0

# Grid points per shard of a nominal run, so that its sessions can run side by side
NOMINAL_POINTS = 40

# Samples per shard, so that a stopped job loses at most one shard a worker
SHARD_SAMPLES = {"char": 1, "mc": 25, "sobol": 8, "heldout": 10}


def embed(setup: CellSetup, design: np.ndarray) -> np.ndarray:
    """Rows over the varied parameters, as rows over every parameter with the others at zero."""
    full = np.zeros((len(design), len(setup.parameters)))
    full[:, setup.varied_columns] = design
    return full


def doubled(axis: tuple[float, ...]) -> tuple[float, ...]:
    """The axis with the arithmetic middle of every interval added."""
    middles = [(low + high) / 2 for low, high in zip(axis, axis[1:])]
    return tuple(value for pair in zip(axis, middles + [None]) for value in pair if value is not None)


@dataclass(frozen=True)
class Miss:
    """A point of the doubled grid, and the grid intervals that its interpolation spans."""

    row: int | None
    column: int | None
    arc: int
    figure: str
    ratio: float
    fine_row: int
    fine_column: int


def between_misses(fine: pd.DataFrame, rows: int, columns: int, share: float = REFINE_SHARE) -> list[Miss]:
    """Points between grid points where interpolation of the grid misses by more than share of the bound.

    fine holds arc values (arc, point, figure, value) on the doubled grid of a rows x columns grid, whose
    even points are the grid itself.
    """
    fine_columns = 2 * columns - 1
    misses = []
    for (arc, figure), group in fine.groupby(["arc", "figure"]):
        values = dict(zip(group["point"], group["value"]))
        if len(values) != (2 * rows - 1) * fine_columns:
            raise StoreError(f"arc {arc} {figure}: {len(values)} values on a doubled grid of "
                             f"{(2 * rows - 1) * fine_columns} points")
        table = np.array([values[point] for point in range(len(values))], dtype=float).reshape(2 * rows - 1, fine_columns)
        if not np.all(np.isfinite(table)):
            raise StoreError(f"arc {arc} {figure}: a nominal value is missing on the doubled grid")
        for a, b, ratio in grid_misses(table, share):
            misses.append(Miss(a // 2 if a % 2 else None, b // 2 if b % 2 else None, int(arc), figure, ratio, a, b))
    return misses


def grid_misses(table: np.ndarray, share: float = REFINE_SHARE) -> list[tuple[int, int, float]]:
    """Fine row, fine column and share of the bound of each point of a doubled grid's table where
    interpolation of the grid's own (even) points misses by more than share of the between-point bound.

    At an edge middle the interpolation is the mean of the two grid neighbours, and at a cell centre the mean
    of the four corners. A table of one column is a grid of one axis.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] % 2 == 0 or table.shape[1] % 2 == 0:
        raise StoreError(f"a doubled grid has an odd number of points on each axis, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise StoreError("a value is missing on the doubled grid")
    misses = []
    for a, b in itertools.product(range(table.shape[0]), range(table.shape[1])):
        if a % 2 == 0 and b % 2 == 0:
            continue
        neighbours = table[a - a % 2:a + a % 2 + 1:2, b - b % 2:b + b % 2 + 1:2]
        value = table[a, b]
        error = abs(float(neighbours.mean()) - value)
        limit = max(BETWEEN_PERCENT / 100 * abs(value), BETWEEN_PS * 1e-12)
        if error > share * limit:
            misses.append((a, b, error / limit))
    return misses


def _nominal(setup: CellSetup, folder: Path, workers: int, charges: bool, windows: dict | None = None) -> pd.DataFrame:
    zero = np.zeros(len(setup.parameters))
    records = run_job(setup, folder, [(0, zero)], all_point_indices(setup), workers, SHARD_SAMPLES["char"],
                      charges=charges, points_per_shard=NOMINAL_POINTS, windows=windows)
    failed = records[records["status"] != "ok"]
    if len(failed):
        first = failed.iloc[0]
        raise StoreError(f"{setup.cell.name}: {len(failed)} nominal measures failed, first {first.figure} "
                         f"at point {first.point}: {first.reason}")
    return records


def char(kit: Kit, cell: str, workers: int, store: Path = STORE, search_grids: Path | None = None) -> pd.DataFrame:
    """Nominal tables on the kit's grid, refined where the between-point bound needs more points.

    A flip-flop's setup, hold and pulse-width grids are refined in the same way, unless search_grids names a
    library whose grids of the cell are taken as they are.
    """
    setup = setup_cell(kit, resolve_cell(cell))
    folder = cell_dir(setup, store)
    index_1, index_2 = cell_grid(setup)

    # Run a flip-flop's own grid first, whose points then set the windows of the points between them
    kit_grid = None
    if setup.flop is not None:
        kit_grid = _nominal(setup, folder / "char", workers, charges=True)

    for round_index in range(REFINE_ROUNDS + 1):
        # Simulate the grid with every interval halved
        fine_setup = with_grid(setup, doubled(index_1), doubled(index_2))
        windows = None
        if kit_grid is not None and round_index == 0:
            windows = between_windows(setup, kit_grid, fine_setup)
        fine = _nominal(fine_setup, folder / f"doubled{round_index}", workers, charges=False, windows=windows)
        misses = between_misses(arc_values(fine_setup, fine), len(index_1), len(index_2))
        if not misses:
            break
        worst = max(misses, key=lambda miss: miss.ratio)
        fine_arc = fine_setup.arcs[worst.arc]
        where = (f"{worst.figure} of {fine_arc.related_pin}->{fine_arc.pin}, slew "
                 f"{fine_arc.index_1[worst.fine_row] * 1e12:.4g} ps, load {fine_arc.index_2[worst.fine_column] * 1e15:.4g} fF")

        # Stop when the last round still misses the bound itself
        if round_index == REFINE_ROUNDS:
            if worst.ratio > 1.0:
                raise StoreError(f"{setup.cell.name}: after {REFINE_ROUNDS} refinements interpolation still misses "
                                 f"the between-point bound, {worst.ratio:.2f} of it at {where}")
            print(f"{setup.cell.name}: kept with {len(misses)} points above {REFINE_SHARE:g} of the between-point "
                  f"bound, worst {worst.ratio:.2f} of it at {where}")
            break

        # Split each interval that a miss spans
        rows = sorted({miss.row for miss in misses if miss.row is not None})
        columns = sorted({miss.column for miss in misses if miss.column is not None})
        print(f"{setup.cell.name}: {len(misses)} points off by more than {REFINE_SHARE:g} of the between-point "
              f"bound, worst {worst.ratio:.2f} of it at {where}; splitting {len(rows)} slew and "
              f"{len(columns)} load intervals")
        index_1 = tuple(sorted(set(index_1) | {(index_1[row] + index_1[row + 1]) / 2 for row in rows}))
        index_2 = tuple(sorted(set(index_2) | {(index_2[column] + index_2[column + 1]) / 2 for column in columns}))

    # Characterise on the grid that passed
    if kit_grid is not None and (index_1, index_2) == cell_grid(setup):
        records = kit_grid
    else:
        records = _nominal(with_grid(setup, index_1, index_2), folder / "char", workers, charges=True)
    (folder / "grid.json").write_text(json.dumps({"index_1": index_1, "index_2": index_2, "models": setup.models}))

    # Search the clock's pulse widths of a flip-flop, each clock transition in a session of its own
    if setup.flop is not None:
        zero = [(0, np.zeros(len(setup.parameters)))]
        transitions = range(len(pulse_width.pulse_transitions(setup.flop)))
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            parts = list(pool.map(lambda point: pulse_width.pulse_widths(
                setup.flop, folder / "pulse" / f"transition{point}", zero, 1, points=[point]), transitions))
        pulses = pd.concat(parts, ignore_index=True).sort_values(["sample", "point", "figure"])
        pulses.to_csv(folder / "pulse" / "records.csv", index=False)
        failed = pulses[pulses["status"] != "ok"]
        if len(failed):
            first = failed.iloc[0]
            raise StoreError(f"{setup.cell.name}: the nominal {first.figure} search at transition {first.point} "
                             f"failed: {first.reason}")

        # Search setup and hold on the kit's constraint grid, after forgetting the tables of an earlier char
        for path in (folder / "pulse" / "tables.json", constraint_dir(setup, store) / "tables.json"):
            path.unlink(missing_ok=True)
        constraint_records = nominal_constraint_job(setup, workers, store)

        # Refine the search tables as the NLDM grids are refined, or take a library's grids. The pulse widths
        # search a few CLK transitions a round, so the setup and hold rounds run beside them.
        given = None if search_grids is None else library_search_grids(setup, search_grids)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(refine_pulse_widths, setup, pulses, workers, store, given),
                    pool.submit(refine_constraints, setup, constraint_records, workers, store, given)]
            for job in jobs:
                job.result()
    return records


# Search tables of a flip-flop, each timing group with its figures on one grid
PULSE_GROUPS = {"min_pulse_width": pulse_width.PULSES}
CONSTRAINT_GROUPS = {"setup_rising": ("setup_rise", "setup_fall"), "hold_rising": ("hold_rise", "hold_fall")}


def femtoseconds(value: float) -> int:
    """A transition as a whole number of femtoseconds, the key of a searched point."""
    return int(round(value * 1e15))


def _split(axis: tuple[float, ...], intervals: set[int]) -> tuple[float, ...]:
    return tuple(sorted(set(axis) | {(axis[index] + axis[index + 1]) / 2 for index in intervals}))


def refine_searches(name: str, groups: dict[str, tuple[str, ...]], axes: dict[str, tuple[tuple, tuple]],
                    known: dict[tuple[str, int, int], float], search) -> tuple[dict, dict]:
    """Grids of searched tables, each refined until interpolation meets the between-point bound.

    Each round searches the points of every open group's doubled grid that known lacks, in one call of
    search(folder name, wanted), where wanted maps (index_1, index_2) in s to the figures needed there and
    the answer maps (figure, index_1, index_2) to a value. A group whose interpolation misses by more than
    REFINE_SHARE of the bound has intervals split as attributed_intervals gives them, and after REFINE_ROUNDS
    rounds a miss of the bound itself fails, as on the NLDM grids. A grid of one axis has (0.0,) as its
    second. The grids come back with every value searched.
    """
    axes = dict(axes)
    known = dict(known)
    open_groups = sorted(groups)
    for round_index in range(REFINE_ROUNDS + 1):
        # Search the doubled grids' missing points
        fine = {group: (doubled(axes[group][0]), doubled(axes[group][1])) for group in open_groups}
        wanted = {}
        for group in open_groups:
            for first, second in itertools.product(*fine[group]):
                for figure in groups[group]:
                    if (figure, femtoseconds(first), femtoseconds(second)) not in known:
                        wanted.setdefault((first, second), set()).add(figure)
        if wanted:
            print(f"{name}: round {round_index} of the search tables, {len(wanted)} points between the grids' "
                  f"points", flush=True)
            for (figure, first, second), value in search(f"between{round_index}", wanted).items():
                known[(figure, femtoseconds(first), femtoseconds(second))] = float(value)

        # Judge each group's interpolation on its doubled grid
        for group in list(open_groups):
            index_1, index_2 = fine[group]
            misses, rows, columns = [], set(), set()
            for figure in groups[group]:
                try:
                    table = np.array([[known[(figure, femtoseconds(first), femtoseconds(second))]
                                       for second in index_2] for first in index_1])
                except KeyError as error:
                    raise StoreError(f"{name}: the {figure} search gave no value at {error}") from error
                found = grid_misses(table)
                misses += [(figure, a, b, ratio) for a, b, ratio in found]
                split = attributed_intervals(table, found)
                rows |= split[0]
                columns |= split[1]
            if not misses:
                open_groups.remove(group)
                continue
            figure, a, b, ratio = max(misses, key=lambda miss: miss[3])
            where = f"{figure} at {index_1[a] * 1e12:.4g} ps" + (f", {index_2[b] * 1e12:.4g} ps"
                                                                 if len(index_2) > 1 else "")
            if round_index == REFINE_ROUNDS:
                if ratio > 1.0:
                    raise StoreError(f"{name}: after {REFINE_ROUNDS} refinements interpolation of {group} still "
                                     f"misses the between-point bound, {ratio:.2f} of it at {where}")
                print(f"{name}: {group} kept with {len(misses)} points above {REFINE_SHARE:g} of the between-point "
                      f"bound, worst {ratio:.2f} of it at {where}")
                open_groups.remove(group)
                continue
            print(f"{name}: {group} has {len(misses)} points off by more than {REFINE_SHARE:g} of the between-point "
                  f"bound, worst {ratio:.2f} of it at {where}; splitting {len(rows)} and {len(columns)} intervals",
                  flush=True)
            axes[group] = (_split(axes[group][0], rows), _split(axes[group][1], columns))
        if not open_groups:
            break
    return axes, known


def attributed_intervals(table: np.ndarray, misses: list[tuple[int, int, float]],
                         share: float = REFINE_SHARE) -> tuple[set[int], set[int]]:
    """Intervals of each axis to split for the misses of one doubled grid's table.

    An edge middle splits the interval that it lies in. A cell centre splits the interval of each axis along
    which it misses the mean of its two neighbours on that axis by more than share of the bound, and both when
    it misses along neither, so that a table curved along one axis gains points on that axis alone. A
    search costs about as much as a whole NLDM sample, which is why the searched tables split more sparingly
    than the NLDM grids, whose cell centres split both intervals.
    """
    rows, columns = set(), set()
    for a, b, _ in misses:
        if a % 2 and b % 2:
            value = table[a, b]
            limit = share * max(BETWEEN_PERCENT / 100 * abs(value), BETWEEN_PS * 1e-12)
            along_rows = abs(value - (table[a - 1, b] + table[a + 1, b]) / 2) > limit
            along_columns = abs(value - (table[a, b - 1] + table[a, b + 1]) / 2) > limit
            if along_rows or not along_columns:
                rows.add(a // 2)
            if along_columns or not along_rows:
                columns.add(b // 2)
        elif a % 2:
            rows.add(a // 2)
        else:
            columns.add(b // 2)
    return rows, columns


def given_searches(name: str, groups: dict[str, tuple[str, ...]], axes: dict[str, tuple[tuple, tuple]],
                   given: dict[str, tuple[tuple, tuple]], known: dict[tuple[str, int, int], float],
                   search) -> tuple[dict, dict]:
    """Given grids, which must hold the starting axes, with the values that known lacks searched in one call."""
    known = dict(known)
    wanted = {}
    for group, figures in groups.items():
        if group not in given:
            raise StoreError(f"{name}: no {group} grid is given")
        for start, axis in zip(axes[group], given[group]):
            if not {femtoseconds(value) for value in start} <= {femtoseconds(value) for value in axis}:
                raise StoreError(f"{name}: the given {group} grid does not hold the kit's indices")
        for first, second in itertools.product(*given[group]):
            for figure in figures:
                if (figure, femtoseconds(first), femtoseconds(second)) not in known:
                    wanted.setdefault((first, second), set()).add(figure)
    if wanted:
        print(f"{name}: {len(wanted)} points of the given search grids", flush=True)
        for (figure, first, second), value in search("given", wanted).items():
            known[(figure, femtoseconds(first), femtoseconds(second))] = float(value)
    missing = [(figure, first, second) for group, figures in groups.items() for figure in figures
               for first, second in itertools.product(*given[group])
               if (figure, femtoseconds(first), femtoseconds(second)) not in known]
    if missing:
        raise StoreError(f"{name}: the {missing[0][0]} search gave no value at {missing[0][1]:.4g} s, "
                         f"{missing[0][2]:.4g} s")
    return {group: given[group] for group in groups}, known


def library_search_grids(setup: CellSetup, path: Path) -> dict[str, tuple[tuple, tuple]]:
    """A library's min_pulse_width, setup_rising and hold_rising grids of the flip-flop, each shared by its
    rise_constraint and fall_constraint."""
    flop = setup.flop
    pins = {"min_pulse_width": (flop.clock, flop.clock), "setup_rising": (flop.clock, flop.data),
            "hold_rising": (flop.clock, flop.data)}
    grids = {}
    for group, (related, pin) in pins.items():
        found = []
        for table in ("rise_constraint", "fall_constraint"):
            try:
                index_1, index_2, _ = library.liberty.read_table(path, setup.cell.name, related, pin, table,
                                                                 timing_type=group)
            except (KeyError, ValueError, OSError) as error:
                raise StoreError(f"{path}: no {group} {table} of {setup.cell.name}: {error}") from error
            found.append((tuple(float(value) for value in index_1),
                          tuple(float(value) for value in index_2) or (0.0,)))
        if found[0] != found[1]:
            raise StoreError(f"{path}: the {group} rise_constraint and fall_constraint of {setup.cell.name} are on "
                             f"different grids")
        grids[group] = found[0]
    return grids


def searched_tables(groups: dict[str, tuple[str, ...]], axes: dict[str, tuple[tuple, tuple]],
                    known: dict[tuple[str, int, int], float]) -> dict[str, np.ndarray]:
    return {figure: np.array([[known[(figure, femtoseconds(first), femtoseconds(second))] for second in axes[group][1]]
                              for first in axes[group][0]])
            for group, figures in groups.items() for figure in figures}


def search_grids(name: str, groups: dict[str, tuple[str, ...]], start: dict[str, tuple[tuple, tuple]],
                 known: dict[tuple[str, int, int], float], search,
                 given: dict | None) -> tuple[dict, dict[str, np.ndarray]]:
    """Each group's grid, refined from start or given, and each figure's table on it."""
    if given is None:
        axes, known = refine_searches(name, groups, start, known, search)
    else:
        axes, known = given_searches(name, groups, start, given, known, search)
    return axes, searched_tables(groups, axes, known)


def refine_pulse_widths(setup: CellSetup, pulses: pd.DataFrame, workers: int, store: Path = STORE,
                        given: dict | None = None) -> None:
    """The pulse-width grid, refined from the kit's CLK transitions and their searches or given, stored with its
    tables."""
    transitions = pulse_width.pulse_transitions(setup.flop)
    folder = cell_dir(setup, store) / "pulse"
    zero = [(0, np.zeros(len(setup.parameters)))]
    known = {(row.figure, femtoseconds(transitions[int(row.point)]), 0): float(row.value)
             for row in pulses[(pulses["sample"] == 0) & pulses["figure"].isin(pulse_width.PULSES)].itertuples()}

    # Search each new CLK transition in a session of its own
    def search(name: str, wanted: dict) -> dict:
        between = sorted(first for first, _ in wanted)
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            parts = list(pool.map(lambda transition: pulse_width.pulse_widths(
                setup.flop, folder / "between" / f"transition{femtoseconds(transition)}fs", zero, 1,
                transitions=(transition,)), between))
        found = {}
        for transition, part in zip(between, parts):
            rows = part[(part["sample"] == 0) & part["figure"].isin(pulse_width.PULSES)]
            failed = rows[rows["status"] != "ok"]
            if len(failed) or len(rows) != len(pulse_width.PULSES):
                reason = failed.iloc[0]["reason"] if len(failed) else "a pulse is missing"
                raise StoreError(f"{setup.cell.name}: the nominal pulse search at CLK transition "
                                 f"{transition * 1e12:.4g} ps failed: {reason}")
            found.update({(row.figure, transition, 0.0): float(row.value) for row in rows.itertuples()})
        return found

    axes, tables = search_grids(setup.cell.name, PULSE_GROUPS, {"min_pulse_width": (transitions, (0.0,))}, known,
                                search, given)
    (folder / "tables.json").write_text(json.dumps({
        "models": setup.models, "transitions": list(transitions), "refined": given is None,
        "index_1": list(axes["min_pulse_width"][0]),
        "tables": {figure: table[:, 0].tolist() for figure, table in tables.items()}}))


def refine_constraints(setup: CellSetup, nominal: pd.DataFrame, workers: int, store: Path = STORE,
                       given: dict | None = None) -> None:
    """Setup and hold grids, refined from the kit's grid and its searches or given, stored with their tables."""
    grid = constraints.constraint_grid(setup.flop)
    folder = constraint_dir(setup, store)
    known = {}
    for row in nominal[nominal["sample"] == 0].itertuples():
        clock, data = grid.slews(int(row.point))
        known[(row.figure, femtoseconds(clock), femtoseconds(data))] = float(row.value)

    # Search every new point's figures in one session
    def search(name: str, wanted: dict) -> dict:
        searched = nominal_searches(setup, constraints.nominal_at(setup.flop, folder / name, wanted, workers))
        return {(row.figure, row.clock, row.data): float(row.value) for row in searched.itertuples()}

    axes, tables = search_grids(setup.cell.name, CONSTRAINT_GROUPS,
                                {group: (grid.clock, grid.data) for group in CONSTRAINT_GROUPS}, known, search, given)
    (folder / "tables.json").write_text(json.dumps({
        "models": setup.models, "clock": list(grid.clock), "data": list(grid.data), "refined": given is None,
        "grids": {group: {"index_1": list(first), "index_2": list(second)} for group, (first, second) in axes.items()},
        "tables": {figure: table.tolist() for figure, table in tables.items()}}))


def between_windows(setup: CellSetup, nominal: pd.DataFrame, fine_setup: CellSetup) -> dict[int, dict]:
    """Windows of a flip-flop's doubled grid from the nominal runs of the grid's own points.

    A point takes the longest settling time and the shortest step of the grid points around it, so that its
    window holds the slowest neighbour's edges and resolves the fastest neighbour's.
    """
    rows, columns = (len(axis) for axis in cell_grid(setup))
    fine_columns = 2 * columns - 1
    figures = {}
    for row in nominal[(nominal["status"] == "ok") & (nominal["bench"] == 0)].itertuples():
        figures.setdefault(int(row.point), {})[row.figure] = row.value
    arc = fine_setup.arcs[0]
    windows = {}
    for point, (a, b) in enumerate(arc.points):
        around = [row * columns + column for row in {a // 2, (a + 1) // 2} for column in {b // 2, (b + 1) // 2}]
        found = [point_window(setup.flop, arc.index_1[a], arc.index_2[b], figures.get(index, {})) for index in around]
        windows[point] = {0: FlopWindow(max(window.settle for window in found), min(window.step for window in found),
                                        {})}
    if len(windows) != (2 * rows - 1) * fine_columns:
        raise StoreError(f"{setup.cell.name}: {len(windows)} windows for a doubled grid of {(2 * rows - 1) * fine_columns} points")
    return windows


def load_setup(kit: Kit, cell: str, store: Path = STORE) -> CellSetup:
    """The cell on the grid that its nominal run settled; a flip-flop varies the union of its kept lists."""
    setup = stored_grid(setup_cell(kit, resolve_cell(cell)), store)
    if setup.flop is not None:
        setup = replace(setup, varied=kept_columns(setup, store))
    return setup


def kept_columns(setup: CellSetup, store: Path = STORE) -> list[int]:
    """Columns of the union of the screening's kept lists, in parameter order."""
    short = short_name(setup.cell.name)
    path = screen_dir(setup.cell.name, store) / "kept.json"
    if not path.is_file():
        raise StoreError(f"no screening of {short}: run `ugra screen {short} {setup.flop.clock} {setup.flop.output} "
                         f"--budget N` first, because its Monte Carlo and fits vary the kept parameters alone")
    kept, stamp = screening.load_kept(path)
    if stamp.get("models") != setup.models:
        raise StoreError(f"{path} was screened on other kit or derived device models: run `ugra screen` again")
    names = set(kept)
    unknown = sorted(names - set(setup.parameters))
    if unknown or not names:
        raise StoreError(f"{path}: kept parameters {unknown or 'none'} are not parameters of {setup.cell.name}")
    return [column for column, name in enumerate(setup.parameters) if name in names]


def mc(kit: Kit, cell: str, samples: int, seed: int, workers: int, store: Path = STORE,
       variation: str = "total", full: bool = False) -> pd.DataFrame:
    """Monte Carlo at the check points, over every parameter or over the mismatch block alone."""
    setup = load_setup(kit, cell, store)
    job_dir = mc_dir(setup, seed, variation, store, full)
    points = check_point_indices(setup, full)
    nominal = load_nominal(setup, store)
    varied = setup.varied_columns
    if variation == "local":
        local = [position for position, column in enumerate(varied) if column in setup.mismatch_columns]
        design = embed(setup, designs.monte_carlo_block(len(varied), local, samples, seed))
    else:
        design = embed(setup, designs.monte_carlo(len(varied), samples, seed))
    records = run_job(setup, job_dir, list(enumerate(design)), points, workers, SHARD_SAMPLES["mc"],
                      nominal=nominal)
    stamp = {"variation": variation, "seed": seed, "samples": samples, "grid": grid_stamp(setup),
             "models": setup.models, "varied": varied_names(setup), "points": points}
    (job_dir / "stamp.json").write_text(json.dumps(stamp))
    return records


def fit(kit: Kit, cell: str, method: str, rank: int | None, samples: int, workers: int,
        store: Path = STORE, full: bool = False) -> dict:
    """Surfaces over the varied parameters, each capped at the parameters that the sample count determines."""
    setup = load_setup(kit, cell, store)
    varied = setup.varied_columns

    # Cap the surfaces of a screened cell; any other cell needs the method's least samples
    cap = len(varied) if setup.varied is None else min(len(varied), capped_count(method, samples, rank))
    designs.check_sample_count(method, cap, samples, rank)
    design = embed(setup, designs.sobol_normal(len(varied), samples))
    nominal = load_nominal(setup, store)
    points = fit_point_indices(setup, full)
    records = run_job(setup, cell_dir(setup, store) / f"sobol{scope_suffix(setup, full)}", list(enumerate(design)),
                      points, workers, SHARD_SAMPLES["sobol"], nominal=nominal)
    values = arc_values(setup, records)

    surfaces = {}
    left_out = {}
    failed_samples = sorted(set(values.loc[values["failed"] > 0, "sample"]))
    for (arc, point, figure), group in values.groupby(["arc", "point", "figure"]):
        group = group[group["failed"] == 0].sort_values("sample")
        X = design[group["sample"].to_numpy()][:, varied]
        surface, kept, share = fit_capped(method, X, group["value"].to_numpy(), rank, cap)
        surface = surface.padded([varied[column] for column in kept], len(setup.parameters))
        surfaces.setdefault(str(arc), {}).setdefault(str(point), {})[figure] = surface.to_dict()
        left_out.setdefault(figure, []).append(share)

    # Report the variance that capped surfaces leave out
    if cap < len(varied):
        print(f"{setup.cell.name}: each surface keeps the {cap} strongest of {len(varied)} varied parameters; "
              f"the share of linear and curvature variance left out is at most "
              + ", ".join(f"{max(shares):.2%} of {figure}" for figure, shares in sorted(left_out.items())))

    result = {
        "cell": setup.cell.name,
        "method": method,
        "rank": rank,
        "samples": samples,
        "failed_samples": failed_samples,
        "parameters": setup.parameters,
        "varied": varied_names(setup),
        "cap": cap,
        "left_out": {figure: max(shares) for figure, shares in left_out.items()},
        "points": points,
        "grid": grid_stamp(setup),
        "models": setup.models,
        "surfaces": surfaces,
    }
    fit_path(setup, method, store, full).write_text(json.dumps(result))
    return result


def heldout_runs(setup: CellSetup, count: int, workers: int, store: Path = STORE,
                 full: bool = False) -> tuple[np.ndarray, pd.DataFrame]:
    """Runs at the held-out points of the cell as load_setup gave it, at its check points."""
    nominal = load_nominal(setup, store)
    points = embed(setup, designs.heldout_points(len(setup.varied_columns), count))
    records = run_job(setup, cell_dir(setup, store) / f"heldout{scope_suffix(setup, full)}", list(enumerate(points)),
                      check_point_indices(setup, full), workers, SHARD_SAMPLES["heldout"], nominal=nominal)
    return points, arc_values(setup, records)


SCREEN_SHARD_SAMPLES = 2


def screen(kit: Kit, cell: str, clock: str, output: str, budget: int, seed: int, workers: int,
           report: Path | None = None, store: Path = STORE) -> tuple[screening.Screening, int]:
    """Rank every parameter by its effect on clk-to-q, setup and energy at the reference point, within the budget."""
    cell_name = resolve_cell(cell)
    setup = clock_to_output.setup_flop(kit, cell_name, clock, output)
    count = len(setup.parameters)
    if budget < count + 2:
        raise StoreError(f"a screening budget of {budget} runs is too small for {count} parameters: one run sets "
                         f"the search windows and the smallest design takes {count + 1}, so the least budget is "
                         f"{count + 2}")
    folder = screen_dir(cell_name, store)

    # Set the windows from a nominal run with wide ones, which counts against the budget
    window, spent = screen_window(setup, folder, budget)
    design = screening.screening_design(count, budget - spent, seed)
    print(f"{cell_name} {clock}->{output}: {design.kind} screening of {count} parameters in {design.runs} runs, "
          f"{spent} spent on the windows, budget {budget}")

    # Run every row with the same windows, the nominal row among them
    rows = [(index, design.rows[index]) for index in range(design.runs)]
    records = search.run_flop_job(setup, folder / f"{design.kind}_s{seed}", rows, workers,
                                      SCREEN_SHARD_SAMPLES, window, budget=budget - spent)
    spent += records.attrs["runs"]

    # Refuse a failed run, naming it
    responses = {}
    for response in search.RESPONSES:
        rows_of = records[records["figure"] == response].set_index("sample")
        missing = [index for index in range(design.runs) if index not in rows_of.index]
        if missing:
            raise StoreError(f"{cell_name}: run {missing[0]} has no {response}")
        bad = rows_of[rows_of["status"] != "ok"]
        if len(bad):
            raise StoreError(f"{cell_name}: run {bad.index[0]} failed {response}: {bad.iloc[0].reason}; "
                             f"{spent} of {budget} runs spent")
        responses[response] = rows_of.loc[list(range(design.runs)), "value"].to_numpy(dtype=float)

    result = screening.screen(setup.parameters, design, responses)
    command = screen_command(cell_name, clock, output, budget, seed)
    stamp = {"command": command, "cell": cell_name, "clock": clock, "output": output, "budget": budget,
             "kind": design.kind, "seed": seed, "spent": spent, "models": setup.models,
             "point": dataclasses.asdict(setup.point)}
    screening.save_kept(folder / "kept.json", result, stamp)

    # Write the report, and the kept lists beside it for CI to take
    report = report or Path("reports") / f"screen_{short_name(cell_name)}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.with_suffix(".json").write_bytes((folder / "kept.json").read_bytes())
    screening.write_report(report, result, cell=cell_name, command=command, seed=seed, spent=spent, budget=budget,
                           units=search.UNITS, not_exposed=zero_gauss_terms(kit),
                           conditions=search.conditions(setup),
                           nominal={response: values[0] for response, values in responses.items()})
    return result, spent


def screen_command(cell_name: str, clock: str, output: str, budget: int, seed: int) -> str:
    return f"ugra screen {short_name(cell_name)} {clock} {output} --budget {budget} --seed {seed}"


def screen_window(setup, folder: Path, budget: int | None = None) -> tuple:
    """Windows of the screening rows from a nominal run with wide ones, and the runs that it spent."""
    zero = [(0, np.zeros(len(setup.parameters)))]
    nominal = search.run_flop_job(setup, folder / "nominal", zero, 1, 1, search.first_window(setup),
                                      budget=budget)
    failed = nominal[nominal["status"] != "ok"]
    if len(failed):
        raise StoreError(f"{setup.cell.name}: the nominal sample failed {failed.iloc[0].figure}: "
                         f"{failed.iloc[0].reason}")
    return search.nominal_window(setup, dict(zip(nominal["figure"], nominal["value"]))), nominal.attrs["runs"]


def take_screen(kit: Kit, cell: str, clock: str, output: str, budget: int, seed: int, source: Path,
                store: Path = STORE) -> tuple[list[str], dict]:
    """Put a committed screen's kept lists into the store, where they must come from this very command."""
    cell_name = resolve_cell(cell)
    setup = clock_to_output.setup_flop(kit, cell_name, clock, output)
    if not source.is_file():
        raise StoreError(f"{source} does not exist")
    kept, stamp = screening.load_kept(source)
    wanted = {"command": screen_command(cell_name, clock, output, budget, seed), "cell": cell_name,
              "clock": clock, "output": output, "budget": budget, "seed": seed, "models": setup.models}
    differing = [key for key, value in wanted.items() if stamp.get(key) != value]
    if differing:
        key = differing[0]
        raise StoreError(f"{source} was screened with {key} {stamp.get(key)!r}, not {wanted[key]!r}: run "
                         f"`{wanted['command']}` and commit its kept list again")
    unknown = sorted(set(kept) - set(setup.parameters))
    if unknown:
        raise StoreError(f"{source}: kept parameters {unknown} are not parameters of {cell_name}")
    target = screen_dir(cell_name, store) / "kept.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(source.read_bytes())
    return kept, stamp


def check_screen(kit: Kit, cell: str, workers: int, store: Path = STORE) -> list[screening.EffectCheck]:
    """Each response's strongest screened effect against one factor at plus and minus one sigma."""
    cell_name = resolve_cell(cell)
    folder = screen_dir(cell_name, store)
    path = folder / "kept.json"
    if not path.is_file():
        raise StoreError(f"no screening of {short_name(cell_name)}: run `ugra screen` first")
    _, stamp = screening.load_kept(path)
    setup = clock_to_output.setup_flop(kit, cell_name, stamp["clock"], stamp["output"])
    if stamp.get("models") != setup.models:
        raise StoreError(f"{path} was screened on other kit or derived device models: run `ugra screen` again")
    effects = screening.load_effects(path)

    # Take the screen's own windows, running its nominal sample where the kept list was committed
    window, _ = screen_window(setup, folder)

    # Run every strongest parameter at plus and minus one sigma
    names = sorted({screening.strongest_parameter(values) for values in effects.values()},
                   key=setup.parameters.index)
    rows = []
    for name in names:
        for sign in (1.0, -1.0):
            vector = np.zeros(len(setup.parameters))
            vector[setup.parameters.index(name)] = sign
            rows.append((len(rows), vector))
    print(f"{cell_name}: {len(rows)} one-factor runs of {', '.join(names)}")
    records = search.run_flop_job(setup, folder / "one_factor", rows, workers, 1, window)
    failed = records[records["status"] != "ok"]
    if len(failed):
        raise StoreError(f"{cell_name}: one-factor run {failed.iloc[0]['sample']} failed {failed.iloc[0].figure}: "
                         f"{failed.iloc[0].reason}")
    values = records.pivot(index="sample", columns="figure", values="value")
    direct = {response: {name: float(values.loc[2 * index, response] - values.loc[2 * index + 1, response]) / 2
                         for index, name in enumerate(names)} for response in effects}
    return screening.compare_effects(effects, direct)


def check_capacitance(kit: Kit, cell: str, store: Path = STORE) -> CapacitanceReport:
    """The written pin capacitance of the stored nominal tables against the capacitor of equal driver delay."""
    setup = stored_grid(setup_cell(kit, resolve_cell(cell)), store)
    nominal = load_nominal(setup, store)
    if setup.flop is None:
        return capacitance.check_capacitance(kit, setup, nominal, store)
    return check_flop_capacitance(kit, setup, nominal, store)


def build_library(kit: Kit, cells: list[str], method: str, out: Path, variation: str = "local",
                  pending: Path = Path("signoff/pending"), store: Path = STORE,
                  verdicts: Path = VERDICTS, full: bool = False, sample: Path | None = None,
                  commit: str | None = None, cells_from: Path | None = None) -> tuple[Path, list[str], list[CheckMiss]]:
    """Write the cells whose checks passed; a missed cell is left out and must stand in signoff/pending.

    A release (full) takes each flip-flop's whole-grid fit and the verdicts judged on it, and with a sample
    its header names the commit that the run started from and the CI sample's SHA-256. The cells of a list
    file (cells_from) are each loaded before any is judged, so that a cell the store lacks names the file.
    """
    if variation not in library.POPULATIONS:
        raise StoreError(f"unknown variation {variation!r}, expected one of {', '.join(library.POPULATIONS)}")
    if sample is not None and not full:
        raise StoreError("a release names its CI sample, and is written on whole grids (full)")
    if sample is not None and not commit:
        raise StoreError("a release names the commit that its run started from, and none was given")
    setups = []
    for name in cells:
        try:
            setups.append(load_setup(kit, name, store))
        except StoreError as error:
            if cells_from is None:
                raise
            raise StoreError(f"{cells_from} names {name}, which the store cannot give: {error}") from error
    release = library.release_lines(sample, library.source_commit(commit)) if sample is not None else []
    rows = read_pending(pending)
    models = []
    written = []
    left_out = []
    header = None

    # Judge each cell's verdicts before its model is built
    for setup in setups:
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
        constraint_model = None
        if setup.flop is not None:
            if sample is not None:
                require_refined(setup, store)
            misses = constraint_misses(kit, setup, variation, pending, verdicts, store)
            if misses:
                left_out += misses
                continue
            constraint_model = constraint_tables(setup, variation, store)
        models.append(library.cell_model(setup, fit_data, variation, store, constraint_model))
        written.append(setup.cell.name)
    path = library.write_cells(out, header, models, method, variation, full, release)
    return path, written, left_out


__all__ = ["StoreError", "SessionError", "char", "mc", "fit", "heldout_runs", "screen", "check_screen"]


# Setup and hold

# Constraint searches a shard, and the screening sigmas that a fit sample's window spans each side
CONSTRAINT_SHARD_SAMPLES = 4
WINDOW_SIGMAS = 4.0

# The paired reference draws the mismatch parameters with this seed, and the second method another
CONSTRAINT_SEED = 11
PLAIN_SEED = 12
PLAIN_SAMPLES = 200
PLAIN_FIGURE = "setup_rise"


def constraint_dir(setup: CellSetup, store: Path = STORE) -> Path:
    return cell_dir(setup, store) / "constraints"


def nominal_constraint_job(setup: CellSetup, workers: int, store: Path = STORE) -> pd.DataFrame:
    """Nominal setup and hold on the kit's grid; a search that still misses after its reruns fails char."""
    folder = constraint_dir(setup, store) / "nominal"
    searched = nominal_searches(setup, constraints.nominal_constraints(setup.flop, folder, workers))
    grid = constraints.constraint_grid(setup.flop)
    stamp = {"models": setup.models, "clock": list(grid.clock), "data": list(grid.data)}
    (folder / "stamp.json").write_text(json.dumps(stamp))
    return searched


def nominal_searches(setup: CellSetup, records: pd.DataFrame) -> pd.DataFrame:
    """The setup and hold searches of nominal records, of which none may have failed."""
    searched = records[records["figure"].isin(constraints.CONSTRAINTS)]
    failed = searched[searched["status"] != "ok"]
    if len(failed):
        first = failed.iloc[0]
        raise StoreError(f"{setup.cell.name}: the nominal {first.figure} search at CLK {first.clock * 1e12:.4g} ps "
                         f"and D {first.data * 1e12:.4g} ps failed: {first.reason}")
    return searched


def load_constraint_nominal(setup: CellSetup, store: Path = STORE) -> tuple[constraints.ConstraintGrid,
                                                                            dict[str, np.ndarray]]:
    """Nominal constraint tables of a flip-flop, refused when stale or incomplete."""
    folder = constraint_dir(setup, store) / "nominal"
    stamp_path, records_path = folder / "stamp.json", folder / "records.csv"
    if not stamp_path.is_file() or not records_path.is_file():
        raise StoreError(f"{setup.cell.name}: no nominal setup and hold in the store; run `ugra char "
                         f"{short_name(setup.cell.name)}` first")
    grid = constraints.constraint_grid(setup.flop)
    stamp = json.loads(stamp_path.read_text())
    wanted = {"models": setup.models, "clock": list(grid.clock), "data": list(grid.data)}
    if stamp != wanted:
        raise StoreError(f"{stamp_path} was made on other models or another grid; run `ugra char` again")
    records = pd.read_csv(records_path)
    tables = {}
    for figure in constraints.CONSTRAINTS:
        rows = records[(records["figure"] == figure) & (records["sample"] == 0)].set_index("point")
        values = np.full(grid.points, np.nan)
        for point in range(grid.points):
            if point in rows.index and rows.loc[point, "status"] == "ok":
                values[point] = float(rows.loc[point, "value"])
        if not np.isfinite(values).all():
            raise StoreError(f"{records_path}: {figure} lacks a value at constraint point "
                             f"{int(np.flatnonzero(~np.isfinite(values))[0])}")
        tables[figure] = values.reshape(len(grid.clock), len(grid.data))
    return grid, tables


def constraint_lists(setup: CellSetup, store: Path = STORE) -> dict[str, list[int]]:
    """Columns of each constraint's kept list from the screen in the store."""
    path = screen_dir(setup.cell.name, store) / "kept.json"
    if not path.is_file():
        raise StoreError(f"no screening of {short_name(setup.cell.name)} in the store: run `ugra screen` first")
    lists = screening.load_constraint_lists(path)
    columns = {}
    for figure in constraints.CONSTRAINTS:
        if figure not in lists:
            raise StoreError(f"{path} holds no constraint list for {figure}")
        unknown = sorted(set(lists[figure]) - set(setup.parameters))
        if unknown:
            raise StoreError(f"{path}: {figure} keeps {unknown}, which are not parameters of {setup.cell.name}")
        columns[figure] = [setup.parameters.index(name) for name in lists[figure]]
    return columns


def _screen_sigmas(setup: CellSetup, lists: dict[str, list[int]], store: Path) -> tuple[dict, dict]:
    """Each constraint's root-sum-square screened effect, over every parameter and over those its list leaves out."""
    effects = screening.load_effects(screen_dir(setup.cell.name, store) / "kept.json")
    whole, left = {}, {}
    for figure, columns in lists.items():
        values = effects[figure]
        kept = {setup.parameters[column] for column in columns}
        whole[figure] = float(np.sqrt(sum(value * value for value in values.values())))
        left[figure] = float(np.sqrt(sum(value * value for name, value in values.items() if name not in kept)))
    return whole, left


def fit_constraints(kit: Kit, cell: str, workers: int, store: Path = STORE) -> dict:
    """Setup and hold surfaces at the middle of the constraint grid, each over its own kept list.

    Every sample varies the union of the four lists and is searched for all four constraints, so that one
    design serves them. Each surface is quadratic in its list's two strongest parameters and linear in the rest.
    """
    setup = load_setup(kit, cell, store)
    if setup.flop is None:
        raise StoreError(f"{setup.cell.name} has no setup or hold")
    grid, nominal = load_constraint_nominal(setup, store)
    lists = constraint_lists(setup, store)
    union = sorted({column for columns in lists.values() for column in columns})
    count = max(curved_samples(len(columns)) for columns in lists.values())
    design = np.zeros((count, len(setup.parameters)))
    design[:, union] = designs.sobol_normal(len(union), count)

    # Centre each window on the nominal value, with a half-width from the screened effects
    whole, _ = _screen_sigmas(setup, lists, store)
    middle = np.unravel_index(grid.middle, (len(grid.clock), len(grid.data)))
    centres = {figure: np.full(count, nominal[figure][middle]) for figure in constraints.CONSTRAINTS}
    half_widths = {figure: WINDOW_SIGMAS * whole[figure] for figure in constraints.CONSTRAINTS}
    records = constraints.constraint_searches(setup.flop, constraint_dir(setup, store) / "fit",
                                              list(enumerate(design)), grid.middle, centres, half_widths, workers,
                                              CONSTRAINT_SHARD_SAMPLES)

    surfaces, failed = {}, {}
    for figure in constraints.CONSTRAINTS:
        rows = records[records["figure"] == figure].set_index("sample")
        good = [index for index in range(count) if index in rows.index and rows.loc[index, "status"] == "ok"]
        failed[figure] = [index for index in range(count) if index not in good]
        columns = lists[figure]
        least = curved_least(len(columns))
        if len(good) < least:
            raise StoreError(f"{setup.cell.name}: {figure} has {len(good)} searched samples of {count}, fewer than "
                             f"the {least} that its surface needs")
        X = design[good][:, columns]
        y = rows.loc[good, "value"].to_numpy(dtype=float)
        surfaces[figure] = fit_curved(X, y).padded(columns, len(setup.parameters)).to_dict()
        print(f"{setup.cell.name}: {figure} surface over {len(columns)} parameters from {len(good)} of {count} "
              f"samples")

    result = {
        "cell": setup.cell.name,
        "method": "curved",
        "samples": count,
        "failed_samples": failed,
        "parameters": setup.parameters,
        "lists": {figure: [setup.parameters[column] for column in columns] for figure, columns in lists.items()},
        "point": grid.middle,
        "grid": {"clock": list(grid.clock), "data": list(grid.data)},
        "models": setup.models,
        "surfaces": surfaces,
    }
    (constraint_dir(setup, store) / "fit.json").write_text(json.dumps(result))
    return result


def load_constraint_fit(setup: CellSetup, store: Path = STORE) -> dict:
    """The constraint surfaces in the store, refused when made on other models, grid or lists."""
    path = constraint_dir(setup, store) / "fit.json"
    short = short_name(setup.cell.name)
    if not path.is_file():
        raise StoreError(f"{setup.cell.name}: no setup and hold surfaces; run `ugra constraints fit {short}` first")
    data = json.loads(path.read_text())
    grid = constraints.constraint_grid(setup.flop)
    lists = {figure: [setup.parameters[column] for column in columns]
             for figure, columns in constraint_lists(setup, store).items()}
    if (data.get("models") != setup.models or data.get("grid") != {"clock": list(grid.clock), "data": list(grid.data)}
            or data.get("lists") != lists or data.get("parameters") != setup.parameters):
        raise StoreError(f"{path} was fitted on other models, grid or kept lists; run `ugra constraints fit "
                         f"{short}` again")
    return data


def constraint_surface(fit_data: dict, figure: str) -> Surface:
    try:
        return Surface.from_dict(fit_data["surfaces"][figure])
    except KeyError as error:
        raise StoreError(f"the constraint fit has no {figure} surface") from error


def reference_draws(setup: CellSetup, count: int, seed: int = CONSTRAINT_SEED) -> np.ndarray:
    """Mismatch-only draws over every mismatch parameter, nested in their count."""
    return designs.monte_carlo_block(len(setup.parameters), setup.mismatch_columns, count, seed)


def check_constraints(kit: Kit, cell: str, workers: int, store: Path = STORE,
                      seed: int = CONSTRAINT_SEED) -> list:
    """The paired reference of each constraint's local sigma, and its draws as held-out points.

    Each draw is searched around the surface's prediction. The window's half-width is four times the
    screened effect that the surface's list leaves out, and at least the held-out bound at the prediction,
    so that a draw which the held-out check would pass lies inside it before any rerun.
    """
    setup = load_setup(kit, cell, store)
    fit_data = load_constraint_fit(setup, store)
    lists = constraint_lists(setup, store)
    _, left = _screen_sigmas(setup, lists, store)
    surfaces = {figure: constraint_surface(fit_data, figure) for figure in constraints.CONSTRAINTS}
    folder = constraint_dir(setup, store) / f"reference_s{seed}"
    results = {}

    def searched(size: int) -> pd.DataFrame:
        # Search the draws in nested chunks, so that a larger reference reuses every smaller one
        parts, start = [], 0
        for end in reference_sizes():
            if start >= size:
                break
            draws = reference_draws(setup, end, seed)[start:end]
            indices = list(range(start, end))
            centres = {figure: surface.predict(draws) for figure, surface in surfaces.items()}
            half_widths = {figure: max(WINDOW_SIGMAS * left[figure],
                                       float(np.max([heldout_error(value, value)[1] for value in centres[figure]])))
                           for figure in constraints.CONSTRAINTS}
            parts.append(constraints.constraint_searches(setup.flop, folder / f"draws{start}", list(zip(indices, draws)),
                                                         fit_data["point"], centres, half_widths, workers,
                                                         CONSTRAINT_SHARD_SAMPLES))
            start = end
        return pd.concat(parts, ignore_index=True)

    cache = {}

    def draw_of(figure: str):
        def draw(size: int):
            if size not in cache:
                cache[size] = searched(size)
            records = cache[size]
            rows = records[(records["figure"] == figure) & (records["sample"] < size)].set_index("sample")
            if sorted(rows.index) != list(range(size)):
                raise StoreError(f"{setup.cell.name}: the reference of {figure} lacks draws")
            points = reference_draws(setup, size, seed)
            predicted = surfaces[figure].predict(points)
            failed = (rows.loc[list(range(size)), "status"] != "ok").to_numpy()
            values = rows.loc[list(range(size)), "value"].to_numpy(dtype=float)
            return values, predicted, failed
        return draw

    grid = constraints.constraint_grid(setup.flop)
    row, column = divmod(int(fit_data["point"]), len(grid.data))
    for figure in constraints.CONSTRAINTS:
        surface = surfaces[figure]
        sigma_f = surface.sigma(setup.mismatch_columns)
        kurtosis = surface_kurtosis(surface, setup.mismatch_columns)
        label = ConstraintFigure(setup.cell.name, f"{setup.flop.clock}->{setup.flop.data}", f"({row},{column})",
                                 figure)
        results[figure] = run_reference(label, draw_of(figure), sigma_f, kurtosis)
    return setup, fit_data, results


def load_constraint_tables(setup: CellSetup, store: Path = STORE) -> tuple[dict[str, tuple], dict[str, np.ndarray]]:
    """Each timing group's refined grid and each constraint's table on it, refused when stale or incomplete."""
    path = constraint_dir(setup, store) / "tables.json"
    if not path.is_file():
        raise StoreError(f"{setup.cell.name}: no refined setup and hold tables in the store; run `ugra char "
                         f"{short_name(setup.cell.name)}` first")
    data = json.loads(path.read_text())
    grid = constraints.constraint_grid(setup.flop)
    if (data.get("models"), data.get("clock"), data.get("data")) != (setup.models, list(grid.clock), list(grid.data)):
        raise StoreError(f"{path} was made on other models or another kit grid; run `ugra char` again")
    grids, tables = {}, {}
    for group, figures in CONSTRAINT_GROUPS.items():
        found = (data.get("grids") or {}).get(group) or {}
        axes = (tuple(found.get("index_1") or ()), tuple(found.get("index_2") or ()))
        for axis, kit in zip(axes, (grid.clock, grid.data)):
            if not set(kit) <= set(axis) or list(axis) != sorted(set(axis)):
                raise StoreError(f"{path}: the {group} grid does not hold the kit's indices in order")
        grids[group] = axes
        for figure in figures:
            table = np.asarray((data.get("tables") or {}).get(figure, []), dtype=float)
            if table.shape != (len(axes[0]), len(axes[1])) or not np.isfinite(table).all():
                raise StoreError(f"{path}: {figure} is not a finite {len(axes[0])}x{len(axes[1])} table")
            tables[figure] = table
    return grids, tables


def require_refined(setup: CellSetup, store: Path = STORE) -> None:
    """A release takes only search tables that `ugra char` refined, never those of given grids."""
    for path in (cell_dir(setup, store) / "pulse" / "tables.json", constraint_dir(setup, store) / "tables.json"):
        if not path.is_file() or json.loads(path.read_text()).get("refined") is not True:
            raise StoreError(f"{path} holds no tables that `ugra char {short_name(setup.cell.name)}` refined (it "
                             f"was run with --search-grids, or not at all), so a release cannot be written from it")


def constraint_tables(setup: CellSetup, variation: str, store: Path = STORE) -> dict:
    """Refined setup and hold tables, and each figure's sigma at the fitted point, for the Liberty writer."""
    grid = constraints.constraint_grid(setup.flop)
    grids, tables = load_constraint_tables(setup, store)
    fit_data = load_constraint_fit(setup, store)

    # Only the local sigma has a reference, so a library of the total population carries no constraint sigma
    sigma = None
    if variation == "local":
        sigma = {figure: constraint_surface(fit_data, figure).sigma(setup.mismatch_columns)
                 for figure in constraints.CONSTRAINTS}
    return {"grids": grids, "tables": tables, "sigma": sigma, "sigma_at": grid.slews(int(fit_data["point"]))}


def constraint_misses(kit: Kit, setup: CellSetup, variation: str, pending: Path, folder: Path = VERDICTS,
                      store: Path = STORE) -> list[CheckMiss]:
    """Misses of the setup and hold verdicts of the current constraint fit; a held-out miss is never held."""
    short = short_name(setup.cell.name)
    command = f"ugra check constraints {short}"
    fit_data = load_constraint_fit(setup, store)
    current = digest(fit_data)
    misses = []
    checks = ("heldout_constraints", "sigma_constraints") if variation == "local" else ("heldout_constraints",)
    for check in checks:
        verdict = load_verdict(folder, f"{check}_{short}")
        if verdict is None:
            raise VerdictError(f"{setup.cell.name}: no {check} verdict, so it cannot be written; run `{command}` first")
        stamp = verdict["stamp"]
        if stamp.get("fit") != current:
            raise VerdictError(f"{setup.cell.name}: the {check} verdict judged another constraint fit; run "
                               f"`{command}` again")
        if stamp.get("seed") != CONSTRAINT_SEED or stamp.get("variation") != "local":
            raise VerdictError(f"{setup.cell.name}: the {check} verdict judged {stamp.get('variation')} draws of seed "
                               f"{stamp.get('seed')}, not the local draws of seed {CONSTRAINT_SEED}")
        draws = stamp.get("draws") or {}
        short_of = [figure for figure in constraints.CONSTRAINTS if draws.get(figure, 0) < reference_sizes()[0]]
        if short_of:
            raise VerdictError(f"{setup.cell.name}: the {check} verdict judged {short_of[0]} on "
                               f"{draws.get(short_of[0], 0)} draws, fewer than {reference_sizes()[0]}")
        if verdict["passed"]:
            continue
        if check == "heldout_constraints":
            raise VerdictError(f"{setup.cell.name}: the setup and hold surfaces missed the held-out bound, an "
                               f"accuracy gate that no pending row can hold")
        found = arc_misses(setup.cell.name, check, verdict["items"])
        if not found:
            raise VerdictError(f"{setup.cell.name}: the {check} verdict failed with no missed item")
        missing = uncovered(found, read_pending(pending))
        if missing:
            needed = "\n".join(f"  {miss.row()}" for miss in missing)
            raise VerdictError(f"{setup.cell.name} missed its setup and hold sigma and {pending} does not hold it "
                               f"with the measured error:\n{needed}")
        misses += found
    return misses


def plain_constraint_mc(kit: Kit, cell: str, figure: str, samples: int, seed: int, workers: int,
                        store: Path = STORE) -> list[str]:
    """A plain Monte Carlo of one constraint's local sigma at the fitted point, the second method beside the
    paired reference. Its windows are those of the fit, centred on the nominal value."""
    setup = load_setup(kit, cell, store)
    if figure not in constraints.CONSTRAINTS:
        raise StoreError(f"{figure} is not one of {', '.join(constraints.CONSTRAINTS)}")
    grid, nominal = load_constraint_nominal(setup, store)
    fit_data = load_constraint_fit(setup, store)
    lists = constraint_lists(setup, store)
    whole, _ = _screen_sigmas(setup, lists, store)
    draws = designs.monte_carlo_block(len(setup.parameters), setup.mismatch_columns, samples, seed)
    middle = divmod(int(fit_data["point"]), len(grid.data))
    records = constraints.constraint_searches(
        setup.flop, constraint_dir(setup, store) / f"plain_{figure}_s{seed}", list(enumerate(draws)),
        fit_data["point"], {figure: np.full(samples, nominal[figure][middle])},
        {figure: WINDOW_SIGMAS * whole[figure]}, workers, CONSTRAINT_SHARD_SAMPLES, figures=(figure,))
    rows = records[records["figure"] == figure]
    failed = rows[rows["status"] != "ok"]
    if len(failed) or len(rows) != samples:
        raise StoreError(f"{setup.cell.name}: {len(failed)} of {samples} plain {figure} samples failed or are "
                         f"missing, so no sigma is given")
    values = rows["value"].to_numpy(dtype=float)
    sigma = float(np.std(values, ddof=1))
    centred = values - values.mean()
    kurtosis = float(np.mean(centred ** 4) / np.mean(centred ** 2) ** 2)
    error = sigma * float(np.sqrt((kurtosis - 1) / (4 * samples)))
    surface = constraint_surface(fit_data, figure)
    return [f"{setup.cell.name} {figure} plain Monte Carlo, local, {samples} samples, seed {seed}: sigma "
            f"{sigma * 1e12:.3f} ps, standard error {error * 1e12:.3f} ps (sample kurtosis {kurtosis:.3f}), mean "
            f"{values.mean() * 1e12:.3f} ps",
            f"the written local sigma is {surface.sigma(setup.mismatch_columns) * 1e12:.3f} ps, "
            f"{(sigma - surface.sigma(setup.mismatch_columns)) / error:+.2f} standard errors from this one"]


# The written library's constraint sigma and nominal value at the fitted point, one a figure
LIBRARY_CONSTRAINT_NOMINAL = 1e-15


def check_library_constraints(kit: Kit, cell: str, lib: Path, folder: Path = VERDICTS,
                              store: Path = STORE) -> list:
    """The library's setup and hold sigma against the paired reference of the sigma verdict, its nominal value
    at the same point against the store, so that a swapped edge, a doubled sigma or a table of the other
    constraint is caught where it was written, and each whole table against the store's refined one."""
    from ugra.checks.checks import Item
    from ugra.checks.constraints import SIGMA_BOUND
    setup = load_setup(kit, cell, store)
    short = short_name(setup.cell.name)
    verdict = load_verdict(folder, f"sigma_constraints_{short}")
    if verdict is None:
        raise VerdictError(f"{setup.cell.name}: no sigma_constraints verdict; run `ugra check constraints {short}` "
                           f"first")
    fit_data = load_constraint_fit(setup, store)
    if verdict["stamp"].get("fit") != digest(fit_data):
        raise VerdictError(f"{setup.cell.name}: the sigma_constraints verdict judged another constraint fit")
    references = {item["figure"]: item["reference"] for item in verdict["items"]}
    grid, tables = load_constraint_nominal(setup, store)
    refined = load_constraint_tables(setup, store)
    row, column = divmod(int(fit_data["point"]), len(grid.data))
    items = []
    for figure in constraints.CONSTRAINTS:
        timing_type, table = constraints.TABLES[figure]
        if figure not in references:
            raise VerdictError(f"{setup.cell.name}: the sigma_constraints verdict has no {figure}")
        index_1, index_2, sigma = library.liberty.read_table(lib, setup.cell.name, setup.flop.clock,
                                                             setup.flop.data, f"ocv_sigma_{table}",
                                                             timing_type=timing_type)
        where = f"{lib}: {timing_type} ocv_sigma_{table}"
        if sigma.shape != (1, 1) or not np.allclose([index_1[0], index_2[0]], [grid.clock[row], grid.data[column]],
                                                    rtol=1e-6):
            raise StoreError(f"{where} is not one value at CLK {grid.clock[row]:.4g} s and D {grid.data[column]:.4g} s")
        written = float(sigma[0, 0])
        error = abs(written - references[figure])
        items.append(Item(setup.cell.name, f"{setup.flop.clock}->{setup.flop.data}", f"({row},{column})", figure,
                          written, references[figure], error, SIGMA_BOUND, error <= SIGMA_BOUND))

        # Read the nominal value at the same point, which every refined grid keeps
        index_1, index_2, values = library.liberty.read_table(lib, setup.cell.name, setup.flop.clock,
                                                              setup.flop.data, table, timing_type=timing_type)
        found = [np.flatnonzero(np.isclose(axis, value, rtol=1e-6, atol=0))
                 for axis, value in ((index_1, grid.clock[row]), (index_2, grid.data[column]))]
        if values.ndim != 2 or any(len(indices) != 1 for indices in found):
            raise StoreError(f"{lib}: {timing_type} {table} has no entry at CLK {grid.clock[row]:.4g} s and D "
                             f"{grid.data[column]:.4g} s")
        nominal = float(values[found[0][0], found[1][0]])
        error = abs(nominal - tables[figure][row, column])
        limit = max(LIBRARY_CONSTRAINT_NOMINAL, 1e-6 * abs(tables[figure][row, column]))
        items.append(Item(setup.cell.name, f"{setup.flop.clock}->{setup.flop.data}", f"({row},{column})",
                          f"{figure} nominal", nominal, tables[figure][row, column], error, limit, error <= limit))

        # Read the whole table against the refined one in the store, on the same grid
        axes, stored = refined[0][timing_type], refined[1][figure]
        if values.shape != stored.shape or not all(np.allclose(axis, kept, rtol=1e-6, atol=0)
                                                   for axis, kept in zip((index_1, index_2), axes)):
            raise StoreError(f"{lib}: {timing_type} {table} is not on the {stored.shape[0]}x{stored.shape[1]} grid "
                             f"of the store's refined tables")
        errors = np.abs(values - stored)
        worst = np.unravel_index(int(np.argmax(errors)), errors.shape)
        limit = max(LIBRARY_CONSTRAINT_NOMINAL, 1e-6 * abs(float(stored[worst])))
        items.append(Item(setup.cell.name, f"{setup.flop.clock}->{setup.flop.data}", f"{worst}",
                          f"{figure} table", float(values[worst]), float(stored[worst]), float(errors[worst]), limit,
                          float(errors[worst]) <= limit))
    return items
