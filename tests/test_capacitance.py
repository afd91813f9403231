"""Pin capacitance tests"""

import math

import pytest

from ugra.measure.capacitance import (
    CapacitanceReport,
    check_capacitance,
    compare_capacitance,
    parse_capacitances,
    pin_capacitance_ac,
    transient_capacitances,
)
from ugra.kit.kit import open_kit
from ugra.liberty.libheader import cell_group
from ugra.spice.runs import setup_cell
from ugra.spice.session import SessionError

AC = 2.0e-15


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
    check = compare_capacitance(AC * factor, AC)
    print(check.line())
    assert check.passed is passes
    assert check.error == pytest.approx(factor - 1.0)


@pytest.mark.parametrize("transient, ac", [(2.3e-15, 2.0e-15), (2.0e-15, 2.3e-15)])
def test_outside_in_both_orders(transient, ac):
    check = compare_capacitance(transient, ac)
    print(check.line())
    assert not check.passed


def test_inside_in_both_orders():
    assert compare_capacitance(2.1e-15, 2.0e-15).passed
    assert compare_capacitance(2.0e-15, 2.1e-15).passed


@pytest.mark.parametrize("transient, ac", [
    (0.0, AC), (AC, 0.0), (-AC, AC), (AC, -AC), (math.nan, AC), (AC, math.nan),
    (math.inf, AC), (AC, math.inf), (None, AC), ("2.0e-15", AC),
])
def test_missing_or_garbled_value_fails(transient, ac):
    check = compare_capacitance(transient, ac)
    print(check.line())
    assert not check.passed
    assert "not positive and finite" in check.reason


@pytest.mark.parametrize("bound", [0.0, -0.1, math.nan, math.inf])
def test_bad_bound_is_refused(bound):
    with pytest.raises(ValueError):
        compare_capacitance(AC, AC, bound)


# ngspice output

def test_parse_reads_every_bias():
    output = "junk\nugra_cap0 = 1.900000e-15\nugra_cap1 = 6.1e-15\nugra_cap2 = 2.000000e-15\n"
    assert list(parse_capacitances(output, 3)) == [1.9e-15, 6.1e-15, 2.0e-15]


@pytest.mark.parametrize("output, message", [
    ("ugra_cap0 = 1.9e-15\nugra_cap2 = 2.0e-15\n", "1 of 3 bias points"),
    ("ugra_cap0 = 1.9e-15\nugra_cap1 = 1.9e-1x5\nugra_cap2 = 2.0e-15\n", "unreadable"),
    ("ugra_cap0 = 1.9e-15\nugra_cap1 = -1.0e-16\nugra_cap2 = 2.0e-15\n", "not positive"),
    ("ugra_cap0 = 1.9e-15\nugra_cap1 = nan\nugra_cap2 = 2.0e-15\n", "not positive"),
    ("Error: no such vector i(vin)\n", "ngspice error"),
    ("", "3 of 3 bias points"),
])
def test_parse_fails_on_bad_output(output, message):
    with pytest.raises(SessionError, match=message):
        parse_capacitances(output, 3)


@pytest.mark.parametrize("pin, side, message", [
    ("Y", {}, "no input pin Y"),
    ("Z", {}, "no input pin Z"),
    ("A", {"B": 1}, "side levels"),
])
def test_bench_errors(kit, tmp_path, pin, side, message):
    with pytest.raises(ValueError, match=message):
        pin_capacitance_ac(kit, "inv1", pin, side, 5e-16, 1.8, tmp_path)


def test_nand_needs_its_side_level(kit, tmp_path):
    with pytest.raises(ValueError, match="side levels"):
        pin_capacitance_ac(kit, "nand2", "A", {}, 5e-16, 1.8, tmp_path)
    with pytest.raises(ValueError, match="0 or 1"):
        pin_capacitance_ac(kit, "nand2", "A", {"B": 2}, 5e-16, 1.8, tmp_path)


def test_report_needs_every_item_to_pass():
    report = CapacitanceReport("sky130_fd_sc_hd__inv_1", (6, 0))
    assert not report.passed
    assert "  no pin was compared" in report.lines()
    report.items.append(("A", "rise", compare_capacitance(AC, AC)))
    assert report.passed
    report.items.append(("A", "fall", compare_capacitance(AC * 1.2, AC)))
    print("\n".join(report.lines()))
    assert not report.passed
    assert report.lines()[0].endswith("FAIL")


# Simulations

@pytest.mark.slow
def test_inverter_pin_a_two_methods(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    arc = setup.arcs[0]

    # Take the slowest input slew and the lightest load
    point = (len(arc.index_1) - 1, 0)
    load = arc.index_2[point[1]]
    vdd = setup.thresholds.vdd
    print(f"inv_1 A: transient charge at point {point}, slew {arc.index_1[point[0]]:.3g} s, load {load:.3g} F")
    rise, fall = transient_capacitances(setup, tmp_path / "transient", point)[0]
    print("inv_1 A: input admittance at 1 MHz over 73 biases")
    ac = pin_capacitance_ac(kit, "inv1", "A", {}, load, vdd, tmp_path / "ac")

    # Print the kit's own figure beside them, as a read-off only
    shipped = float(cell_group(kit.tt_liberty, setup.cell.name).get_group("pin", "A")["capacitance"])
    print(f"inv_1 A: transient rise {rise * 1e15:.5g} fF, fall {fall * 1e15:.5g} fF, ac {ac * 1e15:.5g} fF, "
          f"kit tt Liberty {shipped * 1e3:.5g} fF")
    for figure in (rise, fall):
        check = compare_capacitance(figure, ac)
        print(check.line())
        assert check.passed


@pytest.mark.slow
def test_nand_check_covers_both_pins(kit, tmp_path):
    report = check_capacitance(kit, "nand2", build=tmp_path)
    print("\n".join(report.lines()))
    assert [(pin, edge) for pin, edge, _ in report.items] == [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
    assert report.passed
