"""Liberty header and cell reader tests"""

import time
from pathlib import Path

import pytest

from ugra.kit.kit import open_kit
from ugra.kit import libheader

CASES = Path(__file__).parent / "cases" / "liberty"
HEADER = CASES / "header.lib"
REQUIRED = (*libheader.THRESHOLD_ATTRIBUTES, "slew_derate_from_library")


@pytest.fixture(scope="module")
def kit_liberty():
    path = open_kit().tt_liberty
    assert path.is_file(), f"kit tt Liberty missing: {path}"
    return path


def clear_caches():
    libheader._texts.clear()
    libheader._headers.clear()
    libheader._cells.clear()


def edited_header(tmp_path, old, new):
    text = HEADER.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    return path


# Kit header

def test_kit_header(kit_liberty):
    clear_caches()
    start = time.perf_counter()
    header = libheader.read_header(kit_liberty)
    elapsed = time.perf_counter() - start
    print(f"kit header read in {elapsed:.3f} s")
    assert elapsed < 3.0

    assert header.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns" and header.time_scale == 1e-9
    assert header.capacitive_load_unit == (1.0, "pf") and header.cap_scale == 1e-12
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.default_operating_conditions == "tt_025C_1v80"
    conditions = header.operating_conditions
    assert (conditions.voltage, conditions.temperature, conditions.process) == (1.8, 25.0, 1.0)
    assert conditions.tree_type == "balanced_tree"
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 1.5
    assert header.driver_waveform_name == "ramp"
    assert header.templates["del_1_7_7"].variables == ("input_net_transition", "total_output_net_capacitance")

    # Read again from the cache
    assert libheader.read_header(kit_liberty) is header


# Project header

def test_case_header_values():
    header = libheader.read_header(HEADER)
    assert header.name == "ugra_case_header"
    assert header.time_scale == 1e-12
    assert header.cap_scale == 1e-15
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (45.0, 55.0)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (48.0, 52.0)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (10.0, 20.0)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (90.0, 80.0)
    assert header.slew_derate_from_library == 0.5
    assert header.operating_conditions.voltage == 1.7
    assert header.driver_waveform_name is None


def test_header_without_slew_lower_rise():
    with pytest.raises(ValueError, match="slew_lower_threshold_pct_rise"):
        libheader.read_header(CASES / "header_no_slew_lower.lib")


@pytest.mark.parametrize("attribute", REQUIRED)
def test_each_threshold_is_required(tmp_path, attribute):
    text = HEADER.read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith(attribute + " ")]
    assert len(lines) == len(text.splitlines()) - 1
    path = tmp_path / "header.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match=attribute):
        libheader.read_header(path)


@pytest.mark.parametrize("name", ["time_unit", "voltage_map", "default_operating_conditions", "nom_voltage"])
def test_other_required_attributes(tmp_path, name):
    text = HEADER.read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith(name)]
    path = tmp_path / "header.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match=name):
        libheader.read_header(path)


# Limits

@pytest.mark.parametrize("value, passes", [("99.9", True), ("100.0", False), ("0.0", False), ("0.1", True)])
def test_threshold_range(tmp_path, value, passes):
    path = edited_header(tmp_path, "input_threshold_pct_fall : 55.0", f"input_threshold_pct_fall : {value}")
    if passes:
        assert libheader.read_header(path).input_threshold_pct_fall == float(value)
    else:
        with pytest.raises(ValueError, match="input_threshold_pct_fall"):
            libheader.read_header(path)


@pytest.mark.parametrize("lower, passes", [("79.9", True), ("80.0", False), ("80.1", False)])
def test_slew_lower_below_upper(tmp_path, lower, passes):
    path = edited_header(tmp_path, "slew_lower_threshold_pct_fall : 20.0", f"slew_lower_threshold_pct_fall : {lower}")
    if passes:
        assert libheader.read_header(path).slew_lower_threshold_pct_fall == float(lower)
    else:
        with pytest.raises(ValueError, match="slew_lower_threshold_pct_fall"):
            libheader.read_header(path)


@pytest.mark.parametrize("derate, passes", [("1.0", True), ("1.01", False), ("0.0", False), ("0.01", True)])
def test_derate_range(tmp_path, derate, passes):
    path = edited_header(tmp_path, "slew_derate_from_library : 0.5", f"slew_derate_from_library : {derate}")
    if passes:
        assert libheader.read_header(path).slew_derate_from_library == float(derate)
    else:
        with pytest.raises(ValueError, match="slew_derate_from_library"):
            libheader.read_header(path)


@pytest.mark.parametrize("old, new, name", [
    ('time_unit : "1ps"', 'time_unit : "1xs"', "time_unit"),
    ('time_unit : "1ps"', 'time_unit : "3ps"', "time_unit"),
    ('capacitive_load_unit (1, "ff")', 'capacitive_load_unit (1, "nf")', "capacitive_load_unit"),
])
def test_unknown_units(tmp_path, old, new, name):
    with pytest.raises(ValueError, match=name):
        libheader.read_header(edited_header(tmp_path, old, new))


def test_time_units():
    assert libheader.parse_time_unit("1ns") == 1e-9
    assert libheader.parse_time_unit("10ps") == pytest.approx(1e-11)
    assert libheader.parse_time_unit("100ps") == pytest.approx(1e-10)


# Missing and garbled files

def test_missing_file(tmp_path):
    path = tmp_path / "nothere.lib"
    with pytest.raises(FileNotFoundError, match="nothere.lib"):
        libheader.read_header(path)


@pytest.mark.parametrize("text", [
    'library ("broken") {\n    time_unit : "1ns"\n    capacitive_load_unit (1, "pf"\n',
    "",
    "this is not Liberty at all {{{",
    'library ("empty") {\n}\n',
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(ValueError):
        libheader.read_header(path)


def test_changed_file_is_read_again(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER.read_text())
    assert libheader.read_header(path).slew_derate_from_library == 0.5
    path.write_text(HEADER.read_text().replace("slew_derate_from_library : 0.5", "slew_derate_from_library : 0.75"))
    assert libheader.read_header(path).slew_derate_from_library == 0.75


# Kit cells

def test_inv_1(kit_liberty):
    clear_caches()
    start = time.perf_counter()
    cell = libheader.read_cell(kit_liberty, "sky130_fd_sc_hd__inv_1")
    elapsed = time.perf_counter() - start
    print(f"inv_1 read in {elapsed:.3f} s without a cache")
    assert elapsed < 3.0

    assert cell.area == 3.7536
    assert cell.cell_footprint == "sky130_fd_sc_hd__inv"
    assert {(pg.name, pg.pg_type) for pg in cell.pg_pins} == {
        ("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")}
    assert cell.pin("A").direction == "input" and not cell.pin("A").clock
    assert cell.pin("Y").direction == "output" and cell.pin("Y").function == "(!A)"

    (arc,) = cell.arcs
    assert (arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense, arc.when) == (
        "A", "Y", "combinational", "negative_unate", None)
    assert arc.grid_table == "cell_rise"
    assert len(arc.index_1) == 7 and len(arc.index_2) == 7
    assert arc.index_1[0] == pytest.approx(0.01e-9, rel=1e-12)
    assert arc.index_1[3] == pytest.approx(0.122474e-9, rel=1e-12)
    assert arc.index_1[-1] == pytest.approx(1.5e-9, rel=1e-12)
    assert arc.index_2[0] == pytest.approx(0.0005e-12, rel=1e-12)
    assert arc.index_2[-1] == pytest.approx(0.181284e-12, rel=1e-12)


def test_nand2_1(kit_liberty):
    cell = libheader.read_cell(kit_liberty, "sky130_fd_sc_hd__nand2_1")
    assert cell.area == 3.7536
    assert cell.pin("Y").function == "(!A) | (!B)"
    assert [(arc.related_pin, arc.timing_sense) for arc in cell.arcs] == [
        ("A", "negative_unate"), ("B", "negative_unate")]
    for arc in cell.arcs:
        assert arc.index_1[0] == pytest.approx(0.01e-9, rel=1e-12)
        assert arc.index_1[-1] == pytest.approx(1.5e-9, rel=1e-12)
        assert arc.index_2[0] == pytest.approx(0.0005e-12, rel=1e-12)
        assert arc.index_2[1] == pytest.approx(0.00131655e-12, rel=1e-12)
        assert arc.index_2[-1] == pytest.approx(0.166636e-12, rel=1e-12)


def test_flip_flop_grids(kit_liberty):
    cell = libheader.read_cell(kit_liberty, "sky130_fd_sc_hd__dfxtp_1")
    assert cell.pin("CLK").clock
    by_type = {arc.timing_type: arc for arc in cell.arcs}
    setup = by_type["setup_rising"]
    assert setup.grid_table == "rise_constraint"
    assert setup.variables == ("related_pin_transition", "constrained_pin_transition")
    assert len(setup.index_1) == 3 and setup.index_2[0] == pytest.approx(0.01e-9)
    width = by_type["min_pulse_width"]
    assert width.variables == ("related_pin_transition",) and width.index_2 == ()
    assert by_type["rising_edge"].related_pin == "CLK"


CASE_CELL = """
    cell ("case_inv") {
        area : 2.5;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("case_delay_3x3") {
                    index_1 ("10, 100, 1000");
                    index_2 ("1, 10, 100");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
}
"""


def library_with_cell(tmp_path, cell_text):
    text = HEADER.read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "cell.lib"
    path.write_text(text[:-1] + cell_text)
    return path


def test_case_cell_in_picoseconds(tmp_path):
    cell = libheader.read_cell(library_with_cell(tmp_path, CASE_CELL), "case_inv")
    (arc,) = cell.arcs
    assert arc.timing_type == "combinational"
    assert arc.index_1 == pytest.approx((10e-12, 100e-12, 1000e-12))
    assert arc.index_2 == pytest.approx((1e-15, 10e-15, 100e-15))


@pytest.mark.parametrize("old, new, text", [
    ("        }\n    }\n}", "        }\n}", "not closed after the cell"),
    ("            }\n        }\n    }\n}", "            }\n}", "unbalanced braces"),
    ('("case_delay_3x3")', '("case_delay_4x4")', "case_delay_4x4"),
    ('index_2 ("1, 10, 100");', 'index_2 ("1, ten, 100");', "could not convert"),
    ("direction : input;", "", "direction"),
    ('related_pin : "A";', "", "related_pin"),
    ("area : 2.5;", "", "area"),
])
def test_garbled_cell(tmp_path, old, new, text):
    assert old in CASE_CELL
    path = library_with_cell(tmp_path, CASE_CELL.replace(old, new))
    with pytest.raises(ValueError, match=text):
        libheader.read_cell(path, "case_inv")


def test_unknown_cell(kit_liberty):
    with pytest.raises(KeyError, match="sky130_fd_sc_hd__nocell_1"):
        libheader.read_cell(kit_liberty, "sky130_fd_sc_hd__nocell_1")
