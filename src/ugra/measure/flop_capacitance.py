"""Flip-flop pin capacitance in held states"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit import libheader
from ugra.kit.cells import Cell, format_cell, load_cell
from ugra.kit.kit import Kit, resolve_cell
from ugra.kit.libheader import CellInfo, Thresholds
from ugra.measure.capacitance import CapacitanceReport, compare_capacitance, connect_ports, pin_capacitances
from ugra.spice.runs import TEMPERATURE, CellSetup
from ugra.spice.session import SessionError, render, run_deck

FLOP = "sky130_fd_sc_hd__dfxtp_1"
VALUE_LINE = re.compile(r"^\s*(ugra_[a-z0-9_]+)\s*=\s*(\S+)")

# A net that should be at a rail must be within this share of VDD of it
RAIL_MARGIN = 0.10

# Transient edges
EDGE_START = 0.1e-9
SETTLE = 2e-9
STEPS_PER_RAMP = 100
TAIL_SHARE = 0.01


class StateError(SessionError):
    """A bias point at which a storage cell did not hold its state."""


@dataclass(frozen=True)
class StorageState:
    """A held state of a storage cell while one input pin is swept from ground to VDD.

    levels gives each checked net's logic level with the pin low and with the pin high. A net with the same
    level at both ends is held, and must be at its rail at every bias. A net that follows the pin is checked
    at the two ends only. start gives the .nodeset of a net as a share of VDD, and by default every held net
    starts at its own level.
    """

    name: str
    pin: str
    side: dict[str, int]
    levels: dict[str, tuple[int, int]]
    start: dict[str, float] | None = None

    def starts(self) -> dict[str, float]:
        if self.start is not None:
            return dict(self.start)
        return {net: float(low) for net, (low, high) in self.levels.items() if low == high}


@dataclass(frozen=True)
class PinStates:
    """One pin's capacitance in farads, by held state."""

    pin: str
    figures: tuple[tuple[str, float], ...]

    @property
    def mean(self) -> float:
        if not self.figures:
            raise ValueError(f"pin {self.pin} has no state")
        return float(np.mean([value for _, value in self.figures]))

    @property
    def spread(self) -> float:
        """Greatest less least figure over the states, relative to their mean."""
        values = [value for _, value in self.figures]
        return (max(values) - min(values)) / self.mean

    def lines(self) -> list[str]:
        lines = [f"{self.pin} with {name}: {value * 1e15:.4f} fF" for name, value in self.figures]
        lines.append(f"{self.pin} mean over {len(self.figures)} states: {self.mean * 1e15:.4f} fF, "
                     f"spread {self.spread:.3%}")
        return lines


@dataclass(frozen=True)
class _Bench:
    index: int
    state: StorageState
    nets: tuple[str, ...]
    outputs: tuple[str, ...]
    nodes: tuple[str, ...]
    starts: tuple[tuple[str, float], ...]
    rise_ramp: float = 0.0
    fall_ramp: float = 0.0


def flop_states(cell_name: str) -> list[StorageState]:
    """Held states of the flip-flop for the capacitance of D and CLK.

    D is swept with CLK low (master transparent) and with CLK high (master opaque), each with Q low and with
    Q high. CLK is swept with D low and with D high, each with Q equal to D. With Q opposite to D the slave
    takes a new value partway through the CLK sweep, so that state has no DC bias point to hold and is left
    out. The nets between the keeper devices are not checked, because they float while their keeper is off.
    """
    cell_name = resolve_cell(cell_name)
    if cell_name != FLOP:
        raise ValueError(f"{cell_name}: held states are written for {FLOP} only")

    # Sweep D
    states = []
    for clock in (0, 1):
        for stored in (0, 1):
            if clock == 0:
                master, master_n = (1, 0), (0, 1)
            else:
                master, master_n = (1 - stored, 1 - stored), (stored, stored)
            levels = {"clk_n": (1 - clock, 1 - clock), "clk_p": (clock, clock), "d_n": (1, 0),
                      "master": master, "master_n": master_n, "slave": (stored, stored),
                      "slave_n": (1 - stored, 1 - stored), "Q": (stored, stored)}
            states.append(StorageState(f"CLK={clock} Q={stored}", "D", {"CLK": clock}, levels))

    # Sweep CLK
    for data in (0, 1):
        levels = {"clk_n": (1, 0), "clk_p": (0, 1), "d_n": (1 - data, 1 - data), "master": (1 - data, 1 - data),
                  "master_n": (data, data), "slave": (data, data), "slave_n": (1 - data, 1 - data),
                  "Q": (data, data)}
        states.append(StorageState(f"D={data} Q={data}", "CLK", {"D": data}, levels))
    return states


def check_levels(state: StorageState, voltages: dict[str, float], vdd: float, end: int | None, where: str) -> None:
    """Raise StateError unless every net that has a level here is within 10% of VDD of its rail.

    end is 0 with the pin at ground, 1 with the pin at VDD and None in between, where only held nets are
    checked.
    """
    for net, (low, high) in state.levels.items():
        if low != high and end is None:
            continue
        level = high if end == 1 else low
        if net not in voltages:
            raise StateError(f"{state.pin} with {state.name}, {where}: no voltage printed for {net}")
        value, target = voltages[net], level * vdd
        if not (math.isfinite(value) and abs(value - target) <= RAIL_MARGIN * vdd):
            raise StateError(f"{state.pin} with {state.name}, {where}: {net} at {value:.4g} V is not within "
                             f"{RAIL_MARGIN:.0%} of VDD of {target:g} V, so the cell left its state")


def parse_values(output: str, names: list[str]) -> dict[str, float]:
    """Values that the deck printed by name; an ngspice error, an unreadable value or a missing name fails."""
    wanted = set(names)
    values = {}
    for line in output.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "doAnalyses:" in line:
            raise SessionError(f"ngspice error: {line.strip()}")
        match = VALUE_LINE.match(line)
        if match and match.group(1) in wanted:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SessionError(f"unreadable value line '{line.strip()}'") from error

    missing = [name for name in names if name not in values]
    if missing:
        raise SessionError(f"{len(missing)} of {len(names)} values were not printed, first {missing[0]}")
    return values


def _inner_nets(cell: Cell) -> set[str]:
    nets = set()
    for device in cell.devices:
        nets.update((device.drain, device.gate, device.source, device.body))
    return nets - set(cell.ports)


def _benches(kit: Kit, cell: Cell, states: list[StorageState], info: CellInfo | None = None) -> list[_Bench]:
    info = info or libheader.read_cell(kit.tt_liberty, cell.name)
    inputs = [item.name for item in info.pins if item.direction == "input"]
    outputs = [item.name for item in info.pins if item.direction == "output"]
    inner = _inner_nets(cell)

    # Check the states
    if not states:
        raise ValueError(f"{cell.name}: no state to measure")
    names = [(state.pin, state.name) for state in states]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell.name}: state names repeat for one pin")
    for state in states:
        label = f"{cell.name} pin {state.pin} with {state.name}"
        if state.pin not in inputs:
            raise ValueError(f"{cell.name} has no input pin {state.pin}")
        if set(state.side) != set(inputs) - {state.pin}:
            raise ValueError(f"{label}: side levels must set exactly {sorted(set(inputs) - {state.pin})}")
        if any(level not in (0, 1) for level in state.side.values()):
            raise ValueError(f"{label}: side levels must be 0 or 1, got {state.side}")
        if not state.levels:
            raise ValueError(f"{label}: no net level to check")
        for net, ends in state.levels.items():
            if net not in inner and net not in outputs:
                raise ValueError(f"{label}: {net} is neither an inner net nor an output")
            if len(ends) != 2 or any(level not in (0, 1) for level in ends):
                raise ValueError(f"{label}: {net} needs a level of 0 or 1 at each end, got {ends}")
        for net, share in state.starts().items():
            if net not in inner and net not in outputs:
                raise ValueError(f"{label}: start net {net} is neither an inner net nor an output")
            if not (math.isfinite(share) and 0.0 <= share <= 1.0):
                raise ValueError(f"{label}: start of {net} must be a share of VDD, got {share}")

    # Connect one instance per state
    benches = []
    for index, state in enumerate(states):
        nets, output_nets = connect_ports(cell, state.pin, state.side, outputs, str(index))
        nodes = tuple(_node(index, net, outputs) for net in state.levels)
        starts = tuple((_node(index, net, outputs), share) for net, share in state.starts().items())
        benches.append(_Bench(index, state, tuple(nets), tuple(output_nets), nodes, starts))
    return benches


def _node(index: int, net: str, outputs: list[str]) -> str:
    return f"out{index}_{net}" if net in outputs else f"x{index}.{net}"


def _nodeset(benches: list[_Bench], vdd: float) -> list[tuple[str, float]]:
    return [(node, share * vdd) for bench in benches for node, share in bench.starts]


def _check_bench_inputs(load: float, vdd: float) -> None:
    if not (math.isfinite(load) and load >= 0.0):
        raise ValueError(f"load must be finite and not negative, got {load}")
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise ValueError(f"vdd must be positive, got {vdd}")


def _by_pin(benches: list[_Bench], figures: list) -> dict:
    out: dict = {}
    for bench, figure in zip(benches, figures):
        out.setdefault(bench.state.pin, []).append((bench.state.name, figure))
    return out


def flop_pin_capacitance_ac(
    kit: Kit,
    cell_name: str,
    states: list[StorageState],
    load: float,
    vdd: float,
    workdir: Path,
    points: int = 73,
    frequency: float = 1e6,
    corner: str = "tt",
    info: CellInfo | None = None,
) -> dict[str, PinStates]:
    """AC capacitance of each swept pin in each held state, in farads.

    A state's figure is the quasi-static charge over the swing divided by VDD, from Im(Y) / (2 pi f) at DC
    biases, as pin_capacitance_ac takes it. Every state has its own instance in one ngspice session. The
    latch nets start from .nodeset values at the state's logic levels, and the operating point at every bias
    is checked against those levels before its figure is used. The op and the ac analysis of a bias start
    from the same nodeset, so they solve to the same point. compare_flop_capacitance holds a transient
    figure against the mean over a pin's states. The cell's Liberty entry is read here unless it is given.
    """
    cell_name = resolve_cell(cell_name)
    cell = load_cell(kit, cell_name)
    benches = _benches(kit, cell, states, info)
    _check_bench_inputs(load, vdd)
    if int(points) != points or points < 3:
        raise ValueError(f"need at least 3 bias points, got {points}")
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"frequency must be positive, got {frequency}")

    # Write and run the deck
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kit_cell.spice").write_text(format_cell(cell, "ugra pin capacitance"))
    biases = np.linspace(0.0, vdd, int(points))
    deck = workdir / "flop_pin_ac.sp"
    deck.write_text(render(
        "flop_pin_ac.sp", cell=cell, frequency=frequency, model_library=kit.model_library, corner=corner,
        cell_file="kit_cell.spice", temperature=TEMPERATURE, vdd=vdd, load=load, benches=benches,
        nodeset=_nodeset(benches, vdd), biases=list(biases),
    ))
    names = [f"ugra_v{bench.index}_{point}_{node}" for point in range(len(biases)) for bench in benches
             for node in range(len(bench.nodes))]
    names += [f"ugra_cap{bench.index}_{point}" for point in range(len(biases)) for bench in benches]
    values = parse_values(run_deck(deck), names)

    # Check the state at every bias, then integrate C(V) over the swing by the trapezoid rule
    figures = []
    for bench in benches:
        capacitances = np.empty(len(biases))
        for point, bias in enumerate(biases):
            end = 0 if point == 0 else 1 if point == len(biases) - 1 else None
            voltages = {net: values[f"ugra_v{bench.index}_{point}_{node}"]
                        for node, net in enumerate(bench.state.levels)}
            check_levels(bench.state, voltages, vdd, end, f"bias {bias:.4g} V")
            capacitances[point] = values[f"ugra_cap{bench.index}_{point}"]
        bad = [point for point, value in enumerate(capacitances) if not (math.isfinite(value) and value > 0.0)]
        if bad:
            raise SessionError(f"{bench.state.pin} with {bench.state.name}: capacitance {capacitances[bad[0]]} "
                               f"at bias {biases[bad[0]]:.4g} V is not positive")
        charge = float(np.sum((capacitances[1:] + capacitances[:-1]) / 2.0 * np.diff(biases)))
        figures.append(charge / vdd)
    return {pin: PinStates(pin, tuple(items)) for pin, items in _by_pin(benches, figures).items()}


def flop_pin_capacitance_transient(
    kit: Kit,
    cell_name: str,
    states: list[StorageState],
    transitions: dict[str, float],
    load: float,
    thresholds: Thresholds,
    workdir: Path,
    settle: float = SETTLE,
    corner: str = "tt",
) -> dict[str, dict[str, tuple[float, float]]]:
    """Charge drawn from the pin's source over a rising and a falling edge, divided by VDD, by pin and state.

    transitions holds a Liberty slew for each swept pin, and each edge is a straight ramp of that slew under
    the header's thresholds and derate. An edge's window runs for the longest ramp plus settle, and its last
    half settle must carry less than 1% of the edge's charge. The state's levels are checked before the
    rising edge and at the end of each window.
    """
    cell_name = resolve_cell(cell_name)
    cell = load_cell(kit, cell_name)
    benches = _benches(kit, cell, states)
    vdd = thresholds.vdd
    _check_bench_inputs(load, vdd)
    if not (math.isfinite(settle) and settle > 0.0):
        raise ValueError(f"settle must be positive, got {settle}")
    for bench in benches:
        transition = transitions.get(bench.state.pin, math.nan)
        if not (math.isfinite(transition) and transition > 0.0):
            raise ValueError(f"pin {bench.state.pin} needs a positive transition, got {transition}")

    # Place both edges
    benches = [replace(bench, rise_ramp=thresholds.ramp(transitions[bench.state.pin], True),
                       fall_ramp=thresholds.ramp(transitions[bench.state.pin], False)) for bench in benches]
    rise_start = EDGE_START
    fall_start = rise_start + max(bench.rise_ramp for bench in benches) + settle
    stop = fall_start + max(bench.fall_ramp for bench in benches) + settle
    step = min(min(bench.rise_ramp, bench.fall_ramp) for bench in benches) / STEPS_PER_RAMP
    checkpoints = [rise_start, fall_start, stop]

    # Write and run the deck
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kit_cell.spice").write_text(format_cell(cell, "ugra pin capacitance"))
    deck = workdir / "flop_pin_charge.sp"
    deck.write_text(render(
        "flop_pin_charge.sp", cell=cell, model_library=kit.model_library, corner=corner,
        cell_file="kit_cell.spice", temperature=TEMPERATURE, vdd=vdd, load=load, benches=benches,
        nodeset=_nodeset(benches, vdd), rise_start=rise_start, fall_start=fall_start, stop=stop, step=step,
        rise_tail=fall_start - settle / 2, fall_tail=stop - settle / 2, checkpoints=checkpoints,
    ))
    names = [f"ugra_q{bench.index}_{edge}{part}" for bench in benches for edge in ("rise", "fall")
             for part in ("", "_tail")]
    names += [f"ugra_v{bench.index}_{point}_{node}" for bench in benches for point in range(len(checkpoints))
              for node in range(len(bench.nodes))]
    values = parse_values(run_deck(deck), names)

    # Check the state, the settling and the sign of each edge
    figures = []
    for bench in benches:
        state = bench.state
        for point, (end, where) in enumerate(((0, "before the rising edge"), (1, "after the rising edge"),
                                              (0, "after the falling edge"))):
            voltages = {net: values[f"ugra_v{bench.index}_{point}_{node}"] for node, net in enumerate(state.levels)}
            check_levels(state, voltages, vdd, end, where)
        edges = {}
        for edge in ("rise", "fall"):
            charge = values[f"ugra_q{bench.index}_{edge}"]
            tail = values[f"ugra_q{bench.index}_{edge}_tail"]

            # Current into the cell leaves the source, so the rising edge integrates to a negative charge
            figure = (-charge if edge == "rise" else charge) / vdd
            if not (math.isfinite(figure) and figure > 0.0):
                raise SessionError(f"{state.pin} with {state.name}: {edge} capacitance {figure} is not positive")
            if not (math.isfinite(tail) and abs(tail) < TAIL_SHARE * abs(charge)):
                raise SessionError(f"{state.pin} with {state.name}: the {edge} edge had not settled, "
                                   f"{tail:.4g} C of {charge:.4g} C in the last {settle / 2 * 1e9:.3g} ns")
            edges[edge] = figure
        figures.append((edges["rise"], edges["fall"]))
    return {pin: dict(items) for pin, items in _by_pin(benches, figures).items()}


def compare_flop_capacitance(
    cell_name: str,
    point: tuple[int, int],
    ac: dict[str, PinStates],
    transient: dict[str, tuple[float, float]],
) -> CapacitanceReport:
    """Transient rise and fall capacitance of each pin against the AC mean over that pin's held states.

    The transient figure is compared with the mean over states, because the library carries one figure per
    pin and edge, with no state. PinStates.spread gives how far the states stand apart. A pin without a
    transient figure fails.
    """
    unknown = sorted(set(transient) - set(ac))
    if unknown:
        raise ValueError(f"transient figures for pins without an AC figure: {unknown}")
    report = CapacitanceReport(resolve_cell(cell_name), tuple(point))
    for pin in sorted(ac):
        rise, fall = transient.get(pin, (math.nan, math.nan))
        report.items.append((pin, "rise", compare_capacitance(rise, ac[pin].mean)))
        report.items.append((pin, "fall", compare_capacitance(fall, ac[pin].mean)))
    return report


def check_flop_capacitance(kit: Kit, setup: CellSetup, nominal: pd.DataFrame,
                           build: Path = Path("build/ugra")) -> CapacitanceReport:
    """The library's CLK and D capacitance, from the nominal tables' middle point, against the AC figure there."""
    cell_name = setup.cell.name
    arc = setup.arcs[0]
    point = arc.points[len(arc.points) // 2]
    transient = {pin: (values["rise_capacitance"], values["fall_capacitance"])
                 for pin, values in pin_capacitances(setup, nominal).items()}
    print(f"capacitance {cell_name}: input admittance of {', '.join(sorted(transient))} in held states")
    ac = flop_pin_capacitance_ac(kit, cell_name, flop_states(cell_name), arc.index_2[point[1]],
                                 setup.thresholds.vdd, Path(build) / "capacitance" / cell_name / "ac",
                                 info=setup.info)
    return compare_flop_capacitance(cell_name, point, ac, transient)
