"""Pin capacitance and the load that a pin presents to a driver"""

import math
import numbers
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.cells import Cell, format_cell, load_cell
from ugra.kit.kit import Kit
from ugra.kit.libheader import Thresholds
from ugra.spice.runs import TEMPERATURE, CellSetup
from ugra.spice.session import SessionError, render, run_deck
from ugra.spice.store import StoreError, grid_point

SUPPLY_NETS = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
VALUE_LINE = re.compile(r"^\s*(ugra_[a-z0-9_]+)\s*=\s*(\S+)")
BOUND = 0.10

# Each pin's driver also drives capacitors at these shares of the pin's written capacitance
DRIVER = "sky130_fd_sc_hd__inv_1"
REFERENCE_SHARES = tuple(round(0.5 + 0.05 * step, 2) for step in range(21))

# Driver bench timing
EDGE_START = 0.1e-9
SETTLE = 2e-9
MAX_STEP = 1e-12


@dataclass(frozen=True)
class CapacitanceCheck:
    written: float
    driven: float
    error: float
    bound: float
    passed: bool
    reason: str

    def line(self) -> str:
        verdict = "pass" if self.passed else f"FAIL ({self.reason})"
        return (
            f"pin capacitance: written {self.written * 1e15:.5g} fF, equal driver delay {self.driven * 1e15:.5g} fF, "
            f"error {self.error:+.3%} against {self.bound:.0%}: {verdict}"
        )


def compare_capacitance(written_f: float, driven_f: float, bound: float = BOUND) -> CapacitanceCheck:
    """Relative difference of the written figure from the capacitor of equal driver delay, within the bound."""
    if not (math.isfinite(bound) and bound > 0.0):
        raise ValueError(f"bound must be positive and finite, got {bound}")

    for name, value in (("written", written_f), ("equal-delay", driven_f)):
        number = isinstance(value, numbers.Real) and not isinstance(value, bool)
        if not (number and math.isfinite(value) and value > 0.0):
            shown = [float(item) if isinstance(item, numbers.Real) else math.nan for item in (written_f, driven_f)]
            return CapacitanceCheck(*shown, math.nan, bound, False,
                                    f"{name} capacitance {value!r} is not positive and finite")

    error = (written_f - driven_f) / driven_f
    passed = abs(error) <= bound
    reason = "" if passed else f"differs by {error:+.3%}"
    return CapacitanceCheck(written_f, driven_f, error, bound, passed, reason)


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


def equal_delay_capacitance(references: list[tuple[float, float]], delay: float) -> float:
    """The capacitor whose driver delay equals the pin's, linear between the two references around it.

    references holds (capacitance, delay) pairs, and both must grow together.
    """
    pairs = sorted(references)
    if len(pairs) < 2:
        raise ValueError(f"need at least two references, got {len(pairs)}")
    values = np.array(pairs, dtype=float)
    if not np.all(np.isfinite(values)) or not math.isfinite(delay):
        raise ValueError("a reference or the pin's delay is not finite")
    capacitances, delays = values[:, 0], values[:, 1]
    if not (np.all(np.diff(capacitances) > 0) and np.all(np.diff(delays) > 0)):
        raise ValueError("the driver's delay does not grow with each reference capacitor")
    if not delays[0] <= delay <= delays[-1]:
        raise ValueError(f"the pin's delay {delay * 1e12:.4g} ps lies outside the references' "
                         f"{delays[0] * 1e12:.4g} to {delays[-1] * 1e12:.4g} ps")
    upper = int(np.clip(np.searchsorted(delays, delay), 1, len(delays) - 1))
    share = (delay - delays[upper - 1]) / (delays[upper] - delays[upper - 1])
    return float(capacitances[upper - 1] + share * (capacitances[upper] - capacitances[upper - 1]))


def connect_ports(cell, pin: str, side: dict, outputs: list[str], tag: str = "") -> tuple[list[str], list[str]]:
    """Bench nets of the cell's ports, and those of its outputs, with the tag of one instance in each name."""
    nets, output_nets = [], []
    for port in cell.ports:
        if port == pin:
            nets.append(f"in{tag}")
        elif port in side:
            nets.append(f"side{tag}_{port}")
        elif port in SUPPLY_NETS:
            nets.append(SUPPLY_NETS[port])
        elif port in outputs:
            nets.append(f"out{tag}_{port}")
            output_nets.append(f"out{tag}_{port}")
        else:
            raise ValueError(f"{cell.name}: port {port} is neither input, output nor supply")
    return nets, output_nets


@dataclass(frozen=True)
class DrivenPin:
    """An input pin on net node, driven by an inv_1 whose input is a pulse.

    rise_start and fall_start are the times at which the driver's input starts the edge that raises the pin
    and the one that lowers it. written holds the pin's rise and fall capacitance.
    """

    pin: str
    node: str
    pulse: dict
    rise_start: float
    fall_start: float
    written: tuple[float, float]


def inverted(pulse: dict, vdd: float) -> dict:
    """The pulse that an inv_1 driver needs at its input for its output to follow the given one."""
    return {**pulse, "v1": vdd - pulse["v1"], "v2": vdd - pulse["v2"]}


def driver_nets(driver: Cell, node_in: str, node_out: str) -> list[str]:
    ports = {"A": node_in, "Y": node_out, **SUPPLY_NETS}
    missing = [port for port in driver.ports if port not in ports]
    if missing:
        raise ValueError(f"{driver.name}: port {missing[0]} is not an inverter's A, Y or supply")
    return [ports[port] for port in driver.ports]


def driven_capacitances(kit: Kit, cell: Cell, instances: list[tuple[str, list[str], list[str]]],
                        levels: list[tuple[str, str, float]], driven: list[DrivenPin], load: float,
                        thresholds: Thresholds, stop: float, workdir: Path,
                        corner: str = "tt") -> dict[str, tuple[float, float]]:
    """The rise and fall capacitor of equal inv_1 driver delay for each driven pin, in farads.

    instances gives each instance of the cell by name, nets and output nets, and every output net is loaded.
    levels holds the sources of the inputs that are not driven. Each driven pin's driver input also drives
    one more inv_1 for each reference capacitor, and each delay runs from the driver's input threshold to its
    output's.
    """
    vdd = thresholds.vdd
    if not (math.isfinite(load) and load >= 0.0):
        raise ValueError(f"load must be finite and not negative, got {load}")
    for item in driven:
        if not all(math.isfinite(value) and value > 0.0 for value in item.written):
            raise ValueError(f"pin {item.pin}: written capacitance {item.written} is not positive")
    driver = load_cell(kit, DRIVER)

    # Place each pin's driver and references
    benches = []
    measures = []
    names = []
    references_of = {}
    for item in driven:
        mean = sum(item.written) / 2
        references = [(f"ref_{item.node}_{index}", share * mean) for index, share in enumerate(REFERENCE_SHARES)]
        references_of[item.node] = references
        benches.append({
            "node": item.node,
            "source": f"drv_{item.node}",
            "pulse": item.pulse,
            "nets": driver_nets(driver, f"drv_{item.node}", item.node),
            "references": [(node, value, driver_nets(driver, f"drv_{item.node}", node)) for node, value in references],
        })
        targets = [(item.node, "pin")] + [(node, str(index)) for index, (node, _) in enumerate(references)]
        for edge, start, driver_edge in (("rise", item.rise_start, "fall"), ("fall", item.fall_start, "rise")):
            trig = thresholds.input_rise if driver_edge == "rise" else thresholds.input_fall
            targ = thresholds.input_rise if edge == "rise" else thresholds.input_fall
            for node, label in targets:
                name = f"ugra_{item.node}_{edge}_{label}"
                measures.append(f"{name} trig v(drv_{item.node}) val={vdd * trig:.6g} {driver_edge}=1 td={start:.6e} "
                                f"targ v({node}) val={vdd * targ:.6g} {edge}=1 td={start:.6e}")
                names.append(name)

    # Write and run the deck
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = ["kit_cell.spice"]
    (workdir / "kit_cell.spice").write_text(format_cell(cell, "ugra pin load"))
    if driver.name != cell.name:
        files.append("driver_cell.spice")
        (workdir / "driver_cell.spice").write_text(format_cell(driver, "ugra pin load driver"))
    deck = workdir / "driver_load.sp"
    deck.write_text(render(
        "driver_load.sp", cell=cell, driver=driver, model_library=kit.model_library, corner=corner,
        cell_files=files, temperature=TEMPERATURE, vdd=vdd, levels=levels, instances=instances,
        load=load, benches=benches, step=MAX_STEP, stop=stop, measures=measures,
    ))
    values = parse_values(run_deck(deck), names)

    # Find each edge's capacitor of equal delay
    out = {}
    for item in driven:
        figures = []
        for edge in ("rise", "fall"):
            references = [(value, values[f"ugra_{item.node}_{edge}_{index}"])
                          for index, (_, value) in enumerate(references_of[item.node])]
            try:
                figures.append(equal_delay_capacitance(references, values[f"ugra_{item.node}_{edge}_pin"]))
            except ValueError as error:
                raise SessionError(f"{cell.name} pin {item.pin} {edge}: {error}") from error
        out[item.pin] = (figures[0], figures[1])
    return out


@dataclass
class CapacitanceReport:
    cell: str
    point: tuple[int, int]
    items: list[tuple[str, str, CapacitanceCheck]] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.items) and all(check.passed for _, _, check in self.items)

    def lines(self) -> list[str]:
        lines = [f"capacitance {self.cell} at point {self.point}: {'PASS' if self.passed else 'FAIL'}"]
        lines += [f"  {pin} {edge}: {check.line()}" for pin, edge, check in self.items]
        if not self.items:
            lines.append("  no pin was compared")
        return lines


def compare_driven(cell_name: str, point: tuple[int, int], written: dict[str, dict[str, float]],
                   driven: dict[str, tuple[float, float]]) -> CapacitanceReport:
    """Each pin's written rise and fall capacitance against the capacitor of equal driver delay.

    A pin without an equal-delay figure fails, and an equal-delay figure for a pin that is not written is refused.
    """
    unknown = sorted(set(driven) - set(written))
    if unknown:
        raise ValueError(f"equal-delay figures for pins without a written capacitance: {unknown}")
    report = CapacitanceReport(cell_name, tuple(point))
    for pin in sorted(written):
        rise, fall = driven.get(pin, (math.nan, math.nan))
        report.items.append((pin, "rise", compare_capacitance(written[pin]["rise_capacitance"], rise)))
        report.items.append((pin, "fall", compare_capacitance(written[pin]["fall_capacitance"], fall)))
    return report


def check_capacitance(kit: Kit, setup: CellSetup, nominal: pd.DataFrame,
                      build: Path = Path("build/ugra")) -> CapacitanceReport:
    """The written capacitance of every arc's related pin against the capacitor of equal inv_1 driver delay.

    Each pin's driver input has the transition of the capacitance point, and the cell's outputs carry its load.
    """
    cell = setup.cell
    arc = setup.arcs[0]
    point = arc.points[capacitance_point(setup)]
    transition, load = arc.index_1[point[0]], arc.index_2[point[1]]
    thresholds = setup.thresholds
    written = pin_capacitances(setup, nominal)
    outputs = [item.name for item in setup.info.pins if item.direction == "output"]

    # Raise each pin, let it settle, then lower it. The drivers' own inputs are straight ramps.
    straight = replace(thresholds, shape=0.0)
    ramp_rise, ramp_fall = straight.ramp(transition, True), straight.ramp(transition, False)
    settle = SETTLE + 3e4 * load + 2 * max(ramp_rise, ramp_fall)
    fall_start = EDGE_START + ramp_rise + settle
    stop = fall_start + ramp_fall + settle
    pulse = {"v1": 0.0, "v2": thresholds.vdd, "delay": EDGE_START, "rise": ramp_rise, "fall": ramp_fall,
             "width": settle, "period": 10 * stop}

    # One instance for each arc's related pin, in its first side state
    instances, levels, driven = [], [], []
    for bench in setup.benches:
        if bench.state_index != 0:
            continue
        pin, tag = bench.arc.related_pin, str(bench.index)
        nets, output_nets = connect_ports(cell, pin, dict(bench.side), outputs, tag)
        instances.append((tag, nets, output_nets))
        levels += [(f"S{tag}_{port}", f"side{tag}_{port}", thresholds.vdd * level)
                   for port, level in dict(bench.side).items()]
        pin_figures = written[pin]
        driven.append(DrivenPin(pin, f"in{tag}", inverted(pulse, thresholds.vdd), EDGE_START, fall_start,
                                (pin_figures["rise_capacitance"], pin_figures["fall_capacitance"])))

    print(f"capacitance {cell.name}: inv_1 drivers into {', '.join(item.pin for item in driven)} and into "
          f"{len(REFERENCE_SHARES)} capacitors each, transition {transition * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    figures = driven_capacitances(kit, cell, instances, levels, driven, load, thresholds, stop,
                                  Path(build) / "capacitance" / cell.name)
    return compare_driven(cell.name, point, written, figures)


def capacitance_point(setup: CellSetup) -> int:
    """The grid point at the middle transition and load of the kit's own table, which a refined grid keeps."""
    arc = setup.arcs[0]
    kit_arc = next((item for item in setup.info.arcs
                    if (item.related_pin, item.pin, item.timing_type) == (arc.related_pin, arc.pin, arc.timing_type)),
                   None)
    if kit_arc is None or not (kit_arc.index_1 and kit_arc.index_2):
        raise StoreError(f"{setup.cell.name}: the kit has no table of the {arc.related_pin}->{arc.pin} arc")
    return grid_point(setup, kit_arc.index_1[(len(kit_arc.index_1) - 1) // 2],
                      kit_arc.index_2[(len(kit_arc.index_2) - 1) // 2])


def pin_capacitances(setup: CellSetup, nominal: pd.DataFrame) -> dict[str, dict[str, float]]:
    """Charge drawn up to each edge's delay threshold over the swing there, by input pin.

    The charges come from the nominal run at the capacitance point. A flip-flop's bench draws the clock's
    charge from CLK and the data's from D in the same transient.
    """
    thresholds = setup.thresholds
    rise_swing = thresholds.vdd * thresholds.input_rise
    fall_swing = thresholds.vdd * (1 - thresholds.input_fall)
    point = capacitance_point(setup)
    found: dict[str, list[tuple[float, float]]] = {}
    for bench in setup.benches:
        rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == point) & (nominal["status"] == "ok")]
        charges = {row.figure: row.value for row in rows.itertuples()}
        sources = [(bench.arc.related_pin, "threshold_charge_rise", "threshold_charge_fall")]
        if setup.flop is not None:
            sources.append((setup.flop.data, "data_threshold_charge_rise", "data_threshold_charge_fall"))
        for pin, rising, falling in sources:
            if rising not in charges or falling not in charges:
                raise StoreError(f"{setup.cell.name} pin {pin}: no nominal threshold charge at the capacitance point")

            # Current into the cell leaves the source, so the rising edge integrates to a negative charge
            rise, fall = -charges[rising] / rise_swing, charges[falling] / fall_swing
            if not (rise > 0 and fall > 0):
                raise StoreError(f"{setup.cell.name} pin {pin}: charge has the wrong sign "
                                 f"({rise:.3g} F rising, {fall:.3g} F falling)")
            found.setdefault(pin, []).append((rise, fall))

    capacitances = {}
    for pin, pairs in found.items():
        rise = float(np.mean([pair[0] for pair in pairs]))
        fall = float(np.mean([pair[1] for pair in pairs]))
        capacitances[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
    return capacitances
