"""Characterisation jobs: decks, shards and records"""

import hashlib
import itertools
import re
from collections import Counter
from collections.abc import Callable
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Protocol

import numpy as np
import pandas as pd

from ugra.kit.cells import Cell, format_cell
from ugra.kit.kit import Kit
from ugra.kit.libheader import TIMING_FIGURES, CellInfo, Header, Thresholds
from ugra.kit.variation import derived_cell_text, derived_models_text
from ugra.spice.session import SessionError, parse_output, run_shards

TEMPERATURE = 25.0

# Reruns of a sample whose outputs did not cross, each with its windows doubled
EXTENSIONS = 2

# Measure codes of the figures that a bench prints. A threshold charge is the charge drawn from an input's
# source from the start of its edge to the edge's delay threshold.
FIGURES = {
    "cr": "cell_rise",
    "cf": "cell_fall",
    "rt": "rise_transition",
    "ft": "fall_transition",
    "tr": "threshold_charge_rise",
    "tf": "threshold_charge_fall",
    "dtr": "data_threshold_charge_rise",
    "dtf": "data_threshold_charge_fall",
}
CODES = {name: code for code, name in FIGURES.items()}


def measure_name(sample: int, bench: int, point: int, figure: str) -> str:
    return f"s{sample}b{bench}p{point}_{CODES[figure]}"


def split_name(name: str) -> tuple[int, int, int, str]:
    match = re.fullmatch(r"s(\d+)b(\d+)p(\d+)_([a-z]+)", name)
    if not match or match.group(4) not in FIGURES:
        raise ValueError(f"unreadable measure name '{name}'")
    return int(match.group(1)), int(match.group(2)), int(match.group(3)), FIGURES[match.group(4)]


@dataclass
class PointPlan:
    benches: list[dict] = field(default_factory=list)
    measures: list[str] = field(default_factory=list)
    names: list[str] = field(default_factory=list)
    step: float = 0.0
    stop: float = 0.0


class BenchKind(Protocol):
    """What the runs take from a kind of bench: its benches, the window and plan of a point, and its deck."""

    # Whether a session may retry a transient that stalls
    retries: bool

    def benches(self, setup: "CellSetup", arcs: list) -> list: ...

    def window(self, setup: "CellSetup", bench, point_index: int, nominal: dict[str, float] | None): ...

    def plan(self, setup: "CellSetup", point_index: int, windows: dict, sample: int, scale: float,
             charges: bool) -> PointPlan: ...

    def deck(self, setup: "CellSetup", fields: dict, samples: list[dict], points: list[int],
             scale: float) -> tuple[str, float | None]: ...


@dataclass
class CellSetup:
    kit: Kit
    cell: Cell
    info: CellInfo
    header: Header
    thresholds: Thresholds
    arcs: list
    benches: list
    parameters: list[str]
    mismatch_columns: list[int]
    models: str
    kind: BenchKind
    flop: "FlopSetup | None" = None
    varied: list[int] | None = None

    @property
    def varied_columns(self) -> list[int]:
        """Columns that designs draw; the others stay at zero."""
        return list(range(len(self.parameters))) if self.varied is None else list(self.varied)


def models_digest(kit: Kit, cell: Cell) -> str:
    """Digest of the kit's model files and the cell and device models that a deck of this cell loads."""
    texts = [kit.models_digest, derived_models_text(kit, cell), derived_cell_text(cell),
             format_cell(cell, "ugra cells build")]
    return hashlib.sha256("\0".join(texts).encode()).hexdigest()[:16]


def with_grid(setup: CellSetup, index_1: tuple[float, ...], index_2: tuple[float, ...]) -> CellSetup:
    """The same cell with every arc on another grid."""
    arcs = [replace(arc, index_1=tuple(index_1), index_2=tuple(index_2)) for arc in setup.arcs]
    return replace(setup, arcs=arcs, benches=setup.kind.benches(setup, arcs))


def prepare_folder(setup: CellSetup, folder: Path, derived: bool) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    if derived:
        (folder / "derived_models.spice").write_text(derived_models_text(setup.kit, setup.cell))
        (folder / "derived_cell.spice").write_text(derived_cell_text(setup.cell))
    else:
        (folder / "kit_cell.spice").write_text(format_cell(setup.cell, "ugra cells build"))


def deck_fields(setup: CellSetup, job: str, shard: int, corner: str, derived: bool) -> dict:
    """Template fields that every deck of a cell shares: title, models, supplies and parameters."""
    return {"cell": setup.cell, "job": job, "shard": shard, "models": setup.models,
            "model_library": setup.kit.model_library, "corner": corner, "derived": derived,
            "kit_cell": "kit_cell.spice", "temperature": TEMPERATURE, "vdd": setup.thresholds.vdd,
            "parameters": setup.parameters}


def _windows(setup: CellSetup, point_index: int, nominal: pd.DataFrame | None) -> dict:
    windows = {}
    for bench in setup.benches:
        values = None
        if nominal is not None:
            rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == point_index)]
            values = {row.figure: row.value for row in rows.itertuples() if row.status == "ok"}
        windows[bench.index] = setup.kind.window(setup, bench, point_index, values)
    return windows


def run_job(
    setup: CellSetup,
    job_dir: Path,
    samples: list[tuple[int, np.ndarray]],
    point_indices: list[int],
    workers: int,
    samples_per_shard: int,
    nominal: pd.DataFrame | None = None,
    charges: bool = False,
    derived: bool = True,
    corner: str = "tt",
    parameter_names: list[str] | None = None,
    kit_seeds: Callable[[int], int] | None = None,
    points_per_shard: int | None = None,
    windows: dict[int, dict] | None = None,
) -> pd.DataFrame:
    """Run samples over grid points; a sample that fails to cross is rerun with longer windows.

    With kit_seeds, a deck of the kit's own devices reseeds ngspice and resets before each sample,
    which redraws the kit's AGAUSS mismatch. Windows, by point and bench, replace those from the nominal run.
    """
    names = parameter_names or setup.parameters
    windows = windows or {point: _windows(setup, point, nominal) for point in point_indices}
    records = _run_pass(setup, job_dir / "pass0", samples, point_indices, windows, workers,
                        samples_per_shard, charges, derived, corner, names, 1.0, kit_seeds, points_per_shard)

    # Extend the windows of samples whose outputs did not cross
    for extension in range(1, EXTENSIONS + 1):
        failed = sorted(set(records.loc[records["status"] != "ok", "sample"]))
        if not failed:
            break
        retry = [(index, vector) for index, vector in samples if index in failed]
        again = _run_pass(setup, job_dir / f"pass{extension}", retry, point_indices, windows, workers,
                          samples_per_shard, charges, derived, corner, names, 2.0 ** extension, kit_seeds,
                          points_per_shard)
        records = pd.concat([records[~records["sample"].isin(failed)], again], ignore_index=True)

    records = records.sort_values(["sample", "bench", "point", "figure"]).reset_index(drop=True)
    records.to_csv(job_dir / "records.csv", index=False)
    return records


def _run_pass(setup, pass_dir, samples, point_indices, windows, workers, samples_per_shard,
              charges, derived, corner, names, scale, kit_seeds=None, points_per_shard=None) -> pd.DataFrame:
    shards = []
    limits = {}
    sample_chunks = [samples[start:start + samples_per_shard] for start in range(0, len(samples), samples_per_shard)]
    step = points_per_shard or len(point_indices)
    point_chunks = [point_indices[start:start + step] for start in range(0, len(point_indices), step)]
    for shard, (chunk, chunk_points) in enumerate(itertools.product(sample_chunks, point_chunks)):
        folder = pass_dir / f"shard{shard:04d}"
        prepare_folder(setup, folder, derived)
        rendered_samples = []
        expected = []
        for index, vector in chunk:
            points = []
            for point in chunk_points:
                plan = setup.kind.plan(setup, point, windows[point], index, scale, charges)
                points.append(plan)
                expected += plan.names
            rendered_samples.append({
                "index": index,
                "parameters": list(zip(names, vector)),
                "seed": kit_seeds(index) if kit_seeds else None,
                "points": points,
            })
        deck = folder / "deck.sp"
        fields = deck_fields(setup, pass_dir.parent.name, shard, corner, derived)
        text, limit = setup.kind.deck(setup, fields, rendered_samples, chunk_points, scale)
        if limit is not None:
            limits[deck] = limit
        if not deck.exists() or deck.read_text() != text:
            deck.write_text(text)
            deck.with_suffix(".done").unlink(missing_ok=True)
        shards.append((deck, expected))

    if setup.kind.retries:
        results = run_shards(shards, workers, f"{setup.cell.name} {pass_dir.parent.name}", scale, limits=limits,
                             parse=lambda output, expected: parse_output(output, expected, retries=True))
    else:
        results = run_shards(shards, workers, f"{setup.cell.name} {pass_dir.parent.name}", scale)
    rows = []
    for result in results:
        for name, value in result.values.items():
            sample, bench, point, figure = split_name(name)
            rows.append((sample, bench, point, figure, value, "ok", ""))
        for name, reason in result.failures.items():
            sample, bench, point, figure = split_name(name)
            rows.append((sample, bench, point, figure, float("nan"), "failed", reason))
    records = pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])

    # Store transitions in table terms, the threshold time over the library's derate
    slews = records["figure"].isin(("rise_transition", "fall_transition"))
    records.loc[slews, "value"] = records.loc[slews, "value"] / setup.thresholds.derate

    # Slews must be positive; a delay may be negative for a slow input into a light load
    bad = slews & (records["status"] == "ok") & ~(records["value"] > 0)
    records.loc[bad, "status"] = "failed"
    records.loc[bad, "reason"] = "non-positive slew"
    return records


def arc_values(setup: CellSetup, records: pd.DataFrame) -> pd.DataFrame:
    """Slowest side state of each arc, per sample, point and timing figure."""
    timing = records[records["figure"].isin(TIMING_FIGURES)].copy()
    timing["arc"] = timing["bench"].map({bench.index: bench.arc_index for bench in setup.benches})
    grouped = timing.groupby(["sample", "arc", "point", "figure"])
    out = grouped.agg(value=("value", "max"), failed=("status", lambda s: int((s != "ok").sum())),
                      states=("bench", "nunique"))

    # Refuse a group that lacks one of its arc's side states
    expected = Counter(bench.arc_index for bench in setup.benches)
    short = out[out["states"] != out.index.get_level_values("arc").map(expected)]
    if len(short):
        sample, arc, point, figure = short.index[0]
        raise SessionError(f"arc {arc} point {point} {figure}: "
                           f"{short['states'].iloc[0]} of {expected[arc]} side states measured in sample {sample}")
    out = out.drop(columns="states")
    out.loc[out["failed"] > 0, "value"] = np.nan
    return out.reset_index()
