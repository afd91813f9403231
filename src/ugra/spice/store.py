"""Results store: paths, grids, stamps and loaders"""

import json
import math
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.kit import short_name
from ugra.kit.libheader import clock_arc
from ugra.spice.runs import CellSetup, arc_values, with_grid

STORE = Path("build/ugra")


class StoreError(Exception):
    """A job that cannot start with what the store holds, or whose runs the store cannot take."""


def cell_dir(setup: CellSetup, store: Path = STORE) -> Path:
    return store / short_name(setup.cell.name)


def check_point_indices(setup: CellSetup, full: bool = False) -> list[int]:
    """Points of the Monte Carlo and held-out runs: both ends and the middle of the table.

    A flip-flop point costs a whole transient a sample, so the CI sample judges the middle of the kit's grids
    alone, and only the release (full) judges the ends too.
    """
    if setup.flop is not None and not full:
        return [grid_point(setup, setup.flop.point.clock_transition, setup.flop.point.load)]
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
    kit_arc = clock_arc(setup.info)
    rows = [kit_arc.index_1[0], setup.flop.point.clock_transition, kit_arc.index_1[-1]]
    columns = [kit_arc.index_2[0], setup.flop.point.load, kit_arc.index_2[-2], kit_arc.index_2[-1]]
    return [grid_point(setup, row, column) for row in rows for column in columns]


def grid_point(setup: CellSetup, transition: float, load: float) -> int:
    index_1, index_2 = cell_grid(setup)
    try:
        row = next(position for position, value in enumerate(index_1) if math.isclose(value, transition, rel_tol=1e-9))
        column = next(position for position, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-9))
    except StopIteration:
        raise StoreError(f"{setup.cell.name}: the grid has no point at {transition * 1e12:.4g} ps, "
                         f"{load * 1e15:.4g} fF") from None
    return row * len(index_2) + column


def cell_grid(setup: CellSetup) -> tuple[tuple[float, ...], tuple[float, ...]]:
    grids = {(arc.index_1, arc.index_2) for arc in setup.arcs}
    if len(grids) != 1:
        raise StoreError(f"{setup.cell.name}: arcs have different index grids")
    return grids.pop()


def grid_stamp(setup: CellSetup) -> dict:
    index_1, index_2 = cell_grid(setup)
    return {"index_1": list(index_1), "index_2": list(index_2)}


def check_stamp(setup: CellSetup, stamp: dict | None, what: Path) -> None:
    """Refuse results whose point numbers belong to another grid, or that other models or kept lists gave."""
    stamp = stamp or {}
    if stamp.get("grid") != grid_stamp(setup):
        raise StoreError(f"{what} was run on another grid than {short_name(setup.cell.name)}'s current one: run it again")
    if stamp.get("models") != setup.models:
        raise StoreError(f"{what} was run on other kit or derived device models than "
                         f"{short_name(setup.cell.name)}'s current ones: run it again")
    if setup.varied is not None and stamp.get("varied") != varied_names(setup):
        raise StoreError(f"{what} varied other parameters than {short_name(setup.cell.name)}'s kept list: run it again")


def varied_names(setup: CellSetup) -> list[str]:
    return [setup.parameters[column] for column in setup.varied_columns]


def load_nominal(setup: CellSetup, store: Path = STORE) -> pd.DataFrame:
    path = cell_dir(setup, store) / "char" / "records.csv"
    if not path.is_file():
        raise StoreError(f"no nominal tables for {short_name(setup.cell.name)}: run `ugra char {short_name(setup.cell.name)}` first")
    return pd.read_csv(path, keep_default_na=False, na_values=[""])


VARIATIONS = ("total", "local")


def mc_dir(setup: CellSetup, seed: int, variation: str, store: Path = STORE, full: bool = False) -> Path:
    if variation not in VARIATIONS:
        raise StoreError(f"unknown variation {variation!r}, expected one of {', '.join(VARIATIONS)}")
    prefix = "mc_local" if variation == "local" else "mc"
    return cell_dir(setup, store) / f"{prefix}{scope_suffix(setup, full)}_s{seed}"


def load_mc(setup: CellSetup, seed: int, variation: str = "total", store: Path = STORE,
            full: bool = False) -> tuple[pd.DataFrame, dict]:
    """Monte Carlo records and the stamp of the run that made them."""
    job_dir = mc_dir(setup, seed, variation, store, full)
    path = job_dir / "records.csv"
    stamp_path = job_dir / "stamp.json"
    command = (f"ugra mc {short_name(setup.cell.name)} --seed {seed}"
               f"{' --variation local' if variation == 'local' else ''}{' --full' if full else ''}")
    if not path.is_file() or not stamp_path.is_file():
        raise StoreError(f"no {variation} Monte Carlo with seed {seed} for {short_name(setup.cell.name)}: "
                         f"run `{command}` first")
    stamp = json.loads(stamp_path.read_text())
    check_stamp(setup, stamp, job_dir)
    if stamp.get("points") != check_point_indices(setup, full):
        raise StoreError(f"{job_dir} was run at other points than the check points of "
                         f"{short_name(setup.cell.name)}: run `{command}` again")
    return pd.read_csv(path, keep_default_na=False, na_values=[""]), stamp


def fit_path(setup: CellSetup, method: str, store: Path = STORE, full: bool = False) -> Path:
    return cell_dir(setup, store) / f"fit_{method}{scope_suffix(setup, full)}.json"


def load_fit(setup: CellSetup, method: str, store: Path = STORE, full: bool = False) -> dict:
    path = fit_path(setup, method, store, full)
    if not path.is_file():
        option = " --full" if scope_suffix(setup, full) else ""
        raise StoreError(f"no {method} fit for {short_name(setup.cell.name)}: run `ugra fit "
                         f"{short_name(setup.cell.name)} --method {method}{option}` first")
    data = json.loads(path.read_text())
    if data.get("parameters") != setup.parameters:
        raise StoreError(f"{path} was fitted over other parameters")
    check_stamp(setup, data, path)
    if data.get("points") != fit_point_indices(setup, full):
        raise StoreError(f"{path} was fitted at other points than {short_name(setup.cell.name)}'s "
                         f"{'whole grid' if full else 'fit points'}: run `ugra fit` again")
    return data


def nominal_tables(setup: CellSetup, nominal: pd.DataFrame) -> dict[int, dict[str, np.ndarray]]:
    values = arc_values(setup, nominal)
    tables = {}
    for arc_index, arc in enumerate(setup.arcs):
        shape = (len(arc.index_1), len(arc.index_2))
        tables[arc_index] = {}
        for figure, group in values[values["arc"] == arc_index].groupby("figure"):
            group = group.sort_values("point")
            if len(group) != shape[0] * shape[1] or group["value"].isna().any():
                raise StoreError(f"{setup.cell.name} arc {arc_index} {figure}: nominal table incomplete")
            tables[arc_index][figure] = group["value"].to_numpy().reshape(shape)
    return tables


def screen_dir(cell_name: str, store: Path = STORE) -> Path:
    return store / short_name(cell_name) / "screen"


def stored_grid(setup: CellSetup, store: Path = STORE) -> CellSetup:
    """The cell on the grid that its nominal run settled, which must have run on the current models."""
    short = short_name(setup.cell.name)
    path = cell_dir(setup, store) / "grid.json"
    if not path.is_file():
        raise StoreError(f"no grid for {short}: run `ugra char {short}` first")
    grid = json.loads(path.read_text())
    if grid.get("models") != setup.models:
        raise StoreError(f"the nominal tables of {short} were run on other kit or derived device models: run "
                         f"`ugra char {short}` again")
    return with_grid(setup, tuple(grid["index_1"]), tuple(grid["index_2"]))
