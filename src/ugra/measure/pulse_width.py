"""Minimum clock pulse width searches"""

import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.kit import short_name
from ugra.measure.clock_to_output import (CODES, FIGURES, SETTLED, FlopError, FlopSetup, FlopWindow, clock_to_q_run,
                                          wave)
from ugra.measure.combinational import START_DELAY
from ugra.measure.search import (CAPTURED, EXTENSIONS, HOLD_CLEAR, NO_REFERENCE_LINE, PRINTED, RESOLUTION, Probe,
                                 checked_class, counted_sweep, first_window, measured_rows, parse_probe, probe_count,
                                 run_decks, search_value)
from ugra.spice.runs import CellSetup
from ugra.spice.session import ShardResult, SessionError, parse_output
from ugra.spice.store import STORE, StoreError, cell_dir
from ugra.spice.tools import PULSE_TRANSIENT_S

PULSES = ("pulse_high", "pulse_low")
PULSE_SEARCHES = tuple(f"{pulse}_{edge}" for pulse in PULSES for edge in ("rise", "fall"))
PULSE_REFERENCES = {"rise": "pulse_reference_rise", "fall": "pulse_reference_fall"}
PULSE_ENDS = ("narrow end", "wide end")
PULSE_MEASURE_NAME = r"s\d+p\d+_[a-z]+"

# Narrow end of a nominal window, and the half-length of the flat that a clipped pulse gets at its tip
NARROWEST = RESOLUTION
TIP = RESOLUTION / 100

# A varied sample's window is centred on the nominal width and reaches six sigmas to each side. The screening
# report holds no pulse width, so its sigma is bounded from two screened responses. Setup_rise spreads the most,
# 26.5 ps per sigma of m_x21_vth with 52.4% of its squared effects, or 36.6 ps in all. Cell_rise moves 7.13 ps
# per sigma of m_x18_vth, the CLK input nfet, with 57.9% of its squared effects, or 9.37 ps in all over the CLK
# ramp of the screening point. A pulse takes that share of the ramp at each of its two edges.
SETUP_SIGMA = 26.5e-12 / math.sqrt(0.524)
EDGE_SIGMA = 7.13e-12 / math.sqrt(0.579)
WINDOW_SIGMAS = 6

# Direct sweep of the check, in steps of 1 ps that straddle the searched width
SWEEP_STEP = 1e-12
SWEEP_STEPS = 6


@dataclass(frozen=True)
class PulseWindow:
    """Settling time after each clock edge, and each pulse search's window by figure and transition index.

    The indices count the kit's CLK transitions unless transitions names others.
    """

    settle: float
    searches: dict[tuple[str, int], tuple[float, float]]
    transitions: tuple[float, ...] | None = None


@dataclass
class PulsePlan:
    references: list[dict]
    pulses: list[dict]
    names: list[str]

    def transients(self) -> int:
        """Transients of the sample, every probe of every search counted."""
        return len(self.references) + sum(len(search["sweep"]) or 2 + search["probes"] for search in self.pulses)


@dataclass
class PulseCheck:
    lines: list[str]
    passed: bool


def pulse_transitions(setup: FlopSetup) -> tuple[float, ...]:
    """CLK transitions of the min_pulse_width group on the clock pin, from the kit's tt Liberty."""
    name, clock = setup.cell.name, setup.clock
    if not any(pin.name == clock for pin in setup.info.pins):
        raise FlopError(f"{name} has no pin {clock}, so it has no clock pulse to search")
    groups = [arc for arc in setup.info.arcs if arc.timing_type == "min_pulse_width" and arc.pin == clock]
    if not groups:
        raise FlopError(f"{name} has no min_pulse_width group on pin {clock}")
    if len(groups) > 1:
        raise FlopError(f"{name} has {len(groups)} min_pulse_width groups on pin {clock}, expected one")
    group = groups[0]
    missing = [table for table in ("rise_constraint", "fall_constraint") if table not in group.tables]
    if missing:
        raise FlopError(f"{name}: the min_pulse_width group on pin {clock} has no {missing[0]}")
    if not group.index_1 or not all(value > 0 for value in group.index_1):
        raise FlopError(f"{name}: the min_pulse_width group on pin {clock} has no usable index_1")
    return tuple(group.index_1)


def window_transitions(setup: FlopSetup, window: PulseWindow) -> tuple[float, ...]:
    return pulse_transitions(setup) if window.transitions is None else window.transitions


def first_pulse_window(setup: FlopSetup, points=None, transitions: tuple[float, ...] | None = None) -> PulseWindow:
    """Window of a nominal run, from near zero width to well past both clock ramps and the settling time.

    The run searches the kit's CLK transitions unless transitions names others.
    """
    if transitions is not None and (not transitions or min(transitions) <= 0):
        raise ValueError(f"CLK transitions {transitions} are not all positive")
    window = PulseWindow(0.0, {}, None if transitions is None else tuple(transitions))
    transitions = window_transitions(setup, window)
    points = range(len(transitions)) if points is None else points
    settle = first_window(setup).settle
    searches = {}
    for point in points:
        ramps = setup.thresholds.ramp(transitions[point], True) + setup.thresholds.ramp(transitions[point], False)
        for figure in PULSE_SEARCHES:
            searches[(figure, point)] = (NARROWEST, ramps + settle)
    return replace(window, settle=settle, searches=searches)


def pulse_half_width(setup: FlopSetup, transition: float) -> float:
    """Half-width of a varied sample's window, six bounding sigmas of the pulse width at one CLK transition."""
    thresholds = setup.thresholds
    share = EDGE_SIGMA / thresholds.ramp(setup.point.clock_transition, True)
    edges = share * (thresholds.ramp(transition, True) + thresholds.ramp(transition, False))
    return WINDOW_SIGMAS * max(SETUP_SIGMA, edges)


def nominal_pulse_window(setup: FlopSetup, nominal: pd.DataFrame) -> PulseWindow:
    """Window of a varied sample, centred on each search's nominal width."""
    transitions = pulse_transitions(setup)
    searches = {}
    found = nominal[nominal["figure"].isin(PULSE_SEARCHES)]
    if found.empty:
        raise SessionError(f"{setup.cell.name}: the nominal records hold no pulse search")
    for point in sorted(set(found["point"])):
        for figure in PULSE_SEARCHES:
            rows = found[(found["figure"] == figure) & (found["point"] == point)]
            if len(rows) != 1 or rows.iloc[0]["status"] != "ok" or not math.isfinite(rows.iloc[0]["value"]):
                raise SessionError(f"{setup.cell.name}: the nominal sample has no {figure} at CLK transition "
                                   f"{point}")
            value, half_width = float(rows.iloc[0]["value"]), pulse_half_width(setup, transitions[point])
            searches[(figure, int(point))] = (max(value - half_width, NARROWEST), value + half_width)
    return PulseWindow(first_window(setup).settle, searches)


def pulse_widened(window: PulseWindow, scale: float) -> PulseWindow:
    """The window with every search's half-width scaled, its narrow end kept at a positive width."""
    searches = {}
    for key, (low, high) in window.searches.items():
        middle, half = (low + high) / 2, (high - low) / 2 * scale
        searches[key] = (max(middle - half, NARROWEST), middle + half)
    return replace(window, searches=searches)


def _pulse_step(setup: FlopSetup, transition: float) -> float:
    thresholds = setup.thresholds
    return min(thresholds.ramp(transition, True), thresholds.ramp(transition, False), 20e-12) / 10


def _pwl_text(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.12e} {level:.6g}" for time, level in points)


def _wave_points(wave: dict, stop: float) -> list[tuple[float, float]]:
    """A pulse source's waveform up to the stop time, as PWL vertices."""
    points = [(0.0, wave["v1"])]
    start = wave["delay"]
    while start < stop:
        top = start + wave["rise"]
        drop = top + wave["width"]
        points += [(start, wave["v1"]), (top, wave["v2"]), (drop, wave["v2"]), (drop + wave["fall"], wave["v1"])]
        start += wave["period"]
    return points


def _pulse_reference(setup: FlopSetup, window: PulseWindow, sample: int, point: int, transition: float) -> dict:
    """Clock to output with wide clock pulses at one CLK transition, as a PWL clock."""
    codes = {"cell_rise": CODES["pulse_reference_rise"], "cell_fall": CODES["pulse_reference_fall"]}
    run = clock_to_q_run(setup, FlopWindow(window.settle, _pulse_step(setup, transition), {}), sample, transition,
                          setup.point.load, codes, f"s{sample}p{point}")
    run.update(point=point, clock_points=_pwl_text(_wave_points(run["clock"], run["stop"])),
               rise_code=codes["cell_rise"], fall_code=codes["cell_fall"])
    return run


def _pulse_search(setup: FlopSetup, window: PulseWindow, figure: str, point: int, transition: float) -> dict:
    """A first clock edge that captures the old data level, D moving to the new one, and the probed pulse.

    A high pulse follows a wide first pulse, and D moves while CLK is low. A low pulse follows a first rising
    edge, and D moves while CLK is still high. Q must follow D at the rising edge of the probe, which is the
    first edge of a high pulse and the second of a low one. The width runs from the 50% point of the probe's
    first edge to that of its second, and each edge is a straight ramp of the table transition. A width shorter
    than the ramps leaves a clipped triangle that never reaches the far rail.
    """
    thresholds, vdd = setup.thresholds, setup.thresholds.vdd
    high_pulse = figure.startswith("pulse_high")
    edge = figure.rsplit("_", 1)[1]
    rising = edge == "rise"
    low, high = window.searches[(figure, point)]
    settle, step = window.settle, _pulse_step(setup, transition)
    clock_rise = thresholds.ramp(transition, True)
    clock_fall = thresholds.ramp(transition, False)
    data_ramp = thresholds.ramp(transition, rising)
    start = START_DELAY

    # Capture the old data level, then move D
    if high_pulse:
        fall_end = start + clock_rise + settle + clock_fall
        fixed = [(0.0, 0.0), (start, 0.0), (start + clock_rise, vdd), (start + clock_rise + settle, vdd),
                 (fall_end, 0.0)]
        data_start = fall_end + HOLD_CLEAR
        first_ramp, second_ramp = clock_rise, clock_fall
        first_crossing, second_crossing = thresholds.input_rise, thresholds.input_fall
        base, swing = 0.0, vdd
    else:
        fixed = [(0.0, 0.0), (start, 0.0), (start + clock_rise, vdd)]
        data_start = start + clock_rise + settle
        first_ramp, second_ramp = clock_fall, clock_rise
        first_crossing, second_crossing = 1 - thresholds.input_fall, 1 - thresholds.input_rise
        base, swing = vdd, -vdd

    # Start the probed pulse once D has settled
    edge_start = data_start + thresholds.edge(transition, rising) + settle
    first_mid = edge_start + first_crossing * first_ramp
    fixed.append((edge_start, base))
    levels = (vdd * thresholds.input_rise, vdd * thresholds.input_fall)
    search = {
        "figure": figure,
        "point": point,
        "pulse": True,
        "fixed_points": fixed,
        "clock_points": f"{_pwl_text(fixed)} 0 0 0 0 0 {base:.6g}",
        "vertex": 2 * len(fixed),
        "edge_start": edge_start,
        "first_mid": first_mid,
        "first_ramp": first_ramp,
        "second_ramp": second_ramp,
        "first_crossing": first_crossing,
        "second_crossing": second_crossing,
        "top": first_mid + (1 - first_crossing) * first_ramp,
        "drop_lead": (1 - second_crossing) * second_ramp,
        "end_lag": second_crossing * second_ramp,
        "tip": TIP,
        "tip_offset": (second_crossing - first_crossing) * second_ramp,
        "tip_share": first_ramp / (first_ramp + second_ramp),
        "base": base,
        "swing": swing,
        "other": base + swing,
        "first_level": levels[0] if high_pulse else levels[1],
        "first_edge": "rise" if high_pulse else "fall",
        "second_level": levels[1] if high_pulse else levels[0],
        "second_edge": "fall" if high_pulse else "rise",
        "data": wave(0.0 if rising else vdd, vdd if rising else 0.0, data_start, data_ramp, data_ramp, 1.0, 2.0,
                     thresholds.shape),
        "load": setup.point.load,
        "q_mid": vdd * (thresholds.output_rise if rising else thresholds.output_fall),
        "q_edge": edge,
        "settled_margin": f"probe_end - {SETTLED * vdd:.6g}" if rising else f"{(1 - SETTLED) * vdd:.6g} - probe_end",
        "clock_start": f"{edge_start:.12e}" if high_pulse else "$&pulse_drop",
        "clock_mid": f"{first_mid:.12e}" if high_pulse else "pulse_second",
        "settled_at": "$&probe_settled_at",
        "settle": settle,
        "step": step,
        "low": low,
        "high": high,
        "probes": probe_count(low, high),
        "reference_name": f"pulse_reference_{edge}_{point}",
        "reference_figure": PULSE_REFERENCES[edge],
        "sweep": [],
    }

    # Refuse a narrow end whose pulse would not pass both thresholds
    (_, top_level), (_, drop_level) = pulse_points(search, low)[-3:-1]
    reached = min(abs(top_level - base), abs(drop_level - base)) / vdd
    if not reached > max(first_crossing, second_crossing):
        raise ValueError(f"{figure}: a {low * 1e12:.4g} ps pulse does not pass the clock thresholds")
    return search


def pulse_points(search: dict, width: float) -> list[tuple[float, float]]:
    """The clock's PWL vertices at one width, as the deck computes them for each probe.

    Both edges keep the slope of a full ramp. When the width is too short for the clock to reach the far rail
    between them, the tip is cut a hair below the point where the two edges meet, so that the vertex times
    still rise and both 50% points stay exact.
    """
    second = search["first_mid"] + width
    top, drop = search["top"], second - search["drop_lead"]
    top_level = drop_level = search["other"]
    if drop - top < 2 * search["tip"]:
        tip = search["first_mid"] + (search["tip_offset"] + width) * search["tip_share"]
        top, drop = tip - search["tip"], tip + search["tip"]
        top_level = search["base"] + search["swing"] * (search["first_crossing"]
                                                          + (top - search["first_mid"]) / search["first_ramp"])
        drop_level = search["base"] + search["swing"] * (search["second_crossing"]
                                                           - (drop - second) / search["second_ramp"])
    return list(search["fixed_points"]) + [(top, top_level), (drop, drop_level),
                                           (second + search["end_lag"], search["base"])]


def plan_pulses(setup: FlopSetup, window: PulseWindow, sample: int) -> PulsePlan:
    """A wide-pulse reference at each CLK transition of the window, then each of its pulse searches.

    Every edge of these benches is a straight ramp, so that the width applied is the width on CLK.
    """
    setup = replace(setup, thresholds=replace(setup.thresholds, shape=0.0))
    transitions = window_transitions(setup, window)
    points = sorted({point for _, point in window.searches})
    outside = [point for point in points if not 0 <= point < len(transitions)]
    if outside:
        raise ValueError(f"{setup.cell.name} has {len(transitions)} CLK transitions, no index {outside[0]}")
    references = [_pulse_reference(setup, window, sample, point, transitions[point]) for point in points]
    pulses = [_pulse_search(setup, window, figure, point, transitions[point])
              for point in points for figure in PULSE_SEARCHES if (figure, point) in window.searches]
    return PulsePlan(references, pulses, [name for run in references for name in run["names"]])


def split_pulse_measure(name: str) -> tuple[int, int, str]:
    """Sample, transition index and figure of a measure name such as s3p1_pwr."""
    match = re.fullmatch(r"s(\d+)p(\d+)_([a-z]+)", name)
    if not match or FIGURES.get(match.group(3)) not in PULSE_REFERENCES.values():
        raise SessionError(f"unreadable measure name '{name}'")
    return int(match.group(1)), int(match.group(2)), FIGURES[match.group(3)]


def parse_pulse_shard(output: str, expected: list[str]) -> ShardResult:
    return parse_output(output, expected, name=PULSE_MEASURE_NAME, outcomes="probe_q")


def check_span(probe: Probe) -> None:
    """The width measured on CLK must be the width the probe applied."""
    tolerance = PRINTED * abs(probe.arrival) + RESOLUTION / 10
    if not abs(probe.span - probe.arrival) <= tolerance:
        raise SessionError(f"probe {probe.index} of sample {probe.sample} {probe.figure} at transition "
                           f"{probe.point} measured a {probe.span * 1e12:.6g} ps pulse on CLK, not "
                           f"{probe.arrival * 1e12:.6g} ps")


def pulse_records(setup: FlopSetup, plans: dict[int, PulsePlan],
                  result: ShardResult) -> tuple[list[tuple], list[Probe]]:
    """Records of the references and of each pulse search of the shard's samples, and the probes."""
    rows, values = measured_rows(result, split_pulse_measure)

    # Read the probes, each of a planned search and each of its own width
    probes = [parse_probe(line) for line in result.searches if line.startswith("ugra probe ")]
    planned = {(sample, search["point"], search["figure"]) for sample, plan in plans.items()
               for search in plan.pulses}
    missing_reference = set()
    for line in result.searches:
        if line.startswith("ugra search "):
            match = NO_REFERENCE_LINE.match(line)
            if not match or match.group(2) is None:
                raise SessionError(f"unreadable search line '{line}'")
            missing_reference.add((int(match.group(1)), int(match.group(2)), match.group(3)))
    for probe in probes:
        if (probe.sample, probe.point, probe.figure) not in planned:
            raise SessionError(f"probe of sample {probe.sample} {probe.figure} at transition {probe.point}, "
                               f"which the deck does not search")
        check_span(probe)

    # Find each search's width
    for sample, plan in plans.items():
        for search in plan.pulses:
            if search["sweep"]:
                continue
            figure, point, relative = search["figure"], search["point"], search["reference_figure"]
            mine = [probe for probe in probes if (probe.sample, probe.point, probe.figure) == (sample, point, figure)]
            reference = values.get((sample, point, relative), math.nan)
            if (sample, point, figure) in missing_reference or not reference > 0:
                if mine:
                    raise SessionError(f"sample {sample} {figure} at transition {point}: probes printed without "
                                       f"a reference")
                rows.append((sample, point, figure, math.nan, "failed", f"{relative} was not measured"))
                continue
            value, reason = search_value(mine, search["low"], search["high"], reference, PULSE_ENDS)
            rows.append((sample, point, figure, value, "ok" if not reason else "failed", reason))
    return rows, probes


def worst_pulses(records: pd.DataFrame) -> pd.DataFrame:
    """Each sample's high and low pulse at each transition, the wider of its two data directions."""
    directional = records[records["figure"].isin(PULSE_SEARCHES)]
    repeated = directional.duplicated(["sample", "point", "figure"])
    if repeated.any():
        row = directional[repeated].iloc[0]
        raise SessionError(f"sample {row['sample']} has {row['figure']} at transition {row['point']} twice")
    rows = []
    for (sample, point), group in directional.groupby(["sample", "point"]):
        found = group.set_index("figure")
        for pulse in PULSES:
            parts = [f"{pulse}_rise", f"{pulse}_fall"]
            missing = [part for part in parts if part not in found.index]
            if missing:
                rows.append((sample, 0, point, pulse, math.nan, "failed", f"{missing[0]} was not searched"))
                continue
            failed = [part for part in parts
                      if found.loc[part, "status"] != "ok" or not math.isfinite(found.loc[part, "value"])]
            if failed:
                reason = "; ".join(f"{part}: {found.loc[part, 'reason']}" for part in failed)
                rows.append((sample, 0, point, pulse, math.nan, "failed", reason))
                continue
            rows.append((sample, 0, point, pulse, max(found.loc[part, "value"] for part in parts), "ok", ""))
    return pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])


def pulse_statistics(records: pd.DataFrame, figure: str, point: int) -> dict:
    """Mean and sigma of one pulse figure over its samples, refused when any sample failed."""
    rows = records[(records["figure"] == figure) & (records["point"] == point)]
    where = f"{figure} at CLK transition {point}"
    if rows.empty:
        raise SessionError(f"no {where} in the records")
    if rows["sample"].duplicated().any():
        raise SessionError(f"{where}: sample {rows[rows['sample'].duplicated()].iloc[0]['sample']} is stored twice")
    bad = rows[(rows["status"] != "ok") | ~np.isfinite(rows["value"].to_numpy(dtype=float))]
    if len(bad):
        row = bad.iloc[0]
        raise SessionError(f"{where}: {len(bad)} of {len(rows)} samples failed, first sample {row['sample']} "
                           f"({row['reason'] or 'no value'}); no statistic is computed over a failed sample")
    if len(rows) < 2:
        raise SessionError(f"{where}: a sigma needs two samples, the records hold {len(rows)}")
    values = rows["value"].to_numpy(dtype=float)
    return {"samples": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1))}


def _run_pulse_pass(setup, pass_dir, samples, workers, samples_per_shard, windows, scale, sweeps=None):
    plans = {}

    def plan_of(index: int) -> PulsePlan:
        plan = plan_pulses(setup, windows[index], index)
        for search in plan.pulses:
            search["sweep"] = list((sweeps or {}).get(search["figure"], []))
        plans[index] = plan
        return plan

    counts = {len(window_transitions(setup, window)) for window in windows.values()}
    if len(counts) != 1:
        raise ValueError("the samples of one pass must search the same CLK transitions")
    names = [f"pulse_reference_{edge}_{point}" for point in range(counts.pop()) for edge in ("rise", "fall")]
    fields = {"nodeset": [], "reference_names": names, "clock_pwl": True}
    rows, probes = run_decks(setup, "pulse_width.sp", pass_dir, samples, workers, samples_per_shard, scale, plan_of,
                             fields, parse_pulse_shard, pulse_records, PULSE_TRANSIENT_S)
    records = pd.DataFrame(rows, columns=["sample", "point", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    transients = len(probes) + sum(len(plan.references) for plan in plans.values())
    return records, probe_frame, transients


def pulse_widths(setup: FlopSetup, job_dir: Path, samples: list[tuple[int, np.ndarray]], workers: int,
                 window: PulseWindow | None = None, samples_per_shard: int = 1, extensions: int = EXTENSIONS,
                 points=None, transitions: tuple[float, ...] | None = None) -> pd.DataFrame:
    """Minimum high and low clock pulse of each sample at each CLK transition of the window.

    Each transition's reference clock to output comes from wide pulses in the same deck. A search that fails
    runs again with its window doubled, a fixed number of times, together with its transition's reference.
    The records hold the references, each data direction's search (pulse_high_rise and so on) and the wider
    of the two directions as pulse_high and pulse_low. Their attrs give the sample runs and transients spent.
    """
    window = window or first_pulse_window(setup, points, transitions)
    windows = {index: window for index, _ in samples}
    records, probes, transients = _run_pulse_pass(setup, job_dir / "pass0", samples, workers, samples_per_shard,
                                                  windows, 1.0)
    spent = len(samples)
    for extension in range(1, extensions + 1):
        failed = records[records["figure"].isin(PULSE_SEARCHES) & (records["status"] != "ok")]
        if failed.empty:
            break
        retry_windows = {}
        for sample, group in failed.groupby("sample"):
            keys = [(row.figure, int(row.point)) for row in group.itertuples()]
            retry_windows[sample] = pulse_widened(PulseWindow(window.settle, {key: window.searches[key]
                                                                             for key in keys}, window.transitions),
                                                  2.0 ** extension)
        retry = [(index, vector) for index, vector in samples if index in retry_windows]
        spent += len(retry)
        again, again_probes, count = _run_pulse_pass(setup, job_dir / f"pass{extension}", retry, workers,
                                                     samples_per_shard, retry_windows, 2.0 ** extension)
        transients += count

        # Replace the searches that ran again and the references of their transitions
        rerun = {(sample, point, figure) for sample, retry_window in retry_windows.items()
                 for figure, point in retry_window.searches}
        rerun |= {(sample, point, figure) for sample, point, _ in list(rerun) for figure in PULSE_REFERENCES.values()}
        keep = [key not in rerun for key in zip(records["sample"], records["point"], records["figure"])]
        records = pd.concat([records[keep], again], ignore_index=True)
        keep = [key not in rerun for key in zip(probes["sample"], probes["point"], probes["figure"])]
        probes = pd.concat([probes[keep], again_probes], ignore_index=True)

    records = pd.concat([records, worst_pulses(records)], ignore_index=True)
    records = records.sort_values(["sample", "point", "figure"]).reset_index(drop=True)
    records.to_csv(job_dir / "records.csv", index=False)
    probes.to_csv(job_dir / "probes.csv", index=False)
    records.attrs["runs"] = spent
    records.attrs["transients"] = transients
    return records


def sweep_widths(value: float) -> list[float]:
    """Widths in steps of 1 ps around a searched width, which lies halfway between the middle two."""
    widths = [value + (step + 0.5) * SWEEP_STEP for step in range(-SWEEP_STEPS, SWEEP_STEPS)]
    if widths[0] < NARROWEST:
        raise ValueError(f"a sweep around {value * 1e12:.4g} ps would probe widths below {NARROWEST * 1e12:g} ps")
    return widths


def pulse_sweep(setup: FlopSetup, job_dir: Path, values: dict[str, float], point: int) -> pd.DataFrame:
    """Probes of the nominal sample at fixed widths around each search's value, each classed again."""
    unknown = [figure for figure in values if figure not in PULSE_SEARCHES]
    if unknown:
        raise ValueError(f"{unknown[0]} is not a pulse search")
    widths = {figure: sweep_widths(value) for figure, value in values.items()}
    window = PulseWindow(first_window(setup).settle,
                         {(figure, point): (min(steps), max(steps)) for figure, steps in widths.items()})
    records, probes, _ = _run_pulse_pass(setup, job_dir, [(0, np.zeros(len(setup.parameters)))], 1, 1, {0: window},
                                         1.0, widths)
    classes = []
    for row in probes.itertuples(index=False):
        probe = Probe(*row)
        relative = PULSE_REFERENCES[probe.figure.rsplit("_", 1)[1]]
        reference = records.loc[(records["figure"] == relative) & (records["point"] == point)
                                & (records["status"] == "ok"), "value"]
        if len(reference) != 1 or not reference.iloc[0] > 0:
            raise SessionError(f"the sweep has no {relative} at transition {point}")
        classes.append(checked_class(probe, reference.iloc[0]))
    return counted_sweep(probes, classes, {figure: len(steps) for figure, steps in widths.items()})


def judge_sweep(probes: pd.DataFrame, values: dict[str, float]) -> tuple[list[str], bool]:
    """Each sweep must flip from not captured to captured exactly once, in the 1 ps step that holds the value."""
    lines = []
    passed = True
    for figure, value in values.items():
        group = probes[probes["figure"] == figure].sort_values("arrival")
        if len(group) < 2:
            lines.append(f"{figure}: FAIL, the sweep printed {len(group)} probes")
            passed = False
            continue
        widths = group["arrival"].to_numpy(dtype=float)
        captured = (group["found"] == CAPTURED).to_numpy()
        marks = "".join("C" if found == CAPTURED else "p" if found == 1 else "." for found in group["found"])
        flips = [index for index in range(1, len(captured)) if captured[index] != captured[index - 1]]
        summary = (f"{figure}: search {value * 1e12:.3f} ps, sweep {widths[0] * 1e12:.3f} to "
                   f"{widths[-1] * 1e12:.3f} ps {marks}")
        if len(flips) != 1:
            lines.append(f"{summary}: FAIL, the class flips {len(flips)} times")
            passed = False
        elif captured[flips[0] - 1]:
            lines.append(f"{summary}: FAIL, captured below {widths[flips[0]] * 1e12:.3f} ps and not above it")
            passed = False
        elif not widths[flips[0] - 1] <= value <= widths[flips[0]]:
            lines.append(f"{summary}: FAIL, the class flips between {widths[flips[0] - 1] * 1e12:.3f} and "
                         f"{widths[flips[0]] * 1e12:.3f} ps, which does not hold the search's value")
            passed = False
        else:
            lines.append(f"{summary}: flips between {widths[flips[0] - 1] * 1e12:.3f} and "
                         f"{widths[flips[0]] * 1e12:.3f} ps")
    return lines, passed


def check_pulse(setup: FlopSetup, job_dir: Path, workers: int = 1, nominal: pd.DataFrame | None = None) -> PulseCheck:
    """Pulse searches of the nominal sample at the middle CLK transition against a direct sweep.

    The searches are those of the given nominal records (the characterisation's own), or run here.
    """
    transitions = pulse_transitions(setup)
    point = (len(transitions) - 1) // 2
    if nominal is None:
        print(f"{setup.cell.name}: nominal pulse searches at CLK transition {transitions[point] * 1e12:.4g} ps",
              flush=True)
        nominal = pulse_widths(setup, job_dir / "nominal", [(0, np.zeros(len(setup.parameters)))], workers,
                               points=[point])
    nominal = nominal[(nominal["sample"] == 0) & (nominal["point"] == point)]
    searched = nominal[nominal["figure"].isin(PULSE_SEARCHES)]
    failed = searched[searched["status"] != "ok"]
    if len(failed) or len(searched) != len(PULSE_SEARCHES):
        lines = [f"{row.figure}: FAIL, the search failed: {row.reason}" for row in failed.itertuples()]
        return PulseCheck(lines or [f"FAIL, {len(searched)} pulse searches stored"], False)
    values = {row.figure: float(row.value) for row in searched.itertuples()}
    print(f"{setup.cell.name}: sweeps of {2 * SWEEP_STEPS} widths around each of {len(values)} searches", flush=True)
    probes = pulse_sweep(setup, job_dir / "sweep", values, point)
    lines, passed = judge_sweep(probes, values)
    return PulseCheck(lines, passed)


def load_pulse_widths(setup: CellSetup, store: Path = STORE) -> tuple[tuple[float, ...], dict[str, np.ndarray]]:
    """The refined CLK transitions of min_pulse_width and the nominal high and low pulse widths at each."""
    short = short_name(setup.cell.name)
    path = cell_dir(setup, store) / "pulse" / "tables.json"
    if not path.is_file():
        raise StoreError(f"no pulse widths for {short}: run `ugra char {short}` first")
    data = json.loads(path.read_text())
    kit = pulse_transitions(setup.flop)
    if data.get("models") != setup.models or data.get("transitions") != list(kit):
        raise StoreError(f"{path} was made on other models or other kit transitions; run `ugra char {short}` again")
    transitions = tuple(data.get("index_1") or ())
    if not set(kit) <= set(transitions) or list(transitions) != sorted(set(transitions)):
        raise StoreError(f"{path}: the CLK transitions do not hold the kit's in order")
    widths = {}
    for figure in PULSES:
        values = np.asarray((data.get("tables") or {}).get(figure, []), dtype=float)
        if values.shape != (len(transitions),) or not np.isfinite(values).all():
            raise StoreError(f"{path}: {figure} is not a finite value at each of {len(transitions)} CLK transitions")
        widths[figure] = values
    return transitions, widths
