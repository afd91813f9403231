"""Combinational delay, slew and pin charge benches"""

import itertools
import re
from dataclasses import dataclass, field

from ugra.kit.cells import Cell

FIGURES = {
    "cr": "cell_rise",
    "cf": "cell_fall",
    "rt": "rise_transition",
    "ft": "fall_transition",
    "qr": "charge_rise",
    "qf": "charge_fall",
    "dr": "data_charge_rise",
    "df": "data_charge_fall",
}
CODES = {name: code for code, name in FIGURES.items()}
TIMING_FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

START_DELAY = 20e-12
EXTENSIONS = 2


@dataclass(frozen=True)
class Thresholds:
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def ramp(self, transition: float, rising: bool) -> float:
        """Full 0-100% ramp of an input whose table transition is given."""
        if rising:
            share = self.slew_upper_rise - self.slew_lower_rise
        else:
            share = self.slew_upper_fall - self.slew_lower_fall
        return transition * self.derate / share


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
    from ugra.checks.paths import PathCheckError, parse_function

    try:
        return int(bool(parse_function(function)({name: bool(level) for name, level in values.items()})))
    except PathCheckError as error:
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


def first_window(thresholds: Thresholds, arc: Arc, point: tuple[int, int]) -> Window:
    transition, load = arc.index_1[point[0]], arc.index_2[point[1]]
    ramp_rise = thresholds.ramp(transition, True)
    ramp_fall = thresholds.ramp(transition, False)

    # Guess generously from the load, because no nominal run exists yet
    settle = 0.3e-9 + 3e4 * load + max(ramp_rise, ramp_fall)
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
    fastest = min(ramp_rise, ramp_fall, nominal["rise_transition"] * derate, nominal["fall_transition"] * derate)
    return Window(settle_rise, settle_fall, fastest / 10)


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
    edge_two_starts = []
    for bench in benches:
        point = bench.arc.points[point_index]
        transition, load = bench.arc.index_1[point[0]], bench.arc.index_2[point[1]]
        window = windows[bench.index]
        ramp_rise = thresholds.ramp(transition, True)
        ramp_fall = thresholds.ramp(transition, False)
        width = window.settle_rise * scale
        plan.benches.append(
            {
                "index": bench.index,
                "v1": 0,
                "v2": vdd,
                "delay": START_DELAY,
                "ramp": ramp_rise,
                "fall_ramp": ramp_fall,
                "width": width,
                "period": 10 * (START_DELAY + ramp_rise + width + ramp_fall + window.settle_fall * scale),
                "load": load,
            }
        )
        edge_two = START_DELAY + ramp_rise + width
        edge_two_starts.append(edge_two)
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

    # Charge drawn from each input source over each input edge
    if charges:
        for bench, edge_two in zip(benches, edge_two_starts):
            for figure, start, end in (("charge_rise", 0.0, edge_two), ("charge_fall", edge_two, plan.stop)):
                name = measure_name(sample, bench.index, point_index, figure)
                plan.measures.append(f"{name} integ i(VIN{bench.index}) from={start:.6e} to={end:.6e}")
                plan.names.append(name)
    return plan
