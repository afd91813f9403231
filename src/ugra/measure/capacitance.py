"""Pin capacitance from the input admittance"""

import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit import libheader
from ugra.kit.cells import format_cell, load_cell
from ugra.kit.kit import Kit, resolve_cell
from ugra.spice.runs import TEMPERATURE, CellSetup, run_job
from ugra.spice.session import SessionError, render, run_deck
from ugra.spice.store import StoreError

SUPPLY_NETS = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
CAPACITANCE_LINE = re.compile(r"^ugra_cap(\d+)\s*=\s*(\S+)\s*$")
BOUND = 0.10


@dataclass(frozen=True)
class CapacitanceCheck:
    transient: float
    ac: float
    error: float
    bound: float
    passed: bool
    reason: str

    def line(self) -> str:
        verdict = "pass" if self.passed else f"FAIL ({self.reason})"
        return (
            f"pin capacitance: transient {self.transient * 1e15:.5g} fF, ac {self.ac * 1e15:.5g} fF, "
            f"error {self.error:+.3%} against {self.bound:.0%}: {verdict}"
        )


def compare_capacitance(transient_f: float, ac_f: float, bound: float = BOUND) -> CapacitanceCheck:
    """Relative difference of the transient figure from the AC figure, within the bound."""
    if not (math.isfinite(bound) and bound > 0.0):
        raise ValueError(f"bound must be positive and finite, got {bound}")

    for name, value in (("transient", transient_f), ("ac", ac_f)):
        number = isinstance(value, numbers.Real) and not isinstance(value, bool)
        if not (number and math.isfinite(value) and value > 0.0):
            shown = [float(item) if isinstance(item, numbers.Real) else math.nan for item in (transient_f, ac_f)]
            return CapacitanceCheck(*shown, math.nan, bound, False,
                                    f"{name} capacitance {value!r} is not positive and finite")

    error = (transient_f - ac_f) / ac_f
    passed = abs(error) <= bound
    reason = "" if passed else f"differs by {error:+.3%}"
    return CapacitanceCheck(transient_f, ac_f, error, bound, passed, reason)


def parse_capacitances(output: str, count: int) -> np.ndarray:
    values = {}
    for line in output.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise SessionError(f"ngspice error: {line.strip()}")
        if match := CAPACITANCE_LINE.match(line):
            try:
                values[int(match.group(1))] = float(match.group(2))
            except ValueError as error:
                raise SessionError(f"unreadable capacitance line '{line.strip()}'") from error

    missing = [index for index in range(count) if index not in values]
    if missing:
        raise SessionError(f"{len(missing)} of {count} bias points printed no capacitance, first {missing[0]}")
    capacitances = np.array([values[index] for index in range(count)])
    bad = [index for index, value in enumerate(capacitances) if not (math.isfinite(value) and value > 0.0)]
    if bad:
        raise SessionError(f"capacitance {capacitances[bad[0]]} at bias point {bad[0]} is not positive")
    return capacitances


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


def pin_capacitance_ac(
    kit: Kit,
    cell_name: str,
    pin: str,
    side_levels: dict[str, int],
    load: float,
    vdd: float,
    workdir: Path,
    points: int = 73,
    frequency: float = 1e6,
    corner: str = "tt",
    info: libheader.CellInfo | None = None,
) -> float:
    """Quasi-static charge over the swing divided by VDD, from Im(Y) / (2 pi f) at DC biases.

    The cell's Liberty entry is read here unless it is given.
    """
    cell_name = resolve_cell(cell_name)
    cell = load_cell(kit, cell_name)
    info = info or libheader.read_cell(kit.tt_liberty, cell_name)
    inputs = [item.name for item in info.pins if item.direction == "input"]
    outputs = [item.name for item in info.pins if item.direction == "output"]

    # Check the bench
    if pin not in inputs:
        raise ValueError(f"{cell_name} has no input pin {pin}")
    if set(side_levels) != set(inputs) - {pin}:
        raise ValueError(f"{cell_name} pin {pin}: side levels must set exactly {sorted(set(inputs) - {pin})}")
    if any(level not in (0, 1) for level in side_levels.values()):
        raise ValueError(f"side levels must be 0 or 1, got {side_levels}")
    if not (math.isfinite(load) and load >= 0.0):
        raise ValueError(f"load must be finite and not negative, got {load}")
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if int(points) != points or points < 3:
        raise ValueError(f"need at least 3 bias points, got {points}")
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"frequency must be positive, got {frequency}")

    nets, output_nets = connect_ports(cell, pin, side_levels, outputs)

    # Write and run the deck
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kit_cell.spice").write_text(format_cell(cell, "ugra pin capacitance"))
    biases = np.linspace(0.0, vdd, int(points))
    deck = workdir / "pin_ac.sp"
    deck.write_text(
        render(
            "pin_ac.sp",
            cell=cell,
            pin=pin,
            frequency=frequency,
            model_library=kit.model_library,
            corner=corner,
            cell_file="kit_cell.spice",
            temperature=TEMPERATURE,
            vdd=vdd,
            side=side_levels,
            nets=nets,
            outputs=output_nets,
            load=load,
            biases=list(biases),
        )
    )
    capacitances = parse_capacitances(run_deck(deck), len(biases))

    # Integrate C(V) over the swing by the trapezoid rule
    charge = float(np.sum((capacitances[1:] + capacitances[:-1]) / 2.0 * np.diff(biases)))
    return charge / vdd


def transient_capacitances(setup: CellSetup, job_dir: Path, point: tuple[int, int]) -> dict[int, tuple[float, float]]:
    """Charge drawn from each bench's input source over each input edge, divided by VDD, by bench."""
    arc = setup.arcs[0]
    if tuple(point) not in arc.points:
        raise ValueError(f"point {point} is not on the grid")
    point_index = arc.points.index(tuple(point))
    zero = np.zeros(len(setup.parameters))
    records = run_job(setup, Path(job_dir), [(0, zero)], [point_index], 1, 1, charges=True, derived=False)

    vdd = setup.thresholds.vdd
    out = {}
    for bench in setup.benches:
        charges = {}
        for figure in ("charge_rise", "charge_fall"):
            rows = records[(records["bench"] == bench.index) & (records["point"] == point_index)
                           & (records["figure"] == figure)]
            if len(rows) != 1 or rows.iloc[0]["status"] != "ok":
                raise SessionError(f"{setup.cell.name} bench {bench.index}: no {figure} at point {point}")
            charges[figure] = float(rows.iloc[0]["value"])

        # Current into the cell leaves the source, so the rising edge integrates to a negative charge
        rise, fall = -charges["charge_rise"] / vdd, charges["charge_fall"] / vdd
        for name, value in (("rise", rise), ("fall", fall)):
            if not (math.isfinite(value) and value > 0.0):
                raise SessionError(f"{setup.cell.name} bench {bench.index}: {name} capacitance {value} is not positive")
        out[bench.index] = (rise, fall)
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


def check_capacitance(kit: Kit, setup: CellSetup, build: Path = Path("build/ugra")) -> CapacitanceReport:
    """Transient charge over the swing against the AC figure, for the related pin of every arc."""
    cell_name = setup.cell.name
    arc = setup.arcs[0]

    # Take the slowest input slew and the lightest load, where the output follows the input
    point = (len(arc.index_1) - 1, 0)
    folder = Path(build) / "capacitance" / cell_name
    print(f"capacitance {cell_name}: transient charge at point {point}")
    transient = transient_capacitances(setup, folder / "transient", point)

    report = CapacitanceReport(cell_name, point)
    for bench in setup.benches:
        if bench.state_index != 0:
            continue
        pin = bench.arc.related_pin
        print(f"capacitance {cell_name} pin {pin}: input admittance")
        ac = pin_capacitance_ac(kit, cell_name, pin, dict(bench.side), bench.arc.index_2[point[1]],
                                setup.thresholds.vdd, folder / f"ac_{pin}", info=setup.info)
        rise, fall = transient[bench.index]
        report.items.append((pin, "rise", compare_capacitance(rise, ac)))
        report.items.append((pin, "fall", compare_capacitance(fall, ac)))
    return report


def pin_capacitances(setup: CellSetup, nominal: pd.DataFrame) -> dict[str, dict[str, float]]:
    """Charge over the swing at the middle grid point, for each input pin.

    A flip-flop's bench draws the clock's charge from CLK and the data's from D in the same transient.
    """
    vdd = setup.thresholds.vdd
    middle = len(setup.arcs[0].points) // 2
    found: dict[str, list[tuple[float, float]]] = {}
    for bench in setup.benches:
        rows = nominal[(nominal["bench"] == bench.index) & (nominal["point"] == middle) & (nominal["status"] == "ok")]
        charges = {row.figure: row.value for row in rows.itertuples()}
        sources = [(bench.arc.related_pin, "charge_rise", "charge_fall")]
        if setup.flop is not None:
            sources.append((setup.flop.data, "data_charge_rise", "data_charge_fall"))
        for pin, rising, falling in sources:
            if rising not in charges or falling not in charges:
                raise StoreError(f"{setup.cell.name} pin {pin}: no nominal charge at the middle point")
            rise, fall = -charges[rising] / vdd, charges[falling] / vdd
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
