"""Combinational delay, slew and pin charge benches"""

import itertools
import math
from dataclasses import dataclass
from typing import ClassVar

from ugra.kit.cells import Cell, load_cell
from ugra.kit.function import FunctionError, parse_function
from ugra.kit.kit import Kit
from ugra.kit.libheader import TIMING_FIGURES, CellInfo, Header, Thresholds, thresholds_from_header
from ugra.kit.variation import cell_parameters, mismatch_parameters
from ugra.spice.runs import CellSetup, PointPlan, measure_name, models_digest
from ugra.spice.session import SessionError, render

START_DELAY = 20e-12


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    timing_type: str
    when: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    side_states: tuple[tuple[tuple[str, int], ...], ...]

    @property
    def points(self) -> list[tuple[int, int]]:
        return list(itertools.product(range(len(self.index_1)), range(len(self.index_2))))

    @property
    def check_points(self) -> list[tuple[int, int]]:
        last_1, last_2 = len(self.index_1) - 1, len(self.index_2) - 1
        return [(0, 0), (last_1 // 2, last_2 // 2), (last_1, last_2)]


@dataclass(frozen=True)
class Bench:
    index: int
    arc_index: int
    state_index: int
    arc: Arc
    side: dict
    nets: tuple[str, ...]


def evaluate(function: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function string such as !(A&B) or (A0&!S)|(A1&S)."""
    try:
        return int(bool(parse_function(function)({name: bool(level) for name, level in values.items()})))
    except FunctionError as error:
        raise ValueError(f"function '{function}': {error}") from error
    except KeyError as error:
        raise ValueError(f"function '{function}' names unknown pins [{error}]") from error


def side_states(function: str, inputs: list[str], related_pin: str, sense: str) -> list[tuple[tuple[str, int], ...]]:
    """Side input states in which the output follows the related pin with the arc's sense."""
    others = [pin for pin in inputs if pin != related_pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        low = evaluate(function, {**values, related_pin: 0})
        high = evaluate(function, {**values, related_pin: 1})
        if sense == "negative_unate" and (low, high) == (1, 0):
            states.append(tuple(values.items()))
        elif sense == "positive_unate" and (low, high) == (0, 1):
            states.append(tuple(values.items()))
    return states


def make_benches(cell: Cell, arcs: list[Arc]) -> list[Bench]:
    benches = []
    for arc_index, arc in enumerate(arcs):
        if not arc.side_states:
            raise ValueError(f"{cell.name} {arc.related_pin}->{arc.pin}: no side state sensitises the arc")
        for state_index, state in enumerate(arc.side_states):
            index = len(benches)
            side = dict(state)
            nets = []
            for port in cell.ports:
                if port == arc.related_pin:
                    nets.append(f"in{index}")
                elif port == arc.pin:
                    nets.append(f"out{index}")
                elif port in side:
                    nets.append(f"side{index}_{port}")
                elif port in ("VGND", "VNB"):
                    nets.append("vgnd")
                elif port in ("VPWR", "VPB"):
                    nets.append("vpwr")
                else:
                    raise ValueError(f"{cell.name}: port {port} has no role in arc {arc.related_pin}->{arc.pin}")
            benches.append(Bench(index, arc_index, state_index, arc, side, tuple(nets)))
    return benches


@dataclass
class Window:
    """Settling time after each input edge and the largest time step."""

    settle_rise: float
    settle_fall: float
    step: float


# A step resolves the fastest edge of a run: a tenth of an input ramp, and a fifteenth of an output slew
STEPS_PER_RAMP = 10
STEPS_PER_SLEW = 15


def slew_step(ramps: list[float], slews: list[float]) -> float:
    """Time step of a run whose input ramps and nominal output slews (table values times derate) are given."""
    return min(min(ramps) / STEPS_PER_RAMP, min(slews) / STEPS_PER_SLEW)


def first_window(thresholds: Thresholds, arc: Arc, point: tuple[int, int]) -> Window:
    transition, load = arc.index_1[point[0]], arc.index_2[point[1]]
    ramp_rise = thresholds.ramp(transition, True)
    ramp_fall = thresholds.ramp(transition, False)

    # Guess generously from the load, because no nominal run exists yet
    settle = 0.3e-9 + 3e4 * load + max(thresholds.edge(transition, True), thresholds.edge(transition, False))
    step = min(ramp_rise, ramp_fall, settle / 50) / 10
    return Window(settle, settle, step)


def nominal_window(thresholds: Thresholds, arc: Arc, point: tuple[int, int], nominal: dict[str, float]) -> Window:
    transition = arc.index_1[point[0]]
    ramp_rise = thresholds.ramp(transition, True)
    ramp_fall = thresholds.ramp(transition, False)
    derate = thresholds.derate

    # Output edges follow input edges by the arc's sense
    rise_out = "cell_rise" if arc.sense == "positive_unate" else "cell_fall"
    fall_out = "cell_fall" if arc.sense == "positive_unate" else "cell_rise"
    slew_of = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
    settle_rise = 1.5 * (nominal[rise_out] + 3 * nominal[slew_of[rise_out]] * derate) + 0.5 * ramp_rise + 20e-12
    settle_fall = 1.5 * (nominal[fall_out] + 3 * nominal[slew_of[fall_out]] * derate) + 0.5 * ramp_fall + 20e-12

    # Let each input edge come within 1% of its rail before the next starts
    settle_rise = max(settle_rise, thresholds.edge(transition, True) - ramp_rise)
    settle_fall = max(settle_fall, thresholds.edge(transition, False) - ramp_fall)
    step = slew_step([ramp_rise, ramp_fall], [nominal["rise_transition"] * derate, nominal["fall_transition"] * derate])
    return Window(settle_rise, settle_fall, step)


def plan_point(
    thresholds: Thresholds,
    benches: list[Bench],
    point_index: int,
    windows: dict[int, Window],
    sample: int,
    scale: float = 1.0,
    charges: bool = False,
) -> PointPlan:
    """One transient that switches every bench at its own grid point, both edges."""
    plan = PointPlan()
    vdd = thresholds.vdd
    charge_windows = []
    for bench in benches:
        point = bench.arc.points[point_index]
        transition, load = bench.arc.index_1[point[0]], bench.arc.index_2[point[1]]
        window = windows[bench.index]
        ramp_rise = thresholds.ramp(transition, True)
        ramp_fall = thresholds.ramp(transition, False)
        if thresholds.shape and not math.isclose(ramp_rise, ramp_fall, rel_tol=1e-9):
            raise SessionError(f"a shaped source needs equal ramps, not {ramp_rise:.6g} s and {ramp_fall:.6g} s")
        width = window.settle_rise * scale
        plan.benches.append(
            {
                "index": bench.index,
                "v1": 0,
                "v2": vdd,
                "delay": START_DELAY,
                "ramp": ramp_rise,
                "fall_ramp": ramp_fall,
                "shape": thresholds.shape * ramp_rise,
                "width": width,
                "period": 10 * (START_DELAY + ramp_rise + width + ramp_fall + window.settle_fall * scale),
                "load": load,
            }
        )
        edge_two = START_DELAY + ramp_rise + width
        charge_windows.append((
            ("threshold_charge_rise", 0.0, START_DELAY + thresholds.lead(transition, True, thresholds.input_rise)),
            ("threshold_charge_fall", edge_two,
             edge_two + thresholds.lead(transition, False, 1 - thresholds.input_fall))))
        stop = edge_two + ramp_fall + window.settle_fall * scale
        plan.stop = max(plan.stop, stop)
        plan.step = window.step if plan.step == 0 else min(plan.step, window.step)

        node_in, node_out = f"v(in{bench.index})", f"v(out{bench.index})"
        first, second = ("cell_rise", "cell_fall") if bench.arc.sense == "positive_unate" else ("cell_fall", "cell_rise")
        for output_figure, input_edge in ((first, "rise"), (second, "fall")):
            output_edge = "rise" if output_figure == "cell_rise" else "fall"
            input_level = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
            output_level = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
            name = measure_name(sample, bench.index, point_index, output_figure)
            plan.measures.append(
                f"{name} trig {node_in} val={vdd * input_level:.6g} {input_edge}=1 "
                f"targ {node_out} val={vdd * output_level:.6g} {output_edge}=1"
            )
            plan.names.append(name)

            slew_figure = "rise_transition" if output_edge == "rise" else "fall_transition"
            if output_edge == "rise":
                low, high = thresholds.slew_lower_rise, thresholds.slew_upper_rise
                trig_level, targ_level = low, high
            else:
                low, high = thresholds.slew_lower_fall, thresholds.slew_upper_fall
                trig_level, targ_level = high, low
            name = measure_name(sample, bench.index, point_index, slew_figure)
            plan.measures.append(
                f"{name} trig {node_out} val={vdd * trig_level:.6g} {output_edge}=1 "
                f"targ {node_out} val={vdd * targ_level:.6g} {output_edge}=1"
            )
            plan.names.append(name)

    # Charge drawn from each input source from the start of each input edge to its delay threshold
    if charges:
        for bench, windows_of_bench in zip(benches, charge_windows):
            for figure, start, end in windows_of_bench:
                name = measure_name(sample, bench.index, point_index, figure)
                plan.measures.append(f"{name} integ i(VVIN{bench.index}_sense) from={start:.6e} to={end:.6e}")
                plan.names.append(name)
    return plan


@dataclass(frozen=True)
class CombinationalKind:
    """Benches of every arc and side state, switched together in one transient a point."""

    retries: ClassVar[bool] = False

    def benches(self, setup: CellSetup, arcs: list[Arc]) -> list[Bench]:
        return make_benches(setup.cell, arcs)

    def window(self, setup: CellSetup, bench: Bench, point_index: int, nominal: dict[str, float] | None) -> Window:
        point = bench.arc.points[point_index]
        if nominal is None:
            return first_window(setup.thresholds, bench.arc, point)
        missing = [figure for figure in TIMING_FIGURES if figure not in nominal]
        if missing:
            raise SessionError(f"{setup.cell.name} bench {bench.index} point {point_index}: no nominal {missing[0]}")
        return nominal_window(setup.thresholds, bench.arc, point, nominal)

    def plan(self, setup: CellSetup, point_index: int, windows: dict[int, Window], sample: int, scale: float,
             charges: bool) -> PointPlan:
        return plan_point(setup.thresholds, setup.benches, point_index, windows, sample, scale, charges)

    def deck(self, setup: CellSetup, fields: dict, samples: list[dict], points: list[int],
             scale: float) -> tuple[str, None]:
        benches = [{"index": bench.index, "side": bench.side, "nets": bench.nets} for bench in setup.benches]
        return render("combinational.sp", **fields, benches=benches, samples=samples), None


def combinational_cell(kit: Kit, cell_name: str, header: Header, info: CellInfo) -> CellSetup:
    """A combinational cell's arcs on the kit's grid, with a bench for each side state that sensitises an arc."""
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
    return CellSetup(kit, cell, info, header, thresholds_from_header(header), arcs, benches,
                     [parameter.name for parameter in exposed], mismatch_parameters(exposed), models_digest(kit, cell),
                     CombinationalKind())
