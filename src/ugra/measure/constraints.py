"""Setup and hold on the constraint grid"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.measure.clock_to_output import CODES, FIGURES, FlopError, FlopSetup, clock_to_q_run
from ugra.measure.search import (EXTENSIONS, NO_REFERENCE_LINE, RELAXED, RESOLUTION, Probe, checked_class,
                                 counted_sweep, first_window, measured_rows, parse_probe, run_decks, search_run,
                                 search_value)
from ugra.spice.session import ShardResult, SessionError, parse_output

CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
TABLES = {
    "setup_rise": ("setup_rising", "rise_constraint"),
    "setup_fall": ("setup_rising", "fall_constraint"),
    "hold_rise": ("hold_rising", "rise_constraint"),
    "hold_fall": ("hold_rising", "fall_constraint"),
}
COLUMNS = ["sample", "point", "figure", "value", "status", "reason"]
MEASURE_NAME = r"s\d+p\d+_[a-z]+"

# dfxtp_1 nominal searches at CLK and D transitions of 1500 ps with first windows, 77 transients in 114 s with
# the load
TRANSIENT_S = 1.5

# Largest time step and truncation tolerances of every run on the grid. ngspice's default chgtol of 1e-14 C
# exceeds the charge on the cell's nodes, so the step would follow the largest step alone. With these tolerances
# the step shrinks on every edge and grows in the quiet stretches, and the relaxed clock to output and each
# search stay within 0.1 ps of a fixed 2 ps step.
STEP = 20e-12
OPTIONS = "chgtol=1e-18 trtol=1 reltol=5e-4"


@dataclass(frozen=True)
class ConstraintGrid:
    """CLK transitions (index_1) and D transitions (index_2) of the kit's setup and hold tables, in s."""

    clock: tuple[float, ...]
    data: tuple[float, ...]

    @property
    def points(self) -> int:
        return len(self.clock) * len(self.data)

    def point(self, clock: int, data: int) -> int:
        return clock * len(self.data) + data

    def slews(self, point: int) -> tuple[float, float]:
        if not 0 <= point < self.points:
            raise ValueError(f"the constraint grid has {self.points} points, no point {point}")
        return self.clock[point // len(self.data)], self.data[point % len(self.data)]

    @property
    def middle(self) -> int:
        return self.point((len(self.clock) - 1) // 2, (len(self.data) - 1) // 2)


def constraint_grid(setup: FlopSetup) -> ConstraintGrid:
    """The grid of the kit's setup_rising and hold_rising groups on D, which must share their indices."""
    name = setup.cell.name
    grids = {}
    for timing_type in ("setup_rising", "hold_rising"):
        groups = [arc for arc in setup.info.arcs
                  if arc.timing_type == timing_type and arc.related_pin == setup.clock and arc.pin == setup.data]
        if len(groups) != 1:
            raise FlopError(f"{name}: expected one {timing_type} group on {setup.data} related to {setup.clock}, "
                            f"found {len(groups)}")
        arc = groups[0]
        missing = [table for table in ("rise_constraint", "fall_constraint") if table not in arc.tables]
        if missing:
            raise FlopError(f"{name}: the {timing_type} group on {setup.data} has no {missing[0]}")
        if arc.variables != ("related_pin_transition", "constrained_pin_transition"):
            raise FlopError(f"{name}: the {timing_type} tables vary {', '.join(arc.variables)}, expected "
                            f"related_pin_transition and constrained_pin_transition")
        if not arc.index_1 or not arc.index_2 or min(arc.index_1 + arc.index_2) <= 0:
            raise FlopError(f"{name}: the {timing_type} tables have no usable indices")
        grids[timing_type] = ConstraintGrid(tuple(arc.index_1), tuple(arc.index_2))
    if grids["setup_rising"] != grids["hold_rising"]:
        raise FlopError(f"{name}: setup_rising and hold_rising are on different grids, {grids['setup_rising']} "
                        f"and {grids['hold_rising']}")
    return grids["setup_rising"]


def point_setup(setup: FlopSetup, grid: ConstraintGrid, point: int) -> FlopSetup:
    """The bench with the constraint slews of one grid point."""
    clock, data = grid.slews(point)
    return replace(setup, point=replace(setup.point, constraint_clock=clock, constraint_data=data))


@dataclass
class ConstraintPlan:
    sample: int
    point: int
    clock: float
    data: float
    relaxed: dict
    searches: list[dict]
    names: list[str]
    rise_code: str = CODES["relaxed_rise"]
    fall_code: str = CODES["relaxed_fall"]

    @property
    def label(self) -> str:
        return f"{self.sample}p{self.point}"

    def transients(self) -> int:
        """Transients of the run, every probe of every search counted."""
        return 1 + sum(len(search["sweep"]) or 2 + search["probes"] for search in self.searches)


@dataclass
class Job:
    """One sample at one grid point, with the window of each search that it runs."""

    sample: int
    point: int
    vector: np.ndarray
    windows: dict[str, tuple[float, float]] = field(default_factory=dict)
    sweeps: dict[str, list[float]] = field(default_factory=dict)


def plan_job(setup: FlopSetup, grid: ConstraintGrid, job: Job) -> ConstraintPlan:
    """Relaxed clock to output at the point's CLK transition, then each search of the job."""
    unknown = [figure for figure in job.windows if figure not in CONSTRAINTS]
    if unknown:
        raise ValueError(f"{unknown[0]} is not a setup or hold search")
    bench = point_setup(setup, grid, job.point)
    window = replace(first_window(bench), step=STEP, searches=dict(job.windows))
    codes = {"cell_rise": CODES["relaxed_rise"], "cell_fall": CODES["relaxed_fall"]}
    relaxed = clock_to_q_run(bench, window, job.sample, bench.point.constraint_clock, bench.point.load, codes,
                             f"s{job.sample}p{job.point}")
    searches = [search_run(bench, window, figure) for figure in CONSTRAINTS if figure in job.windows]
    for search in searches:
        search["sweep"] = list(job.sweeps.get(search["figure"], []))
    return ConstraintPlan(job.sample, job.point, bench.point.constraint_clock, bench.point.constraint_data, relaxed,
                          searches, list(relaxed["names"]))


def split_measure(name: str) -> tuple[int, int, str]:
    """Sample, point and figure of a measure name such as s3p4_relr."""
    match = re.fullmatch(r"s(\d+)p(\d+)_([a-z]+)", name)
    if not match or FIGURES.get(match.group(3)) not in RELAXED.values():
        raise SessionError(f"unreadable measure name '{name}'")
    return int(match.group(1)), int(match.group(2)), FIGURES[match.group(3)]


def parse_shard(output: str, expected: list[str]) -> ShardResult:
    return parse_output(output, expected, name=MEASURE_NAME, outcomes="probe_q", retries=True)


def constraint_records(setup: FlopSetup, plans: dict[int, ConstraintPlan],
                       result: ShardResult) -> tuple[list[tuple], list[Probe]]:
    """Relaxed clock to output and each search of the shard's runs, and their probes."""
    rows, values = measured_rows(result, split_measure)

    # Read the probes, each of a planned search
    planned = {(plan.sample, plan.point, search["figure"]) for plan in plans.values() for search in plan.searches}
    probes = [parse_probe(line) for line in result.searches if line.startswith("ugra probe ")]
    unlabelled = [line for line in result.searches if line.startswith("ugra probe ")
                  and not re.match(r"^ugra probe s\d+p\d+ ", line)]
    if unlabelled:
        raise SessionError(f"probe line '{unlabelled[0]}' names no grid point")
    for probe in probes:
        if (probe.sample, probe.point, probe.figure) not in planned:
            raise SessionError(f"probe of sample {probe.sample} {probe.figure} at point {probe.point}, which the deck "
                               f"does not search")
    missing_reference = set()
    for line in result.searches:
        if line.startswith("ugra search "):
            match = NO_REFERENCE_LINE.match(line)
            if not match or match.group(2) is None:
                raise SessionError(f"unreadable search line '{line}'")
            missing_reference.add((int(match.group(1)), int(match.group(2)), match.group(3)))

    # Find each search's boundary
    for plan in plans.values():
        for search in plan.searches:
            if search["sweep"]:
                continue
            key = (plan.sample, plan.point, search["figure"])
            mine = [probe for probe in probes if (probe.sample, probe.point, probe.figure) == key]
            relaxed = RELAXED[search["figure"]]
            reference = values.get((plan.sample, plan.point, relaxed), math.nan)
            if key in missing_reference or not reference > 0:
                if mine:
                    raise SessionError(f"sample {plan.sample} {search['figure']} at point {plan.point}: probes "
                                       f"printed without a relaxed reference")
                rows.append((*key, math.nan, "failed", f"{relaxed} was not measured"))
                continue
            value, reason = search_value(mine, search["low"], search["high"], reference)
            rows.append((*key, value, "ok" if not reason else "failed", reason))
    return rows, probes


def _run_pass(setup: FlopSetup, grid: ConstraintGrid, pass_dir: Path, jobs: list[Job], workers: int,
              samples_per_shard: int, scale: float) -> tuple[pd.DataFrame, pd.DataFrame]:
    """Run the jobs in shards of samples_per_shard, each job a sample of the deck."""
    plans = {index: plan_job(setup, grid, job) for index, job in enumerate(jobs)}
    fields = {"nodeset": [], "reference_names": ["reference_rise", "reference_fall"], "clock_pwl": False,
              "options": OPTIONS}
    samples = [(index, job.vector) for index, job in enumerate(jobs)]
    rows, probes = run_decks(setup, "constraint_search.sp", pass_dir, samples, workers, samples_per_shard, scale,
                             plans.__getitem__, fields, parse_shard, constraint_records, TRANSIENT_S)
    records = pd.DataFrame(rows, columns=COLUMNS)
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    return records, probe_frame


def _widened(window: tuple[float, float], scale: float) -> tuple[float, float]:
    low, high = window
    middle, half = (low + high) / 2, (high - low) / 2 * scale
    return middle - half, middle + half


def _missed(records: pd.DataFrame) -> pd.DataFrame:
    """Searches whose window did not bracket the boundary, which a wider window can mend."""
    searched = records["figure"].isin(CONSTRAINTS) & (records["status"] != "ok")
    return records[searched & records["reason"].astype(str).str.startswith("window ")]


def run_constraints(setup: FlopSetup, grid: ConstraintGrid, job_dir: Path, jobs: list[Job], workers: int,
                    samples_per_shard: int, extensions: int = EXTENSIONS) -> pd.DataFrame:
    """Run the jobs; a search whose window misses runs again with its half-width doubled, a fixed number of times.

    Only the missed searches run again, each with the relaxed reference of its job. A search that still misses
    is stored as failed with its last reason.
    """
    keys = [(job.sample, job.point) for job in jobs]
    if len(set(keys)) != len(keys):
        raise ValueError("a sample is given twice at one point")
    records, probes = _run_pass(setup, grid, job_dir / "pass0", jobs, workers, samples_per_shard, 1.0)
    spent = len(jobs)
    for extension in range(1, extensions + 1):
        missed = _missed(records)
        if missed.empty:
            break
        scale = 2.0 ** extension
        retry = []
        for job in jobs:
            figures = missed.loc[(missed["sample"] == job.sample) & (missed["point"] == job.point), "figure"]
            if len(figures):
                windows = {figure: _widened(job.windows[figure], scale) for figure in figures}
                retry.append(Job(job.sample, job.point, job.vector, windows))
        spent += len(retry)
        print(f"{setup.cell.name}: {len(missed)} searches of {len(retry)} runs missed their windows, again at "
              f"{scale:g} times the half-width", flush=True)
        again, again_probes = _run_pass(setup, grid, job_dir / f"pass{extension}", retry, workers, samples_per_shard,
                                        scale)

        # Replace the searches that ran again, keeping the first pass's relaxed reference
        rerun = {(job.sample, job.point, figure) for job in retry for figure in job.windows}
        keep = [key not in rerun for key in zip(records["sample"], records["point"], records["figure"])]
        fresh = [key in rerun for key in zip(again["sample"], again["point"], again["figure"])]
        records = pd.concat([records[keep], again[fresh]], ignore_index=True)
        keep = [key not in rerun for key in zip(probes["sample"], probes["point"], probes["figure"])]
        probes = pd.concat([probes[keep], again_probes], ignore_index=True)

    records = records.sort_values(["sample", "point", "figure"]).reset_index(drop=True)
    probes = probes.sort_values(["sample", "point", "figure", "index"]).reset_index(drop=True)
    job_dir.mkdir(parents=True, exist_ok=True)
    records.to_csv(job_dir / "records.csv", index=False)
    probes.to_csv(job_dir / "probes.csv", index=False)
    records.attrs["runs"] = spent
    return records


def nominal_constraints(setup: FlopSetup, job_dir: Path, workers: int) -> pd.DataFrame:
    """The nominal sample's four searches at every point of the kit's grid, from generous windows, one shard a
    point."""
    grid = constraint_grid(setup)
    print(f"{setup.cell.name}: nominal setup and hold at {grid.points} points", flush=True)
    return nominal_at(setup, job_dir, {grid.slews(point): CONSTRAINTS for point in range(grid.points)}, workers)


def nominal_at(setup: FlopSetup, job_dir: Path, wanted: dict[tuple[float, float], tuple[str, ...]],
               workers: int) -> pd.DataFrame:
    """The nominal sample's searches at any (CLK, D) transitions, from generous windows, one shard a point.

    wanted names the figures to search at each pair of transitions. The records give each point's transitions
    (clock, data) beside its index on the grid that the pairs span.
    """
    if not wanted:
        raise ValueError("no constraint point to search")
    grid = ConstraintGrid(tuple(sorted({clock for clock, _ in wanted})), tuple(sorted({data for _, data in wanted})))
    zero = np.zeros(len(setup.parameters))
    jobs = []
    for (clock, data), figures in sorted(wanted.items()):
        unknown = [figure for figure in figures if figure not in CONSTRAINTS]
        if unknown or not figures:
            raise ValueError(f"{unknown[0] if unknown else 'no figure'} is not a setup or hold search")
        point = grid.point(grid.clock.index(clock), grid.data.index(data))
        window = first_window(point_setup(setup, grid, point))
        jobs.append(Job(0, point, zero, {figure: window.searches[figure] for figure in CONSTRAINTS
                                         if figure in figures}))
    records = run_constraints(setup, grid, job_dir, jobs, workers, 1)
    slews = [grid.slews(int(point)) for point in records["point"]]
    records["clock"] = [clock for clock, _ in slews]
    records["data"] = [data for _, data in slews]
    records.to_csv(job_dir / "records.csv", index=False)
    return records


def constraint_searches(setup: FlopSetup, job_dir: Path, samples: list[tuple[int, np.ndarray]], point: int,
                        centres: dict[str, np.ndarray], half_widths: dict[str, float], workers: int,
                        samples_per_shard: int, figures: tuple[str, ...] = CONSTRAINTS) -> pd.DataFrame:
    """The searches of each sample at one grid point, all four unless figures names some, each in a window
    about its own centre.

    centres[figure][k] belongs to samples[k], so that a fit can centre every window on the nominal value and a
    reference on the surface's prediction. The half-widths come from the screen's effects.
    """
    grid = constraint_grid(setup)
    grid.slews(point)
    count = len(setup.parameters)
    figures = tuple(figures)
    unknown = [figure for figure in figures if figure not in CONSTRAINTS]
    if unknown:
        raise ValueError(f"{unknown[0]} is not a setup or hold search")
    if not figures or len(set(figures)) != len(figures):
        raise ValueError(f"the searches {list(figures)} must name each figure once, and at least one")
    for figure in figures:
        if figure not in centres or figure not in half_widths:
            raise ValueError(f"no window centre or half-width for {figure}")
        if len(centres[figure]) != len(samples):
            raise ValueError(f"{figure}: {len(centres[figure])} window centres for {len(samples)} samples")
        if not np.all(np.isfinite(centres[figure])):
            raise ValueError(f"{figure}: a window centre is not finite")
        if not half_widths[figure] > 0:
            raise ValueError(f"{figure}: half-width {half_widths[figure]} is not positive")
    wrong = [index for index, vector in samples if len(vector) != count]
    if wrong:
        raise ValueError(f"sample {wrong[0]} does not have {count} parameters")
    jobs = []
    for position, (index, vector) in enumerate(samples):
        windows = {}
        for figure in figures:
            centre, half = float(centres[figure][position]), half_widths[figure]
            windows[figure] = (centre - half, centre + half)
        jobs.append(Job(index, point, np.asarray(vector, dtype=float), windows))
    return run_constraints(setup, grid, job_dir, jobs, workers, samples_per_shard)


def constraint_sweep(setup: FlopSetup, job_dir: Path, point: int, arrivals: dict[str, list[float]]) -> pd.DataFrame:
    """Probes of the nominal sample at fixed arrivals at one grid point, each classed again against its reference."""
    grid = constraint_grid(setup)
    unknown = [figure for figure in arrivals if figure not in CONSTRAINTS]
    if unknown:
        raise ValueError(f"{unknown[0]} is not a setup or hold search")
    empty = [figure for figure, values in arrivals.items() if not values]
    if empty:
        raise ValueError(f"{empty[0]} has no arrival to probe")
    windows = {figure: (min(values) - RESOLUTION, max(values) + RESOLUTION) for figure, values in arrivals.items()}
    job = Job(0, point, np.zeros(len(setup.parameters)), windows, {figure: list(values)
                                                                   for figure, values in arrivals.items()})
    records, probes = _run_pass(setup, grid, job_dir, [job], 1, 1, 1.0)
    classes = []
    for row in probes.itertuples(index=False):
        probe = Probe(*row)
        relaxed = RELAXED[probe.figure]
        reference = records.loc[(records["figure"] == relaxed) & (records["status"] == "ok"), "value"]
        if len(reference) != 1 or not reference.iloc[0] > 0:
            raise SessionError(f"the sweep has no {relaxed} at point {point}")
        classes.append(checked_class(probe, reference.iloc[0]))
    return counted_sweep(probes, classes, {figure: len(values) for figure, values in arrivals.items()})
