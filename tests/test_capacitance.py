"""Pin capacitance tests"""

import math
import re
import time
from dataclasses import replace

import pytest

from ugra.measure.capacitance import (
    CapacitanceReport,
    compare_capacitance,
    parse_capacitances,
    pin_capacitance_ac,
    transient_capacitances,
)
from ugra import flow
from ugra.kit.kit import open_kit
from ugra.kit.libheader import cell_group, read_cell, read_header
from ugra.measure import flop_capacitance
from ugra.measure.flop_capacitance import (
    FLOP,
    PinStates,
    StateError,
    check_levels,
    compare_flop_capacitance,
    flop_pin_capacitance_ac,
    flop_pin_capacitance_transient,
    flop_states,
    parse_values,
)
from ugra.kit.libheader import thresholds_from_header
from ugra.measure.benches import setup_cell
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
    report = flow.check_capacitance(kit, "nand2", store=tmp_path)
    print("\n".join(report.lines()))
    assert [(pin, edge) for pin, edge, _ in report.items] == [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
    assert report.passed



# Flip-flop held states

VDD = 1.8
FLOP_LOAD = 9e-15


def flop_state(pin, name):
    return next(state for state in flop_states("dfxtp") if state.pin == pin and state.name == name)


def rails(state, end):
    """Every checked net at its level with the swept pin at ground (0) or at VDD (1)."""
    return {net: (high if end == 1 else low) * VDD for net, (low, high) in state.levels.items()}


def test_flop_states_cover_each_clock_and_data_level():
    states = flop_states("dfxtp")
    assert [(state.pin, state.name) for state in states] == [
        ("D", "CLK=0 Q=0"), ("D", "CLK=0 Q=1"), ("D", "CLK=1 Q=0"), ("D", "CLK=1 Q=1"),
        ("CLK", "D=0 Q=0"), ("CLK", "D=1 Q=1"),
    ]

    # Check that master follows D only while CLK is low
    assert flop_state("D", "CLK=0 Q=1").levels["master"] == (1, 0)
    assert flop_state("D", "CLK=1 Q=1").levels["master"] == (0, 0)
    assert flop_state("D", "CLK=1 Q=1").starts()["Q"] == 1.0
    assert "master" not in flop_state("D", "CLK=0 Q=1").starts()


def test_flop_states_refuse_other_cells():
    with pytest.raises(ValueError, match="dfxtp_1 only"):
        flop_states("inv1")


@pytest.mark.parametrize("end", [0, 1, None])
def test_levels_at_their_rails_pass(end):
    state = flop_state("D", "CLK=0 Q=1")
    check_levels(state, rails(state, 0 if end is None else end), VDD, end, "test")


def test_balanced_latch_between_rails_fails():
    state = flop_state("D", "CLK=1 Q=0")
    voltages = rails(state, 0) | {"master": 0.79, "master_n": 0.78}
    with pytest.raises(StateError, match="master at 0.79 V is not within 10%") as error:
        check_levels(state, voltages, VDD, None, "bias 0.9 V")
    print(error.value)


@pytest.mark.parametrize("net, value, passes", [
    ("slave", 0.1799, True), ("slave", 0.1801, False),
    ("slave", -0.1799, True), ("slave", -0.1801, False),
    ("slave_n", 1.6201, True), ("slave_n", 1.6199, False),
    ("slave_n", 1.9799, True), ("slave_n", 1.9801, False),
])
def test_held_net_just_inside_and_past_each_rail(net, value, passes):
    state = flop_state("D", "CLK=1 Q=0")
    voltages = rails(state, 0) | {net: value}
    if passes:
        check_levels(state, voltages, VDD, None, "test")
    else:
        with pytest.raises(StateError, match=net):
            check_levels(state, voltages, VDD, None, "test")


def test_follower_is_free_between_the_ends_and_checked_at_each():
    state = flop_state("D", "CLK=0 Q=0")
    middle = rails(state, 0) | {"d_n": 0.9, "master": 0.9, "master_n": 0.9}
    check_levels(state, middle, VDD, None, "bias 0.9 V")
    for end in (0, 1):
        with pytest.raises(StateError, match="d_n at 0.9 V"):
            check_levels(state, middle, VDD, end, "end")


@pytest.mark.parametrize("levels_of, judged_at", [(1, 0), (0, 1)])
def test_swapped_ends_fail(levels_of, judged_at):
    state = flop_state("CLK", "D=1 Q=1")
    with pytest.raises(StateError, match="clk_n"):
        check_levels(state, rails(state, levels_of), VDD, judged_at, "end")


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_or_unreadable_level_fails(value):
    state = flop_state("CLK", "D=0 Q=0")
    voltages = rails(state, 0)
    if value is None:
        del voltages["Q"]
    else:
        voltages["Q"] = value
    with pytest.raises(StateError, match="Q"):
        check_levels(state, voltages, VDD, 0, "test")


def test_parse_values_reads_measure_and_print_lines():
    output = ("ugra_q0_rise        =  -1.96244e-15 from=  1.00000e-10 to=  2.93333e-09\n"
              "ugra_v0_0_0 = 1.800000e+00\nugra_cap0_1 = 9.9e-16\n")
    values = parse_values(output, ["ugra_q0_rise", "ugra_v0_0_0", "ugra_cap0_1"])
    assert values == {"ugra_q0_rise": -1.96244e-15, "ugra_v0_0_0": 1.8, "ugra_cap0_1": 9.9e-16}


@pytest.mark.parametrize("output, message", [
    ("ugra_cap0_1 = 1.5e-1x5\n", "unreadable"),
    ("", "1 of 1 values"),
    ("ugra_cap0_10 = 1.5e-15\n", "1 of 1 values"),
    ("Error: no such vector i(vin0)\n", "ngspice error"),
    ("doAnalyses: TRAN:  Timestep too small\n", "ngspice error"),
])
def test_parse_values_fails_on_bad_output(output, message):
    with pytest.raises(SessionError, match=message):
        parse_values(output, ["ugra_cap0_1"])


def fake_run(states, points=None, values=None):
    """Stand-in for ngspice: every net at its level and every figure sound, unless values say otherwise.

    A value of None leaves the line out. points is the AC bias count, and a transient deck is answered
    when it is None.
    """
    values = values or {}

    def run(deck):
        command = "print" if points is not None else "meas tran"
        lines = []
        for name in re.findall(rf"^{command} (ugra_\w+)", deck.read_text(), re.M):
            if name in values:
                if values[name] is not None:
                    lines.append(f"{name} = {values[name]}")
                continue
            if match := re.fullmatch(r"ugra_v(\d+)_(\d+)_(\d+)", name):
                bench, point, node = map(int, match.groups())
                low, high = list(states[bench].levels.values())[node]
                if points is None:
                    level = high if point == 1 else low
                elif point in (0, points - 1):
                    level = high if point == points - 1 else low
                else:
                    level = low if low == high else 0.5
                lines.append(f"{name} = {level * VDD:.6e}")
            elif name.startswith("ugra_cap"):
                lines.append(f"{name} = 1.5e-15")
            elif name.endswith("_tail"):
                lines.append(f"{name} = 0")
            else:
                lines.append(f"{name} = {-2e-15 if name.endswith('_rise') else 2e-15:.6e}")
        return "\n".join(lines) + "\n"
    return run


def test_flop_ac_gives_every_state(kit, tmp_path, monkeypatch):
    states = flop_states("dfxtp")
    monkeypatch.setattr(flop_capacitance, "run_deck", fake_run(states, 5))
    ac = flop_pin_capacitance_ac(kit, "dfxtp", states, FLOP_LOAD, VDD, tmp_path, points=5)
    assert [name for name, _ in ac["D"].figures] == ["CLK=0 Q=0", "CLK=0 Q=1", "CLK=1 Q=0", "CLK=1 Q=1"]
    assert [name for name, _ in ac["CLK"].figures] == ["D=0 Q=0", "D=1 Q=1"]
    assert ac["D"].mean == pytest.approx(1.5e-15)
    assert ac["CLK"].mean == pytest.approx(1.5e-15)


@pytest.mark.parametrize("values, error, message", [
    ({"ugra_cap2_3": "1.5e-1x5"}, SessionError, "unreadable"),
    ({"ugra_cap2_3": None}, SessionError, "ugra_cap2_3"),
    ({"ugra_cap2_3": "-1.0e-16"}, SessionError, "not positive"),
    ({"ugra_cap5_0": "nan"}, SessionError, "not positive"),
    ({"ugra_v2_2_5": "0.9"}, StateError, "slave at 0.9 V"),
    ({"ugra_v4_4_0": "0.9"}, StateError, "clk_n at 0.9 V"),
    ({"ugra_v1_1_7": None}, SessionError, "ugra_v1_1_7"),
])
def test_flop_ac_fails_on_bad_lines(kit, tmp_path, monkeypatch, values, error, message):
    states = flop_states("dfxtp")
    monkeypatch.setattr(flop_capacitance, "run_deck", fake_run(states, 5, values))
    with pytest.raises(error, match=message) as raised:
        flop_pin_capacitance_ac(kit, "dfxtp", states, FLOP_LOAD, VDD, tmp_path, points=5)
    print(raised.value)


@pytest.mark.parametrize("change, message", [
    ({"pin": "Q"}, "no input pin Q"),
    ({"side": {}}, "side levels"),
    ({"side": {"CLK": 2}}, "0 or 1"),
    ({"levels": {"ghost": (0, 0)}}, "ghost is neither"),
    ({"levels": {"Q": (0, 2)}}, "level of 0 or 1"),
    ({"levels": {}}, "no net level"),
    ({"start": {"master": 1.5}}, "share of VDD"),
    ({"start": {"ghost": 0.5}}, "ghost is neither"),
])
def test_flop_bench_errors(kit, tmp_path, change, message):
    state = replace(flop_state("D", "CLK=1 Q=0"), **change)
    with pytest.raises(ValueError, match=message):
        flop_pin_capacitance_ac(kit, "dfxtp", [state], FLOP_LOAD, VDD, tmp_path)


def test_flop_bench_refuses_repeated_and_empty_states(kit, tmp_path):
    state = flop_state("D", "CLK=1 Q=0")
    with pytest.raises(ValueError, match="repeat"):
        flop_pin_capacitance_ac(kit, "dfxtp", [state, state], FLOP_LOAD, VDD, tmp_path)
    with pytest.raises(ValueError, match="no state"):
        flop_pin_capacitance_ac(kit, "dfxtp", [], FLOP_LOAD, VDD, tmp_path)


def test_flop_transient_gives_both_edges(kit, tmp_path, monkeypatch):
    states = flop_states("dfxtp")
    thresholds = thresholds_from_header(read_header(kit.tt_liberty))
    monkeypatch.setattr(flop_capacitance, "run_deck", fake_run(states))
    transient = flop_pin_capacitance_transient(kit, "dfxtp", states, {"CLK": 1.2e-10, "D": 5e-10}, FLOP_LOAD,
                                               thresholds, tmp_path)
    assert transient["CLK"]["D=1 Q=1"] == pytest.approx((2e-15 / VDD, 2e-15 / VDD))
    assert sorted(transient["D"]) == ["CLK=0 Q=0", "CLK=0 Q=1", "CLK=1 Q=0", "CLK=1 Q=1"]


@pytest.mark.parametrize("values, passes, message", [
    ({"ugra_q1_rise_tail": "-1.99e-17"}, True, ""),
    ({"ugra_q1_rise_tail": "-2.01e-17"}, False, "rise edge had not settled"),
    ({"ugra_q4_fall_tail": "2.01e-17"}, False, "fall edge had not settled"),
    ({"ugra_q4_fall_tail": "nan"}, False, "fall edge had not settled"),
    ({"ugra_q3_rise": "2e-15"}, False, "rise capacitance"),
    ({"ugra_q3_fall": "-2e-15"}, False, "fall capacitance"),
    ({"ugra_q3_fall": None}, False, "ugra_q3_fall"),
    ({"ugra_q0_rise": "-2e-1x5"}, False, "unreadable"),
    ({"ugra_v2_1_5": "0.9"}, False, "after the rising edge: slave at 0.9 V"),
    ({"ugra_v5_0_0": "0"}, False, "before the rising edge: clk_n at 0 V"),
    ({"ugra_v0_2_3": "0"}, False, "after the falling edge: master at 0 V"),
])
def test_flop_transient_checks(kit, tmp_path, monkeypatch, values, passes, message):
    states = flop_states("dfxtp")
    thresholds = thresholds_from_header(read_header(kit.tt_liberty))
    monkeypatch.setattr(flop_capacitance, "run_deck", fake_run(states, None, values))

    def run():
        return flop_pin_capacitance_transient(kit, "dfxtp", states, {"CLK": 1.2e-10, "D": 5e-10}, FLOP_LOAD,
                                              thresholds, tmp_path)

    if passes:
        run()
    else:
        with pytest.raises(SessionError, match=message) as raised:
            run()
        print(raised.value)


def test_flop_transient_needs_each_pin_transition(kit, tmp_path):
    thresholds = thresholds_from_header(read_header(kit.tt_liberty))
    with pytest.raises(ValueError, match="pin D needs a positive transition"):
        flop_pin_capacitance_transient(kit, "dfxtp", flop_states("dfxtp"), {"CLK": 1.2e-10}, FLOP_LOAD,
                                       thresholds, tmp_path)


def pin_states(pin, *values):
    return PinStates(pin, tuple((f"state {index}", value) for index, value in enumerate(values)))


@pytest.mark.parametrize("values", [(1.0e-15, 1.2e-15), (1.2e-15, 1.0e-15)])
def test_pin_states_mean_and_spread_in_both_orders(values):
    states = pin_states("D", *values)
    print("\n".join(states.lines()))
    assert states.mean == pytest.approx(1.1e-15)
    assert states.spread == pytest.approx(0.2e-15 / 1.1e-15)


def test_pin_states_without_a_state_fail():
    with pytest.raises(ValueError, match="no state"):
        pin_states("D").mean


@pytest.mark.parametrize("first, second", [(1.0e-15, 1.2e-15), (1.2e-15, 1.0e-15)])
def test_flop_compare_takes_the_mean_over_states(first, second):
    ac = {"CLK": pin_states("CLK", first, second), "D": pin_states("D", first, second)}
    transient = {"CLK": (1.1e-15 * 1.0999, 1.1e-15 * 0.9001), "D": (1.1e-15 * 1.1001, 1.1e-15)}
    report = compare_flop_capacitance("dfxtp", (3, 3), ac, transient)
    print("\n".join(report.lines()))
    assert [(pin, edge, check.passed) for pin, edge, check in report.items] == [
        ("CLK", "rise", True), ("CLK", "fall", True), ("D", "rise", False), ("D", "fall", True),
    ]
    assert not report.passed


def test_flop_compare_fails_a_pin_without_transient_figure():
    ac = {"CLK": pin_states("CLK", 1.3e-15), "D": pin_states("D", 1.1e-15)}
    report = compare_flop_capacitance("dfxtp", (3, 3), ac, {"CLK": (1.3e-15, 1.3e-15)})
    print("\n".join(report.lines()))
    assert [check.passed for _, _, check in report.items] == [True, True, False, False]
    assert "not positive and finite" in report.items[2][2].reason
    with pytest.raises(ValueError, match="without an AC figure"):
        compare_flop_capacitance("dfxtp", (3, 3), ac, {"Q": (1e-15, 1e-15)})


@pytest.mark.slow
def test_flop_pins_two_methods(kit, tmp_path):
    thresholds = thresholds_from_header(read_header(kit.tt_liberty))
    info = read_cell(kit.tt_liberty, FLOP)
    clock_arc = next(arc for arc in info.arcs if arc.timing_type == "rising_edge")
    setup_arc = next(arc for arc in info.arcs if arc.timing_type == "setup_rising")

    # Take the middle of the kit's clock-to-Q and setup grids
    point = ((len(clock_arc.index_1) - 1) // 2, (len(clock_arc.index_2) - 1) // 2)
    load = clock_arc.index_2[point[1]]
    transitions = {"CLK": clock_arc.index_1[point[0]],
                   "D": setup_arc.index_2[(len(setup_arc.index_2) - 1) // 2]}
    states = flop_states("dfxtp")
    print(f"dfxtp_1: {len(states)} held states, Q load {load * 1e15:.4g} fF, CLK transition "
          f"{transitions['CLK'] * 1e12:.4g} ps, D transition {transitions['D'] * 1e12:.4g} ps")

    print("dfxtp_1: input admittance at 1 MHz over 73 biases, one session")
    start = time.perf_counter()
    ac = flop_pin_capacitance_ac(kit, "dfxtp", states, load, thresholds.vdd, tmp_path / "ac")
    ac_seconds = time.perf_counter() - start

    print("dfxtp_1: transient charge over one rising and one falling edge, one session")
    start = time.perf_counter()
    transient = flop_pin_capacitance_transient(kit, "dfxtp", states, transitions, load, thresholds,
                                               tmp_path / "transient")
    transient_seconds = time.perf_counter() - start
    print(f"dfxtp_1: ac {ac_seconds:.1f} s, transient {transient_seconds:.1f} s")

    # Compare each state's transient with its own AC figure and with the mean over states
    checks = []
    for pin in ("CLK", "D"):
        print("\n".join(ac[pin].lines()))
        for name, value in ac[pin].figures:
            rise, fall = transient[pin][name]
            print(f"{pin} with {name}: ac {value * 1e15:.4f} fF, transient rise {rise * 1e15:.4f} fF, "
                  f"fall {fall * 1e15:.4f} fF")
            for figure in (rise, fall):
                checks.append(compare_capacitance(figure, value))
            report = compare_flop_capacitance(FLOP, point, {pin: ac[pin]}, {pin: (rise, fall)})
            print("\n".join(report.lines()))
            checks += [check for _, _, check in report.items]

    # Print the kit's own figures beside them, as a read-off only
    for pin in ("CLK", "D"):
        shipped = float(cell_group(kit.tt_liberty, FLOP).get_group("pin", pin)["capacitance"])
        print(f"{pin}: kit tt Liberty {shipped * 1e3:.4g} fF, ac mean {ac[pin].mean * 1e15:.4f} fF")
    assert len(checks) == 4 * len(states)
    assert all(check.passed for check in checks)


@pytest.mark.slow
def test_flop_balanced_latch_fails_in_ngspice(kit, tmp_path):
    state = flop_state("D", "CLK=1 Q=0")
    balanced = replace(state, start={"master": 0.5, "master_n": 0.5, "slave": 0.5, "slave_n": 0.5, "Q": 0.5})
    print("dfxtp_1: D with CLK high and every latch net started at VDD/2, 3 biases")
    with pytest.raises(StateError, match="not within 10%") as raised:
        flop_pin_capacitance_ac(kit, "dfxtp", [balanced], FLOP_LOAD, VDD, tmp_path, points=3)
    print(raised.value)
