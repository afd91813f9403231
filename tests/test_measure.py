"""Bench and measure planning tests"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from ugra.kit.cells import read_case
from ugra.kit.kit import open_kit
from ugra.kit import libheader
from ugra.kit.libheader import Thresholds
from ugra.measure.benches import setup_cell
from ugra.measure.combinational import Arc, Window, evaluate, make_benches, plan_point, side_states, slew_step
from ugra.spice import runs
from ugra.spice.runs import measure_name, split_name
from ugra.spice.session import ShardResult

CASES = Path(__file__).parent / "cases"
NAND = "!(A&B)"
A21OI = "!((A1&A2)|B1)"
MUX = "(A0&!S)|(A1&S)"


def thresholds(derate=1.0):
    return Thresholds(vdd=1.8, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                      slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8,
                      derate=derate)


def arc(related_pin, pin, sense, states):
    return Arc(related_pin, pin, sense, "combinational", None, (1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13),
               tuple(states))


# Liberty functions

@pytest.mark.parametrize("values, expected", [
    ({"A": 0, "B": 0}, 1), ({"A": 0, "B": 1}, 1), ({"A": 1, "B": 0}, 1), ({"A": 1, "B": 1}, 0),
])
def test_nand(values, expected):
    assert evaluate(NAND, values) == expected


def test_inverter():
    assert evaluate("(!A)", {"A": 0}) == 1
    assert evaluate("(!A)", {"A": 1}) == 0


def test_mux_follows_select():
    for a0, a1, s in np.ndindex(2, 2, 2):
        expected = a1 if s else a0
        assert evaluate(MUX, {"A0": a0, "A1": a1, "S": s}) == expected, (a0, a1, s)


@pytest.mark.parametrize("function", ["A;B", "A&&{B}", "", "__import__('os')"])
def test_garbled_function_raises(function):
    with pytest.raises(ValueError):
        evaluate(function, {"A": 1, "B": 1})


def test_unbalanced_function_raises_value_error():
    with pytest.raises(ValueError):
        evaluate("A&(B", {"A": 1, "B": 1})


def test_xor_chain():
    for a, b, c in np.ndindex(2, 2, 2):
        assert evaluate("A^B^C", {"A": a, "B": b, "C": c}) == a ^ b ^ c, (a, b, c)


def test_unknown_pin_raises():
    with pytest.raises(ValueError, match="unknown pins"):
        evaluate(NAND, {"A": 1, "C": 1})


# Side states

def test_nand_side_state():
    states = side_states(NAND, ["A", "B"], "A", "negative_unate")
    print(f"nand2 A->Y side states {states}")
    assert states == [(("B", 1),)]
    assert side_states(NAND, ["A", "B"], "B", "negative_unate") == [(("A", 1),)]


def test_a21oi_side_states():
    b1 = side_states(A21OI, ["A1", "A2", "B1"], "B1", "negative_unate")
    a1 = side_states(A21OI, ["A1", "A2", "B1"], "A1", "negative_unate")
    print(f"a21oi B1->Y {b1}, A1->Y {a1}")
    assert b1 == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert a1 == [(("A2", 1), ("B1", 0))]


def test_mux_data_arc_has_two_states():
    states = side_states(MUX, ["A0", "A1", "S"], "A0", "positive_unate")
    assert states == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]


def test_wrong_sense_has_no_state_and_no_bench():
    cell = read_case(CASES / "sky130_fd_sc_hd__nand2_1.sp")
    states = side_states(NAND, ["A", "B"], "A", "positive_unate")
    assert states == []
    with pytest.raises(ValueError, match="no side state"):
        make_benches(cell, [arc("A", "Y", "positive_unate", states)])


# Input ramp

def shaped_crossings(ramp, time_constant, levels, rising=True, steps=200000):
    """Times at which a ramp through a single-pole low-pass crosses each level, by small explicit steps."""
    stop = ramp + 12 * time_constant
    dt = stop / steps
    state, found, time = 0.0, {}, 0.0
    for _ in range(steps):
        source = min(time / ramp, 1.0)
        state += (source - state) * dt / time_constant
        time += dt
        for level in levels:
            travelled = level if rising else 1 - level
            if level not in found and state >= travelled:
                found[level] = time
    return found


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_shaped_edge_spans_the_table_transition_between_the_slew_thresholds(derate):
    transition = 60e-12
    levels = thresholds(derate)
    ramp = levels.ramp(transition, True)
    found = shaped_crossings(ramp, libheader.INPUT_SHAPE * ramp, [0.2, 0.5, 0.8, 0.99])
    print(f"ramp {ramp * 1e12:.3f} ps, 20-80 {(found[0.8] - found[0.2]) * 1e12:.3f} ps, "
          f"50% at {found[0.5] * 1e12:.3f} ps")
    assert found[0.8] - found[0.2] == pytest.approx(transition * derate, rel=2e-3)
    assert levels.lead(transition, True, 0.5) == pytest.approx(found[0.5], rel=2e-3)
    assert levels.edge(transition, True) == pytest.approx(found[0.99], rel=2e-3)


def test_ramp_uses_each_edge_band():
    levels = dataclasses.replace(thresholds(), slew_lower_fall=0.3, slew_upper_fall=0.7)
    rise, fall = levels.ramp(40e-12, True), levels.ramp(40e-12, False)
    found = shaped_crossings(fall, libheader.INPUT_SHAPE * fall, [0.7, 0.3], rising=False)
    print(f"rise ramp {rise * 1e12:.3f} ps, fall ramp {fall * 1e12:.3f} ps, 70-30 {(found[0.3] - found[0.7]) * 1e12:.3f} ps")
    assert found[0.3] - found[0.7] == pytest.approx(40e-12, rel=2e-3)
    assert fall > rise


@pytest.mark.parametrize("share", [-0.1, 1.0])
def test_shaped_edge_refuses_a_share_it_never_reaches(share):
    with pytest.raises(ValueError, match="never reaches"):
        libheader.shaped_time(share)


def test_driver_waveform_rows_scale_with_the_transition():
    rows = libheader.driver_waveform(thresholds(), [10e-12, 100e-12])
    voltages = list(libheader.WAVEFORM_VOLTAGES)
    for transition, row in zip([10e-12, 100e-12], rows):
        print([f"{value * 1e12:.2f}" for value in row])
        assert row[0] == 0.0
        assert all(later > earlier for earlier, later in zip(row, row[1:]))
        assert row[voltages.index(0.8)] - row[voltages.index(0.2)] == pytest.approx(transition, rel=1e-9)
    assert rows[1][-1] == pytest.approx(10 * rows[0][-1], rel=1e-9)


# Benches

def test_inverter_bench_nets():
    cell = read_case(CASES / "sky130_fd_sc_hd__inv_1.sp")
    (bench,) = make_benches(cell, [arc("A", "Y", "negative_unate", [()])])
    print(f"inv_1 ports {cell.ports} nets {bench.nets}")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert bench.nets == ("in0", "vgnd", "vgnd", "vpwr", "vpwr", "out0")


def test_nand_bench_nets():
    cell = read_case(CASES / "sky130_fd_sc_hd__nand2_1.sp")
    arcs = [arc("A", "Y", "negative_unate", [(("B", 1),)]), arc("B", "Y", "negative_unate", [(("A", 1),)])]
    benches = make_benches(cell, arcs)
    for bench in benches:
        print(f"bench {bench.index} arc {bench.arc_index} side {bench.side} nets {bench.nets}")
    assert cell.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert benches[0].nets == ("in0", "side0_B", "vgnd", "vgnd", "vpwr", "vpwr", "out0")
    assert benches[1].nets == ("side1_A", "in1", "vgnd", "vgnd", "vpwr", "vpwr", "out1")
    assert [bench.side for bench in benches] == [{"B": 1}, {"A": 1}]


def test_a21oi_benches_count_side_states():
    cell = read_case(CASES / "sky130_fd_sc_hd__a21oi_1.sp")
    inputs = ["A1", "A2", "B1"]
    arcs = [arc(pin, "Y", "negative_unate", side_states(A21OI, inputs, pin, "negative_unate")) for pin in inputs]
    benches = make_benches(cell, arcs)
    assert [bench.arc_index for bench in benches] == [0, 1, 2, 2, 2]
    assert [bench.state_index for bench in benches] == [0, 0, 0, 1, 2]
    assert benches[3].nets[cell.ports.index("A2")] == "side3_A2"


def test_port_without_role_raises():
    cell = read_case(CASES / "sky130_fd_sc_hd__nand2_1.sp")
    with pytest.raises(ValueError, match="port B has no role"):
        make_benches(cell, [arc("A", "Y", "negative_unate", [()])])


# Measure names

def test_measure_name_round_trip():
    for figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "threshold_charge_rise",
                   "threshold_charge_fall", "data_threshold_charge_rise", "data_threshold_charge_fall"):
        name = measure_name(12, 3, 48, figure)
        assert split_name(name) == (12, 3, 48, figure)
    assert measure_name(0, 1, 2, "cell_fall") == "s0b1p2_cf"


@pytest.mark.parametrize("name", ["s1b2p3_xx", "s1b2_cr", "s1b2p3cr", "s-1b2p3_cr", "", "s1b2p3_cr "])
def test_garbled_measure_name_raises(name):
    with pytest.raises(ValueError, match="unreadable measure name"):
        split_name(name)


def test_unknown_figure_has_no_name():
    with pytest.raises(KeyError):
        measure_name(0, 0, 0, "energy")


# Point plans

def plan_for(sense):
    cell = read_case(CASES / "sky130_fd_sc_hd__inv_1.sp")
    (bench,) = make_benches(cell, [arc("A", "Y", sense, [()])])
    windows = {0: Window(1e-9, 2e-9, 1e-12)}
    return plan_point(thresholds(), [bench], 4, windows, 7)


def measures_by_name(plan):
    return {measure.split()[0]: measure for measure in plan.measures}


def test_negative_unate_edges():
    measures = measures_by_name(plan_for("negative_unate"))
    for measure in measures.values():
        print(measure)
    assert measures["s7b0p4_cf"] == "s7b0p4_cf trig v(in0) val=0.9 rise=1 targ v(out0) val=0.9 fall=1"
    assert measures["s7b0p4_cr"] == "s7b0p4_cr trig v(in0) val=0.9 fall=1 targ v(out0) val=0.9 rise=1"
    assert measures["s7b0p4_ft"] == "s7b0p4_ft trig v(out0) val=1.44 fall=1 targ v(out0) val=0.36 fall=1"
    assert measures["s7b0p4_rt"] == "s7b0p4_rt trig v(out0) val=0.36 rise=1 targ v(out0) val=1.44 rise=1"


def test_positive_unate_edges():
    measures = measures_by_name(plan_for("positive_unate"))
    assert measures["s7b0p4_cr"] == "s7b0p4_cr trig v(in0) val=0.9 rise=1 targ v(out0) val=0.9 rise=1"
    assert measures["s7b0p4_cf"] == "s7b0p4_cf trig v(in0) val=0.9 fall=1 targ v(out0) val=0.9 fall=1"


def test_plan_point_timing():
    plan = plan_for("negative_unate")
    (bench,) = plan.benches
    ramp = thresholds().ramp(1e-10, True)
    print(f"bench {bench}, stop {plan.stop}, step {plan.step}")
    assert bench["ramp"] == pytest.approx(ramp)
    assert bench["load"] == 1e-14
    assert bench["width"] == 1e-9
    assert plan.step == 1e-12
    assert plan.stop == pytest.approx(20e-12 + ramp + 1e-9 + ramp + 2e-9)
    assert plan.names == [measure.split()[0] for measure in plan.measures]


def test_threshold_charge_ends_at_the_input_threshold():
    cell = read_case(CASES / "sky130_fd_sc_hd__inv_1.sp")
    (bench,) = make_benches(cell, [arc("A", "Y", "negative_unate", [()])])
    plan = plan_point(thresholds(), [bench], 4, {0: Window(1e-9, 2e-9, 1e-12)}, 7, charges=True)
    measures = measures_by_name(plan)
    print(measures["s7b0p4_tr"], measures["s7b0p4_tf"], sep="\n")
    rise = thresholds().ramp(1e-10, True)
    lead = thresholds().lead(1e-10, True, 0.5)
    edge_two = 20e-12 + rise + 1e-9
    assert lead > 0.7 * rise
    assert measures["s7b0p4_tr"] == f"s7b0p4_tr integ i(VVIN0_sense) from={0.0:.6e} to={20e-12 + lead:.6e}"
    assert measures["s7b0p4_tf"] == f"s7b0p4_tf integ i(VVIN0_sense) from={edge_two:.6e} to={edge_two + lead:.6e}"


# Slew derate of the written transition

def test_stored_transition_is_measured_time_over_derate(tmp_path, monkeypatch):
    kit = open_kit()
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    setup = dataclasses.replace(setup, thresholds=dataclasses.replace(setup.thresholds, derate=0.5))

    # Answer every measure without ngspice, 10 ps for a slew and 30 ps for a delay
    def fake_shards(shards, workers, label, scale=1.0):
        results = []
        for deck, expected in shards:
            values = {name: 10e-12 if name.endswith(("_rt", "_ft")) else 30e-12 for name in expected}
            results.append(ShardResult(values=values, samples_done={0}))
        return results

    monkeypatch.setattr(runs, "run_shards", fake_shards)
    records = runs.run_job(setup, tmp_path / "job", [(0, np.zeros(len(setup.parameters)))], [0], 1, 1)
    slews = records[records["figure"].isin(["rise_transition", "fall_transition"])]
    print(slews[["figure", "value"]])
    assert np.allclose(slews["value"], 20e-12, rtol=1e-12, atol=0.0)


# Slew thresholds

def test_cell_measures_each_edge_between_the_kit_slew_thresholds():
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__inv_1")
    windows = {0: Window(1e-9, 2e-9, 1e-12)}
    measures = measures_by_name(plan_point(setup.thresholds, setup.benches, 4, windows, 7))
    print(measures["s7b0p4_rt"], measures["s7b0p4_ft"], sep="\n")
    assert measures["s7b0p4_rt"] == "s7b0p4_rt trig v(out0) val=0.36 rise=1 targ v(out0) val=1.44 rise=1"
    assert measures["s7b0p4_ft"] == "s7b0p4_ft trig v(out0) val=1.44 fall=1 targ v(out0) val=0.36 fall=1"


@pytest.mark.parametrize("ramps, slews, step", [
    ([100e-12, 200e-12], [300e-12, 600e-12], 10e-12),   # a tenth of the faster ramp
    ([200e-12, 100e-12], [600e-12, 300e-12], 10e-12),
    ([100e-12, 200e-12], [120e-12, 90e-12], 6e-12),     # a fifteenth of the faster slew
    ([200e-12, 100e-12], [90e-12, 120e-12], 6e-12),
])
def test_step_follows_the_faster_ramp_or_slew(ramps, slews, step):
    assert slew_step(ramps, slews) == pytest.approx(step, rel=1e-12)


@pytest.mark.slow
def test_shaped_source_in_ngspice_spans_the_table_transition(tmp_path):
    import subprocess
    from jinja2 import Environment, FileSystemLoader
    from ugra.spice.session import DECKS

    # Drive 5 fF through the benches' shaping network and time the edge in ngspice
    levels, transition, start = thresholds(), 100e-12, 100e-12
    ramp = levels.ramp(transition, True)
    drive = Environment(loader=FileSystemLoader(DECKS)).get_template("drive.sp").module
    deck = "\n".join([
        "* shaped source against the edge that the tables assume",
        str(drive.shaped("VIN", "in", f"pulse(0 1.8 {start:.6e} {ramp:.6e} {ramp:.6e} 2n 10n)")),
        "CL in 0 5f", ".control", str(drive.shape("VIN", libheader.INPUT_SHAPE * ramp)),
        "tran 0.05p 1.5n 0 0.05p",
        "meas tran slew trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1",
        "meas tran half when v(in)=0.9 rise=1", "quit", ".endc", ".end", ""])
    (tmp_path / "shaped.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "shaped.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120).stdout
    found = dict((name, float(value)) for name, value in
                 (line.split("=")[0].split()[0:1] + line.split("=")[1].split()[0:1]
                  for line in output.splitlines() if line.strip().startswith(("slew", "half")) and "=" in line))
    print(f"slew {found['slew'] * 1e12:.3f} ps against {transition * 1e12:.1f} ps, 50% at "
          f"{found['half'] * 1e12:.3f} ps against {(start + levels.lead(transition, True, 0.5)) * 1e12:.3f} ps")
    assert found["slew"] == pytest.approx(transition, rel=5e-3)
    assert found["half"] == pytest.approx(start + levels.lead(transition, True, 0.5), rel=5e-3)


def test_shaped_bench_refuses_unequal_ramps():
    from ugra.spice.session import SessionError
    cell = read_case(CASES / "sky130_fd_sc_hd__inv_1.sp")
    (bench,) = make_benches(cell, [arc("A", "Y", "negative_unate", [()])])
    levels = dataclasses.replace(thresholds(), slew_lower_fall=0.3, slew_upper_fall=0.7)
    with pytest.raises(SessionError, match="equal ramps"):
        plan_point(levels, [bench], 4, {0: Window(1e-9, 2e-9, 1e-12)}, 7)
    straight = dataclasses.replace(levels, shape=0.0)
    plan = plan_point(straight, [bench], 4, {0: Window(1e-9, 2e-9, 1e-12)}, 7)
    print(f"straight ramps {plan.benches[0]['ramp'] * 1e12:.2f} and {plan.benches[0]['fall_ramp'] * 1e12:.2f} ps")
    assert plan.benches[0]["shape"] == 0.0
