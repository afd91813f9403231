"""Switching energy of the screening sample"""

import math

from ugra.measure.clock_to_output import NODE, SETTLED, FlopSetup

ENERGY_PARTS = (("energy_rise", "supply_charge_rise", "cell_rise", "rise_transition"),
                ("energy_fall", "supply_charge_fall", "cell_fall", "fall_transition"))


def unsettled_node(setup: FlopSetup, voltages: dict[str, float]) -> str:
    """The first net that lies between the rails' settled bands, or a missing one; empty when all are settled."""
    vdd = setup.thresholds.vdd
    for net, voltage in voltages.items():
        if not math.isfinite(voltage):
            return f"{net} was not measured"
        if (1 - SETTLED) * vdd < voltage < SETTLED * vdd:
            return f"{net} at {voltage:.4g} V"
    return ""


def energy_rows(setup: FlopSetup, plans: dict, values: dict[tuple[int, str], float]) -> list[tuple]:
    """Energy per clock edge of each sample that asked for it, less leakage over the same window."""
    vdd = setup.thresholds.vdd
    rows = []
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
    return rows
