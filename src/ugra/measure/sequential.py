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
from ugra.spice.tools import FLOP_TRANSIENT_S, PULSE_TRANSIENT_S, deck_limit

FIGURES = {
    **{code: figure for code, figure in combinational.FIGURES.items() if figure in combinational.TIMING_FIGURES},
    "sr": "supply_charge_rise",
    "sf": "supply_charge_fall",
    "lk": "leakage",
    "relr": "relaxed_rise",
    "relf": "relaxed_fall",
    "pwr": "pulse_reference_rise",
    "pwf": "pulse_reference_fall",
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
# The clock's ramp does not set the step, because its corners are breakpoints: a tenth of a 10 ps clock
# transition held the step to 1.7 ps over the 49 ns transient of the heaviest load.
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
    fastest = min(nominal["rise_transition"] * derate, nominal["fall_transition"] * derate)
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
        "pulse": False,
    }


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


# Probe lines. A pulse probe names its transition after the sample and ends with the width measured on CLK.
PROBE_LINE = re.compile(
    r"^ugra probe s(\d+)(?:p(\d+))? (setup_rise|setup_fall|pulse_(?:high|low)_(?:rise|fall)) (\d+) "
    r"(\S+) (\S+) (\S+) (\S+) (\S+)(?: (\S+))?$"
)
NO_REFERENCE_LINE = re.compile(
    r"^ugra search s(\d+)(?:p(\d+))? (setup_rise|setup_fall|pulse_(?:high|low)_(?:rise|fall)) no reference$"
)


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
    if pulse != (match.group(2) is not None) or pulse != (match.group(10) is not None):
        raise SessionError(f"unreadable probe line '{line}'")
    try:
        numbers = [float(text) for text in match.group(5, 6, 7, 8, 9, 10) if text is not None]
    except ValueError as error:
        raise SessionError(f"unreadable probe line '{line}'") from error
    if not all(math.isfinite(value) for value in numbers) or numbers[4] not in CLASSES:
        raise SessionError(f"unreadable probe line '{line}'")
    extra = (int(match.group(2)), numbers[5]) if pulse else ()
    return Probe(int(match.group(1)), match.group(3), int(match.group(4)), *numbers[:4], int(numbers[4]), *extra)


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
            if not match or match.group(2) is not None:
                raise SessionError(f"unreadable search line '{line}'")
            missing_reference.add((int(match.group(1)), match.group(3)))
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
    def plan_of(index: int) -> SamplePlan:
        plan = plan_sample(setup, window, index, searches, energy)
        for search in plan.searches:
            search["sweep"] = list((sweeps or {}).get(search["figure"], []))
        return plan

    fields = {"nodeset": [(node, window.nodeset[net.lower()]) for net, node in operating_nodes(setup)
                          if net.lower() in window.nodeset],
              "reference_names": ["reference_rise", "reference_fall"], "clock_pwl": False}
    rows, probes = _run_decks(setup, pass_dir, samples, workers, samples_per_shard, scale, plan_of, fields,
                              parse_shard, sample_records, FLOP_TRANSIENT_S, derived, corner, kit_seeds)
    records = pd.DataFrame(rows, columns=["sample", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    records.insert(2, "point", 0)

    # Store transitions in table terms, the threshold time over the library's derate
    slews = records["figure"].isin(("rise_transition", "fall_transition"))
    records.loc[slews, "value"] = records.loc[slews, "value"] / setup.thresholds.derate
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    return records, probe_frame


def _run_decks(setup, pass_dir, samples, workers, samples_per_shard, scale, plan_of, fields, parse, read,
               transient_s, derived=True, corner="tt", kit_seeds=None) -> tuple[list, list]:
    """Write and run the shards of one pass; each deck's records and probes come from read."""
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
            "sequential.sp",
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


# Minimum pulse width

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
    """Settling time after each clock edge, and each pulse search's window by figure and transition index."""

    settle: float
    searches: dict[tuple[str, int], tuple[float, float]]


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


def first_pulse_window(setup: FlopSetup, points=None) -> PulseWindow:
    """Window of a nominal run, from near zero width to well past both clock ramps and the settling time."""
    transitions = pulse_transitions(setup)
    points = range(len(transitions)) if points is None else points
    settle = first_window(setup).settle
    searches = {}
    for point in points:
        ramps = setup.thresholds.ramp(transitions[point], True) + setup.thresholds.ramp(transitions[point], False)
        for figure in PULSE_SEARCHES:
            searches[(figure, point)] = (NARROWEST, ramps + settle)
    return PulseWindow(settle, searches)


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
    run = _clock_to_q_run(setup, FlopWindow(window.settle, _pulse_step(setup, transition), {}), sample, transition,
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
    edge_start = data_start + data_ramp + settle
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
        "data": _wave(0.0 if rising else vdd, vdd if rising else 0.0, data_start, data_ramp, data_ramp, 1.0, 2.0),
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
    """A wide-pulse reference at each CLK transition of the window, then each of its pulse searches."""
    transitions = pulse_transitions(setup)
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
    rows = []
    values = {}
    for name, value in result.values.items():
        sample, point, figure = split_pulse_measure(name)
        values[(sample, point, figure)] = value
        rows.append((sample, point, figure, value, "ok", ""))
    for name, reason in result.failures.items():
        sample, point, figure = split_pulse_measure(name)
        rows.append((sample, point, figure, math.nan, "failed", reason))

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

    names = [f"pulse_reference_{edge}_{point}" for point in range(len(pulse_transitions(setup)))
             for edge in ("rise", "fall")]
    fields = {"nodeset": [], "reference_names": names, "clock_pwl": True}
    rows, probes = _run_decks(setup, pass_dir, samples, workers, samples_per_shard, scale, plan_of, fields,
                              parse_pulse_shard, pulse_records, PULSE_TRANSIENT_S)
    records = pd.DataFrame(rows, columns=["sample", "point", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    probe_frame = pd.DataFrame([vars(probe) for probe in probes], columns=list(Probe.__dataclass_fields__))
    transients = len(probes) + sum(len(plan.references) for plan in plans.values())
    return records, probe_frame, transients


def pulse_widths(setup: FlopSetup, job_dir: Path, samples: list[tuple[int, np.ndarray]], workers: int,
                 window: PulseWindow | None = None, samples_per_shard: int = 1, extensions: int = EXTENSIONS,
                 points=None) -> pd.DataFrame:
    """Minimum high and low clock pulse of each sample at each CLK transition of the window.

    Each transition's reference clock to output comes from wide pulses in the same deck. A search that fails
    runs again with its window doubled, a fixed number of times, together with its transition's reference.
    The records hold the references, each data direction's search (pulse_high_rise and so on) and the wider
    of the two directions as pulse_high and pulse_low. Their attrs give the sample runs and transients spent.
    """
    window = window or first_pulse_window(setup, points)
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
                                                                             for key in keys}), 2.0 ** extension)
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
    probes["found"] = classes
    expected = {figure: len(steps) for figure, steps in widths.items()}
    counted = probes.groupby("figure").size().to_dict()
    if counted != expected:
        raise SessionError(f"sweep printed {counted} probes, expected {expected}")
    return probes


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
