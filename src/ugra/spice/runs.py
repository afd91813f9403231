"""Characterisation jobs: decks, shards and records"""

import hashlib
import itertools
from collections import Counter
from collections.abc import Callable
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.cells import Cell, format_cell, load_cell
from ugra.kit.kit import Kit
from ugra.kit.variation import cell_parameters, derived_cell_text, derived_models_text, mismatch_parameters
from ugra.liberty import libheader
from ugra.measure.combinational import (
    EXTENSIONS,
    TIMING_FIGURES,
    Arc,
    Bench,
    Thresholds,
    Window,
    first_window,
    make_benches,
    nominal_window,
    plan_point,
    side_states,
    split_name,
)
from ugra.spice.session import SessionError, parse_output, render, run_shards
from ugra.spice.tools import FLOP_GRID_TRANSIENT_S, deck_limit

TEMPERATURE = 25.0


@dataclass
class CellSetup:
    kit: Kit
    cell: Cell
    info: libheader.CellInfo
    header: libheader.Header
    thresholds: Thresholds
    arcs: list[Arc]
    benches: list[Bench]
    parameters: list[str]
    mismatch_columns: list[int]
    models: str
    flop: "FlopSetup | None" = None
    varied: list[int] | None = None

    @property
    def varied_columns(self) -> list[int]:
        """Columns that designs draw; the others stay at zero."""
        return list(range(len(self.parameters))) if self.varied is None else list(self.varied)


def thresholds_from_header(header: libheader.Header) -> Thresholds:
    return Thresholds(
        vdd=header.nom_voltage,
        input_rise=header.input_threshold_pct_rise / 100,
        input_fall=header.input_threshold_pct_fall / 100,
        output_rise=header.output_threshold_pct_rise / 100,
        output_fall=header.output_threshold_pct_fall / 100,
        slew_lower_rise=header.slew_lower_threshold_pct_rise / 100,
        slew_upper_rise=header.slew_upper_threshold_pct_rise / 100,
        slew_lower_fall=header.slew_lower_threshold_pct_fall / 100,
        slew_upper_fall=header.slew_upper_threshold_pct_fall / 100,
        derate=header.slew_derate_from_library,
    )


def setup_cell(kit: Kit, cell_name: str) -> CellSetup:
    header = libheader.read_header(kit.tt_liberty)
    info = libheader.read_cell(kit.tt_liberty, cell_name)
    # Hand a flip-flop to its own bench, which imports this module and so is imported late
    if any(arc.timing_type == "rising_edge" for arc in info.arcs):
        from ugra.measure.sequential import clock_cell
        return clock_cell(kit, cell_name)
    cell = load_cell(kit, cell_name)
    inputs = [pin.name for pin in info.pins if pin.direction == "input"]
    arcs = []
    for arc in info.arcs:
        if arc.timing_type != "combinational":
            raise SessionError(f"{cell_name}: {arc.timing_type} arcs are not built yet")
        function = info.pin(arc.pin).function
        if function is None:
            raise SessionError(f"{cell_name}: pin {arc.pin} has no function")
        states = side_states(function, inputs, arc.related_pin, arc.timing_sense)
        arcs.append(
            Arc(arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type, arc.when,
                tuple(arc.index_1), tuple(arc.index_2), tuple(states))
        )
    benches = make_benches(cell, arcs)
    exposed = cell_parameters(cell)
    parameters = [parameter.name for parameter in exposed]
    return CellSetup(kit, cell, info, header, thresholds_from_header(header), arcs, benches, parameters,
                     mismatch_parameters(exposed), models_digest(kit, cell))


def models_digest(kit: Kit, cell: Cell) -> str:
    """Digest of the kit's model files and the cell and device models that a deck of this cell loads."""
    texts = [kit.models_digest, derived_models_text(kit, cell), derived_cell_text(cell),
             format_cell(cell, "ugra cells build")]
    return hashlib.sha256("\0".join(texts).encode()).hexdigest()[:16]


def with_grid(setup: CellSetup, index_1: tuple[float, ...], index_2: tuple[float, ...]) -> CellSetup:
    """The same cell with every arc on another grid."""
    arcs = [replace(arc, index_1=tuple(index_1), index_2=tuple(index_2)) for arc in setup.arcs]
    if setup.flop is not None:
        from ugra.measure.sequential import flop_benches
        return replace(setup, arcs=arcs, benches=flop_benches(setup.flop, arcs))
    return replace(setup, arcs=arcs, benches=make_benches(setup.cell, arcs))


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


def _windows(setup: CellSetup, point_index: int, nominal: pd.DataFrame | None) -> dict[int, Window]:
    windows = {}
    for bench in setup.benches:
        point = bench.arc.points[point_index]
        if setup.flop is not None:
            from ugra.measure.sequential import point_window
            values = None
            if nominal is not None:
                rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == point_index)]
                values = {row.figure: row.value for row in rows.itertuples() if row.status == "ok"}
            windows[bench.index] = point_window(setup.flop, bench.arc.index_1[point[0]], bench.arc.index_2[point[1]],
                                                values)
            continue
        if nominal is None:
            windows[bench.index] = first_window(setup.thresholds, bench.arc, point)
            continue
        rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == point_index)]
        values = {row.figure: row.value for row in rows.itertuples() if row.status == "ok"}
        missing = [figure for figure in TIMING_FIGURES if figure not in values]
        if missing:
            raise SessionError(f"{setup.cell.name} bench {bench.index} point {point_index}: no nominal {missing[0]}")
        windows[bench.index] = nominal_window(setup.thresholds, bench.arc, point, values)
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
    windows: dict[int, dict[int, Window]] | None = None,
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
                if setup.flop is not None:
                    from ugra.measure.sequential import plan_clock_point
                    plan = plan_clock_point(setup.flop, setup.benches[0], point, windows[point][0], index, scale,
                                            charges)
                else:
                    plan = plan_point(setup.thresholds, setup.benches, point, windows[point], index, scale, charges)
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
        if setup.flop is not None:
            for sample in rendered_samples:
                sample["points"] = [{**plan.benches[0], "step": plan.step, "stop": plan.stop, "measures": plan.measures,
                                     "name": f"s{sample['index']}p{point}"}
                                    for plan, point in zip(sample["points"], chunk_points)]
            text = render("clock_to_q.sp", **fields, nets=setup.benches[0].nets, samples=rendered_samples)
            limits[deck] = deck_limit(len(chunk) * len(chunk_points), scale, FLOP_GRID_TRANSIENT_S)
        else:
            text = render("combinational.sp", **fields,
                          benches=[{"index": b.index, "side": b.side, "nets": b.nets} for b in setup.benches],
                          samples=rendered_samples)
        if not deck.exists() or deck.read_text() != text:
            deck.write_text(text)
            deck.with_suffix(".done").unlink(missing_ok=True)
        shards.append((deck, expected))

    if setup.flop is not None:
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
