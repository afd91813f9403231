"""Setup and hold searches of the screening sample, with its clock to output and energy"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.measure.clock_to_output import (CLOCK_TO_Q, CODES, FIGURES, FIRST_SETTLE, NODE, SETTLED, FlopSetup,
                                          FlopWindow, clock_to_q_run, operating_nodes, wave)
from ugra.measure.combinational import START_DELAY, slew_step
from ugra.measure.energy import energy_rows
from ugra.spice.runs import TEMPERATURE, deck_fields, prepare_folder
from ugra.spice.session import ShardResult, SessionError, parse_output, render, run_shards
from ugra.spice.tools import FLOP_TRANSIENT_S, deck_limit

SEARCHES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
RESPONSES = ("cell_rise", "cell_fall", *SEARCHES, "energy_rise", "energy_fall")
UNITS = {**{response: "ps" for response in RESPONSES}, "energy_rise": "fJ", "energy_fall": "fJ"}
MEASURE_NAME = r"s\d+_[a-z_]+"


def q_rises(figure: str) -> bool:
    """Whether Q rises in a search. Setup captures D's new level and hold its old one."""
    kind, edge = figure.split("_")
    return (edge == "rise") == (kind == "setup")


# Relaxed clock to output that each search's pushout is judged against, the same Q edge
RELAXED = {figure: "relaxed_rise" if q_rises(figure) else "relaxed_fall" for figure in SEARCHES}

# Search criterion and resolution
PUSHOUT = 0.10
RESOLUTION = 0.1e-12
CLASSES = {0: "not captured", 1: "pushed out", 2: "captured"}
CAPTURED = 2

# Windows. A screening sample's search is centred on the nominal boundary.
SEARCH_HALF_WIDTH = 200e-12
HOLD_CLEAR = 0.3e-9
EXTENSIONS = 2

# Printed search values carry six significant digits
PRINTED = 1e-5


def conditions(setup: FlopSetup) -> str:
    """The reference point and the criteria, as a report states them."""
    point, vdd = setup.point, setup.thresholds.vdd
    return (
        f"Every run is at {vdd:g} V and {TEMPERATURE:g} C, at the middle of the kit's grids. Clock to output and "
        f"energy use a {setup.clock} transition of {point.clock_transition * 1e12:.4g} ps and a {setup.output} load "
        f"of {point.load * 1e15:.4g} fF. Setup uses {setup.clock} and {setup.data} transitions of "
        f"{point.constraint_clock * 1e12:.4g} ps and {point.constraint_data * 1e12:.4g} ps with the same load, and "
        f"is the data arrival before the clock's 50% point at which clock to output has pushed out by "
        f"{PUSHOUT:.0%} over its value with relaxed data, found to {RESOLUTION * 1e12:g} ps. Hold uses the same "
        f"slews, load and criterion, and is the time after the clock's 50% point at which {setup.data} may leave "
        f"the level that the edge must still capture. Energy is drawn "
        f"from the supply that feeds VPWR and VPB over the clock-high phase after the rising edge that moves "
        f"{setup.output}, less the leakage of the settled operating point over the same time."
    )


def reach(setup: FlopSetup) -> float:
    """Farthest that a nominal search looks from the clock: both constraint ramps and half a nanosecond."""
    thresholds, point = setup.thresholds, setup.point
    return thresholds.ramp(point.constraint_clock, True) + thresholds.ramp(point.constraint_data, True) + 0.5e-9


def first_window(setup: FlopSetup) -> FlopWindow:
    """Generous window of a nominal run, whose search spans both slews and more."""
    thresholds, point = setup.thresholds, setup.point
    ramps = [thresholds.ramp(point.clock_transition, True), thresholds.ramp(point.constraint_clock, True),
             thresholds.ramp(point.constraint_data, True)]
    return FlopWindow(FIRST_SETTLE + 3e4 * point.load, min(ramps + [20e-12]) / 10,
                      {figure: (-reach(setup), reach(setup)) for figure in SEARCHES})


def nominal_window(setup: FlopSetup, nominal: dict[str, float], searches: bool = True) -> FlopWindow:
    """Window of a varied sample from the nominal sample's figures."""
    thresholds, point = setup.thresholds, setup.point
    needed = CLOCK_TO_Q + (SEARCHES if searches else ())
    missing = [figure for figure in needed if not math.isfinite(nominal.get(figure, math.nan))]
    if missing:
        raise SessionError(f"{setup.cell.name}: the nominal sample has no {missing[0]}")
    derate = thresholds.derate
    slowest = max(nominal["cell_rise"] + 3 * nominal["rise_transition"] * derate,
                  nominal["cell_fall"] + 3 * nominal["fall_transition"] * derate)
    step = slew_step([thresholds.ramp(point.clock_transition, True), thresholds.ramp(point.constraint_clock, True),
                      thresholds.ramp(point.constraint_data, True)],
                     [nominal["rise_transition"] * derate, nominal["fall_transition"] * derate])
    windows = {figure: (nominal[figure] - SEARCH_HALF_WIDTH, nominal[figure] + SEARCH_HALF_WIDTH)
               for figure in SEARCHES if searches}
    nodeset = {figure[len(NODE):]: value for figure, value in nominal.items() if figure.startswith(NODE)}
    return FlopWindow(1.5 * slowest + 20e-12, step, windows, nodeset)


def widened(window: FlopWindow, scale: float) -> FlopWindow:
    """The window with every search's half-width scaled.

    The settling time and step stay, so that a rerun sample's clock to output and energy are measured as
    every other sample's are.
    """
    searches = {}
    for figure, (low, high) in window.searches.items():
        middle, half = (low + high) / 2, (high - low) / 2 * scale
        searches[figure] = (middle - half, middle + half)
    return replace(window, searches=searches)


def probe_count(low: float, high: float, resolution: float = RESOLUTION) -> int:
    """Halvings that take the window to the resolution."""
    if not high > low:
        raise ValueError(f"search window [{low}, {high}] is empty")
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def search_run(setup: FlopSetup, window: FlopWindow, figure: str) -> dict:
    """Two clock edges. The first stores Q's old level, and D moves for the second, which is probed.

    D is a pulse source, and each probe moves one of its times by the arrival. A setup probe moves D to the
    new level at the arrival before the clock's 50% point. A hold probe starts D at the level that it returns
    to, so that the first edge stores the opposite of the level to be captured. D moves to that level well
    ahead of the probed edge and back at the arrival after it, and the pulse between is never narrower than
    HOLD_CLEAR. Every data edge starts once the clock is low again.
    """
    thresholds, point, vdd = setup.thresholds, setup.point, setup.thresholds.vdd
    kind, edge = figure.split("_")
    hold, rising, q_rising = kind == "hold", edge == "rise", q_rises(figure)
    low, high = window.searches[figure]
    clock_rise = thresholds.ramp(point.constraint_clock, True)
    clock_fall = thresholds.ramp(point.constraint_clock, False)
    clock_lead = thresholds.lead(point.constraint_clock, True, thresholds.input_rise)
    clock_high = thresholds.edge(point.constraint_clock, True) - clock_rise + window.settle
    data_ramp = thresholds.ramp(point.constraint_data, rising)
    data_lead = thresholds.lead(point.constraint_data, rising,
                                thresholds.input_rise if rising else 1 - thresholds.input_fall)
    before, after = (0.0, vdd) if rising else (vdd, 0.0)

    # Free D once the first edge has settled and the clock has fallen
    start = START_DELAY
    free = start + clock_rise + clock_high + thresholds.edge(point.constraint_clock, False) + HOLD_CLEAR
    if hold:
        capture_ramp = thresholds.ramp(point.constraint_data, not rising)
        clear = max(reach(setup), data_lead - low + HOLD_CLEAR)
        clock_mid = free + thresholds.edge(point.constraint_data, not rising) + clear
    else:
        clock_mid = free + data_lead + max(high, 0.0)
    clock_mid = max(clock_mid, free + clock_lead)

    # Keep the third clock edge after the latest stop
    tail = thresholds.edge(point.constraint_data, rising) - data_lead
    span = clock_lead + window.settle + (max(high + tail, 0.0) if hold else 0.0)
    period = max(clock_mid - clock_lead - start, span + HOLD_CLEAR)
    second = start + period
    clock_mid = second + clock_lead

    if hold:
        data = wave(after, before, free, capture_ramp, data_ramp, clock_mid + low - data_lead - free - capture_ramp,
                    1.0, thresholds.shape)
        data_index, data_base, data_sign = 5, clock_mid - data_lead - free - capture_ramp, "+"
    else:
        data = wave(before, after, clock_mid - high - data_lead, data_ramp, data_ramp, 1.0, 2.0, thresholds.shape)
        data_index, data_base, data_sign = 2, clock_mid - data_lead, "-"
    return {
        "figure": figure,
        "hold": hold,
        "clock": wave(0, vdd, start, clock_rise, clock_fall, clock_high, period, thresholds.shape),
        "data": data,
        "data_index": data_index,
        "data_base": data_base,
        "data_sign": data_sign,
        "clock_start": f"{second:.12e}",
        "clock_mid": f"{clock_mid:.12e}",
        "q_mid": vdd * (thresholds.output_rise if q_rising else thresholds.output_fall),
        "q_edge": "rise" if q_rising else "fall",
        "settled_margin": (f"probe_end - {SETTLED * vdd:.6g}" if q_rising
                           else f"{(1 - SETTLED) * vdd:.6g} - probe_end"),
        "step": window.step,
        "stop": clock_mid + window.settle,
        "tail": tail if hold else None,
        "settled_at": "$&probe_settled_at",
        "low": low,
        "high": high,
        "probes": probe_count(low, high),
        "reference_name": "reference_rise" if q_rising else "reference_fall",
        "reference_code": CODES[RELAXED[figure]],
        "sweep": [],
        "pulse": False,
    }


def hold_width(search: dict, arrival: float) -> float:
    """Width of a hold probe's data pulse at the level to be captured, as the deck sets it."""
    return search["data_base"] + arrival


@dataclass
class SamplePlan:
    clock_to_q: dict
    relaxed: dict | None
    searches: list[dict]
    names: list[str]
    energy: bool

    def transients(self) -> int:
        """Transients of the sample, every probe of every search counted."""
        return (1 + (self.relaxed is not None)
                + sum(len(search["sweep"]) or 2 + search["probes"] for search in self.searches))


def plan_sample(setup: FlopSetup, window: FlopWindow, sample: int, searches: bool = True,
                energy: bool = True) -> SamplePlan:
    """Clock-to-output with energy at the clk-to-q point, then each search of the window at the constraint slews."""
    codes = {figure: CODES[figure] for figure in CLOCK_TO_Q}
    if energy:
        codes.update({figure: CODES[figure]
                      for figure in ("supply_charge_rise", "supply_charge_fall", "leakage")})
    clock_to_q = clock_to_q_run(setup, window, sample, setup.point.clock_transition, setup.point.load, codes)
    names = list(clock_to_q["names"])
    if not searches:
        return SamplePlan(clock_to_q, None, [], names, energy)

    relaxed_codes = {"cell_rise": CODES["relaxed_rise"], "cell_fall": CODES["relaxed_fall"]}
    relaxed = clock_to_q_run(setup, window, sample, setup.point.constraint_clock, setup.point.load, relaxed_codes)
    names += relaxed["names"]
    runs = [search_run(setup, window, figure) for figure in SEARCHES if figure in window.searches]
    return SamplePlan(clock_to_q, relaxed, runs, names, energy)


# Probe lines. A grid search and a pulse probe name their point after the sample, and a pulse probe ends with
# the width measured on CLK.
SEARCHED = r"(?:setup|hold)_(?:rise|fall)|pulse_(?:high|low)_(?:rise|fall)"
PROBE_LINE = re.compile(
    rf"^ugra probe s(\d+)(?:p(\d+))? ({SEARCHED}) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)(?: (\S+))?$"
)
NO_REFERENCE_LINE = re.compile(rf"^ugra search s(\d+)(?:p(\d+))? ({SEARCHED}) no reference$")


@dataclass(frozen=True)
class Probe:
    """One probe as the deck prints it: its delay, how late it is over the limit and how far Q has settled.

    The arrival of a pulse probe is the pulse width that the deck applied, and its span is the width that the
    deck measured on CLK.
    """

    sample: int
    figure: str
    index: int
    arrival: float
    delay: float
    late: float
    settled: float
    deck_class: int
    point: int = 0
    span: float = math.nan


def parse_probe(line: str) -> Probe:
    match = PROBE_LINE.match(line)
    if not match:
        raise SessionError(f"unreadable probe line '{line}'")
    pulse = match.group(3).startswith("pulse_")
    if (pulse and match.group(2) is None) or pulse != (match.group(10) is not None):
        raise SessionError(f"unreadable probe line '{line}'")
    try:
        numbers = [float(text) for text in match.group(5, 6, 7, 8, 9, 10) if text is not None]
    except ValueError as error:
        raise SessionError(f"unreadable probe line '{line}'") from error
    if not all(math.isfinite(value) for value in numbers) or numbers[4] not in CLASSES:
        raise SessionError(f"unreadable probe line '{line}'")
    point = int(match.group(2)) if match.group(2) is not None else 0
    extra = (numbers[5],) if pulse else ()
    return Probe(int(match.group(1)), match.group(3), int(match.group(4)), *numbers[:4], int(numbers[4]), point,
                 *extra)


def classify(delay: float, late: float, settled: float) -> int:
    """Captured, pushed out or not captured, from Q's last crossing and the signs of its two margins.

    The deck prints each margin itself, so that its sign survives the six digits of the print.
    """
    if delay < 0 or not settled > 0:
        return 0
    return 1 if late > 0 else CAPTURED


def checked_class(probe: Probe, reference: float) -> int:
    """The probe's class, which must agree with the deck's, with its limit taken from the relaxed reference."""
    found = classify(probe.delay, probe.late, probe.settled)
    where = f"probe {probe.index} of sample {probe.sample} {probe.figure}"
    if probe.figure.startswith("pulse_"):
        where += f" at transition {probe.point}"
    if found != probe.deck_class:
        raise SessionError(f"{where}: the deck classed it {CLASSES[probe.deck_class]}, its values give "
                           f"{CLASSES[found]}")
    if probe.delay >= 0 and not _same(probe.delay - probe.late, (1 + PUSHOUT) * reference, 0.0):
        raise SessionError(f"{where} was judged against {(probe.delay - probe.late) * 1e12:.6g} ps, "
                           f"not {(1 + PUSHOUT) * reference * 1e12:.6g} ps")
    return found


def _same(printed: float, value: float, scale: float) -> bool:
    return abs(printed - value) <= PRINTED * max(abs(value), scale)


def search_value(probes: list[Probe], low: float, high: float, reference: float,
                 ends: tuple[str, str] = ("low end", "high end")) -> tuple[float, str]:
    """Boundary arrival of one search from its probes, or NaN and the reason that it failed.

    The deck probes the high end, the low end, and then the middle of the bracket a fixed number of times.
    Every probe is classed again here and must agree with the deck and with the relaxed reference. A
    false-position step on the pushout then places the boundary inside the last bracket. The reasons name the
    window's ends as given (a pulse search calls them the narrow and the wide end).
    """
    low_end, high_end = ends
    if not reference > 0:
        raise ValueError(f"relaxed clock-to-output {reference} is not positive")
    count = probe_count(low, high)
    probes = sorted(probes, key=lambda probe: probe.index)
    if [probe.index for probe in probes] != list(range(len(probes))):
        raise SessionError(f"probe numbers {[probe.index for probe in probes]} are not 0 to {len(probes) - 1}")
    if len(probes) < 2:
        raise SessionError(f"{len(probes)} probes printed; both window ends must be simulated")

    classes = [checked_class(probe, reference) for probe in probes]

    # Check both ends
    scale = high - low
    if not (_same(probes[0].arrival, high, scale) and _same(probes[1].arrival, low, scale)):
        raise SessionError(f"the first two probes are at {probes[0].arrival} and {probes[1].arrival}, "
                           f"not at the window ends {high} and {low}")
    window = f"[{low * 1e12:.4g}, {high * 1e12:.4g}] ps"
    if classes[0] != CAPTURED:
        if len(probes) != 2:
            raise SessionError(f"the search went on after its {high_end} was {CLASSES[classes[0]]}")
        return math.nan, f"window {window} misses the boundary: the {high_end} is {CLASSES[classes[0]]}"
    if classes[1] == CAPTURED:
        if len(probes) != 2:
            raise SessionError(f"the search went on after its {low_end} was captured")
        return math.nan, f"window {window} misses the boundary: the {low_end} is captured"

    # Follow the bisection
    if len(probes) != 2 + count:
        raise SessionError(f"{len(probes) - 2} probes inside the window, expected {count}")
    good, bad = probes[0], probes[1]
    for probe, found in zip(probes[2:], classes[2:]):
        middle = (good.arrival + bad.arrival) / 2
        if not _same(probe.arrival, middle, scale):
            raise SessionError(f"probe {probe.index} at {probe.arrival} is not the middle {middle} of its bracket")
        if found == CAPTURED:
            good = probe
        else:
            bad = probe
    if abs(good.arrival - bad.arrival) > RESOLUTION * (1 + PRINTED):
        raise SessionError(f"the last bracket is {abs(good.arrival - bad.arrival) * 1e12:.3g} ps wide")

    # Place the boundary by false position when the failing end was pushed out
    if bad.deck_class == 1 and bad.late > good.late:
        share = -good.late / (bad.late - good.late)
        return good.arrival + min(max(share, 0.0), 1.0) * (bad.arrival - good.arrival), ""
    return good.arrival, ""


def split_measure(name: str) -> tuple[int, str]:
    """Sample and figure of a measure name such as s3_cr or s3_n_slave."""
    match = re.fullmatch(r"s(\d+)_(n_[a-z0-9_]+|[a-z]+)", name)
    if not match or not (match.group(2).startswith("n_") or match.group(2) in FIGURES):
        raise SessionError(f"unreadable measure name '{name}'")
    code = match.group(2)
    return int(match.group(1)), NODE + code[2:] if code.startswith("n_") else FIGURES[code]


def parse_shard(output: str, expected: list[str]) -> ShardResult:
    return parse_output(output, expected, name=MEASURE_NAME, outcomes="probe_q", retries=True)


def measured_rows(result: ShardResult, split) -> tuple[list[tuple], dict]:
    """A record of every measure of a shard, failed ones with their reason, and the values by split name."""
    rows = []
    values = {}
    for name, value in result.values.items():
        key = split(name)
        values[key] = value
        rows.append((*key, value, "ok", ""))
    for name, reason in result.failures.items():
        rows.append((*split(name), math.nan, "failed", reason))
    return rows, values


def sample_records(setup: FlopSetup, plans: dict[int, SamplePlan],
                   result: ShardResult) -> tuple[list[tuple], list[Probe]]:
    """Records of every figure of the shard's samples, and the probes of their searches."""
    rows = []
    values = {}
    for name, value in result.values.items():
        sample, figure = split_measure(name)
        values[(sample, figure)] = value
        rows.append((sample, figure, value, "ok", ""))
    for name, reason in result.failures.items():
        sample, figure = split_measure(name)
        rows.append((sample, figure, math.nan, "failed", reason))

    # Energy per clock edge
    rows += energy_rows(setup, plans, values)

    # Setup and hold from each search's probes
    probes = [parse_probe(line) for line in result.searches if line.startswith("ugra probe ")]
    missing_reference = set()
    for line in result.searches:
        if line.startswith("ugra search "):
            match = NO_REFERENCE_LINE.match(line)
            if not match or match.group(2) is not None:
                raise SessionError(f"unreadable search line '{line}'")
            missing_reference.add((int(match.group(1)), match.group(3)))
    for sample, plan in plans.items():
        for search in plan.searches:
            if search["sweep"]:
                continue
            figure = search["figure"]
            mine = [probe for probe in probes if probe.sample == sample and probe.figure == figure]
            relaxed = RELAXED[figure]
            reference = values.get((sample, relaxed), math.nan)
            if (sample, figure) in missing_reference or not reference > 0:
                if mine:
                    raise SessionError(f"sample {sample} {figure}: probes printed without a relaxed reference")
                rows.append((sample, figure, math.nan, "failed", f"{relaxed} was not measured"))
                continue
            value, reason = search_value(mine, search["low"], search["high"], reference)
            rows.append((sample, figure, value, "ok" if not reason else "failed", reason))
    return rows, probes


def run_flop_job(setup: FlopSetup, job_dir: Path, samples: list[tuple[int, np.ndarray]], workers: int,
                 samples_per_shard: int, window: FlopWindow, searches: bool = True, energy: bool = True,
                 derived: bool = True, corner: str = "tt", kit_seeds=None,
                 extensions: int = EXTENSIONS, budget: int | None = None) -> pd.DataFrame:
    """Run samples; a sample whose search failed runs again with its search windows doubled, a fixed number of times.

    Wider windows cannot mend any other failed figure, so no other failure is run again. A budget caps the sample
    runs of every pass together, so that a rerun that would exceed it is not started. The runs spent are in the
    records' attrs.
    """
    if budget is not None and len(samples) > budget:
        raise ValueError(f"{len(samples)} samples exceed the budget of {budget} runs")
    records, probes = _run_pass(setup, job_dir / "pass0", samples, workers, samples_per_shard, window, 1.0,
                                searches, energy, derived, corner, kit_seeds)
    spent = len(samples)
    for extension in range(1, extensions + 1):
        searched = records["figure"].isin(SEARCHES) & (records["status"] != "ok")
        failed = sorted(set(records.loc[searched, "sample"]))
        if not failed or (budget is not None and spent + len(failed) > budget):
            break
        retry = [(index, vector) for index, vector in samples if index in failed]
        spent += len(retry)
        again, again_probes = _run_pass(setup, job_dir / f"pass{extension}", retry, workers, samples_per_shard,
                                        widened(window, 2.0 ** extension), 2.0 ** extension, searches, energy,
                                        derived, corner, kit_seeds)
        records = pd.concat([records[~records["sample"].isin(failed)], again], ignore_index=True)
        probes = probes[~probes["sample"].isin(failed)]
        probes = pd.concat([probes, again_probes], ignore_index=True)

    records = records.sort_values(["sample", "figure"]).reset_index(drop=True)
    records.to_csv(job_dir / "records.csv", index=False)
    probes.to_csv(job_dir / "probes.csv", index=False)
    records.attrs["runs"] = spent
    return records


def sweep(setup: FlopSetup, job_dir: Path, window: FlopWindow, arrivals: dict[str, list[float]]) -> pd.DataFrame:
    """Probes of the nominal sample at fixed data arrivals, each classed again against its relaxed reference."""
    for figure, values in arrivals.items():
        low, high = window.searches[figure]
        if not values or min(values) < low or max(values) > high:
            raise ValueError(f"{figure} sweep arrivals must lie inside the window [{low}, {high}]")
    window = replace(window, searches={figure: window.searches[figure] for figure in arrivals})
    records, probes = _run_pass(setup, job_dir, [(0, np.zeros(len(setup.parameters)))], 1, 1, window, 1.0, True,
                                False, True, "tt", None, arrivals)
    classes = []
    for row in probes.itertuples(index=False):
        relaxed = RELAXED[row.figure]
        reference = records.loc[records["figure"] == relaxed, "value"]
        if len(reference) != 1 or not reference.iloc[0] > 0:
            raise SessionError(f"the sweep has no {relaxed}")
        classes.append(checked_class(Probe(*row), reference.iloc[0]))
    return counted_sweep(probes, classes, {figure: len(values) for figure, values in arrivals.items()})


def counted_sweep(probes: pd.DataFrame, classes: list[int], expected: dict[str, int]) -> pd.DataFrame:
    """A sweep's probes with the class found for each, refused unless each figure printed its count."""
    probes["found"] = classes
    counted = probes.groupby("figure").size().to_dict()
    if counted != expected:
        raise SessionError(f"sweep printed {counted} probes, expected {expected}")
    return probes


def _run_pass(setup, pass_dir, samples, workers, samples_per_shard, window, scale, searches, energy, derived,
              corner, kit_seeds, sweeps=None):
    def plan_of(index: int) -> SamplePlan:
        plan = plan_sample(setup, window, index, searches, energy)
        for search in plan.searches:
            search["sweep"] = list((sweeps or {}).get(search["figure"], []))
        return plan

    fields = {"nodeset": [(node, window.nodeset[net.lower()]) for net, node in operating_nodes(setup)
                          if net.lower() in window.nodeset],
              "reference_names": ["reference_rise", "reference_fall"], "clock_pwl": False}
    rows, probes = run_decks(setup, "setup_search.sp", pass_dir, samples, workers, samples_per_shard, scale, plan_of,
                             fields, parse_shard, sample_records, FLOP_TRANSIENT_S, derived, corner, kit_seeds)
    records = pd.DataFrame(rows, columns=["sample", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    records.insert(2, "point", 0)

    # Store transitions in table terms, the threshold time over the library's derate
    slews = records["figure"].isin(("rise_transition", "fall_transition"))
    records.loc[slews, "value"] = records.loc[slews, "value"] / setup.thresholds.derate
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    return records, probe_frame


def run_decks(setup, template, pass_dir, samples, workers, samples_per_shard, scale, plan_of, fields, parse, read,
              transient_s, derived=True, corner="tt", kit_seeds=None) -> tuple[list, list]:
    """Write and run the shards of one pass of a search deck; each deck's records and probes come from read."""
    chunks = [samples[start:start + samples_per_shard] for start in range(0, len(samples), samples_per_shard)]
    shards = []
    shard_plans = []
    for shard, chunk in enumerate(chunks):
        folder = pass_dir / f"shard{shard:04d}"
        prepare_folder(setup, folder, derived)
        plans = {index: plan_of(index) for index, _ in chunk}
        rendered = [{"index": index, "parameters": list(zip(setup.parameters, vector)),
                     "seed": kit_seeds(index) if kit_seeds else None, "plan": plans[index]}
                    for index, vector in chunk]
        text = render(
            template,
            **deck_fields(setup, pass_dir.parent.name, shard, corner, derived),
            nets=setup.nets,
            pushout=PUSHOUT,
            samples=rendered,
            **fields,
        )
        deck = folder / "deck.sp"
        if not deck.exists() or deck.read_text() != text:
            deck.write_text(text)
            deck.with_suffix(".done").unlink(missing_ok=True)
        shards.append((deck, [name for plan in plans.values() for name in plan.names]))
        shard_plans.append(plans)

    limits = {deck: deck_limit(_transients(plans), scale, transient_s)
              for (deck, _), plans in zip(shards, shard_plans)}
    plans_of = {deck: plans for (deck, _), plans in zip(shards, shard_plans)}
    results = run_shards(shards, workers, f"{setup.cell.name} {pass_dir.parent.name}", scale, parse=parse,
                         limits=limits, check=lambda deck, result: read(setup, plans_of[deck], result))
    rows, probes = [], []
    for plans, result in zip(shard_plans, results):
        shard_rows, shard_probes = read(setup, plans, result)
        rows += shard_rows
        probes += shard_probes
    return rows, probes


def _transients(plans: dict) -> int:
    """Transients of a shard, every probe of every search counted."""
    return sum(plan.transients() for plan in plans.values())
