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
from ugra.checks.verdicts import VERDICTS, CheckMiss, VerdictError, cell_misses, uncovered
from ugra.kit.kit import Kit, resolve_cell, short_name
from ugra.kit.variation import zero_gauss_terms
from ugra.liberty import library
from ugra.measure import capacitance, clock_to_output, pulse_width, search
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
from ugra.stats.surfaces import capped_count, fit_capped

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
    even points are the grid itself. At an edge middle the interpolation is the mean of the two grid
    neighbours, and at a cell centre the mean of the four corners.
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
        raise StoreError(f"{setup.cell.name}: {len(failed)} nominal measures failed, first {first.figure} "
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
    return records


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
    """Pin capacitance against the AC figure, of a flip-flop from its stored nominal tables."""
    setup = setup_cell(kit, resolve_cell(cell))
    if setup.flop is None:
        return capacitance.check_capacitance(kit, setup, store)
    setup = stored_grid(setup, store)
    return check_flop_capacitance(kit, setup, load_nominal(setup, store), store)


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
        models.append(library.cell_model(setup, fit_data, variation, store))
        written.append(setup.cell.name)
    path = library.write_cells(out, header, models, method, variation, full, release)
    return path, written, left_out


__all__ = ["StoreError", "SessionError", "char", "mc", "fit", "heldout_runs", "screen", "check_screen"]
