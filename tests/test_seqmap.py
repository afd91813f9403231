"""Sequential mapping check tests"""

import dataclasses
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ugra import cli
from ugra.checks import seqmap
from ugra.checks.paths import Library, LibraryCell, PathCheckError, parse_netlist, read_library
from ugra.checks.seqmap import SeqmapError
from ugra.kit.kit import open_kit
from ugra.kit import libheader
from ugra.liberty import liberty
from ugra.spice import tools

CASES = Path(__file__).parent / "cases" / "seqmap"
MADE_UP = CASES / "made_up_cells.toml"
STA_REPORT = CASES / "counter4_sta.txt"
STA_NO_SETUP = CASES / "counter4_sta_no_setup.txt"
MAPPED = CASES / "counter4_mapped.v"
CONSTRAINTS_LIB = Path(__file__).parent / "cases" / "pocv" / "ugra_ci_constraints.lib"
FLOP = seqmap.FLIP_FLOP
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
CHECK_TYPES = ("setup_rising", "hold_rising")


# Test library

def linear_table(coefficients, index_1, index_2=None):
    if index_2 is None:
        offset, gain = coefficients
        return offset + gain * np.asarray(index_1)
    offset, gain_1, gain_2 = coefficients
    first, second = np.meshgrid(np.asarray(index_1), np.asarray(index_2), indexing="ij")
    return offset + gain_1 * first + gain_2 * second


def made_up_cells(leave_out=(), timing_checks=True):
    """Cells with the made-up values of the case file on the kit's own grids, pins and pg pins."""
    values = tomllib.loads(MADE_UP.read_text())
    kit_liberty = open_kit().tt_liberty
    cells = []
    for name, data in values["cells"].items():
        if name in leave_out:
            continue
        info = libheader.read_cell(kit_liberty, name)
        pins = []
        for pin in info.pins:
            entry = {"name": pin.name, "direction": pin.direction, "clock": pin.clock}
            if pin.direction == "input":
                entry["capacitance"] = data["capacitance"][pin.name]
            else:
                entry.update(function=data["function"][pin.name], max_capacitance=data["max_capacitance"])
            pins.append(entry)

        # Write every arc that the case file gives values for
        arcs = []
        for arc in info.arcs:
            if arc.timing_type in ("combinational", "rising_edge"):
                shapes, index_2 = data["delay"], list(arc.index_2)
            elif arc.timing_type in data and (timing_checks or arc.timing_type not in CHECK_TYPES):
                shapes, index_2 = data[arc.timing_type], list(arc.index_2) or None
            else:
                continue
            tables = {table: linear_table(shape, arc.index_1, index_2) for table, shape in shapes.items()}
            arcs.append({
                "related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
                "timing_sense": arc.timing_sense, "when": arc.when, "index_1": list(arc.index_1),
                "index_2": index_2, "tables": {table: v.tolist() for table, v in tables.items()},
                "sigma": {table: (values["sigma_fraction"] * np.abs(v)).tolist() for table, v in tables.items()},
            })
        cells.append({"name": name, "area": info.area, "ff": data.get("ff"), "pins": pins, "arcs": arcs,
                      "pg_pins": [{"name": pg.name, "pg_type": pg.pg_type, "voltage_name": pg.voltage_name}
                                  for pg in info.pg_pins]})
    return cells


def write_made_up_library(path: Path, leave_out=(), timing_checks=True, left_out_arcs=()) -> Path:
    header = libheader.read_header(open_kit().tt_liberty)
    comment = ["Test library for the sequential mapping check", "Made-up values, no cell was simulated"]
    cells = made_up_cells(leave_out, timing_checks)
    for cell in cells:
        cell["arcs"] = [arc for arc in cell["arcs"] if arc["timing_type"] not in left_out_arcs]
    return liberty.write_library(path, header, cells, comment)


@pytest.fixture(scope="module")
def made_up_library(tmp_path_factory):
    print("writing the made-up library with inv_1, nand2_1 and dfxtp_1")
    return write_made_up_library(tmp_path_factory.mktemp("seqmap") / "ugra_tt.lib")


@pytest.fixture(scope="module")
def no_setup_library(tmp_path_factory):
    print("writing the made-up library without setup and hold on dfxtp_1")
    return write_made_up_library(tmp_path_factory.mktemp("seqmap") / "no_checks.lib", timing_checks=False)


def test_made_up_library_holds_the_flip_flop_arcs(made_up_library):
    text = made_up_library.read_text()
    flop = text[text.index(f'cell ("{FLOP}")'):]
    found = re.findall(r"timing_type : (\w+);", flop)
    print(f"{FLOP} arcs: {found}")
    assert sorted(found) == ["hold_rising", "min_pulse_width", "rising_edge", "setup_rising"]
    assert 'clocked_on : "CLK";' in flop and "clock : true;" in flop and 'function : "IQ";' in flop
    assert "timing_sense : non_unate;" in flop and "ocv_sigma_cell_rise" in flop


# Counter function

@pytest.mark.parametrize("count, enable, expected", [
    (0, False, (0, False)), (0, True, (1, False)), (7, True, (8, False)),
    (14, True, (15, False)), (15, False, (15, False)), (15, True, (0, True)),
])
def test_counter_reference(count, enable, expected):
    print(f"count {count} en {int(enable)} gives {seqmap.counter_next(count, enable)}")
    assert seqmap.counter_next(count, enable) == expected


def logic_library() -> Library:
    cells = {
        INV: LibraryCell(INV, 3.75, ["A"], {"Y": "(!A)"}),
        NAND2: LibraryCell(NAND2, 3.75, ["A", "B"], {"Y": "!(A&B)"}),
        FLOP: LibraryCell(FLOP, 20.0, ["CLK", "D"], {}),
    }
    return Library(Path("logic"), cells, {}, [])


def test_mapped_counter_equals_its_function():
    assert seqmap.check_counter(parse_netlist(MAPPED.read_text()), logic_library()) == 32


def swap_connections(text: str, first: str, second: str) -> str:
    assert text.count(first) == 1 and text.count(second) == 1
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


@pytest.mark.parametrize("change, message", [
    (lambda t: swap_connections(t, ".D(_03_)", ".D(_02_)"), r"differs from the counter on \d+ of 32 vectors"),
    (lambda t: swap_connections(t, ".Q(count[0])", ".Q(count[1])"), r"differs from the counter"),
    (lambda t: t.replace(".CLK(clk),\n    .D(_01_)", ".CLK(en),\n    .D(_01_)"), "clocked by en"),
    (lambda t: t.replace(".Q(count[3])", ".Q(_23_)"), "drives _23_"),
    (lambda t: t.replace(".Q(count[3])", ".Q(count[2])"), "both drive count"),
    (lambda t: t.replace("  output wrap;\n", ""), "outputs"),
])
def test_damaged_counter_fails(change, message):
    text = change(MAPPED.read_text())
    assert text != MAPPED.read_text()
    with pytest.raises(SeqmapError, match=message) as error:
        seqmap.check_counter(parse_netlist(text), logic_library())
    print(error.value)


def without_flop(text: str, name: str) -> str:
    start = text.index(f"  {FLOP} {name} (")
    return text[:start] + text[text.index(");\n", start) + 3:]


def test_counter_with_three_registers_fails():
    with pytest.raises(SeqmapError, match=r"no register drives count\[2\]"):
        seqmap.check_counter(parse_netlist(without_flop(MAPPED.read_text(), "_51_")), logic_library())


# Tool output

ABC_NOTICE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def test_abc_notice_after_scorr_is_not_a_problem():
    text = f"ABC: + &put \nABC: + scorr \n{ABC_NOTICE}\nABC: + dc2 \n"
    assert seqmap.yosys_problems(text) == []


@pytest.mark.parametrize("text", [
    f"ABC: + dc2 \n{ABC_NOTICE}\n",
    f"{ABC_NOTICE}\n",
    f"ABC: + scorr \n{ABC_NOTICE} and more\n",
    "ABC: + scorr \nABC: Warning: Something else.\n",
    "Warning: ABC: Merged scl conversion failed, using liberty format\n",
    "ERROR: ABC script did not complete successfully\n",
    "ABC: Error: Current library is not available.\n",
    "unmapped dff/dlatch cell: $_DFFSR_NPP_ERROR: FF counter4 cannot be legalized\n",
    "some warning in lower case\n",
])
def test_other_yosys_lines_are_problems(text):
    problems = seqmap.yosys_problems(text)
    print(f"problems {problems}")
    assert len(problems) == 1


@pytest.mark.parametrize("line", [
    "Warning 473: seqmap_run.tcl line 1, no valid objects specified for -to.",
    "Error 511: seqmap_run.tcl line 1, report_checks command failed.",
    "Warning: lib.lib line 12, library ugra_tt has no voltage_map.",
    ABC_NOTICE,
])
def test_any_sta_warning_fails(line):
    text = STA_REPORT.read_text().replace("ugra_reg2reg_begin\n", f"{line}\nugra_reg2reg_begin\n")
    with pytest.raises(SeqmapError, match="OpenSTA failed") as error:
        seqmap.judge_sta(text)
    print(error.value)


# Yosys log

# Logs of the mapping tests on the made-up library, with folder names cut
DFFLIBMAP = CASES / "yosys_counter4.txt"
DFFLIBMAP_NO_FLOP = CASES / "yosys_counter4_no_flop.txt"


def test_yosys_log_of_a_clean_run_has_no_problems():
    text = DFFLIBMAP.read_text()
    assert text.count(ABC_NOTICE) == 2
    assert seqmap.yosys_problems(text) == []


def test_yosys_log_without_a_flip_flop_has_its_error():
    problems = seqmap.yosys_problems(DFFLIBMAP_NO_FLOP.read_text())
    print(problems)
    assert problems == ["ERROR: FF counter4.$auto$ff.cc:337:slice$89 (type $_DFFE_PP_) cannot be legalized: "
                        "D flip-flops are not supported"]


def test_dfflibmap_choice_is_read():
    assert seqmap.dff_mapping(DFFLIBMAP.read_text(), Path("ugra_tt.lib")) == FLOP


def test_dfflibmap_without_a_cell_fails():
    with pytest.raises(SeqmapError, match=r"dfflibmap found no cell in no_flop.lib for the rising-edge D flip-flop"):
        seqmap.dff_mapping(DFFLIBMAP_NO_FLOP.read_text(), Path("no_flop.lib"))


@pytest.mark.parametrize("change, result", [
    (lambda t: t.replace("4. Executing DFFLIBMAP pass", "4. Executing something else"), None),
    (lambda t: re.sub(r"^\s*mapped 4 .*$", "", t, flags=re.M), SeqmapError),
    (lambda t: t + "  mapped 1 $_DFF_P_ cells to \\sky130_fd_sc_hd__dfxtp_2 cells.\n", SeqmapError),
])
def test_missing_or_doubled_dfflibmap_result(change, result):
    text = change(DFFLIBMAP.read_text())
    if result is None:
        assert seqmap.dff_mapping(text, Path("ugra_tt.lib")) is None
    else:
        with pytest.raises(result):
            seqmap.dff_mapping(text, Path("ugra_tt.lib"))


# OpenSTA report

def hand_delay(shape, slew_ns, load_pf):
    offset, gain, resistance = shape
    return offset + gain * slew_ns * 1e-9 + resistance * load_pf * 1e-12


def test_sta_report_parses():
    timed = seqmap.judge_sta(STA_REPORT.read_text())
    for path in timed.values():
        print(path.line())
    register, output = timed["reg2reg"], timed["reg2out"]
    assert (register.start, register.end, output.start, output.end) == ("_49_", "_52_", "_49_", "wrap")
    assert register.launch[-1].pin == "_52_/D" and output.launch[-1].pin == "wrap"
    assert register.arrival_s == pytest.approx(0.91162e-9, abs=1e-17)
    assert output.arrival_s == pytest.approx(0.88968e-9, abs=1e-17)
    assert register.slack_s == pytest.approx(0.99966e-9, abs=1e-17)
    assert output.output_delay_s == pytest.approx(0.3e-9, abs=1e-17) and output.setup_s is None


def test_reported_figures_match_a_hand_calculation():
    # Each table is linear in both indices, so interpolation is exact and a
    # swapped edge or table shows as a difference of several picoseconds
    shapes = tomllib.loads(MADE_UP.read_text())["cells"][FLOP]
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    clock, q_pin, d_pin = register.launch[0], register.launch[1], register.launch[-1]
    assert (q_pin.pin, q_pin.edge, d_pin.edge) == ("_49_/Q", "^", "v")
    expected = hand_delay(shapes["delay"]["cell_rise"], clock.slew_ns, q_pin.cap_pf)
    print(f"clock to Q rise {q_pin.delay_ns * 1e3:.2f} ps, hand {expected * 1e12:.2f} ps")
    assert q_pin.delay_ns * 1e-9 == pytest.approx(expected, abs=0.01e-12)
    offset, clock_gain, data_gain = shapes["setup_rising"]["fall_constraint"]
    expected = offset + clock_gain * clock.slew_ns * 1e-9 + data_gain * d_pin.slew_ns * 1e-9
    print(f"setup for a falling D {register.setup_s * 1e12:.2f} ps, hand {expected * 1e12:.2f} ps")
    assert register.setup_s == pytest.approx(expected, abs=0.01e-12)


def emptied(text: str, kind: str) -> str:
    begin, end = text.index(f"ugra_{kind}_begin\n"), text.index(f"ugra_{kind}_end")
    return text[:begin] + f"ugra_{kind}_begin\n" + text[end:]


def path_section(text: str, kind: str) -> tuple[int, int]:
    return text.index(f"ugra_{kind}_begin\n"), text.index(f"ugra_{kind}_end")


def in_section(kind: str, old: str, new: str):
    def change(text: str) -> str:
        begin, end = path_section(text, kind)
        assert old in text[begin:end], old
        return text[:begin] + text[begin:end].replace(old, new, 1) + text[end:]
    return change


@pytest.mark.parametrize("change, message", [
    (lambda t: emptied(t, "reg2reg"), "no register-to-register path"),
    (lambda t: emptied(t, "reg2out"), "no register-to-output path"),
    (lambda t: t.replace("ugra_reg2out_end\n", ""), "no complete register-to-output section"),
    (lambda t: t.replace("ugra_registers 4 clock_pins 4 data_pins 4", "ugra_registers 4 clock_pins 4 data_pins 0"),
     "0 register data pins among 4 registers, though sky130_fd_sc_hd__dfxtp_1 has a setup check on D"),
    (lambda t: t.replace("ugra_registers 4 clock_pins 4 data_pins 4", "ugra_registers 3 clock_pins 3 data_pins 3"),
     "finds 3 registers"),
    (lambda t: t.replace("ugra_registers 4 clock_pins 4 data_pins 4", "ugra_registers 5 clock_pins 5 data_pins 5"),
     "finds 5 registers"),
    (lambda t: t.replace("ugra_registers 4 clock_pins 4 data_pins 4\n", ""), "no register count line"),
    (in_section("reg2out", "Startpoint:", "No paths found.\nStartpoint:"), "found no register-to-output path"),
    (in_section("reg2reg", "0.34456 ^ _49_/Q", "0.3445G ^ _49_/Q"), "cannot read OpenSTA register-to-register line"),
    (in_section("reg2out", "clock reconvergence pessimism", "clock uncertainty"), "cannot read OpenSTA"),
    (in_section("reg2reg", "Path Group: clk", "Path Group: unconstrained"), "not timed by clock clk"),
    (in_section("reg2reg", "Path Type: max", "Path Type: min"), "not a max path"),
    (in_section("reg2reg", "Endpoint: _52_ (rising edge-triggered flip-flop clocked by clk)",
                "Endpoint: _52_/D (internal pin)"), "runs from _49_"),
    (in_section("reg2reg", "library setup time", "output external delay"), "no library setup time"),
    (in_section("reg2reg", "2.00000 ^ _52_/CLK", "2.00000 ^ _51_/CLK"), "not captured at _52_/CLK"),
    (in_section("reg2out", "0.81032   slack (MET)", "0.81034   slack (MET)"), "slack 0.81034 is not required"),
    (in_section("reg2out", "0.88968   data arrival time\n\n", "0.88969   data arrival time\n\n"), "times disagree"),
    (in_section("reg2reg", "Path Type: max\n", "Path Type: max\nStartpoint: _50_ (rising edge-triggered "
                                               "flip-flop clocked by clk)\n"), "more than one path"),
])
def test_damaged_sta_report_fails(change, message):
    text = change(STA_REPORT.read_text())
    assert text != STA_REPORT.read_text()
    with pytest.raises(SeqmapError, match=re.escape(message)) as error:
        seqmap.judge_sta(text)
    print(error.value)


@pytest.mark.parametrize("slack, passes", [("0.81033", True), ("0.81034", False), ("0.81031", True),
                                           ("0.81030", False)])
def test_slack_rounding_limit(slack, passes):
    # Three values rounded to 0.01 ps each allow at most 0.015 ps between them
    text = in_section("reg2out", "0.81032   slack (MET)", f"{slack}   slack (MET)")(STA_REPORT.read_text())
    if passes:
        assert seqmap.judge_sta(text)["reg2out"].slack_s == pytest.approx(float(slack) * 1e-9, abs=1e-17)
    else:
        with pytest.raises(SeqmapError, match="is not required"):
            seqmap.judge_sta(text)


def test_failed_sta_exit_fails():
    with pytest.raises(SeqmapError, match="exit 1"):
        seqmap.judge_sta(STA_REPORT.read_text(), returncode=1)


def test_capture_clock_slew_is_read():
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    assert register.clock_slew_s == pytest.approx(0.1e-9, abs=1e-17)


def test_capture_clock_without_a_slew_fails():
    text = in_section("reg2reg", "              0.10000    2.00000    2.00000   clock clk (rise edge)",
                      "                         2.00000    2.00000   clock clk (rise edge)")(STA_REPORT.read_text())
    with pytest.raises(SeqmapError, match="no slew of its capturing clock edge"):
        seqmap.judge_sta(text)


@pytest.mark.parametrize("delay, passes", [("0.05773", True), ("0.05774", False), ("0.05771", True),
                                           ("0.05770", False)])
def test_running_time_limit(delay, passes):
    # A row's time and delay and the time before it are rounded to 0.01 ps
    # each, so they may disagree by 0.015 ps at most
    text = in_section("reg2reg", "0.05772    0.49612 ^ _30_/Y", f"{delay}    0.49612 ^ _30_/Y")(STA_REPORT.read_text())
    if passes:
        assert seqmap.judge_sta(text)["reg2reg"].arrival_s == pytest.approx(0.91162e-9, abs=1e-17)
    else:
        message = rf"reaches _30_/Y at 0.49612 ns, not 0.43840 ns plus its delay {delay} ns"
        with pytest.raises(SeqmapError, match=message):
            seqmap.judge_sta(text)


def test_report_of_a_flip_flop_without_setup_fails():
    # OpenSTA reports the path unconstrained where the library has no setup
    # check on D, and neither its count line nor its path passes
    with pytest.raises(SeqmapError, match="0 register data pins among 4 registers, though"):
        seqmap.judge_sta(STA_NO_SETUP.read_text())
    text = STA_NO_SETUP.read_text().replace("data_pins 0", "data_pins 4")
    with pytest.raises(SeqmapError, match=f"is in group unconstrained, not timed by clock clk, though {FLOP} has a "
                                          f"setup check on D") as error:
        seqmap.judge_sta(text)
    print(error.value)


def table_value(shape, slew_s, load_f):
    offset, gain, resistance = shape
    return offset + gain * slew_s + resistance * load_f


def test_register_arrival_matches_a_hand_calculation():
    # Every cell on the path inverts, so the edge flips at each stage. OpenSTA
    # keeps the worst slew of every arc into a pin, so each slew is the
    # largest over the driver's inputs, and loads are summed from the netlist
    # and the pin capacitances. The tables are linear, so the sums are exact,
    # and a swapped edge moves the arrival by tens of picoseconds.
    cells = tomllib.loads(MADE_UP.read_text())["cells"]
    netlist = parse_netlist(MAPPED.read_text())
    instances = {instance.name: instance for instance in netlist.instances}
    drivers = {net: instance for instance in netlist.instances for pin, net in instance.pins.items()
               if pin in ("Q", "Y")}
    ports = {netlist.net(bit) for bit in netlist.outputs}
    primary = {netlist.net(bit) for bit in netlist.inputs}
    flipped = {"rise": "fall", "fall": "rise"}
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]

    def load_f(net: str) -> float:
        pins = sum(cells[i.cell]["capacitance"].get(pin, 0.0) for i in netlist.instances
                   for pin, connected in i.pins.items() if connected == net)
        return pins + (5e-15 if net in ports else 0.0)

    def slew_s(net: str, edge: str) -> float:
        if net in primary:
            return 100e-12
        driver = drivers[net]
        shape = cells[driver.cell]["delay"][f"{edge}_transition"]
        if driver.cell == FLOP:
            return table_value(shape, 100e-12, load_f(net))
        return max(table_value(shape, slew_s(driver.pins[pin], flipped[edge]), load_f(net))
                   for pin in cells[driver.cell]["capacitance"])

    # Add up the stages for each edge at Q
    stages = [row.pin.split("/") for row in register.launch if row.pin.endswith(("/Q", "/Y"))]
    inputs = [row.pin.split("/") for row in register.launch[:-1] if row.pin.endswith(("/CLK", "/A", "/B"))]
    assert len(stages) == len(inputs) == 10 and instances[stages[0][0]].cell == FLOP
    arrivals = {}
    for first_edge in ("rise", "fall"):
        edge, time_s = first_edge, 0.0
        for (name, output), (input_name, pin) in zip(stages, inputs):
            assert input_name == name
            instance = instances[name]
            input_slew = 100e-12 if pin == "CLK" else slew_s(instance.pins[pin], flipped[edge])
            time_s += table_value(cells[instance.cell]["delay"][f"cell_{edge}"], input_slew,
                                  load_f(instance.pins[output]))
            edge = flipped[edge]
        arrivals[first_edge] = time_s
    print(f"hand arrival with Q rising {arrivals['rise'] * 1e12:.3f} ps, Q falling {arrivals['fall'] * 1e12:.3f} ps, "
          f"OpenSTA {register.arrival_s * 1e12:.3f} ps with Q {register.launch[1].edge}")
    worst = max(arrivals, key=arrivals.get)
    assert register.launch[1].edge == {"rise": "^", "fall": "v"}[worst]
    assert register.arrival_s == pytest.approx(arrivals[worst], abs=0.01e-12)
    assert abs(arrivals["rise"] - arrivals["fall"]) > 5e-12


# Setup time against the library's table

def test_result_judges_both_paths_and_the_setup_time(made_up_library):
    timed = seqmap.judge_sta(STA_REPORT.read_text())
    setup = seqmap.judge_setup(timed["reg2reg"], made_up_library)
    result = seqmap.SeqmapResult(Path("ugra_tt.lib"), "abc -g NAND", {FLOP: 4, INV: 13, NAND2: 12}, timed,
                                 100e-12, 5e-15, setup)
    lines = result.lines() + [result.summary()]
    print("\n".join(lines))
    assert len(lines) == 4 and "slack +0.99966 ns" in lines[0]
    assert lines[2] == ("seqmap: setup time of _52_ for a fall at D, OpenSTA 88.72 ps against 88.72 ps of the "
                        "setup_rising fall_constraint table at CLK 100.00 ps and D 18.11 ps, allowed 0.44 ps")
    assert lines[3] == ("seqmap: PASS, 29 cells, register-to-register and register-to-output paths timed, setup "
                        "time as the library's table")


def test_setup_time_matches_the_made_up_table(made_up_library):
    # The made-up table is linear, so its value at the path's slews is exact
    offset, clock_gain, data_gain = tomllib.loads(MADE_UP.read_text())["cells"][FLOP]["setup_rising"]["fall_constraint"]
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    setup = seqmap.judge_setup(register, made_up_library)
    hand = offset + clock_gain * 0.1e-9 + data_gain * 0.01811e-9
    print(setup.line())
    assert setup.passed and setup.edge == "fall"
    assert setup.table_s == pytest.approx(hand, rel=1e-9)


# Over 88.7165 ps, 0.5% allows 0.4436 ps
@pytest.mark.parametrize("offset_ps, passed", [(0.44, True), (0.45, False), (-0.44, True), (-0.45, False)])
def test_setup_tolerance_at_the_limit(made_up_library, offset_ps, passed):
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    register = dataclasses.replace(register, setup_s=88.7165e-12 + offset_ps * 1e-12)
    setup = seqmap.judge_setup(register, made_up_library)
    print(setup.line())
    assert setup.passed is passed


def test_small_setup_time_has_a_tenth_of_a_picosecond(tmp_path):
    # Give the fall table 10 ps everywhere, where 0.5% is below 0.1 ps
    text = CONSTRAINTS_LIB.read_text()
    for row in ("0.118, 0.236, 0.417", "0.082, 0.197, 0.371", "0.035, 0.149, 0.322"):
        assert text.count(f'"{row}"') == 1
        text = text.replace(f'"{row}"', '"0.01, 0.01, 0.01"')
    library = tmp_path / "flat.lib"
    library.write_text(text)
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    for offset_ps, passed in ((0.09, True), (0.11, False), (-0.09, True), (-0.11, False)):
        setup = seqmap.judge_setup(dataclasses.replace(register, setup_s=(10 + offset_ps) * 1e-12), library)
        print(setup.line())
        assert setup.passed is passed and setup.allowed_s == pytest.approx(0.1e-12)


def moved_path(clock_slew_s, data_slew_s, data_edge, setup_s):
    register = seqmap.judge_sta(STA_REPORT.read_text())["reg2reg"]
    data = dataclasses.replace(register.launch[-1], edge=data_edge, slew_ns=data_slew_s * 1e9)
    return dataclasses.replace(register, launch=register.launch[:-1] + [data], clock_slew_s=clock_slew_s,
                               setup_s=setup_s)


def test_setup_is_interpolated_in_the_last_interval_of_both_axes():
    # The rise table of the test library, with corners 0.071, 0.298, 0.009 and
    # 0.224 ns, at CLK 1.0 ns and D 0.9 ns: 0.5 and 0.4 of the last intervals
    tx, ty = 0.5, 0.4
    hand = ((1 - tx) * (1 - ty) * 0.121 + tx * (1 - ty) * 0.087 + (1 - tx) * ty * 0.262 + tx * ty * 0.224) * 1e-9
    setup = seqmap.judge_setup(moved_path(1.0e-9, 0.9e-9, "^", hand), CONSTRAINTS_LIB)
    print(setup.line())
    assert setup.passed and setup.table_s == pytest.approx(hand, rel=1e-12)

    # Swapped slews read another point of the table
    swapped = seqmap.judge_setup(moved_path(0.9e-9, 1.0e-9, "^", hand), CONSTRAINTS_LIB)
    assert not swapped.passed


def test_setup_is_interpolated_off_the_grid_with_the_data_edge():
    # CLK 0.255 ns and D 0.75 ns lie half and a quarter of the way into their intervals
    tx, ty = 0.5, 0.25
    for edge, mark, corners in (("rise", "^", (0.152, 0.121, 0.298, 0.262)), ("fall", "v", (0.236, 0.197, 0.417, 0.371))):
        hand = ((1 - tx) * (1 - ty) * corners[0] + tx * (1 - ty) * corners[1] + (1 - tx) * ty * corners[2]
                + tx * ty * corners[3]) * 1e-9
        setup = seqmap.judge_setup(moved_path(0.255e-9, 0.75e-9, mark, hand), CONSTRAINTS_LIB)
        print(setup.line())
        assert setup.passed and setup.edge == edge


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "0 setup_rising groups"),
    ('"0.118, 0.236, 0.417"', '"0.118, 0.2O6, 0.417"', "cannot"),
])
def test_setup_without_a_readable_table_fails(tmp_path, old, new, message):
    library = tmp_path / "damaged.lib"
    library.write_text(CONSTRAINTS_LIB.read_text().replace(old, new))
    with pytest.raises(SeqmapError, match=message) as error:
        seqmap.judge_setup(moved_path(0.255e-9, 0.75e-9, "v", 300e-12), library)
    print(error.value)


def test_output_path_has_no_setup_to_judge(made_up_library):
    with pytest.raises(SeqmapError, match="no library setup time"):
        seqmap.judge_setup(seqmap.judge_sta(STA_REPORT.read_text())["reg2out"], made_up_library)


# Setup check in the library

def test_setup_check_is_read_from_the_library(made_up_library, no_setup_library):
    assert seqmap.setup_on_d(made_up_library) is True
    assert seqmap.setup_on_d(no_setup_library) is False


def test_setup_check_against_another_pin_fails(tmp_path, made_up_library):
    text = made_up_library.read_text()
    old = 'related_pin : "CLK";\n                timing_type : setup_rising;'
    assert text.count(old) == 1
    library = tmp_path / "odd_setup.lib"
    library.write_text(text.replace(old, old.replace('"CLK"', '"D"')))
    with pytest.raises(SeqmapError, match="has a setup check on D against D, not against CLK"):
        seqmap.setup_on_d(library)


def test_setup_check_of_a_missing_or_garbled_cell_fails(tmp_path, made_up_library):
    text = made_up_library.read_text()
    without = tmp_path / "no_flop.lib"
    without.write_text(text.replace(f'cell ("{FLOP}")', 'cell ("sky130_fd_sc_hd__dfxtp_2")'))
    with pytest.raises(SeqmapError, match=f"no_flop.lib holds no {FLOP}"):
        seqmap.setup_on_d(without)
    garbled = tmp_path / "garbled.lib"
    start = text.index('timing_type : setup_rising;')
    garbled.write_text(text[:start] + "timing_type : setup_rising; {{" + text[start + 27:])
    with pytest.raises(SeqmapError, match=f"cannot read {FLOP} in garbled.lib"):
        seqmap.setup_on_d(garbled)
    with pytest.raises(SeqmapError, match="cannot read"):
        seqmap.setup_on_d(tmp_path / "absent.lib")


def test_check_without_setup_fails_before_opensta(tmp_path, monkeypatch, no_setup_library):
    monkeypatch.setattr(seqmap, "run_tool", fake_yosys(MAPPED.read_text(), DFFLIBMAP.read_text()))
    with pytest.raises(SeqmapError, match=f"{FLOP} in no_checks.lib has no setup check on D, so the "
                                          "register-to-register path cannot be timed"):
        seqmap.check_seqmap(no_setup_library, tmp_path / "run")
    assert not (tmp_path / "run" / "sta.log").exists()


# Missing kit

@pytest.mark.parametrize("kit, pdk_root, message", [
    ("sky130", None, "PDK_ROOT is not set"),
    ("sky130", "empty", "has no sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
    ("nokit", "/opt/pdk", "unknown kit 'nokit'"),
])
def test_command_fails_on_a_missing_kit(tmp_path, monkeypatch, capsys, made_up_library, kit, pdk_root, message):
    monkeypatch.chdir(tmp_path)
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (tmp_path / "empty" / "sky130A").mkdir(parents=True)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / pdk_root) if pdk_root == "empty" else pdk_root)
    assert cli.main(["--kit", kit, "check", "seqmap", "--lib", str(made_up_library)]) == 1
    output = capsys.readouterr()
    lines = output.out.strip().splitlines()
    print(lines)
    assert lines[-1].startswith("seqmap: FAIL: ") and message in lines[-1]
    assert "ugra: error" not in output.err
    assert not (tmp_path / "build").exists()


# Mapping with a stand-in for Yosys

def fake_yosys(netlist_text, log_text):
    def run(command, workdir, limit_s, error, env=None):
        log = Path(command[command.index("-l") + 1])
        log.write_text(log_text)
        if netlist_text is not None:
            Path(env["UGRA_NETLIST"]).write_text(netlist_text)
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


def extra_flop(text: str) -> str:
    extra = f"  {FLOP} _53_ (\n    .CLK(clk),\n    .D(_03_),\n    .Q(_23_)\n  );\nendmodule"
    return text.replace("endmodule", extra)


@pytest.mark.parametrize("netlist, log, message", [
    (None, None, "wrote no mapped netlist"),
    (lambda t: t.replace(f"{NAND2} _47_", "sky130_fd_sc_hd__nor2_1 _47_"), None, "does not hold"),
    (extra_flop, None, f"holds 5 {FLOP}"),
    (lambda t: without_flop(t, "_50_"), None, f"holds 3 {FLOP}"),
    (lambda t: t, lambda t: t + "Warning: Replacing memory \\count with list of registers.\n", "Yosys failed"),
    (lambda t: t, lambda t: t.replace("Executing DFFLIBMAP pass", "Executing DFFLEGALIZE pass"),
     "no dfflibmap pass"),
])
def test_mapping_checks_the_netlist_and_log(tmp_path, monkeypatch, made_up_library, netlist, log, message):
    text = None if netlist is None else netlist(MAPPED.read_text())
    log_text = DFFLIBMAP.read_text() if log is None else log(DFFLIBMAP.read_text())
    monkeypatch.setattr(seqmap, "run_tool", fake_yosys(text, log_text))
    with pytest.raises(SeqmapError, match=message) as error:
        seqmap.map_counter(read_library(made_up_library), tmp_path)
    print(error.value)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PathCheckError, match="no Liberty library"):
        seqmap.check_seqmap(tmp_path / "absent.lib", tmp_path / "run")


def test_missing_tool_fails(tmp_path, monkeypatch, made_up_library):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SeqmapError, match="yosys is not on PATH"):
        seqmap.check_seqmap(made_up_library, tmp_path / "run")


def test_command_fails_on_a_missing_library(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "seqmap", "--lib", str(tmp_path / "absent.lib")]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    print(lines)
    assert lines[-1].startswith("seqmap: FAIL: no Liberty library")


# Whole check in Yosys and OpenSTA

@pytest.mark.slow
def test_counter_maps_onto_the_library(tmp_path, made_up_library):
    start = time.perf_counter()
    netlist, _, mapper = seqmap.map_counter(read_library(made_up_library), tmp_path)
    print(f"mapped in {time.perf_counter() - start:.2f} s by {mapper}")
    cells = {i.cell for i in netlist.instances}
    assert cells == {INV, NAND2, FLOP}
    assert sum(i.cell == FLOP for i in netlist.instances) == 4


@pytest.mark.slow
def test_counter_is_timed_on_the_made_up_library(tmp_path, made_up_library):
    start = time.perf_counter()
    result = seqmap.check_seqmap(made_up_library, tmp_path / "run")
    print(f"checked in {time.perf_counter() - start:.2f} s")
    for line in result.lines():
        print(line)
    assert result.cells[FLOP] == 4 and set(result.cells) == {INV, NAND2, FLOP}
    register, output = result.paths["reg2reg"], result.paths["reg2out"]
    assert register.launch[0].cell == FLOP and register.launch[-1].pin.endswith("/D")
    assert output.end in seqmap.OUTPUTS and register.setup_s > 0
    assert 0 < output.arrival_s <= register.arrival_s + register.setup_s


@pytest.mark.slow
def test_sta_run_times(tmp_path, made_up_library):
    library = read_library(made_up_library)
    _, netlist_path, _ = seqmap.map_counter(library, tmp_path)
    start = time.perf_counter()
    timed, _ = seqmap.run_sta(library, netlist_path, tmp_path, 100e-12, 5e-15)
    print(f"OpenSTA ran in {time.perf_counter() - start:.2f} s")
    assert set(timed) == {"reg2reg", "reg2out"}


@pytest.mark.slow
def test_library_without_the_flip_flop_fails(tmp_path):
    library = write_made_up_library(tmp_path / "no_flop.lib", leave_out=(FLOP,))
    with pytest.raises(SeqmapError, match="dfflibmap found no cell in no_flop.lib for the rising-edge D flip-flop") \
            as error:
        seqmap.check_seqmap(library, tmp_path / "run")
    print(error.value)


@pytest.mark.slow
@pytest.mark.parametrize("left_out", [("setup_rising", "hold_rising"), ("setup_rising",)])
def test_flip_flop_without_setup_fails(tmp_path, left_out):
    library = write_made_up_library(tmp_path / "no_setup.lib", left_out_arcs=left_out)
    assert not seqmap.setup_on_d(library)
    with pytest.raises(SeqmapError, match=f"{FLOP} in no_setup.lib has no setup check on D, so the "
                                          "register-to-register path cannot be timed") as error:
        seqmap.check_seqmap(library, tmp_path / "run")
    print(error.value)


@pytest.mark.slow
def test_command_fails_without_setup(tmp_path, monkeypatch, capsys, no_setup_library):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "seqmap", "--lib", str(no_setup_library)]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    assert lines[-1] == (f"seqmap: FAIL: {FLOP} in no_checks.lib has no setup check on D, so the "
                         "register-to-register path cannot be timed")


@pytest.mark.slow
def test_command_passes_on_the_made_up_library(tmp_path, monkeypatch, capsys, made_up_library):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "seqmap", "--lib", str(made_up_library)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    assert lines[-1].startswith("seqmap: PASS")
    assert any(line.startswith("seqmap: register-to-register _") for line in lines)
    assert any(line.startswith("seqmap: register-to-output _") for line in lines)


@pytest.mark.slow
def test_abc_notice_comes_from_scorr_on_a_latch_free_network(tmp_path):
    # Run ABC's scorr alone on two small networks, one with a latch
    (tmp_path / "plain.blif").write_text(".model plain\n.inputs a b\n.outputs y\n.names a b y\n11 1\n.end\n")
    (tmp_path / "latched.blif").write_text(".model latched\n.inputs a b\n.outputs y\n.latch n q 0\n"
                                           ".names a b n\n11 1\n.names q b y\n11 1\n.end\n")
    output = {}
    for name in ("plain", "latched"):
        run = tools.run_tool(["yosys-abc", "-c", f"read_blif {name}.blif; strash; print_stats; scorr; print_stats"],
                             tmp_path, tools.YOSYS_MAP_LIMIT_S, AssertionError)
        print(run.stdout)
        assert run.returncode == 0
        output[name] = re.sub(r"\x1b\[[0-9;]*m", "", run.stdout).splitlines()
    stats = [line for line in output["plain"] if "i/o =" in line]
    notice = ABC_NOTICE.removeprefix("ABC: ")
    assert output["plain"].count(notice) == 1 and not any(notice in line for line in output["latched"])
    assert len(stats) == 2 and stats[0] == stats[1] and "lat =    0" in stats[0]


@pytest.mark.slow
def test_mapping_without_a_terminal(tmp_path):
    # Run the mapping test in a child pytest with a bare environment, where
    # Yosys 0.69 deadlocked with ABC before the guard in run_tool
    basetemp = tmp_path / "child_pytest_folder"
    environment = [f"PATH={os.environ['PATH']}", f"HOME={tmp_path / 'home'}", "CI=true",
                   f"PYTHONPATH={seqmap.ROOT / 'src'}"]
    if "PDK_ROOT" in os.environ:
        environment.append(f"PDK_ROOT={os.environ['PDK_ROOT']}")
    (tmp_path / "home").mkdir()
    command = ["env", "-i", *environment, sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               "--basetemp", str(basetemp), "tests/test_seqmap.py::test_counter_maps_onto_the_library"]
    print(f"running {' '.join(command)}")
    run = tools.run_tool(command, seqmap.ROOT, 2 * tools.YOSYS_SEQMAP_LIMIT_S + 60, AssertionError)
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0
    assert re.search(r"^1 passed", run.stdout, re.M)
