"""Flip-flop clock-to-output, setup and switching energy"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.cells import Cell, load_cell
from ugra.kit.kit import Kit
from ugra.kit.variation import cell_parameters, mismatch_parameters
from ugra.liberty import libheader
from ugra.measure import combinational
from ugra.measure.combinational import START_DELAY, Arc, Bench, PointPlan, Thresholds, measure_name
from ugra.spice.runs import (TEMPERATURE, CellSetup, deck_fields, models_digest, prepare_folder,
                             thresholds_from_header)
from ugra.spice.session import ShardResult, SessionError, parse_output, render, run_shards
from ugra.spice.tools import FLOP_TRANSIENT_S, deck_limit

FIGURES = {
    **{code: figure for code, figure in combinational.FIGURES.items() if figure in combinational.TIMING_FIGURES},
    "sr": "supply_charge_rise",
    "sf": "supply_charge_fall",
    "lk": "leakage",
    "relr": "relaxed_rise",
    "relf": "relaxed_fall",
}
CODES = {figure: code for code, figure in FIGURES.items()}
CLOCK_TO_Q = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SEARCHES = ("setup_rise", "setup_fall")
ENERGY_PARTS = (("energy_rise", "supply_charge_rise", "cell_rise", "rise_transition"),
                ("energy_fall", "supply_charge_fall", "cell_fall", "fall_transition"))
RESPONSES = ("cell_rise", "cell_fall", "setup_rise", "setup_fall", "energy_rise", "energy_fall")
UNITS = {"cell_rise": "ps", "cell_fall": "ps", "setup_rise": "ps", "setup_fall": "ps",
         "energy_rise": "fJ", "energy_fall": "fJ"}
MEASURE_NAME = r"s\d+_[a-z_]+"
NODE = "node_"

# Search criterion and resolution
PUSHOUT = 0.10
RESOLUTION = 0.1e-12
SETTLED = 0.9
CLASSES = {0: "not captured", 1: "pushed out", 2: "captured"}
CAPTURED = 2

# Windows. A screening sample's search is centred on the nominal boundary.
SEARCH_HALF_WIDTH = 200e-12
HOLD_CLEAR = 0.3e-9
FIRST_SETTLE = 1.0e-9
EXTENSIONS = 2

# Printed search values carry six significant digits
PRINTED = 1e-5

SUPPLY_NETS = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}


class FlopError(ValueError):
    """A cell or pin pair that the flip-flop bench cannot serve."""


@dataclass(frozen=True)
class FlopPoint:
    """Reference point: clock slew and Q load of clk-to-q, clock and data slews of the setup search."""

    clock_transition: float
    load: float
    constraint_clock: float
    constraint_data: float


@dataclass
class FlopSetup:
    kit: Kit
    cell: Cell
    info: libheader.CellInfo
    header: libheader.Header
    thresholds: Thresholds
    clock: str
    data: str
    output: str
    point: FlopPoint
    nets: tuple[str, ...]
    parameters: list[str]
    mismatch_columns: list[int]
    models: str


def conditions(setup: FlopSetup) -> str:
    """The reference point and the criteria, as a report states them."""
    point, vdd = setup.point, setup.thresholds.vdd
    return (
        f"Every run is at {vdd:g} V and {TEMPERATURE:g} C, at the middle of the kit's grids. Clock to output and "
        f"energy use a {setup.clock} transition of {point.clock_transition * 1e12:.4g} ps and a {setup.output} load "
        f"of {point.load * 1e15:.4g} fF. Setup uses {setup.clock} and {setup.data} transitions of "
        f"{point.constraint_clock * 1e12:.4g} ps and {point.constraint_data * 1e12:.4g} ps with the same load, and "
        f"is the data arrival before the clock's 50% point at which clock to output has pushed out by "
        f"{PUSHOUT:.0%} over its value with relaxed data, found to {RESOLUTION * 1e12:g} ps. Energy is drawn "
        f"from the supply that feeds VPWR and VPB over the clock-high phase after the rising edge that moves "
        f"{setup.output}, less the leakage of the settled operating point over the same time."
    )


def clock_arc(kit: Kit, cell_name: str) -> libheader.ArcInfo | None:
    """The first rising_edge arc of a cell, or None for a combinational cell."""
    return next((arc for arc in libheader.read_cell(kit.tt_liberty, cell_name).arcs
                 if arc.timing_type == "rising_edge"), None)


def _middle(values: tuple[float, ...]) -> float:
    return values[(len(values) - 1) // 2]


def setup_flop(kit: Kit, cell_name: str, clock: str, output: str) -> FlopSetup:
    """The flip-flop bench of one clock-to-output arc at the middle of the shipped grids."""
    info = libheader.read_cell(kit.tt_liberty, cell_name)
    edges = [arc for arc in info.arcs if arc.timing_type == "rising_edge"]
    if not edges:
        raise FlopError(f"{cell_name} has no sequential arc; the flip-flop bench needs a rising_edge arc")
    arc = next((arc for arc in edges if (arc.related_pin, arc.pin) == (clock, output)), None)
    if arc is None:
        names = ", ".join(f"{arc.related_pin}->{arc.pin}" for arc in info.arcs if arc.timing_type == "rising_edge")
        raise FlopError(f"{clock}->{output} is not a clock-to-output arc of {cell_name} (it has {names})")
    setups = [item for item in info.arcs if item.timing_type == "setup_rising" and item.related_pin == clock]
    if len(setups) != 1:
        raise FlopError(f"{cell_name}: expected one setup_rising arc related to {clock}, found {len(setups)}")
    constraint = setups[0]

    cell = load_cell(kit, cell_name)
    roles = {clock: "clk", constraint.pin: "d", output: "q", **SUPPLY_NETS}
    absent = [pin for pin in (clock, constraint.pin, output) if pin not in cell.ports]
    if absent:
        raise FlopError(f"{cell_name}: the kit netlist has no {', '.join(absent)} port, which the Liberty's "
                        f"{clock}->{output} arc needs")
    missing = [port for port in cell.ports if port not in roles]
    if missing:
        raise FlopError(f"{cell_name}: ports {missing} have no role in the flip-flop bench")

    header = libheader.read_header(kit.tt_liberty)
    point = FlopPoint(_middle(arc.index_1), _middle(arc.index_2),
                      _middle(constraint.index_1), _middle(constraint.index_2))
    exposed = cell_parameters(cell)
    return FlopSetup(kit, cell, info, header, thresholds_from_header(header), clock, constraint.pin, output, point,
                     tuple(roles[port] for port in cell.ports), [parameter.name for parameter in exposed],
                     mismatch_parameters(exposed), models_digest(kit, cell))


@dataclass(frozen=True)
class FlopWindow:
    """Settling time after a clock edge, the largest time step and each search's window."""

    settle: float
    step: float
    searches: dict[str, tuple[float, float]]
    nodeset: dict[str, float] = field(default_factory=dict)


def first_window(setup: FlopSetup) -> FlopWindow:
    """Generous window of a nominal run, whose search spans both slews and more."""
    thresholds, point = setup.thresholds, setup.point
    ramps = [thresholds.ramp(point.clock_transition, True), thresholds.ramp(point.constraint_clock, True),
             thresholds.ramp(point.constraint_data, True)]
    reach = thresholds.ramp(point.constraint_clock, True) + thresholds.ramp(point.constraint_data, True) + 0.5e-9
    return FlopWindow(FIRST_SETTLE + 3e4 * point.load, min(ramps + [20e-12]) / 10,
                      {figure: (-reach, reach) for figure in SEARCHES})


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
    fastest = min(thresholds.ramp(point.clock_transition, True), thresholds.ramp(point.constraint_clock, True),
                  thresholds.ramp(point.constraint_data, True), nominal["rise_transition"] * derate,
                  nominal["fall_transition"] * derate)
    windows = {figure: (nominal[figure] - SEARCH_HALF_WIDTH, nominal[figure] + SEARCH_HALF_WIDTH)
               for figure in SEARCHES if searches}
    nodeset = {figure[len(NODE):]: value for figure, value in nominal.items() if figure.startswith(NODE)}
    return FlopWindow(1.5 * slowest + 20e-12, fastest / 10, windows, nodeset)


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


def operating_nodes(setup: FlopSetup) -> list[tuple[str, str]]:
    """Each inner net of the cell and the output, with its node name in the bench."""
    ports = set(setup.cell.ports)
    inner = sorted({net for device in setup.cell.devices for net in (device.drain, device.gate, device.source)}
                   - ports)
    return [(net, f"xdut.{net}") for net in inner] + [(setup.output, "q")]


def _wave(v1: float, v2: float, delay: float, rise: float, fall: float, width: float, period: float) -> dict:
    return {"v1": v1, "v2": v2, "delay": delay, "rise": rise, "fall": fall, "width": width, "period": period}


def _clock_to_q_run(setup: FlopSetup, window: FlopWindow, sample: int, clock_transition: float, load: float,
                    codes: dict[str, str], prefix: str | None = None) -> dict:
    """Three clock edges: the first sets Q low, the second raises it and the third lowers it.

    Measure names are the prefix (s and the sample by default) and each figure's code.
    """
    thresholds, vdd = setup.thresholds, setup.thresholds.vdd
    clock_rise = thresholds.ramp(clock_transition, True)
    clock_fall = thresholds.ramp(clock_transition, False)
    data_rise, data_fall = clock_rise, clock_fall
    high = clock_rise + window.settle
    low = clock_fall + data_rise + window.settle
    period = high + low
    start = START_DELAY
    second, third = start + period, start + 2 * period
    clock = _wave(0, vdd, start, clock_rise, clock_fall, high - clock_rise, period)
    data = _wave(0, vdd, start + high + clock_fall, data_rise, data_fall, period - data_rise, 10 * period)

    measures = []
    names = []

    def add(code: str, text: str) -> None:
        name = f"{prefix or f's{sample}'}_{code}"
        measures.append(f"{name} {text}")
        names.append(name)

    clock_level = vdd * thresholds.input_rise
    for figure, edge, direction, level in (("cell_rise", second, "rise", thresholds.output_rise),
                                           ("cell_fall", third, "fall", thresholds.output_fall)):
        if figure in codes:
            add(codes[figure], f"trig v(clk) val={clock_level:.6g} rise=1 td={edge:.6e} "
                f"targ v(q) val={vdd * level:.6g} {direction}=1 td={edge:.6e}")
    if "rise_transition" in codes:
        add(codes["rise_transition"], f"trig v(q) val={vdd * thresholds.slew_lower_rise:.6g} rise=1 td={second:.6e} "
            f"targ v(q) val={vdd * thresholds.slew_upper_rise:.6g} rise=1 td={second:.6e}")
    if "fall_transition" in codes:
        add(codes["fall_transition"], f"trig v(q) val={vdd * thresholds.slew_upper_fall:.6g} fall=1 td={third:.6e} "
            f"targ v(q) val={vdd * thresholds.slew_lower_fall:.6g} fall=1 td={third:.6e}")

    # Charge over each clock-high phase, and leakage at the settled operating point. The supply current
    # after an edge fades over tens of nanoseconds, so a quiet stretch of the transient is no leakage figure.
    for edge, charge in ((second, "supply_charge_rise"), (third, "supply_charge_fall")):
        if charge in codes:
            add(codes[charge], f"integ i(VVPWR) from={edge:.6e} to={edge + high:.6e}")
    if "leakage" in codes:
        add(codes["leakage"], "find i(VVPWR) at=0")
        for net, node in operating_nodes(setup):
            add(f"n_{net.lower()}", f"find v({node}) at=0")
    return {"clock": clock, "data": data, "load": load, "step": window.step, "stop": third + high,
            "measures": measures, "names": names, "high": high, "edges": (second, third)}


# Clock-to-output tables

# The inner nets switch in tens of picoseconds whatever the outer slews, so a step set by those slews alone
# is too coarse: at a 1.5 ns clock transition and 162 fF, a 69 ps step moved cell_fall by 12 ps when halved.
GRID_STEP_LIMIT = 10e-12

def clock_cell(kit: Kit, cell_name: str) -> CellSetup:
    """The flip-flop's clock-to-output arc on the kit's grid, as one bench that the table flow runs."""
    arc_info = clock_arc(kit, cell_name)
    if arc_info is None:
        raise FlopError(f"{cell_name} has no sequential arc; the flip-flop bench needs a rising_edge arc")
    flop = setup_flop(kit, cell_name, arc_info.related_pin, arc_info.pin)
    arc = Arc(flop.clock, flop.output, arc_info.timing_sense, arc_info.timing_type, None, tuple(arc_info.index_1),
              tuple(arc_info.index_2), ((),))
    return CellSetup(kit, flop.cell, flop.info, flop.header, flop.thresholds, [arc], flop_benches(flop, [arc]),
                     flop.parameters, flop.mismatch_columns, flop.models, flop=flop)


def flop_benches(flop: FlopSetup, arcs: list[Arc]) -> list[Bench]:
    """One bench, with the clock, data and output nets of the flip-flop deck."""
    return [Bench(0, 0, 0, arcs[0], {}, flop.nets)]


def point_window(flop: FlopSetup, transition: float, load: float, nominal: dict[str, float] | None) -> FlopWindow:
    """Settling time and step at one grid point, generous from the load alone or from the nominal run there."""
    thresholds = flop.thresholds
    ramp = min(thresholds.ramp(transition, True), thresholds.ramp(transition, False))
    if nominal is None:
        return FlopWindow(FIRST_SETTLE + 3e4 * load + 2 * ramp, min(ramp, 20e-12) / 10, {})
    missing = [figure for figure in CLOCK_TO_Q if not math.isfinite(nominal.get(figure, math.nan))]
    if missing:
        raise SessionError(f"{flop.cell.name}: no nominal {missing[0]} at clock transition "
                           f"{transition * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    derate = thresholds.derate
    slowest = max(nominal["cell_rise"] + 3 * nominal["rise_transition"] * derate,
                  nominal["cell_fall"] + 3 * nominal["fall_transition"] * derate)
    fastest = min(ramp, nominal["rise_transition"] * derate, nominal["fall_transition"] * derate)
    return FlopWindow(1.5 * slowest + 20e-12, min(fastest / 10, GRID_STEP_LIMIT), {})


def plan_clock_point(flop: FlopSetup, bench: Bench, point_index: int, window: FlopWindow, sample: int,
                     scale: float = 1.0, charges: bool = False) -> PointPlan:
    """Clock to output at one grid point, and the charge drawn from CLK and D over each of their edges."""
    row, column = bench.arc.points[point_index]
    transition, load = bench.arc.index_1[row], bench.arc.index_2[column]
    prefix = measure_name(sample, bench.index, point_index, "cell_rise").rsplit("_", 1)[0]
    codes = {figure: CODES[figure] for figure in CLOCK_TO_Q}
    run = _clock_to_q_run(flop, replace(window, settle=window.settle * scale), sample, transition, load, codes,
                          prefix)
    plan = PointPlan(step=run["step"], stop=run["stop"])
    plan.benches.append({"clock": run["clock"], "data": run["data"], "load": load})
    plan.measures, plan.names = list(run["measures"]), list(run["names"])

    # Charge over the clock edge that raises Q and the data edges before it and the next one
    if charges:
        second, third = run["edges"]
        data_rise = run["data"]["delay"]
        data_fall = data_rise + run["data"]["rise"] + run["data"]["width"]
        for figure, node, start, end in (("charge_rise", "VCLK", second, second + run["high"]),
                                         ("charge_fall", "VCLK", second + run["high"], third),
                                         ("data_charge_rise", "VD", data_rise, second),
                                         ("data_charge_fall", "VD", data_fall, third)):
            name = measure_name(sample, bench.index, point_index, figure)
            plan.measures.append(f"{name} integ i({node}) from={start:.6e} to={end:.6e}")
            plan.names.append(name)
    return plan


def unsettled_node(setup: FlopSetup, voltages: dict[str, float]) -> str:
    """The first net that lies between the rails' settled bands, or a missing one; empty when all are settled."""
    vdd = setup.thresholds.vdd
    for net, voltage in voltages.items():
        if not math.isfinite(voltage):
            return f"{net} was not measured"
        if (1 - SETTLED) * vdd < voltage < SETTLED * vdd:
            return f"{net} at {voltage:.4g} V"
    return ""


def _search_run(setup: FlopSetup, window: FlopWindow, figure: str) -> dict:
    """Two clock edges; the first captures the old data level and the second is probed."""
    thresholds, point, vdd = setup.thresholds, setup.point, setup.thresholds.vdd
    rising = figure == "setup_rise"
    low, high = window.searches[figure]
    clock_rise = thresholds.ramp(point.constraint_clock, True)
    clock_fall = thresholds.ramp(point.constraint_clock, False)
    data_ramp = thresholds.ramp(point.constraint_data, rising)
    clock_lead = thresholds.input_rise * clock_rise
    data_lead = thresholds.input_rise * data_ramp if rising else (1 - thresholds.input_fall) * data_ramp

    # Keep the latest data edge clear of the first clock edge, and the second edge's Q inside the period
    period = clock_rise + HOLD_CLEAR + data_lead + max(high, 0.0) + clock_lead
    period = max(period, clock_lead + window.settle + clock_rise + clock_fall)
    start = START_DELAY
    second = start + period
    clock_mid = second + clock_lead
    stop = clock_mid + window.settle
    return {
        "figure": figure,
        "clock": _wave(0, vdd, start, clock_rise, clock_fall, clock_rise, period),
        "data_from": 0 if rising else vdd,
        "data_to": vdd if rising else 0,
        "data_ramp": data_ramp,
        "data_mid": clock_mid,
        "data_lead": data_lead,
        "clock_start": second,
        "clock_mid": clock_mid,
        "q_mid": vdd * (thresholds.output_rise if rising else thresholds.output_fall),
        "q_edge": "rise" if rising else "fall",
        "settled_margin": f"probe_end - {SETTLED * vdd:.6g}" if rising else f"{(1 - SETTLED) * vdd:.6g} - probe_end",
        "step": window.step,
        "stop": stop,
        "settled_at": stop - window.step,
        "low": low,
        "high": high,
        "probes": probe_count(low, high),
        "reference_name": f"reference_{figure.split('_')[1]}",
        "reference_code": CODES["relaxed_rise" if rising else "relaxed_fall"],
        "sweep": [],
    }


@dataclass
class SamplePlan:
    clock_to_q: dict
    relaxed: dict | None
    searches: list[dict]
    names: list[str]
    energy: bool


def plan_sample(setup: FlopSetup, window: FlopWindow, sample: int, searches: bool = True,
                energy: bool = True) -> SamplePlan:
    """Clock-to-output with energy at the clk-to-q point, then each setup search at the constraint slews."""
    codes = {figure: CODES[figure] for figure in CLOCK_TO_Q}
    if energy:
        codes.update({figure: CODES[figure]
                      for figure in ("supply_charge_rise", "supply_charge_fall", "leakage")})
    clock_to_q = _clock_to_q_run(setup, window, sample, setup.point.clock_transition, setup.point.load, codes)
    names = list(clock_to_q["names"])
    if not searches:
        return SamplePlan(clock_to_q, None, [], names, energy)

    relaxed_codes = {"cell_rise": CODES["relaxed_rise"], "cell_fall": CODES["relaxed_fall"]}
    relaxed = _clock_to_q_run(setup, window, sample, setup.point.constraint_clock, setup.point.load, relaxed_codes)
    names += relaxed["names"]
    return SamplePlan(clock_to_q, relaxed, [_search_run(setup, window, figure) for figure in SEARCHES], names,
                      energy)


# Probe lines
PROBE_LINE = re.compile(
    r"^ugra probe s(\d+) (setup_rise|setup_fall) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$"
)
NO_REFERENCE_LINE = re.compile(r"^ugra search s(\d+) (setup_rise|setup_fall) no reference$")


@dataclass(frozen=True)
class Probe:
    """One probe as the deck prints it: its delay, how late it is over the limit and how far Q has settled."""

    sample: int
    figure: str
    index: int
    arrival: float
    delay: float
    late: float
    settled: float
    deck_class: int


def parse_probe(line: str) -> Probe:
    match = PROBE_LINE.match(line)
    if not match:
        raise SessionError(f"unreadable probe line '{line}'")
    try:
        numbers = [float(text) for text in match.group(4, 5, 6, 7, 8)]
    except ValueError as error:
        raise SessionError(f"unreadable probe line '{line}'") from error
    if not all(math.isfinite(value) for value in numbers) or numbers[4] not in CLASSES:
        raise SessionError(f"unreadable probe line '{line}'")
    return Probe(int(match.group(1)), match.group(2), int(match.group(3)), *numbers[:4], int(numbers[4]))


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
    if found != probe.deck_class:
        raise SessionError(f"{where}: the deck classed it {CLASSES[probe.deck_class]}, its values give "
                           f"{CLASSES[found]}")
    if probe.delay >= 0 and not _same(probe.delay - probe.late, (1 + PUSHOUT) * reference, 0.0):
        raise SessionError(f"{where} was judged against {(probe.delay - probe.late) * 1e12:.6g} ps, "
                           f"not {(1 + PUSHOUT) * reference * 1e12:.6g} ps")
    return found


def _same(printed: float, value: float, scale: float) -> bool:
    return abs(printed - value) <= PRINTED * max(abs(value), scale)


def search_value(probes: list[Probe], low: float, high: float, reference: float) -> tuple[float, str]:
    """Boundary arrival of one search from its probes, or NaN and the reason that it failed.

    The deck probes the high end, the low end, and then the middle of the bracket a fixed number of times.
    Every probe is classed again here and must agree with the deck and with the relaxed reference. A
    false-position step on the pushout then places the boundary inside the last bracket.
    """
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
            raise SessionError(f"the search went on after its high end was {CLASSES[classes[0]]}")
        return math.nan, f"window {window} misses the boundary: the high end is {CLASSES[classes[0]]}"
    if classes[1] == CAPTURED:
        if len(probes) != 2:
            raise SessionError("the search went on after its low end was captured")
        return math.nan, f"window {window} misses the boundary: the low end is captured"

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
    return parse_output(output, expected, name=MEASURE_NAME, outcomes="probe_q")


def sample_records(setup: FlopSetup, plans: dict[int, SamplePlan],
                   result: ShardResult) -> tuple[list[tuple], list[Probe]]:
    """Records of every figure of the shard's samples, and the probes of their searches."""
    vdd = setup.thresholds.vdd
    rows = []
    values = {}
    for name, value in result.values.items():
        sample, figure = split_measure(name)
        values[(sample, figure)] = value
        rows.append((sample, figure, value, "ok", ""))
    for name, reason in result.failures.items():
        sample, figure = split_measure(name)
        rows.append((sample, figure, math.nan, "failed", reason))

    # Energy per clock edge, less leakage over the same window
    for sample, plan in plans.items():
        if not plan.energy:
            continue
        high = plan.clock_to_q["high"]
        for edge, charge, delay, slew in ENERGY_PARTS:
            needed = [values.get((sample, figure), math.nan) for figure in (charge, "leakage", delay, slew)]
            if not all(math.isfinite(value) for value in needed):
                rows.append((sample, edge, math.nan, "failed", f"{charge}, leakage or Q's edge was not measured"))
                continue

            # Q must settle inside the window
            settled = needed[2] + 2 * needed[3] + setup.thresholds.ramp(setup.point.clock_transition, True)
            if settled > high:
                rows.append((sample, edge, math.nan, "failed", "Q had not settled inside the energy window"))
                continue

            # The leakage must come from a settled operating point, not a latch balanced between its states.
            # Only the output is judged, because an inner net that a lone nfet passes sits a threshold low.
            output = setup.output.lower()
            unsettled = unsettled_node(setup, {output: values.get((sample, NODE + output), math.nan)})
            if unsettled:
                rows.append((sample, edge, math.nan, "failed", f"the operating point is not settled: {unsettled}"))
                continue
            rows.append((sample, edge, -vdd * (needed[0] - needed[1] * high), "ok", ""))

    # Setup from each search's probes
    probes = [parse_probe(line) for line in result.searches if line.startswith("ugra probe ")]
    missing_reference = set()
    for line in result.searches:
        if line.startswith("ugra search "):
            match = NO_REFERENCE_LINE.match(line)
            if not match:
                raise SessionError(f"unreadable search line '{line}'")
            missing_reference.add((int(match.group(1)), match.group(2)))
    for sample, plan in plans.items():
        for search in plan.searches:
            if search["sweep"]:
                continue
            figure = search["figure"]
            mine = [probe for probe in probes if probe.sample == sample and probe.figure == figure]
            relaxed = "relaxed_rise" if figure == "setup_rise" else "relaxed_fall"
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
    records, probes = _run_pass(setup, job_dir, [(0, np.zeros(len(setup.parameters)))], 1, 1, window, 1.0, True,
                                False, True, "tt", None, arrivals)
    classes = []
    for row in probes.itertuples(index=False):
        relaxed = "relaxed_rise" if row.figure == "setup_rise" else "relaxed_fall"
        reference = records.loc[records["figure"] == relaxed, "value"]
        if len(reference) != 1 or not reference.iloc[0] > 0:
            raise SessionError(f"the sweep has no {relaxed}")
        classes.append(checked_class(Probe(*row), reference.iloc[0]))
    probes["found"] = classes
    expected = {figure: len(values) for figure, values in arrivals.items()}
    counted = probes.groupby("figure").size().to_dict()
    if counted != expected:
        raise SessionError(f"sweep printed {counted} probes, expected {expected}")
    return probes


def _run_pass(setup, pass_dir, samples, workers, samples_per_shard, window, scale, searches, energy, derived,
              corner, kit_seeds, sweeps=None):
    chunks = [samples[start:start + samples_per_shard] for start in range(0, len(samples), samples_per_shard)]
    shards = []
    shard_plans = []
    for shard, chunk in enumerate(chunks):
        folder = pass_dir / f"shard{shard:04d}"
        prepare_folder(setup, folder, derived)
        plans = {index: plan_sample(setup, window, index, searches, energy) for index, _ in chunk}
        for plan in plans.values():
            for search in plan.searches:
                search["sweep"] = list((sweeps or {}).get(search["figure"], []))
        rendered = [{"index": index, "parameters": list(zip(setup.parameters, vector)),
                     "seed": kit_seeds(index) if kit_seeds else None, "plan": plans[index]}
                    for index, vector in chunk]
        text = render(
            "sequential.sp",
            **deck_fields(setup, pass_dir.parent.name, shard, corner, derived),
            nets=setup.nets,
            nodeset=[(node, window.nodeset[net.lower()]) for net, node in operating_nodes(setup)
                     if net.lower() in window.nodeset],
            pushout=PUSHOUT,
            reference_names=["reference_rise", "reference_fall"],
            samples=rendered,
        )
        deck = folder / "deck.sp"
        if not deck.exists() or deck.read_text() != text:
            deck.write_text(text)
            deck.with_suffix(".done").unlink(missing_ok=True)
        shards.append((deck, [name for plan in plans.values() for name in plan.names]))
        shard_plans.append(plans)

    limits = {deck: deck_limit(_transients(plans), scale, FLOP_TRANSIENT_S)
              for (deck, _), plans in zip(shards, shard_plans)}
    plans_of = {deck: plans for (deck, _), plans in zip(shards, shard_plans)}
    results = run_shards(shards, workers, f"{setup.cell.name} {pass_dir.parent.name}", scale, parse=parse_shard,
                         limits=limits, check=lambda deck, result: sample_records(setup, plans_of[deck], result))
    rows, probes = [], []
    for plans, result in zip(shard_plans, results):
        shard_rows, shard_probes = sample_records(setup, plans, result)
        rows += shard_rows
        probes += shard_probes
    records = pd.DataFrame(rows, columns=["sample", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    records.insert(2, "point", 0)

    # Store transitions in table terms, the threshold time over the library's derate
    slews = records["figure"].isin(("rise_transition", "fall_transition"))
    records.loc[slews, "value"] = records.loc[slews, "value"] / setup.thresholds.derate
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    return records, probe_frame


def _transients(plans: dict[int, SamplePlan]) -> int:
    """Transients of a shard, every probe of every search counted."""
    return sum(1 + (plan.relaxed is not None)
               + sum(len(search["sweep"]) or 2 + search["probes"] for search in plan.searches)
               for plan in plans.values())
