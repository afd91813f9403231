"""Pin capacitance tests"""

import math
import re
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from ugra.kit.kit import open_kit
from ugra.measure import capacitance
from ugra.measure.benches import setup_cell
from ugra.measure.capacitance import (
    REFERENCE_SHARES,
    CapacitanceReport,
    capacitance_point,
    DrivenPin,
    compare_capacitance,
    compare_driven,
    driven_capacitances,
    equal_delay_capacitance,
    parse_values,
    pin_capacitances,
)
from ugra.measure.flop_capacitance import check_flop_capacitance
from ugra.spice.runs import run_job, with_grid
from ugra.spice.session import SessionError
from ugra.spice.store import StoreError

DRIVEN = 2.0e-15


@pytest.fixture(scope="module")
def kit():
    return open_kit()


# Comparison

@pytest.mark.parametrize("factor, passes", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
    (1.0, True),
])
def test_bound_on_each_side(factor, passes):
    check = compare_capacitance(DRIVEN * factor, DRIVEN)
    print(check.line())
    assert check.passed is passes
    assert check.error == pytest.approx(factor - 1.0)


@pytest.mark.parametrize("written, driven", [(2.3e-15, 2.0e-15), (2.0e-15, 2.3e-15)])
def test_outside_in_both_orders(written, driven):
    check = compare_capacitance(written, driven)
    print(check.line())
    assert not check.passed


def test_inside_in_both_orders():
    assert compare_capacitance(2.1e-15, 2.0e-15).passed
    assert compare_capacitance(2.0e-15, 2.1e-15).passed


@pytest.mark.parametrize("written, driven", [
    (0.0, DRIVEN), (DRIVEN, 0.0), (-DRIVEN, DRIVEN), (DRIVEN, -DRIVEN), (math.nan, DRIVEN), (DRIVEN, math.nan),
    (math.inf, DRIVEN), (DRIVEN, math.inf), (None, DRIVEN), ("2.0e-15", DRIVEN),
])
def test_missing_or_garbled_value_fails(written, driven):
    check = compare_capacitance(written, driven)
    print(check.line())
    assert not check.passed
    assert "not positive and finite" in check.reason


@pytest.mark.parametrize("bound", [0.0, -0.1, math.nan, math.inf])
def test_bad_bound_is_refused(bound):
    with pytest.raises(ValueError):
        compare_capacitance(DRIVEN, DRIVEN, bound)


def test_report_needs_every_item_to_pass():
    report = CapacitanceReport("sky130_fd_sc_hd__inv_1", (3, 3))
    assert not report.passed
    assert "  no pin was compared" in report.lines()
    report.items.append(("A", "rise", compare_capacitance(DRIVEN, DRIVEN)))
    assert report.passed
    report.items.append(("A", "fall", compare_capacitance(DRIVEN * 1.2, DRIVEN)))
    print("\n".join(report.lines()))
    assert not report.passed
    assert report.lines()[0].endswith("FAIL")


def written_pins(**pins):
    return {pin: {"capacitance": sum(pair) / 2, "rise_capacitance": pair[0], "fall_capacitance": pair[1]}
            for pin, pair in pins.items()}


def test_compare_takes_each_edge_of_each_pin():
    written = written_pins(CLK=(1.2e-15, 1.0e-15), D=(1.0e-15, 0.9e-15))
    report = compare_driven("dfxtp", (3, 3), written, {"CLK": (1.2e-15, 1.0e-15), "D": (0.85e-15, 0.9e-15)})
    print("\n".join(report.lines()))
    assert [(pin, edge, check.passed) for pin, edge, check in report.items] == [
        ("CLK", "rise", True), ("CLK", "fall", True), ("D", "rise", False), ("D", "fall", True),
    ]


def test_compare_fails_a_pin_without_equal_delay_figure():
    written = written_pins(CLK=(1.3e-15, 1.3e-15), D=(1.1e-15, 1.1e-15))
    report = compare_driven("dfxtp", (3, 3), written, {"CLK": (1.3e-15, 1.3e-15)})
    print("\n".join(report.lines()))
    assert [check.passed for _, _, check in report.items] == [True, True, False, False]
    assert "not positive and finite" in report.items[2][2].reason
    with pytest.raises(ValueError, match="without a written capacitance"):
        compare_driven("dfxtp", (3, 3), written, {"Q": (1e-15, 1e-15)})


# Capacitor of equal delay

REFERENCES = [(1.0e-15, 30e-12), (1.5e-15, 34e-12), (2.0e-15, 39e-12), (3.0e-15, 47e-12)]


@pytest.mark.parametrize("delay, expected", [
    (30e-12, 1.0e-15),
    (32e-12, 1.25e-15),
    (36e-12, 1.7e-15),
    (45e-12, 2.75e-15),
    (47e-12, 3.0e-15),
])
def test_equal_delay_between_references_and_in_the_last_interval(delay, expected):
    assert equal_delay_capacitance(REFERENCES, delay) == pytest.approx(expected)
    assert equal_delay_capacitance(list(reversed(REFERENCES)), delay) == pytest.approx(expected)


@pytest.mark.parametrize("references, delay, message", [
    (REFERENCES, 29.9e-12, "outside the references"),
    (REFERENCES, 47.1e-12, "outside the references"),
    (REFERENCES, math.nan, "not finite"),
    (REFERENCES[:1], 30e-12, "at least two"),
    ([(1.0e-15, 30e-12), (2.0e-15, math.nan)], 30e-12, "not finite"),
    ([(1.0e-15, 30e-12), (2.0e-15, 29e-12), (3.0e-15, 47e-12)], 35e-12, "does not grow"),
    ([(1.0e-15, 30e-12), (1.0e-15, 31e-12)], 30.5e-12, "does not grow"),
])
def test_equal_delay_fails_without_a_bracket(references, delay, message):
    with pytest.raises(ValueError, match=message):
        equal_delay_capacitance(references, delay)


# ngspice output

def test_parse_values_reads_measure_lines():
    output = ("ugra_in0_rise_pin    =  4.96244e-11 targ=  1.00000e-10 trig=  5.03756e-11\n"
              "ugra_in0_rise_3 = 4.1e-11\n")
    values = parse_values(output, ["ugra_in0_rise_pin", "ugra_in0_rise_3"])
    assert values == {"ugra_in0_rise_pin": 4.96244e-11, "ugra_in0_rise_3": 4.1e-11}


@pytest.mark.parametrize("output, message", [
    ("ugra_in0_rise_1 = 1.5e-1x1\n", "unreadable"),
    ("", "1 of 1 values"),
    ("ugra_in0_rise_10 = 1.5e-11\n", "1 of 1 values"),
    ("Error: no such vector v(drv_in0)\n", "ngspice error"),
    ("doAnalyses: TRAN:  Timestep too small\n", "ngspice error"),
])
def test_parse_values_fails_on_bad_output(output, message):
    with pytest.raises(SessionError, match=message):
        parse_values(output, ["ugra_in0_rise_1"])


def fake_run(pin_share, values=None):
    """Stand-in for ngspice: delays grow by 8 ps a femtofarad, and the pin presents pin_share of its mean.

    values replaces a printed line by name, and None leaves it out.
    """
    values = values or {}

    def run(deck):
        text = deck.read_text()
        capacitors = {node: float(value) for node, value in re.findall(r"^CR_(\S+) \S+ 0 (\S+)$", text, re.M)}
        lines = []
        for name, target in re.findall(r"^meas tran (ugra_\w+) .* targ v\((\w+)\)", text, re.M):
            if name in values:
                if values[name] is not None:
                    lines.append(f"{name} = {values[name]}")
                continue
            load = capacitors[target] if target in capacitors else pin_share * 1.5e-15
            lines.append(f"{name} = {20e-12 + 8e3 * load:.6e}")
        return "\n".join(lines) + "\n"
    return run


def driven_pin():
    pulse = {"v1": 1.8, "v2": 0.0, "delay": 1e-10, "rise": 1e-10, "fall": 1e-10, "width": 2e-9, "period": 1e-8}
    return DrivenPin("A", "in0", pulse, 1e-10, 2.2e-9, (1.6e-15, 1.4e-15))


def run_driven(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    nets, outputs = capacitance.connect_ports(setup.cell, "A", {}, ["Y"], "0")
    return driven_capacitances(kit, setup.cell, [("0", nets, outputs)], [], [driven_pin()], 9e-15,
                               setup.thresholds, 5e-9, tmp_path)


@pytest.mark.parametrize("share", [0.62, 1.0, 1.37])
def test_driven_pin_gives_the_capacitor_of_equal_delay(kit, tmp_path, monkeypatch, share):
    monkeypatch.setattr(capacitance, "run_deck", fake_run(share))
    figures = run_driven(kit, tmp_path)
    assert figures["A"] == pytest.approx((share * 1.5e-15, share * 1.5e-15))
    deck = (tmp_path / "driver_load.sp").read_text()
    assert deck.count("\nXR_ref_in0_") == len(REFERENCE_SHARES)
    assert "CR_ref_in0_20 ref_in0_20 0 2.250000e-15" in deck
    assert "driver_cell.spice" not in deck


@pytest.mark.parametrize("values, message", [
    ({"ugra_in0_rise_pin": None}, "ugra_in0_rise_pin"),
    ({"ugra_in0_fall_7": "4.1e-1x1"}, "unreadable"),
    ({"ugra_in0_fall_7": "1e-9"}, "does not grow"),
    ({"ugra_in0_rise_pin": "1e-12"}, "outside the references"),
])
def test_driven_pin_fails_on_bad_lines(kit, tmp_path, monkeypatch, values, message):
    monkeypatch.setattr(capacitance, "run_deck", fake_run(1.0, values))
    with pytest.raises(SessionError, match=message):
        run_driven(kit, tmp_path)


# Written figures from the stored threshold charges

def nominal_rows(setup, charges):
    rows = [(0, 0, capacitance_point(setup), figure, value, "ok", "") for figure, value in charges.items()]
    return pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])


@pytest.mark.parametrize("input_rise, input_fall", [(0.5, 0.5), (0.4, 0.4), (0.6, 0.3)])
def test_written_figure_is_threshold_charge_over_the_threshold_swing(kit, input_rise, input_fall):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    setup = replace(setup, thresholds=replace(setup.thresholds, input_rise=input_rise, input_fall=input_fall))
    vdd, rise_share, fall_share = setup.thresholds.vdd, setup.thresholds.input_rise, setup.thresholds.input_fall
    figures = pin_capacitances(setup, nominal_rows(setup, {"threshold_charge_rise": -1.8e-15,
                                                           "threshold_charge_fall": 1.4e-15}))["A"]
    print(figures)
    assert figures["rise_capacitance"] == pytest.approx(1.8e-15 / (vdd * rise_share))
    assert figures["fall_capacitance"] == pytest.approx(1.4e-15 / (vdd * (1 - fall_share)))
    assert figures["capacitance"] == pytest.approx((figures["rise_capacitance"] + figures["fall_capacitance"]) / 2)


def test_capacitance_point_is_the_kit_middle_inside_a_refined_grid(kit):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    arc = setup.arcs[0]
    assert arc.points[capacitance_point(setup)] == (3, 3)
    index_1 = tuple(sorted(arc.index_1 + (0.03e-9, 0.09e-9, 0.2e-9)))
    index_2 = tuple(sorted(arc.index_2 + (2e-15,)))
    refined = with_grid(setup, index_1, index_2)
    row, column = refined.arcs[0].points[capacitance_point(refined)]
    print(f"refined grid: point ({row}, {column}) at {index_1[row] * 1e12:.4g} ps, {index_2[column] * 1e15:.4g} fF")
    assert (index_1[row], index_2[column]) == (arc.index_1[3], arc.index_2[3])
    assert (row, column) == (5, 4)
    without = with_grid(setup, tuple(value for value in arc.index_1 if value != arc.index_1[3]), arc.index_2)
    with pytest.raises(StoreError, match="has no point"):
        capacitance_point(without)


@pytest.mark.parametrize("charges, message", [
    ({"threshold_charge_rise": -1.8e-15}, "no nominal threshold charge"),
    ({"threshold_charge_rise": 1.8e-15, "threshold_charge_fall": 1.4e-15}, "wrong sign"),
    ({"threshold_charge_rise": -1.8e-15, "threshold_charge_fall": -1.4e-15}, "wrong sign"),
])
def test_written_figure_needs_both_charges_with_their_signs(kit, charges, message):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    with pytest.raises(StoreError, match=message):
        pin_capacitances(setup, nominal_rows(setup, charges))


# Simulations

def middle_nominal(setup, folder):
    point = capacitance_point(setup)
    return run_job(setup, folder, [(0, np.zeros(len(setup.parameters)))], [point], 1, 1, charges=True, derived=False)


@pytest.mark.slow
def test_nand_check_covers_both_pins(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__nand2_1")
    print("nand2_1: nominal run at the middle point, then the driver bench")
    report = capacitance.check_capacitance(kit, setup, middle_nominal(setup, tmp_path / "nominal"), tmp_path)
    print("\n".join(report.lines()))
    assert [(pin, edge) for pin, edge, _ in report.items] == [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
    assert report.passed


@pytest.mark.slow
def test_flop_check_covers_clock_and_data(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__dfxtp_1")
    print("dfxtp_1: nominal run at the middle point, then the driver bench")
    report = check_flop_capacitance(kit, setup, middle_nominal(setup, tmp_path / "nominal"), tmp_path)
    print("\n".join(report.lines()))
    assert [(pin, edge) for pin, edge, _ in report.items] == [
        ("CLK", "rise"), ("CLK", "fall"), ("D", "rise"), ("D", "fall")]
    assert report.passed
