"""Characterisation, Monte Carlo and fit jobs over the results store"""

import dataclasses
import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.kit import Kit, resolve_cell, short_name
from ugra.kit.variation import zero_gauss_terms
from ugra.measure import sequential
from ugra.spice.runs import CellSetup, arc_values, run_job, setup_cell, with_grid
from ugra.spice.session import SessionError
from ugra.stats import designs
from ugra.stats import screen as screening
from ugra.stats.surfaces import Surface, capped_count, fit_capped

STORE = Path("build/ugra")

# Refinement rounds of the index grids, and the share of the between-point bound that triggers one
REFINE_ROUNDS = 3
REFINE_SHARE = 0.8
BETWEEN_PERCENT = 5.0
BETWEEN_PS = 2.0

# Grid points per shard of a nominal run, so that its sessions can run side by side
NOMINAL_POINTS = 40

# Samples per shard, so that a stopped job loses at most one shard a worker
SHARD_SAMPLES = {"char": 1, "mc": 25, "sobol": 8, "heldout": 10}


class FlowError(Exception):
    """A job that cannot start with what the store holds."""


def cell_dir(setup: CellSetup, store: Path = STORE) -> Path:
    return store / short_name(setup.cell.name)


def check_point_indices(setup: CellSetup, full: bool = False) -> list[int]:
    """Points of the Monte Carlo and held-out runs: both ends and the middle of the table.

    A flip-flop point costs a whole transient a sample, so the CI sample judges the middle of the kit's grids
    alone, and only the release (full) judges the ends too.
    """
    if setup.flop is not None and not full:
        return [_grid_point(setup, setup.flop.point.clock_transition, setup.flop.point.load)]
    columns = len(cell_grid(setup)[1])
    return [row * columns + column for row, column in setup.arcs[0].check_points]


def scope_suffix(setup: CellSetup, full: bool) -> str:
    """'_full' where a cell's release runs differ from those of the CI sample, as a flip-flop's do."""
    return "_full" if full and setup.flop is not None else ""


def all_point_indices(setup: CellSetup) -> list[int]:
    return list(range(len(setup.arcs[0].points)))


def fit_point_indices(setup: CellSetup, full: bool = False) -> list[int]:
    """Points of a fit: the whole grid, or a flip-flop's sigma grid on the kit's axes.

    A flip-flop sample over the whole grid costs about 33 s, so its ocv_sigma tables are fitted on the ends
    and middle of the clock transitions and on the ends, the middle and the next to last of the loads,
    unless the whole grid is asked for. Sigma grows with load like sqrt(s0^2 + (kC)^2), and from 9 fF
    straight to 162 fF the interpolation at 61.8 fF was 18% high, so the last load interval is split.
    """
    if setup.flop is None or full:
        return all_point_indices(setup)
    kit_arc = sequential.clock_arc(setup.kit, setup.cell.name)
    rows = [kit_arc.index_1[0], setup.flop.point.clock_transition, kit_arc.index_1[-1]]
    columns = [kit_arc.index_2[0], setup.flop.point.load, kit_arc.index_2[-2], kit_arc.index_2[-1]]
    return [_grid_point(setup, row, column) for row in rows for column in columns]


def _grid_point(setup: CellSetup, transition: float, load: float) -> int:
    index_1, index_2 = cell_grid(setup)
    try:
        row = next(position for position, value in enumerate(index_1) if math.isclose(value, transition, rel_tol=1e-9))
        column = next(position for position, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-9))
    except StopIteration:
        raise FlowError(f"{setup.cell.name}: the grid has no point at {transition * 1e12:.4g} ps, "
                        f"{load * 1e15:.4g} fF") from None
    return row * len(index_2) + column


def cell_grid(setup: CellSetup) -> tuple[tuple[float, ...], tuple[float, ...]]:
    grids = {(arc.index_1, arc.index_2) for arc in setup.arcs}
    if len(grids) != 1:
        raise FlowError(f"{setup.cell.name}: arcs have different index grids")
    return grids.pop()


def grid_stamp(setup: CellSetup) -> dict:
    index_1, index_2 = cell_grid(setup)
    return {"index_1": list(index_1), "index_2": list(index_2)}


def check_stamp(setup: CellSetup, stamp: dict | None, what: Path) -> None:
    """Refuse results whose point numbers belong to another grid, or that other models or kept lists gave."""
    stamp = stamp or {}
    if stamp.get("grid") != grid_stamp(setup):
        raise FlowError(f"{what} was run on another grid than {short_name(setup.cell.name)}'s current one: run it again")
    if stamp.get("models") != setup.models:
        raise FlowError(f"{what} was run on other kit or derived device models than "
                        f"{short_name(setup.cell.name)}'s current ones: run it again")
    if setup.varied is not None and stamp.get("varied") != varied_names(setup):
        raise FlowError(f"{what} varied other parameters than {short_name(setup.cell.name)}'s kept list: run it again")


def varied_names(setup: CellSetup) -> list[str]:
    return [setup.parameters[column] for column in setup.varied_columns]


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
    even points are the grid itself. At an edge middle the interpolation is the mean of the two grid
    neighbours, and at a cell centre the mean of the four corners.
    """
    fine_columns = 2 * columns - 1
    misses = []
    for (arc, figure), group in fine.groupby(["arc", "figure"]):
        values = dict(zip(group["point"], group["value"]))
        if len(values) != (2 * rows - 1) * fine_columns:
            raise FlowError(f"arc {arc} {figure}: {len(values)} values on a doubled grid of "
                            f"{(2 * rows - 1) * fine_columns} points")
        table = np.array([values[point] for point in range(len(values))], dtype=float).reshape(2 * rows - 1, fine_columns)
        if not np.all(np.isfinite(table)):
            raise FlowError(f"arc {arc} {figure}: a nominal value is missing on the doubled grid")
        for a, b in itertools.product(range(2 * rows - 1), range(fine_columns)):
            if a % 2 == 0 and b % 2 == 0:
                continue
            neighbours = table[a - a % 2:a + a % 2 + 1:2, b - b % 2:b + b % 2 + 1:2]
            value = table[a, b]
            error = abs(float(neighbours.mean()) - value)
            limit = max(BETWEEN_PERCENT / 100 * abs(value), BETWEEN_PS * 1e-12)
            if error > share * limit:
                misses.append(Miss(a // 2 if a % 2 else None, b // 2 if b % 2 else None, int(arc), figure,
                                   error / limit, a, b))
    return misses


def _nominal(setup: CellSetup, folder: Path, workers: int, charges: bool, windows: dict | None = None) -> pd.DataFrame:
    zero = np.zeros(len(setup.parameters))
    records = run_job(setup, folder, [(0, zero)], all_point_indices(setup), workers, SHARD_SAMPLES["char"],
                      charges=charges, points_per_shard=NOMINAL_POINTS, windows=windows)
    failed = records[records["status"] != "ok"]
    if len(failed):
        first = failed.iloc[0]
        raise FlowError(f"{setup.cell.name}: {len(failed)} nominal measures failed, first {first.figure} "
                        f"at point {first.point}: {first.reason}")
    return records


def char(kit: Kit, cell: str, workers: int, store: Path = STORE) -> pd.DataFrame:
    """Nominal tables on the kit's grid, refined where the between-point bound needs more points."""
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
                raise FlowError(f"{setup.cell.name}: after {REFINE_ROUNDS} refinements interpolation still misses "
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
        transitions = range(len(sequential.pulse_transitions(setup.flop)))
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            parts = list(pool.map(lambda point: sequential.pulse_widths(
                setup.flop, folder / "pulse" / f"transition{point}", zero, 1, points=[point]), transitions))
        pulses = pd.concat(parts, ignore_index=True).sort_values(["sample", "point", "figure"])
        pulses.to_csv(folder / "pulse" / "records.csv", index=False)
        failed = pulses[pulses["status"] != "ok"]
        if len(failed):
            first = failed.iloc[0]
            raise FlowError(f"{setup.cell.name}: the nominal {first.figure} search at transition {first.point} "
                            f"failed: {first.reason}")
    return records


def between_windows(setup: CellSetup, nominal: pd.DataFrame, fine_setup: CellSetup) -> dict[int, dict]:
    """Windows of a flip-flop's doubled grid from the nominal runs of the grid's own points.

    A point takes the longest settling time and the shortest step of the grid points around it, so that its
    window holds the slowest neighbour's edges and resolves the fastest neighbour's.
    """
    from ugra.measure.sequential import FlopWindow, point_window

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
        raise FlowError(f"{setup.cell.name}: {len(windows)} windows for a doubled grid of {(2 * rows - 1) * fine_columns} points")
    return windows


def load_pulse_widths(setup: CellSetup, store: Path = STORE) -> tuple[tuple[float, ...], dict[str, np.ndarray]]:
    """The kit's clock transitions of min_pulse_width and the nominal high and low pulse widths at each."""
    short = short_name(setup.cell.name)
    path = cell_dir(setup, store) / "pulse" / "records.csv"
    if not path.is_file():
        raise FlowError(f"no pulse widths for {short}: run `ugra char {short}` first")
    records = pd.read_csv(path, keep_default_na=False, na_values=[""])
    transitions = sequential.pulse_transitions(setup.flop)
    widths = {}
    for figure in sequential.PULSES:
        rows = records[(records["figure"] == figure) & (records["sample"] == 0)].set_index("point")
        missing = [point for point in range(len(transitions)) if point not in rows.index]
        if missing:
            raise FlowError(f"{path}: no {figure} at clock transition {transitions[missing[0]] * 1e12:.4g} ps")
        bad = rows[rows["status"] != "ok"]
        if len(bad):
            raise FlowError(f"{path}: the {figure} search failed at transition point {bad.index[0]}: "
                            f"{bad.iloc[0]['reason']}")
        widths[figure] = rows.loc[list(range(len(transitions))), "value"].to_numpy(dtype=float)
    return transitions, widths


def load_setup(kit: Kit, cell: str, store: Path = STORE) -> CellSetup:
    """The cell on the grid that its nominal run settled; a flip-flop varies the union of its kept lists."""
    setup = setup_cell(kit, resolve_cell(cell))
    path = cell_dir(setup, store) / "grid.json"
    if not path.is_file():
        raise FlowError(f"no grid for {short_name(setup.cell.name)}: run `ugra char {short_name(setup.cell.name)}` first")
    grid = json.loads(path.read_text())
    if grid.get("models") != setup.models:
        raise FlowError(f"the nominal tables of {short_name(setup.cell.name)} were run on other kit or derived "
                        f"device models: run `ugra char {short_name(setup.cell.name)}` again")
    setup = with_grid(setup, tuple(grid["index_1"]), tuple(grid["index_2"]))
    if setup.flop is not None:
        setup = replace(setup, varied=kept_columns(setup, store))
    return setup


def kept_columns(setup: CellSetup, store: Path = STORE) -> list[int]:
    """Columns of the union of the screening's kept lists, in parameter order."""
    short = short_name(setup.cell.name)
    path = screen_dir(setup.cell.name, store) / "kept.json"
    if not path.is_file():
        raise FlowError(f"no screening of {short}: run `ugra screen {short} {setup.flop.clock} {setup.flop.output} "
                        f"--budget N` first, because its Monte Carlo and fits vary the kept parameters alone")
    kept, stamp = screening.load_kept(path)
    if stamp.get("models") != setup.models:
        raise FlowError(f"{path} was screened on other kit or derived device models: run `ugra screen` again")
    names = set(kept)
    unknown = sorted(names - set(setup.parameters))
    if unknown or not names:
        raise FlowError(f"{path}: kept parameters {unknown or 'none'} are not parameters of {setup.cell.name}")
    return [column for column, name in enumerate(setup.parameters) if name in names]


def load_nominal(setup: CellSetup, store: Path = STORE) -> pd.DataFrame:
    path = cell_dir(setup, store) / "char" / "records.csv"
    if not path.is_file():
        raise FlowError(f"no nominal tables for {short_name(setup.cell.name)}: run `ugra char {short_name(setup.cell.name)}` first")
    return pd.read_csv(path, keep_default_na=False, na_values=[""])


VARIATIONS = ("total", "local")


def mc_dir(setup: CellSetup, seed: int, variation: str, store: Path = STORE, full: bool = False) -> Path:
    if variation not in VARIATIONS:
        raise FlowError(f"unknown variation {variation!r}, expected one of {', '.join(VARIATIONS)}")
    prefix = "mc_local" if variation == "local" else "mc"
    return cell_dir(setup, store) / f"{prefix}{scope_suffix(setup, full)}_s{seed}"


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


def load_mc(setup: CellSetup, seed: int, variation: str = "total", store: Path = STORE,
            full: bool = False) -> tuple[pd.DataFrame, dict]:
    """Monte Carlo records and the stamp of the run that made them."""
    job_dir = mc_dir(setup, seed, variation, store, full)
    path = job_dir / "records.csv"
    stamp_path = job_dir / "stamp.json"
    command = (f"ugra mc {short_name(setup.cell.name)} --seed {seed}"
               f"{' --variation local' if variation == 'local' else ''}{' --full' if full else ''}")
    if not path.is_file() or not stamp_path.is_file():
        raise FlowError(f"no {variation} Monte Carlo with seed {seed} for {short_name(setup.cell.name)}: "
                        f"run `{command}` first")
    stamp = json.loads(stamp_path.read_text())
    check_stamp(setup, stamp, job_dir)
    if stamp.get("points") != check_point_indices(setup, full):
        raise FlowError(f"{job_dir} was run at other points than the check points of "
                        f"{short_name(setup.cell.name)}: run `{command}` again")
    return pd.read_csv(path, keep_default_na=False, na_values=[""]), stamp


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


def fit_path(setup: CellSetup, method: str, store: Path = STORE, full: bool = False) -> Path:
    return cell_dir(setup, store) / f"fit_{method}{scope_suffix(setup, full)}.json"


def load_fit(setup: CellSetup, method: str, store: Path = STORE, full: bool = False) -> dict:
    path = fit_path(setup, method, store, full)
    if not path.is_file():
        option = " --full" if scope_suffix(setup, full) else ""
        raise FlowError(f"no {method} fit for {short_name(setup.cell.name)}: run `ugra fit "
                        f"{short_name(setup.cell.name)} --method {method}{option}` first")
    data = json.loads(path.read_text())
    if data.get("parameters") != setup.parameters:
        raise FlowError(f"{path} was fitted over other parameters")
    check_stamp(setup, data, path)
    if data.get("points") != fit_point_indices(setup, full):
        raise FlowError(f"{path} was fitted at other points than {short_name(setup.cell.name)}'s "
                        f"{'whole grid' if full else 'fit points'}: run `ugra fit` again")
    return data


def surface_of(fit_data: dict, arc: int, point: int, figure: str) -> Surface:
    try:
        return Surface.from_dict(fit_data["surfaces"][str(arc)][str(point)][figure])
    except KeyError as error:
        raise FlowError(f"{fit_data['cell']} {fit_data['method']} fit has no surface for arc {arc} "
                        f"point {point} {figure}") from error


def nominal_tables(setup: CellSetup, nominal: pd.DataFrame) -> dict[int, dict[str, np.ndarray]]:
    values = arc_values(setup, nominal)
    tables = {}
    for arc_index, arc in enumerate(setup.arcs):
        shape = (len(arc.index_1), len(arc.index_2))
        tables[arc_index] = {}
        for figure, group in values[values["arc"] == arc_index].groupby("figure"):
            group = group.sort_values("point")
            if len(group) != shape[0] * shape[1] or group["value"].isna().any():
                raise FlowError(f"{setup.cell.name} arc {arc_index} {figure}: nominal table incomplete")
            tables[arc_index][figure] = group["value"].to_numpy().reshape(shape)
    return tables


def heldout_runs(kit: Kit, cell: str, count: int, workers: int, store: Path = STORE,
                 full: bool = False) -> tuple[np.ndarray, pd.DataFrame]:
    setup = load_setup(kit, cell, store)
    nominal = load_nominal(setup, store)
    points = embed(setup, designs.heldout_points(len(setup.varied_columns), count))
    records = run_job(setup, cell_dir(setup, store) / f"heldout{scope_suffix(setup, full)}", list(enumerate(points)),
                      check_point_indices(setup, full), workers, SHARD_SAMPLES["heldout"], nominal=nominal)
    return points, arc_values(setup, records)


SCREEN_SHARD_SAMPLES = 2


def screen_dir(cell_name: str, store: Path = STORE) -> Path:
    return store / short_name(cell_name) / "screen"


def screen(kit: Kit, cell: str, clock: str, output: str, budget: int, seed: int, workers: int,
           report: Path | None = None, store: Path = STORE) -> tuple[screening.Screening, int]:
    """Rank every parameter by its effect on clk-to-q, setup and energy at the reference point, within the budget."""
    cell_name = resolve_cell(cell)
    setup = sequential.setup_flop(kit, cell_name, clock, output)
    count = len(setup.parameters)
    if budget < count + 2:
        raise FlowError(f"a screening budget of {budget} runs is too small for {count} parameters: one run sets "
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
    records = sequential.run_flop_job(setup, folder / f"{design.kind}_s{seed}", rows, workers,
                                      SCREEN_SHARD_SAMPLES, window, budget=budget - spent)
    spent += records.attrs["runs"]

    # Refuse a failed run, naming it
    responses = {}
    for response in sequential.RESPONSES:
        rows_of = records[records["figure"] == response].set_index("sample")
        missing = [index for index in range(design.runs) if index not in rows_of.index]
        if missing:
            raise FlowError(f"{cell_name}: run {missing[0]} has no {response}")
        bad = rows_of[rows_of["status"] != "ok"]
        if len(bad):
            raise FlowError(f"{cell_name}: run {bad.index[0]} failed {response}: {bad.iloc[0].reason}; "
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
                           units=sequential.UNITS, not_exposed=zero_gauss_terms(kit),
                           conditions=sequential.conditions(setup),
                           nominal={response: values[0] for response, values in responses.items()})
    return result, spent


def screen_command(cell_name: str, clock: str, output: str, budget: int, seed: int) -> str:
    return f"ugra screen {short_name(cell_name)} {clock} {output} --budget {budget} --seed {seed}"


def screen_window(setup, folder: Path, budget: int | None = None) -> tuple:
    """Windows of the screening rows from a nominal run with wide ones, and the runs that it spent."""
    zero = [(0, np.zeros(len(setup.parameters)))]
    nominal = sequential.run_flop_job(setup, folder / "nominal", zero, 1, 1, sequential.first_window(setup),
                                      budget=budget)
    failed = nominal[nominal["status"] != "ok"]
    if len(failed):
        raise FlowError(f"{setup.cell.name}: the nominal sample failed {failed.iloc[0].figure}: "
                        f"{failed.iloc[0].reason}")
    return sequential.nominal_window(setup, dict(zip(nominal["figure"], nominal["value"]))), nominal.attrs["runs"]


def take_screen(kit: Kit, cell: str, clock: str, output: str, budget: int, seed: int, source: Path,
                store: Path = STORE) -> tuple[list[str], dict]:
    """Put a committed screen's kept lists into the store, where they must come from this very command."""
    cell_name = resolve_cell(cell)
    setup = sequential.setup_flop(kit, cell_name, clock, output)
    if not source.is_file():
        raise FlowError(f"{source} does not exist")
    kept, stamp = screening.load_kept(source)
    wanted = {"command": screen_command(cell_name, clock, output, budget, seed), "cell": cell_name,
              "clock": clock, "output": output, "budget": budget, "seed": seed, "models": setup.models}
    differing = [key for key, value in wanted.items() if stamp.get(key) != value]
    if differing:
        key = differing[0]
        raise FlowError(f"{source} was screened with {key} {stamp.get(key)!r}, not {wanted[key]!r}: run "
                        f"`{wanted['command']}` and commit its kept list again")
    unknown = sorted(set(kept) - set(setup.parameters))
    if unknown:
        raise FlowError(f"{source}: kept parameters {unknown} are not parameters of {cell_name}")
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
        raise FlowError(f"no screening of {short_name(cell_name)}: run `ugra screen` first")
    _, stamp = screening.load_kept(path)
    setup = sequential.setup_flop(kit, cell_name, stamp["clock"], stamp["output"])
    if stamp.get("models") != setup.models:
        raise FlowError(f"{path} was screened on other kit or derived device models: run `ugra screen` again")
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
    records = sequential.run_flop_job(setup, folder / "one_factor", rows, workers, 1, window)
    failed = records[records["status"] != "ok"]
    if len(failed):
        raise FlowError(f"{cell_name}: one-factor run {failed.iloc[0]['sample']} failed {failed.iloc[0].figure}: "
                        f"{failed.iloc[0].reason}")
    values = records.pivot(index="sample", columns="figure", values="value")
    direct = {response: {name: float(values.loc[2 * index, response] - values.loc[2 * index + 1, response]) / 2
                         for index, name in enumerate(names)} for response in effects}
    return screening.compare_effects(effects, direct)


__all__ = ["FlowError", "SessionError", "char", "mc", "fit", "heldout_runs", "screen", "check_screen"]
