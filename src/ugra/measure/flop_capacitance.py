"""Flip-flop pin capacitance against a driver"""

from dataclasses import replace
from pathlib import Path

import pandas as pd

from ugra.kit.kit import Kit
from ugra.measure.capacitance import (REFERENCE_SHARES, CapacitanceReport, DrivenPin, compare_driven,
                                      capacitance_point, driven_capacitances, inverted,
                                      pin_capacitances)
from ugra.measure.clock_to_output import clock_to_q_run, point_window
from ugra.spice.runs import CellSetup


def check_flop_capacitance(kit: Kit, setup: CellSetup, nominal: pd.DataFrame,
                           build: Path = Path("build/ugra")) -> CapacitanceReport:
    """The written CLK and D capacitance against the capacitor of equal inv_1 driver delay.

    The drivers' inputs follow the clock and data of the flip-flop bench at the capacitance point, inverted,
    so CLK rises while D is high and raises Q, and D moves while CLK is low, as in the nominal run.
    """
    flop = setup.flop
    arc = setup.arcs[0]
    point = arc.points[capacitance_point(setup)]
    transition, load = arc.index_1[point[0]], arc.index_2[point[1]]
    vdd = flop.thresholds.vdd
    written = pin_capacitances(setup, nominal)

    # Take the edges of the bench's three clock cycles, as straight ramps into the drivers
    flop = replace(flop, thresholds=replace(flop.thresholds, shape=0.0))
    run = clock_to_q_run(flop, point_window(flop, transition, load, None), 0, transition, load, {})
    second = run["edges"][0]
    clock, data = run["clock"], run["data"]
    data_fall = data["delay"] + data["rise"] + data["width"]
    driven = [
        DrivenPin(flop.clock, "clk", inverted(clock, vdd), second, second + run["high"],
                  (written[flop.clock]["rise_capacitance"], written[flop.clock]["fall_capacitance"])),
        DrivenPin(flop.data, "d", inverted(data, vdd), data["delay"], data_fall,
                  (written[flop.data]["rise_capacitance"], written[flop.data]["fall_capacitance"])),
    ]

    print(f"capacitance {setup.cell.name}: inv_1 drivers into {flop.clock} and {flop.data} and into "
          f"{len(REFERENCE_SHARES)} capacitors each, transition {transition * 1e12:.4g} ps, Q load "
          f"{load * 1e15:.4g} fF")
    figures = driven_capacitances(kit, setup.cell, [("dut", list(flop.nets), ["q"])], [], driven, load,
                                  flop.thresholds, run["stop"], Path(build) / "capacitance" / setup.cell.name)
    return compare_driven(setup.cell.name, point, written, figures)
