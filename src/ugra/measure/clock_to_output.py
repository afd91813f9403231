"""Flip-flop bench and its clock-to-output tables"""

import math
from dataclasses import dataclass, field, replace
from typing import ClassVar

from ugra.kit.cells import Cell, load_cell
from ugra.kit.kit import Kit
from ugra.kit import libheader
from ugra.kit.libheader import TIMING_FIGURES, CellInfo, Header, Thresholds, clock_arc, thresholds_from_header
from ugra.kit.variation import cell_parameters, mismatch_parameters
from ugra.measure.combinational import START_DELAY, STEPS_PER_SLEW, Arc, Bench
from ugra.spice import runs
from ugra.spice.runs import CellSetup, PointPlan, measure_name, models_digest
from ugra.spice.session import SessionError, render
from ugra.spice.tools import FLOP_GRID_TRANSIENT_S, deck_limit

FIGURES = {
    **{code: figure for code, figure in runs.FIGURES.items() if figure in TIMING_FIGURES},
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
NODE = "node_"

# Share of the supply that a settled node must reach
SETTLED = 0.9

# Settling time of a nominal run before any is known
FIRST_SETTLE = 1.0e-9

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
    info: CellInfo
    header: Header
    thresholds: Thresholds
    clock: str
    data: str
    output: str
    point: FlopPoint
    nets: tuple[str, ...]
    parameters: list[str]
    mismatch_columns: list[int]
    models: str


def _middle(values: tuple[float, ...]) -> float:
    return values[(len(values) - 1) // 2]


def setup_flop(kit: Kit, cell_name: str, clock: str, output: str, info: CellInfo | None = None,
               header: Header | None = None) -> FlopSetup:
    """The flip-flop bench of one clock-to-output arc at the middle of the shipped grids.

    The cell's Liberty entry and the header are read here unless the caller has read them.
    """
    info = info or libheader.read_cell(kit.tt_liberty, cell_name)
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

    header = header or libheader.read_header(kit.tt_liberty)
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


def operating_nodes(setup: FlopSetup) -> list[tuple[str, str]]:
    """Each inner net of the cell and the output, with its node name in the bench."""
    ports = set(setup.cell.ports)
    inner = sorted({net for device in setup.cell.devices for net in (device.drain, device.gate, device.source)}
                   - ports)
    return [(net, f"xdut.{net}") for net in inner] + [(setup.output, "q")]


def wave(v1: float, v2: float, delay: float, rise: float, fall: float, width: float, period: float,
         shape: float) -> dict:
    """A pulse source and the time constant that shapes its edges (none for a shape of 0)."""
    if shape and not math.isclose(rise, fall, rel_tol=1e-9):
        raise SessionError(f"a shaped source needs equal ramps, not {rise:.6g} s and {fall:.6g} s")
    return {"v1": v1, "v2": v2, "delay": delay, "rise": rise, "fall": fall, "width": width, "period": period,
            "shape": shape * rise}


def clock_to_q_run(setup: FlopSetup, window: FlopWindow, sample: int, clock_transition: float, load: float,
                    codes: dict[str, str], prefix: str | None = None) -> dict:
    """Three clock edges: the first sets Q low, the second raises it and the third lowers it.

    Measure names are the prefix (s and the sample by default) and each figure's code.
    """
    thresholds, vdd = setup.thresholds, setup.thresholds.vdd
    clock_rise = thresholds.ramp(clock_transition, True)
    clock_fall = thresholds.ramp(clock_transition, False)
    data_rise, data_fall = clock_rise, clock_fall

    # Start each edge once the one before is within 1% of its rail
    clock_settled = max(thresholds.edge(clock_transition, True), thresholds.edge(clock_transition, False))
    high = clock_settled + window.settle
    low = clock_settled + clock_settled + window.settle
    period = high + low
    start = START_DELAY
    second, third = start + period, start + 2 * period
    clock = wave(0, vdd, start, clock_rise, clock_fall, high - clock_rise, period, thresholds.shape)
    data = wave(0, vdd, start + high + clock_settled, data_rise, data_fall, period - data_rise, 10 * period,
                thresholds.shape)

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

def clock_cell(kit: Kit, cell_name: str, header: Header, info: CellInfo) -> CellSetup:
    """The flip-flop's clock-to-output arc on the kit's grid, as one bench that the table flow runs."""
    arc_info = clock_arc(info)
    if arc_info is None:
        raise FlopError(f"{cell_name} has no sequential arc; the flip-flop bench needs a rising_edge arc")
    flop = setup_flop(kit, cell_name, arc_info.related_pin, arc_info.pin, info, header)
    arc = Arc(flop.clock, flop.output, arc_info.timing_sense, arc_info.timing_type, None, tuple(arc_info.index_1),
              tuple(arc_info.index_2), ((),))
    return CellSetup(kit, flop.cell, flop.info, flop.header, flop.thresholds, [arc], flop_benches(flop, [arc]),
                     flop.parameters, flop.mismatch_columns, flop.models, ClockToOutputKind(), flop=flop)


def flop_benches(flop: FlopSetup, arcs: list[Arc]) -> list[Bench]:
    """One bench, with the clock, data and output nets of the flip-flop deck."""
    return [Bench(0, 0, 0, arcs[0], {}, flop.nets)]


def point_window(flop: FlopSetup, transition: float, load: float, nominal: dict[str, float] | None) -> FlopWindow:
    """Settling time and step at one grid point, generous from the load alone or from the nominal run there."""
    thresholds = flop.thresholds
    ramp = min(thresholds.ramp(transition, True), thresholds.ramp(transition, False))
    if nominal is None:
        return FlopWindow(FIRST_SETTLE + 3e4 * load + 2 * thresholds.edge(transition, True), min(ramp, 20e-12) / 10,
                          {})
    missing = [figure for figure in CLOCK_TO_Q if not math.isfinite(nominal.get(figure, math.nan))]
    if missing:
        raise SessionError(f"{flop.cell.name}: no nominal {missing[0]} at clock transition "
                           f"{transition * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    derate = thresholds.derate
    slowest = max(nominal["cell_rise"] + 3 * nominal["rise_transition"] * derate,
                  nominal["cell_fall"] + 3 * nominal["fall_transition"] * derate)
    fastest = min(nominal["rise_transition"] * derate, nominal["fall_transition"] * derate)
    return FlopWindow(1.5 * slowest + 20e-12, min(fastest / STEPS_PER_SLEW, GRID_STEP_LIMIT), {})


def plan_clock_point(flop: FlopSetup, bench: Bench, point_index: int, window: FlopWindow, sample: int,
                     scale: float = 1.0, charges: bool = False) -> PointPlan:
    """Clock to output at one grid point, and the charge drawn from CLK and D over each of their edges."""
    row, column = bench.arc.points[point_index]
    transition, load = bench.arc.index_1[row], bench.arc.index_2[column]
    prefix = measure_name(sample, bench.index, point_index, "cell_rise").rsplit("_", 1)[0]
    codes = {figure: CODES[figure] for figure in CLOCK_TO_Q}
    run = clock_to_q_run(flop, replace(window, settle=window.settle * scale), sample, transition, load, codes,
                          prefix)
    plan = PointPlan(step=run["step"], stop=run["stop"])
    plan.benches.append({"clock": run["clock"], "data": run["data"], "load": load})
    plan.measures, plan.names = list(run["measures"]), list(run["names"])

    # Charge from the start of the clock edges around Q's rise and of the data edges before it and the next
    # one, each to the edge's delay threshold
    if charges:
        thresholds = flop.thresholds
        second = run["edges"][0]
        clock, data = run["clock"], run["data"]
        clock_fall = second + run["high"]
        data_rise = data["delay"]
        data_fall = data_rise + data["rise"] + data["width"]
        rise_lead = thresholds.lead(transition, True, thresholds.input_rise)
        fall_lead = thresholds.lead(transition, False, 1 - thresholds.input_fall)
        for figure, node, start, end in (
                ("threshold_charge_rise", "VCLK", second, second + rise_lead),
                ("threshold_charge_fall", "VCLK", clock_fall, clock_fall + fall_lead),
                ("data_threshold_charge_rise", "VD", data_rise, data_rise + rise_lead),
                ("data_threshold_charge_fall", "VD", data_fall, data_fall + fall_lead)):
            name = measure_name(sample, bench.index, point_index, figure)
            plan.measures.append(f"{name} integ i(V{node}_sense) from={start:.6e} to={end:.6e}")
            plan.names.append(name)
    return plan


@dataclass(frozen=True)
class ClockToOutputKind:
    """The flip-flop's one bench, a transient a point, whose sessions retry a step that stalls on a clock corner."""

    retries: ClassVar[bool] = True

    def benches(self, setup: CellSetup, arcs: list[Arc]) -> list[Bench]:
        return flop_benches(setup.flop, arcs)

    def window(self, setup: CellSetup, bench: Bench, point_index: int, nominal: dict[str, float] | None) -> FlopWindow:
        row, column = bench.arc.points[point_index]
        return point_window(setup.flop, bench.arc.index_1[row], bench.arc.index_2[column], nominal)

    def plan(self, setup: CellSetup, point_index: int, windows: dict[int, FlopWindow], sample: int, scale: float,
             charges: bool) -> PointPlan:
        return plan_clock_point(setup.flop, setup.benches[0], point_index, windows[0], sample, scale, charges)

    def deck(self, setup: CellSetup, fields: dict, samples: list[dict], points: list[int],
             scale: float) -> tuple[str, float]:
        for sample in samples:
            sample["points"] = [{**plan.benches[0], "step": plan.step, "stop": plan.stop, "measures": plan.measures,
                                 "name": f"s{sample['index']}p{point}"}
                                for plan, point in zip(sample["points"], points)]
        text = render("clock_to_q.sp", **fields, nets=setup.benches[0].nets, samples=samples)
        return text, deck_limit(len(samples) * len(points), scale, FLOP_GRID_TRANSIENT_S)
