"""POCV read-back check tests"""

from pathlib import Path

import numpy as np
import pytest

from ugra.checks import pocv
from ugra.checks.pocv import Arc, PocvCheckError, bilinear, parse_pocv_report, read_arc, side_values, within_tolerance

POCV_CASES = Path(__file__).parent / "cases" / "pocv"
INV = "sky130_fd_sc_hd__inv_1"

# Four slews by five loads, so a swapped axis cannot pass
SLEWS = [0.01, 0.05, 0.2, 0.8]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.1]


def mean_model(slew, load, edge):
    offset = 0.012 if edge == "rise" else 0.009
    return offset + 0.21 * slew + 4.5 * load + 2.0 * slew * load + 0.05 * slew ** 2


def sigma_model(slew, load, edge):
    offset = 0.0008 if edge == "rise" else 0.0006
    return offset + 0.03 * slew + 0.25 * load + 0.4 * slew * load + 0.01 * slew ** 2


def table_text(model, edge, scale=1.0, transpose=False):
    grid = np.array([[model(s, c, edge) * scale for c in LOADS] for s in SLEWS])
    if transpose:
        grid = grid.T
    return ", \\\n".join('"' + ", ".join(f"{x:.7f}" for x in row) + '"' for row in grid)


def write_lvf_library(path, sigma=True, sigma_scale=1.0, sigma_type="early_and_late", transpose=False):
    template = ("total_output_net_capacitance", "input_net_transition") if transpose else \
        ("input_net_transition", "total_output_net_capacitance")
    first, second = (LOADS, SLEWS) if transpose else (SLEWS, LOADS)
    groups = []
    for edge in ("rise", "fall"):
        groups.append(f"        cell_{edge} (delay_template) {{\n"
                      f"          values ({table_text(mean_model, edge, transpose=transpose)});\n        }}\n")
        groups.append(f"        {edge}_transition (delay_template) {{\n"
                      f"          values ({table_text(mean_model, edge, 1.4, transpose)});\n        }}\n")
        if sigma:
            for name, scale in ((f"ocv_sigma_cell_{edge}", sigma_scale), (f"ocv_sigma_{edge}_transition", sigma_scale)):
                groups.append(f"        {name} (delay_template) {{\n          sigma_type : {sigma_type};\n"
                              f"          values ({table_text(sigma_model, edge, scale, transpose)});\n        }}\n")
    path.write_text(
        "library (ugra_lvf_test) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
        "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n"
        "  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
        "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n"
        "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
        "  slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n"
        "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n"
        "  slew_derate_from_library : 1;\n  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 1.8;\n"
        "  operating_conditions (tt_025C_1v80) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.8;\n  }\n"
        "  default_operating_conditions : tt_025C_1v80;\n"
        f"  lu_table_template (delay_template) {{\n    variable_1 : {template[0]};\n"
        f"    variable_2 : {template[1]};\n"
        f"    index_1 (\"{', '.join(map(str, first))}\");\n    index_2 (\"{', '.join(map(str, second))}\");\n  }}\n"
        f"  cell ({INV}) {{\n    area : 3.7536;\n"
        "    pin (A) {\n      direction : input;\n      capacitance : 0.0023;\n    }\n"
        "    pin (Y) {\n      direction : output;\n      function : \"!A\";\n"
        "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n"
        "        timing_type : combinational;\n" + "".join(groups) + "      }\n    }\n  }\n}\n")
    return path


# Interpolation

def test_bilinear_in_the_last_interval_of_both_axes():
    index_1, index_2 = [0.01, 0.05, 0.2, 0.6], [0.001, 0.004, 0.02]
    values = [[0.010, 0.020, 0.050],
              [0.030, 0.045, 0.080],
              [0.110, 0.300, 0.500],
              [0.250, 0.700, 1.100]]
    # x = 0.45 is 0.625 of the way from 0.2 to 0.6, y = 0.012 half way from 0.004 to 0.02
    expected = 0.375 * 0.5 * 0.300 + 0.625 * 0.5 * 0.700 + 0.375 * 0.5 * 0.500 + 0.625 * 0.5 * 1.100
    value = bilinear(index_1, index_2, values, 0.45, 0.012)
    print(f"last interval {value} against {expected}")
    assert value == pytest.approx(0.7125, abs=1e-12) and expected == pytest.approx(0.7125, abs=1e-12)


def test_bilinear_in_the_first_interval_of_both_axes():
    index_1, index_2 = [0.01, 0.05, 0.2, 0.6], [0.001, 0.004, 0.02]
    values = [[0.010, 0.020, 0.050],
              [0.030, 0.045, 0.080],
              [0.110, 0.300, 0.500],
              [0.250, 0.700, 1.100]]
    # x = 0.02 is 0.25 of the way from 0.01 to 0.05, y = 0.003 two thirds from 0.001 to 0.004
    expected = 0.75 / 3 * 0.010 + 0.25 / 3 * 0.030 + 0.75 * 2 / 3 * 0.020 + 0.25 * 2 / 3 * 0.045
    assert bilinear(index_1, index_2, values, 0.02, 0.003) == pytest.approx(expected, abs=1e-12)


def test_bilinear_reproduces_a_bilinear_surface_off_the_grid():
    index_1, index_2 = np.array([0.01, 0.05, 0.2, 0.8]), np.array([0.0005, 0.002, 0.008, 0.03, 0.1])
    surface = lambda x, y: 0.02 + 0.3 * x + 5.0 * y + 7.0 * x * y
    values = surface(index_1[:, None], index_2[None, :])
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(corners)) == 4
    for x, y in ((0.03, 0.001), (0.5, 0.06), (0.1, 0.05)):
        assert bilinear(index_1, index_2, values, x, y) == pytest.approx(surface(x, y), rel=1e-12)


# Tolerance

@pytest.mark.parametrize("reported, expected, passed", [
    (100.49e-12, 100e-12, True),
    (100.51e-12, 100e-12, False),
    (99.51e-12, 100e-12, True),
    (99.49e-12, 100e-12, False),
    (10.09e-12, 10e-12, True),
    (10.11e-12, 10e-12, False),
    (9.91e-12, 10e-12, True),
    (9.89e-12, 10e-12, False),
])
def test_tolerance_at_the_limit(reported, expected, passed):
    difference, allowed, verdict = within_tolerance(reported, expected)
    print(f"reported {reported} expected {expected} difference {difference:.3e} allowed {allowed:.3e}")
    assert verdict is passed


def test_tolerance_with_a_missing_number_fails():
    with pytest.raises(PocvCheckError):
        within_tolerance(float("nan"), 50e-12)


# Report

def inverter_arc():
    return Arc(INV, "A", "Y", ["A"], "!A", {})


def test_report_parses():
    text = (POCV_CASES / "inv_1_normal_report.txt").read_text()
    arcs = parse_pocv_report(text, inverter_arc(), "normal", 3.0)
    print({edge: arc.delay_s for edge, arc in arcs.items()})
    assert arcs["rise"].delay_s == pytest.approx(51.877e-12, abs=1e-18)
    assert arcs["fall"].delay_s == pytest.approx(29.809e-12, abs=1e-18)
    assert arcs["rise"].row.endswith("^ u1/Y (sky130_fd_sc_hd__inv_1)")


def test_garbled_report_fails():
    with pytest.raises(PocvCheckError):
        parse_pocv_report((POCV_CASES / "inv_1_normal_report_garbled.txt").read_text(), inverter_arc(), "normal", 3.0)


def test_report_in_another_mode_fails():
    text = (POCV_CASES / "inv_1_normal_report.txt").read_text()
    with pytest.raises(PocvCheckError):
        parse_pocv_report(text, inverter_arc(), "scalar", 3.0)
    with pytest.raises(PocvCheckError):
        parse_pocv_report(text, inverter_arc(), "normal", 2.0)


def test_report_without_a_fall_section_fails():
    text = (POCV_CASES / "inv_1_normal_report.txt").read_text()
    with pytest.raises(PocvCheckError):
        parse_pocv_report(text[:text.index("ugra_fall_begin")], inverter_arc(), "normal", 3.0)


# Library reading

def test_tables_read_in_seconds_at_the_written_values(tmp_path):
    arc = read_arc(write_lvf_library(tmp_path / "lvf.lib"), INV)
    slew, load = 0.2, 0.008
    assert arc.tables["cell_rise"].at(slew * 1e-9, load * 1e-12) == \
        pytest.approx(mean_model(slew, load, "rise") * 1e-9, rel=1e-6)
    assert arc.tables["ocv_sigma_cell_fall"].at(slew * 1e-9, load * 1e-12) == \
        pytest.approx(sigma_model(slew, load, "fall") * 1e-9, rel=1e-6)


def test_template_with_load_first_is_transposed(tmp_path):
    straight = read_arc(write_lvf_library(tmp_path / "a.lib"), INV)
    swapped = read_arc(write_lvf_library(tmp_path / "b.lib", transpose=True), INV)
    for name in ("cell_rise", "ocv_sigma_cell_rise"):
        assert np.allclose(straight.tables[name].values_s, swapped.tables[name].values_s)
        assert np.allclose(straight.tables[name].slews_s, swapped.tables[name].slews_s)


def test_library_without_sigma_tables_fails(tmp_path):
    with pytest.raises(PocvCheckError, match="ocv_sigma_cell_rise"):
        pocv.check_pocv(write_lvf_library(tmp_path / "nosigma.lib", sigma=False), tmp_path)


def test_library_with_early_sigma_only_fails(tmp_path):
    with pytest.raises(PocvCheckError, match="late"):
        read_arc(write_lvf_library(tmp_path / "early.lib", sigma_type="early"), INV)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PocvCheckError):
        pocv.check_pocv(tmp_path / "absent.lib", tmp_path)


@pytest.mark.parametrize("slew, load", [(0.05e-9, 0.004e-12), (0.1e-9, 0.008e-12), (1.0e-9, 0.004e-12)])
def test_point_on_or_off_the_table_fails(tmp_path, slew, load):
    with pytest.raises(PocvCheckError):
        pocv.check_pocv(write_lvf_library(tmp_path / "lvf.lib"), tmp_path, input_slew_s=slew, output_load_f=load)


def test_side_values_let_the_output_follow_the_pin():
    assert side_values(Arc("nand2", "A", "Y", ["A", "B"], "!(A&B)", {})) == {"B": 1}
    assert side_values(Arc("a21oi", "B1", "Y", ["A1", "A2", "B1"], "!((A1&A2)|B1)", {})) == {"A1": 0, "A2": 0}
    with pytest.raises(PocvCheckError):
        side_values(Arc("tie", "A", "Y", ["A", "B"], "B", {}))


# OpenSTA read-back

@pytest.mark.slow
def test_pocv_delay_is_mean_plus_three_sigma(tmp_path):
    result = pocv.check_pocv(write_lvf_library(tmp_path / "lvf.lib"), tmp_path / "run")
    assert result.passed
    for item in result.items:
        slew, load = item.input_slew_s * 1e9, item.output_load_f * 1e12
        assert slew not in SLEWS and load not in LOADS
        independent = mean_model(slew, load, item.edge) + 3 * sigma_model(slew, load, item.edge)
        print(f"{item.edge}: OpenSTA {item.reported_s * 1e12:.3f} ps, model surface {independent * 1e3:.3f} ps")
        # The tables hold a curved surface, so interpolation sits a little off it
        assert item.reported_s == pytest.approx(independent * 1e-9, rel=0.05)
        assert item.reported_s - item.scalar_s == pytest.approx(3 * item.sigma_s, rel=0.005, abs=0.1e-12)


@pytest.mark.slow
def test_pocv_in_the_last_interval(tmp_path):
    result = pocv.check_pocv(write_lvf_library(tmp_path / "lvf.lib"), tmp_path / "run",
                             input_slew_s=0.55e-9, output_load_f=0.07e-12)
    assert result.passed


@pytest.mark.slow
def test_sigma_inside_the_tolerance_is_undecided(tmp_path):
    result = pocv.check_pocv(write_lvf_library(tmp_path / "tiny.lib", sigma_scale=1e-3), tmp_path / "run")
    assert not result.passed
