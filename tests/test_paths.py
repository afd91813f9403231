"""Timed-path check tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugra.checks import paths
from ugra.kit.function import FunctionError, parse_function
from ugra.kit.kit import open_kit
from ugra.spice import tools
from ugra.checks.paths import (
    FalsePathError, Library, LibraryCell, PathCheckError, Stage, StaPath, compare_delays, evaluate,
    map_design, parse_netlist, parse_sta_report, read_library, sensitise,
)

CASES = Path(__file__).parent / "cases"
PATH_CASES = CASES / "paths"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"


def logic_library() -> Library:
    cells = {
        INV: LibraryCell(INV, 3.75, ["A"], {"Y": "(!A)"}),
        NAND2: LibraryCell(NAND2, 3.75, ["A", "B"], {"Y": "!(A&B)"}),
    }
    return Library(Path("logic"), cells, {}, [])


def chain_netlist():
    return parse_netlist((PATH_CASES / "nand_chain.v").read_text())


def chain_path(end_edge: str = "fall") -> StaPath:
    stages = [
        Stage("g1", NAND2, "A", "rise", "Y", "fall", 30e-12, 30e-12),
        Stage("g2", NAND2, "B", "fall", "Y", "rise", 40e-12, 70e-12),
        Stage("g4", NAND2, "A", "rise", "Y", end_edge, 30e-12, 100e-12),
    ]
    return StaPath("a", "rise", "y", end_edge, stages, 100e-12)


# Liberty functions

@pytest.mark.parametrize("text, values, expected", [
    ("!(A&B)", {"A": 1, "B": 1}, False),
    ("!(A&B)", {"A": 1, "B": 0}, True),
    ("(!A)", {"A": 0}, True),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, True),
    ("A B + C'", {"A": 1, "B": 0, "C": 1}, False),
    ("A B + C'", {"A": 0, "B": 0, "C": 0}, True),
    ("!A+B&C", {"A": 1, "B": 1, "C": 0}, False),
    ("!A+B&C", {"A": 1, "B": 1, "C": 1}, True),
    ("A^B", {"A": 1, "B": 0}, True),
    ("(A1&A2)|B1", {"A1": 0, "A2": 1, "B1": 1}, True),
])
def test_function_evaluation(text, values, expected):
    print(f"function {text} at {values}")
    assert parse_function(text)({k: bool(v) for k, v in values.items()}) is expected


@pytest.mark.parametrize("text", ["!(A&B", "A & & B", "A % B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        parse_function(text)({"A": True, "B": True})


# Netlist and logic

def test_netlist_reads_ports_cells_and_assigns():
    netlist = chain_netlist()
    assert netlist.module == "nand_chain"
    assert netlist.inputs == ["a", "b", "c", "d"]
    assert netlist.outputs == ["y", "z", "w"]
    assert [i.name for i in netlist.instances] == ["g1", "g2", "g3", "g4", "g5", "g6", "g7"]
    assert netlist.net("tap[1]") == "y" and netlist.net("tap[0]") == "a"
    assert netlist.instances[1].pins == {"A": "c", "B": "n1", "Y": "n2"}


def test_garbled_netlist_fails():
    text = (PATH_CASES / "nand_chain.v").read_text().replace("  wire n3;", "  wire n3 n5 ~;")
    with pytest.raises(PathCheckError):
        parse_netlist(text)
    truncated = (PATH_CASES / "nand_chain.v").read_text().replace("endmodule", "")
    with pytest.raises(PathCheckError):
        parse_netlist(truncated)


def test_logic_evaluation():
    values = evaluate(chain_netlist(), logic_library(), {"a": 1, "b": 1, "c": 1, "d": 0})
    expected = {"n1": False, "n2": True, "n3": True, "y": False, "z": False, "n4": True, "w": False}
    print(f"net values {values}")
    assert {net: values[net] for net in expected} == expected
    values = evaluate(chain_netlist(), logic_library(), {"a": 0, "b": 1, "c": 0, "d": 1})
    assert (values["n1"], values["n2"], values["n3"], values["y"]) == (True, True, False, True)


def test_missing_input_value_fails():
    with pytest.raises(PathCheckError):
        evaluate(chain_netlist(), logic_library(), {"a": 1, "b": 1, "c": 1})


# Sensitisation

def test_sensitisation_holds_side_inputs_non_controlling():
    choice = sensitise(chain_netlist(), logic_library(), chain_path())
    print(f"side values {choice.values}, quiet {choice.quiet}")
    assert choice.values == {"b": True, "c": True, "d": False}
    assert choice.quiet


def test_path_with_wrong_end_edge_is_false():
    with pytest.raises(FalsePathError):
        sensitise(chain_netlist(), logic_library(), chain_path(end_edge="rise"))


def test_reconvergent_path_is_false():
    with pytest.raises(FalsePathError):
        sensitise(chain_netlist(), logic_library(), false_chain_path(80e-12))


def false_chain_path(arrival_s: float) -> StaPath:
    stages = [
        Stage("g1", NAND2, "A", "rise", "Y", "fall", 30e-12, 30e-12),
        Stage("g6", NAND2, "B", "fall", "Y", "rise", 30e-12, 60e-12),
        Stage("g7", INV, "A", "rise", "Y", "fall", arrival_s - 60e-12, arrival_s),
    ]
    return StaPath("a", "rise", "w", "fall", stages, arrival_s)


def b_chain_path(arrival_s: float) -> StaPath:
    stages = [
        Stage("g1", NAND2, "B", "rise", "Y", "fall", 30e-12, 30e-12),
        Stage("g2", NAND2, "B", "fall", "Y", "rise", 40e-12, 70e-12),
        Stage("g4", NAND2, "A", "rise", "Y", "fall", arrival_s - 70e-12, arrival_s),
    ]
    return StaPath("b", "rise", "y", "fall", stages, arrival_s)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_true_path_passes_over_a_later_false_path(reverse):
    reported = [false_chain_path(150e-12), chain_path()]
    path, choice, false_paths = paths.worst_true_path(reported[::-1] if reverse else reported,
                                                      chain_netlist(), logic_library())
    assert (path.start, path.end, path.arrival_s) == ("a", "y", 100e-12)
    assert [p.end for p in false_paths] == ["w"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("other_arrival, start", [(120e-12, "b"), (90e-12, "a")])
def test_worst_true_path_takes_the_later_of_two(reverse, other_arrival, start):
    reported = [chain_path(), b_chain_path(other_arrival)]
    path, choice, false_paths = paths.worst_true_path(reported[::-1] if reverse else reported,
                                                      chain_netlist(), logic_library())
    print(f"took {path.start} at {path.arrival_s}, sides {choice.values}")
    assert path.start == start and not false_paths
    if start == "b":
        assert choice.values == {"a": True, "c": True, "d": False}


def test_only_false_paths_fail():
    with pytest.raises(FalsePathError):
        paths.worst_true_path([false_chain_path(150e-12)], chain_netlist(), logic_library())


def test_stage_missing_from_netlist_fails():
    path = chain_path()
    path.stages[1] = Stage("g9", NAND2, "B", "fall", "Y", "rise", 40e-12, 70e-12)
    with pytest.raises(PathCheckError):
        sensitise(chain_netlist(), logic_library(), path)


# STA report

def test_sta_report_parses():
    reported = parse_sta_report((PATH_CASES / "adder4_sta_report.txt").read_text())
    assert len(reported) == 3
    worst = reported[0]
    print(f"worst {worst.start} {worst.start_edge} -> {worst.end} {worst.end_edge} {worst.arrival_s}")
    assert (worst.start, worst.start_edge, worst.end, worst.end_edge) == ("b[0]", "fall", "sum[3]", "rise")
    assert worst.arrival_s == pytest.approx(0.74964e-9, abs=1e-16)
    assert len(worst.stages) == 13
    first, last = worst.stages[0], worst.stages[-1]
    assert (first.instance, first.cell, first.input_pin, first.input_edge, first.output_pin, first.output_edge) == \
        ("_54_", NAND2, "B", "fall", "Y", "rise")
    assert first.delay_s == pytest.approx(0.09685e-9, abs=1e-16)
    assert (last.instance, last.cell, last.output_edge) == ("_80_", INV, "rise")
    # Each printed delay is rounded to 0.01 ps
    assert sum(stage.delay_s for stage in worst.stages) == pytest.approx(worst.arrival_s, abs=13 * 0.5e-14)
    assert reported[1].start == "a[0]" and reported[1].arrival_s == pytest.approx(0.74087e-9, abs=1e-16)


def test_truncated_sta_report_fails():
    with pytest.raises(PathCheckError):
        parse_sta_report((PATH_CASES / "adder4_sta_report_truncated.txt").read_text())


@pytest.mark.parametrize("old, new", [
    ("                                    0.74964   data arrival time\n", ""),
    ("(Path is unconstrained)\n", ""),
    ("Endpoint: sum[3] (output port)\n", ""),
    ("   0.00411    0.06297    0.09685    0.09685 ^ _54_/Y", "   0.00411    0.06297    0.09685    0.0968S ^ _54_/Y"),
    ("              0.06297    0.00000    0.09685 ^ _56_/A (sky130_fd_sc_hd__nand2_1)\n", ""),
])
def test_damaged_sta_report_fails(old, new):
    text = (PATH_CASES / "adder4_sta_report.txt").read_text()
    assert old in text
    with pytest.raises(PathCheckError):
        parse_sta_report(text.replace(old, new, 1))


# Comparison

@pytest.mark.parametrize("sta, spice, passed", [
    (1.0999e-9, 1e-9, True),
    (1.1001e-9, 1e-9, False),
    (0.9001e-9, 1e-9, True),
    (0.8999e-9, 1e-9, False),
    (1e-9, 0.9092e-9, True),
    (1e-9, 0.9090e-9, False),
])
def test_comparison_at_the_bound(sta, spice, passed):
    error, verdict = compare_delays(sta, spice, 0.10)
    print(f"sta {sta} spice {spice} error {error:+.5f}")
    assert verdict is passed


@pytest.mark.parametrize("spice", [0.0, -1e-12, float("nan"), float("inf")])
def test_comparison_without_a_spice_delay_fails(spice):
    with pytest.raises(PathCheckError):
        compare_delays(700e-12, spice, 0.10)


# Deck

DECK_HEADER = {"nom_voltage": 1.8, "nom_temperature": 25.0, "slew_derate_from_library": 1.0,
               **{f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")},
               **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in ("rise", "fall")},
               **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in ("rise", "fall")}}
WIRES = {net: 15e-15 for net in ("n1", "n3", "n5", "n7")}


def loaded_chain_deck(tmp_path, side=None, net_loads=None) -> list[str]:
    netlist = parse_netlist((PATH_CASES / "nand_chain_d.v").read_text())
    library = Library(Path("deck"), {}, DECK_HEADER, [])
    path = StaPath("IN", "rise", "n8", "rise", [], 900e-12)
    deck = tmp_path / "path.sp"
    paths.write_deck(netlist, library, path, {"B": True, "CLK": False} if side is None else side, CASES,
                     100e-12, 5e-15, deck, WIRES if net_loads is None else net_loads)
    return deck.read_text().splitlines()


def test_deck_holds_side_inputs_and_loads_the_listed_nets(tmp_path):
    lines = loaded_chain_deck(tmp_path)
    print("\n".join(line for line in lines if line.startswith(("v", "c"))))
    assert "vn_B n_B 0 1.8" in lines
    assert "vn_CLK n_CLK 0 0" in lines
    assert [line for line in lines if line.startswith("cwire_")] == \
        [f"cwire_n_{net} n_{net} 0 1.5e-14" for net in ("n1", "n3", "n5", "n7")]
    assert "cload_n_q n_q 0 5e-15" in lines
    assert "xU1 n_IN n_B 0 0 vdd vdd n_n1 sky130_fd_sc_hd__nand2_1" in lines


@pytest.mark.parametrize("side, net_loads, message", [
    (None, {"n9": 15e-15}, "no net n9"),
    (None, {"1'b1": 15e-15}, "no net"),
    (None, {"n1": -15e-15}, "not a positive capacitance"),
    ({"B": True}, None, "side inputs"),
    ({"B": True, "CLK": False, "IN": True}, None, "side inputs"),
    ({"B": True, "CLK": False, "C": True}, None, "side inputs"),
])
def test_deck_with_a_wrong_net_or_side_input_fails(tmp_path, side, net_loads, message):
    with pytest.raises(PathCheckError, match=message):
        loaded_chain_deck(tmp_path, side, net_loads)


# Mapping

def mapping_library(path: Path, cells: dict[str, tuple[list[str], str]], extra: str = "") -> Path:
    slews, loads = (0.01, 0.1, 0.5), (0.001, 0.01, 0.05)

    def table(offset: float, slope: float, load_slope: float) -> str:
        rows = [", ".join(f"{offset + slope * s + load_slope * c:.5f}" for c in loads) for s in slews]
        return ", ".join(f'"{row}"' for row in rows)

    timing = "\n".join(
        f"        {group} (delay_template) {{ values ({table(*model)}); }}"
        for group, model in (("cell_rise", (0.02, 0.3, 5)), ("cell_fall", (0.015, 0.25, 4)),
                             ("rise_transition", (0.01, 0.5, 8)), ("fall_transition", (0.01, 0.4, 6))))
    blocks = []
    for name, (inputs, function) in cells.items():
        pins = "".join(f"    pin ({pin}) {{ direction : input; capacitance : 0.002; }}\n" for pin in inputs)
        arcs = "".join(f"      timing () {{\n        related_pin : \"{pin}\";\n{timing}\n      }}\n" for pin in inputs)
        blocks.append(f"  cell ({name}) {{\n    area : 3.75;\n{pins}"
                      f"    pin (Y) {{\n      direction : output;\n      function : \"{function}\";\n"
                      f"{arcs}    }}\n  }}\n")
    path.write_text(
        "library (mapping_cells) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
        "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n"
        "  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
        + "".join(f"  {key} : {value};\n" for key, value in (
            ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
            ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
            ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
            ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
            ("nom_voltage", 1.8), ("nom_temperature", 25)))
        + "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
          "    variable_2 : total_output_net_capacitance;\n"
          f"    index_1 (\"{', '.join(map(str, slews))}\");\n"
          f"    index_2 (\"{', '.join(map(str, loads))}\");\n  }}\n" + "".join(blocks) + extra + "}\n")
    return path


TWO_CELLS = {INV: (["A"], "!A"), NAND2: (["A", "B"], "!(A&B)")}


def test_two_class_library_maps_onto_its_own_cells(tmp_path):
    library = read_library(mapping_library(tmp_path / "two.lib", TWO_CELLS))
    netlist, _, mapper = map_design(library, paths.DESIGN, paths.TOP, paths.ADDER, tmp_path)
    print(f"{len(netlist.instances)} cells by {mapper}")
    assert mapper.startswith("abc -g NAND and")
    assert {i.cell for i in netlist.instances} == {INV, NAND2}


@pytest.mark.slow
@pytest.mark.parametrize("term", [None, "dumb"])
def test_two_class_mapping_without_a_terminal(tmp_path, term):
    # Run the mapping test in a child pytest with a bare environment and a
    # long folder for Yosys's TMPDIR, where ABC's echo would scroll
    basetemp = tmp_path / "child_pytest_folder"
    environment = [f"PATH={os.environ['PATH']}", f"HOME={tmp_path / 'home'}", "CI=true",
                   f"PYTHONPATH={paths.ROOT / 'src'}"]
    if "PDK_ROOT" in os.environ:
        environment.append(f"PDK_ROOT={os.environ['PDK_ROOT']}")
    if term:
        environment.append(f"TERM={term}")
    (tmp_path / "home").mkdir()
    command = ["env", "-i", *environment, sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               "--basetemp", str(basetemp), "tests/test_paths.py::test_two_class_library_maps_onto_its_own_cells"]
    print(f"running {' '.join(command)}, basetemp {len(str(basetemp))} characters")
    assert len(str(basetemp)) > 40
    run = tools.run_tool(command, paths.ROOT, 2 * tools.YOSYS_MAP_LIMIT_S + 60, AssertionError)
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0
    assert re.search(r"^1 passed", run.stdout, re.M)


def test_library_without_buffer_maps_onto_matching_gates(tmp_path):
    cells = {**TWO_CELLS, "sky130_fd_sc_hd__a21oi_1": (["A1", "A2", "B1"], "!((A1&A2)|B1)"),
             "sky130_fd_sc_hd__inv_4": (["A"], "!A")}
    library = read_library(mapping_library(tmp_path / "aoi.lib", cells))
    found = paths.gate_cells(library)
    assert found["NOT"][0].name == INV
    assert found["AOI3"][0].name == "sky130_fd_sc_hd__a21oi_1"
    assert found["AOI3"][1] == {"A": "A1", "B": "A2", "C": "B1"}
    netlist, _, mapper = map_design(library, paths.DESIGN, paths.TOP, paths.ADDER, tmp_path)
    print(f"{len(netlist.instances)} cells by {mapper}")
    assert mapper.startswith("abc -g NAND,AOI3 and")
    assert {i.cell for i in netlist.instances} <= set(cells) - {"sky130_fd_sc_hd__inv_4"}


@pytest.mark.parametrize("small", [INV, "sky130_fd_sc_hd__inv_4"])
def test_gate_takes_the_smallest_matching_cell(small):
    cells = {name: LibraryCell(name, 1.0 if name == small else 2.0, ["A"], {"Y": "!A"})
             for name in (INV, "sky130_fd_sc_hd__inv_4")}
    cells[NAND2] = LibraryCell(NAND2, 3.0, ["A", "B"], {"Y": "!(A&B)"})
    found = paths.gate_cells(Library(Path("logic"), cells, {}, []))
    assert found["NOT"][0].name == small and found["NAND"][0].name == NAND2


def test_library_with_buffer_maps_with_abc_liberty(tmp_path):
    cells = {**TWO_CELLS, "sky130_fd_sc_hd__nor2_1": (["A", "B"], "!(A|B)"), "sky130_fd_sc_hd__buf_1": (["A"], "A")}
    library = read_library(mapping_library(tmp_path / "four.lib", cells))
    netlist, _, mapper = map_design(library, paths.DESIGN, paths.TOP, paths.ADDER, tmp_path)
    print(f"{len(netlist.instances)} cells by {mapper}")
    assert mapper == "abc -liberty"
    assert {i.cell for i in netlist.instances} <= set(cells)


FLIP_FLOP = """  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "IQ"; }
  }
"""


def test_flip_flop_is_left_out_of_the_logic(tmp_path):
    library = read_library(mapping_library(tmp_path / "ff.lib", TWO_CELLS, FLIP_FLOP))
    assert library.cells["sky130_fd_sc_hd__dfxtp_1"].outputs == {}
    assert len(paths.function_classes(library)) == 2


def test_function_naming_an_unknown_pin_fails(tmp_path):
    with pytest.raises(PathCheckError, match="Z"):
        read_library(mapping_library(tmp_path / "bad.lib", {INV: (["A"], "!Z"), NAND2: (["A", "B"], "!(A&B)")}))


def test_garbled_library_function_fails(tmp_path):
    with pytest.raises(PathCheckError, match="unclosed parenthesis"):
        read_library(mapping_library(tmp_path / "bad.lib", {INV: (["A"], "!A"), NAND2: (["A", "B"], "!(A&B")}))


def test_undriven_output_fails_mapping(tmp_path):
    library = read_library(mapping_library(tmp_path / "two.lib", TWO_CELLS))
    with pytest.raises(PathCheckError):
        map_design(library, PATH_CASES / "undriven.v", "adder4", paths.ADDER, tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PathCheckError):
        paths.check_paths(tmp_path / "absent.lib", CASES, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    library = mapping_library(tmp_path / "two.lib", TWO_CELLS)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathCheckError, match="yosys"):
        paths.check_paths(library, CASES, tmp_path / "run")


# Mapped function

A21OI = "sky130_fd_sc_hd__a21oi_1"
AOI_CELLS = {**TWO_CELLS, A21OI: (["A1", "A2", "B1"], "!((A1&A2)|B1)")}


def aoi_library() -> Library:
    library = logic_library()
    library.cells[A21OI] = LibraryCell(A21OI, 5.0, ["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"})
    return library


def aoi_netlist(name: str = "adder4_aoi.v"):
    return parse_netlist((PATH_CASES / name).read_text())


@pytest.mark.parametrize("a, b, cin, total", [(0, 0, 0, 0), (5, 3, 0, 8), (15, 1, 1, 17), (15, 15, 1, 31)])
def test_adder_reference(a, b, cin, total):
    values = {f"a[{k}]": bool(a >> k & 1) for k in range(4)} | {f"b[{k}]": bool(b >> k & 1) for k in range(4)}
    outputs = paths.ADDER.function(values | {"cin": bool(cin)})
    print(f"{a}+{b}+{cin} gives {outputs}")
    assert sum(outputs[f"sum[{k}]"] << k for k in range(4)) + (outputs["cout"] << 4) == total


def test_mapped_adder_equals_its_function():
    assert paths.check_function(aoi_netlist(), aoi_library(), paths.ADDER) == 512


def test_swapped_pins_fail_the_function():
    with pytest.raises(PathCheckError, match=r"differs from a\+b\+cin on 32 of 512 vectors, first at "
                                             r"a=0 b=3 cin=1: gives sum=12 cout=0, expected sum=4 cout=0") as error:
        paths.check_function(aoi_netlist("adder4_aoi_swapped.v"), aoi_library(), paths.ADDER)
    print(error.value)


def test_reversed_techmap_pins_fail_mapping(tmp_path, monkeypatch):
    library = read_library(mapping_library(tmp_path / "aoi.lib", AOI_CELLS))
    original = paths.techmap_text

    def reversed_pins(cells):
        return original({gate: (cell, dict(zip(pins, reversed(list(pins.values())))))
                         for gate, (cell, pins) in cells.items()})

    monkeypatch.setattr(paths, "techmap_text", reversed_pins)
    with pytest.raises(PathCheckError, match=r"differs from a\+b\+cin on \d+ of 512 vectors, first at") as error:
        map_design(library, paths.DESIGN, paths.TOP, paths.ADDER, tmp_path)
    print(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("  output cout;\n", "", "outputs"),
    ("  input cin;\n", "", "inputs"),
    ("    .Y(_30_)\n", "    .Y()\n", "no driver"),
    ("sky130_fd_sc_hd__a21oi_1 _75_", "sky130_fd_sc_hd__o21ai_1 _75_", "does not hold"),
])
def test_damaged_mapped_netlist_fails_the_function(old, new, message):
    text = (PATH_CASES / "adder4_aoi.v").read_text()
    assert text.count(old) == 1
    with pytest.raises(PathCheckError, match=message) as error:
        paths.check_function(parse_netlist(text.replace(old, new)), aoi_library(), paths.ADDER)
    print(error.value)


@pytest.mark.parametrize("written, message", [
    (None, "wrote no mapped netlist"),
    ("module adder4(a, b);\n  input a;\n", "no complete module"),
    ("module adder4(a);\n  input a;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(q));\nendmodule\n", "undeclared"),
])
def test_missing_or_garbled_mapped_netlist_fails(tmp_path, monkeypatch, written, message):
    library = read_library(mapping_library(tmp_path / "two.lib", TWO_CELLS))

    def fake_yosys(command, workdir, limit_s, error, env=None):
        if written is not None:
            Path(env["UGRA_NETLIST"]).write_text(written)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(paths, "run_tool", fake_yosys)
    with pytest.raises(PathCheckError, match=message):
        map_design(library, paths.DESIGN, paths.TOP, paths.ADDER, tmp_path)


# Whole path against ngspice

PROBE_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311]
PROBE_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232]
PROBE_ARCS = {
    "inv": (INV, "{i} 0 0 vdd vdd {o}"),
    "na": (NAND2, "{i} vdd 0 0 vdd vdd {o}"),
    "nb": (NAND2, "vdd {i} 0 0 vdd vdd {o}"),
}


def characterise_probe_library(workdir: Path) -> dict[str, float]:
    """Delay, slew and pin charge of inv_1 and nand2_1 on a 5 x 5 grid, every point in one transient."""
    lines = ["* probe library characterisation", f'.lib "{open_kit().model_library}" tt',
             f'.include "{CASES / (INV + ".sp")}"', f'.include "{CASES / (NAND2 + ".sp")}"',
             ".temp 25", "vdd vdd 0 1.8"]
    measures = []
    rise_at, fall_at = 0.05, 1.5
    points = [(i, j) for i in range(len(PROBE_SLEWS)) for j in range(len(PROBE_LOADS))] + [("c", "c")]
    for i, j in points:
        slew = 0.05 if i == "c" else PROBE_SLEWS[i]
        load = 0.005 if j == "c" else PROBE_LOADS[j]
        ramp = slew / 0.6
        source = f"pwl(0 0 {rise_at}n 0 {rise_at + ramp}n 1.8 {fall_at}n 1.8 {fall_at + ramp}n 0)"
        for arc, (cell, ports) in PROBE_ARCS.items():
            name = f"{arc}_{i}_{j}"
            lines += [f"v{name} i{name} 0 {source}",
                      f"x{name} " + ports.format(i=f"i{name}", o=f"o{name}") + f" {cell}",
                      f"c{name} o{name} 0 {load}p"]
            if i == "c":
                measures += [f"meas tran qr_{arc} integ i(v{name}) from={rise_at - 0.02}n to={fall_at - 0.05}n",
                             f"meas tran qf_{arc} integ i(v{name}) from={fall_at - 0.02}n to=2.95n"]
                continue
            measures += [
                f"meas tran df_{name} trig v(i{name}) val=0.9 rise=1 targ v(o{name}) val=0.9 fall=1",
                f"meas tran dr_{name} trig v(i{name}) val=0.9 fall=1 targ v(o{name}) val=0.9 rise=1",
                f"meas tran sf_{name} trig v(o{name}) val=1.44 fall=1 targ v(o{name}) val=0.36 fall=1",
                f"meas tran sr_{name} trig v(o{name}) val=0.36 rise=1 targ v(o{name}) val=1.44 rise=1",
            ]
    lines += [".control", "set num_threads=1", "tran 1p 3n 0 1p", *measures, ".endc", ".end"]
    deck = workdir / "probe_char.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = tools.run_tool(["ngspice", "-b", deck.name], workdir, tools.SPICE_PROBE_LIMIT_S, AssertionError,
                         {"OMP_NUM_THREADS": "1"})
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    expected = len(points[:-1]) * len(PROBE_ARCS) * 4 + 2 * len(PROBE_ARCS)
    assert run.returncode == 0 and len(values) == expected, f"{len(values)} of {expected} measures"
    return values


def write_probe_library(path: Path, values: dict[str, float], delay_scale: float = 1.0) -> Path:
    def table(prefix: str, arc: str) -> str:
        scale = 1e9 * (delay_scale if prefix in ("dr", "df") else 1.0)
        rows = [", ".join(f"{values[f'{prefix}_{arc}_{i}_{j}'] * scale:.6f}" for j in range(len(PROBE_LOADS)))
                for i in range(len(PROBE_SLEWS))]
        return ", \\\n".join(f'"{row}"' for row in rows)

    def input_pin(pin: str, arc: str) -> str:
        rise, fall = -values[f"qr_{arc}"] / 1.8 * 1e12, values[f"qf_{arc}"] / 1.8 * 1e12
        return (f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {(rise + fall) / 2:.6f};\n"
                f"      rise_capacitance : {rise:.6f};\n      fall_capacitance : {fall:.6f};\n    }}\n")

    def timing(pin: str, arc: str) -> str:
        groups = "".join(f"        {group} (delay_template) {{\n          values ({table(prefix, arc)});\n        }}\n"
                         for group, prefix in (("cell_rise", "dr"), ("cell_fall", "df"),
                                               ("rise_transition", "sr"), ("fall_transition", "sf")))
        return (f"      timing () {{\n        related_pin : \"{pin}\";\n        timing_sense : negative_unate;\n"
                f"        timing_type : combinational;\n{groups}      }}\n")

    header = "".join(f"  {key} : {value};\n" for key, value in (
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
        ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
        ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
        ("slew_derate_from_library", 1), ("nom_process", 1), ("nom_temperature", 25), ("nom_voltage", 1.8)))
    path.write_text(
        "library (ugra_probe_tt) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
        "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n"
        "  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n" + header
        + "  operating_conditions (tt_025C_1v80) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.8;\n  }\n"
          "  default_operating_conditions : tt_025C_1v80;\n"
          "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
          "    variable_2 : total_output_net_capacitance;\n"
          f"    index_1 (\"{', '.join(map(str, PROBE_SLEWS))}\");\n"
          f"    index_2 (\"{', '.join(map(str, PROBE_LOADS))}\");\n  }}\n"
        + f"  cell ({INV}) {{\n    area : 3.7536;\n" + input_pin("A", "inv")
        + "    pin (Y) {\n      direction : output;\n      function : \"!A\";\n" + timing("A", "inv") + "    }\n  }\n"
        + f"  cell ({NAND2}) {{\n    area : 3.7536;\n" + input_pin("A", "na") + input_pin("B", "nb")
        + "    pin (Y) {\n      direction : output;\n      function : \"!(A&B)\";\n"
        + timing("A", "na") + timing("B", "nb") + "    }\n  }\n}\n")
    return path


@pytest.fixture(scope="module")
def probe_values(tmp_path_factory):
    print("characterising inv_1 and nand2_1 in ngspice")
    return characterise_probe_library(tmp_path_factory.mktemp("probe"))


@pytest.mark.slow
def test_adder_path_against_ngspice(tmp_path, probe_values):
    library = write_probe_library(tmp_path / "ugra_tt.lib", probe_values)
    result = paths.check_paths(library, CASES, tmp_path / "run")
    print(f"error {result.error:+.4f}, {len(result.false_paths)} false paths skipped")
    assert result.start in paths.parse_netlist((tmp_path / "run" / "adder4_mapped.v").read_text()).inputs
    assert len(result.cells) >= 8
    assert result.spice_delay_s > 0 and result.sta_delay_s > 0
    assert result.passed and abs(result.error) <= 0.10


@pytest.mark.slow
def test_library_with_delays_a_quarter_high_fails(tmp_path, probe_values):
    library = write_probe_library(tmp_path / "ugra_tt.lib", probe_values, delay_scale=1.25)
    result = paths.check_paths(library, CASES, tmp_path / "run")
    print(f"error {result.error:+.4f}")
    assert not result.passed and result.error > 0.10
