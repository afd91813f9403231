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


# Constraint tables

CONSTRAINTS = POCV_CASES / "ugra_ci_constraints.lib"
SETUP_NORMAL = POCV_CASES / "dfxtp_1_setup_normal_report.txt"
SETUP_SCALAR = POCV_CASES / "dfxtp_1_setup_scalar_report.txt"
SETUP_TWO_IS = POCV_CASES / "dfxtp_1_setup_normal_report_two_is.txt"
SETUP_GARBLED = POCV_CASES / "dfxtp_1_setup_normal_report_garbled.txt"


def edited(tmp_path, old, new, count=1):
    text = CONSTRAINTS.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def group_text(timing_type, name):
    """Text of one table group of the test library, from its name to its closing brace."""
    text = CONSTRAINTS.read_text()
    start = text.index(f"timing_type : {timing_type};")
    start = text.index(f"                {name} (", start)
    return text[start:text.index("                }\n", start) + 18]


def test_constraint_tables_read_in_seconds():
    constraints = pocv.read_constraints(CONSTRAINTS)
    assert sorted(constraints) == [("hold_rising", "fall"), ("hold_rising", "rise"),
                                   ("setup_rising", "fall"), ("setup_rising", "rise")]
    setup = constraints[("setup_rising", "fall")]
    assert setup.mean.values_s[0, 2] == pytest.approx(0.417e-9) and setup.mean.values_s[2, 0] == pytest.approx(0.035e-9)
    assert setup.mean.clock_slews_s == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
    assert setup.sigma.shape == (1, 1) and setup.point() == pytest.approx((0.5e-9, 0.5e-9))
    assert constraints[("hold_rising", "rise")].sigma.values_s[0, 0] == pytest.approx(0.0041e-9)


def test_constraint_table_interpolates_off_the_grid():
    # The clock slew lies in the first interval and the data slew in the last,
    # so a swapped axis gives another value
    table = pocv.read_constraints(CONSTRAINTS)[("setup_rising", "rise")].mean
    tx, ty = (0.255 - 0.01) / 0.49, (1.0 - 0.5) / 1.0
    expected = ((1 - tx) * (1 - ty) * 0.152 + tx * (1 - ty) * 0.121 + (1 - tx) * ty * 0.298 + tx * ty * 0.262) * 1e-9
    print(f"setup rise at 255 ps, 1000 ps: {table.at(0.255e-9, 1.0e-9) * 1e12:.3f} ps, hand {expected * 1e12:.3f} ps")
    assert table.at(0.255e-9, 1.0e-9) == pytest.approx(expected, rel=1e-12)
    assert table.at(1.0e-9, 0.255e-9) != pytest.approx(expected, rel=1e-3)


def test_read_back_gives_mean_plus_three_sigma_at_the_middle():
    items = {(item.timing_type, item.edge): item for item in pocv.read_back(CONSTRAINTS)}
    for item in items.values():
        print(item.line(3.0))
    assert items[("setup_rising", "rise")].pocv_s == pytest.approx((0.121 + 3 * 0.0062) * 1e-9, rel=1e-9)
    assert items[("setup_rising", "fall")].pocv_s == pytest.approx((0.197 + 3 * 0.0087) * 1e-9, rel=1e-9)
    assert items[("hold_rising", "fall")].pocv_s == pytest.approx((-0.127 + 3 * 0.0053) * 1e-9, rel=1e-9)


@pytest.mark.parametrize("timing_type, name, message", [
    ("setup_rising", "fall_constraint", "0 tables"),
    ("hold_rising", "rise_constraint", "0 tables"),
    ("setup_rising", "ocv_sigma_fall_constraint", "no late ocv_sigma_fall_constraint"),
    ("hold_rising", "ocv_sigma_rise_constraint", "no late ocv_sigma_rise_constraint"),
])
def test_missing_constraint_table_fails(tmp_path, timing_type, name, message):
    library = edited(tmp_path, group_text(timing_type, name), "")
    with pytest.raises(PocvCheckError, match=message) as error:
        pocv.read_back(library)
    print(error.value)


def test_missing_timing_group_fails(tmp_path):
    library = edited(tmp_path, "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(PocvCheckError, match="0 hold_rising groups"):
        pocv.read_back(library)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.0062");', 'values ("0.0O62");', "cannot parse|cannot be read"),
    ('"0.043, 0.121, 0.262", \\', '"0.043, 0.121", \\', "cannot parse|cannot be read|values for a 3 x 3 grid"),
    ('values ("0.0087");', 'values ("0");', "not positive"),
    ('values ("0.0053");', 'values ("-0.0053");', "not positive"),
    ('values ("0.0041");', 'values ("nan");', "not a number|cannot"),
])
def test_garbled_constraint_value_fails(tmp_path, old, new, message):
    with pytest.raises(PocvCheckError, match=message) as error:
        pocv.read_back(edited(tmp_path, old, new))
    print(error.value)


SIGMA_INDEX = ('ocv_sigma_rise_constraint ("ugra_constraint_1x1") {\n                    sigma_type : "early_and_late";\n'
               '                    index_1 ("0.5");')


def test_sigma_off_the_grid_fails(tmp_path):
    library = edited(tmp_path, SIGMA_INDEX, SIGMA_INDEX.replace('"0.5"', '"0.3"'), count=2)
    with pytest.raises(PocvCheckError, match="not a point of the grid"):
        pocv.read_back(library)


def test_sigma_at_another_grid_point_is_read_there(tmp_path):
    library = edited(tmp_path, SIGMA_INDEX, SIGMA_INDEX.replace('"0.5"', '"0.01"'), count=2)
    items = pocv.read_back(library)
    for item in items:
        print(item.line(3.0))
    rise = [item for item in items if item.edge == "rise"]
    assert rise and all(item.clock_slew_s == pytest.approx(10e-12) for item in rise)
    assert all(item.clock_slew_s == pytest.approx(500e-12) for item in items if item.edge == "fall")


def test_swapped_template_variables_fail(tmp_path):
    old = ("variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;\n"
           "        index_1 (\"1, 2, 3\");")
    new = ("variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;\n"
           "        index_1 (\"1, 2, 3\");")
    with pytest.raises(PocvCheckError, match="template variables"):
        pocv.read_back(edited(tmp_path, old, new))


def test_missing_library_fails_the_read_back(tmp_path):
    with pytest.raises(PocvCheckError, match="no Liberty library"):
        pocv.read_back(tmp_path / "absent.lib")


# OpenSTA setup report

def test_setup_report_parses():
    reports = pocv.parse_setup_report(SETUP_NORMAL.read_text(), "normal", 3.0)
    for report in reports.values():
        print(report)
    assert reports["rise"].setup_s == pytest.approx(208.25e-12, abs=1e-18)
    assert reports["fall"].setup_s == pytest.approx(305.25e-12, abs=1e-18)
    assert reports["fall"].clock_slew_s == pytest.approx(0.255e-9) and reports["fall"].data_slew_s == pytest.approx(1e-9)


def test_garbled_setup_report_line_fails():
    with pytest.raises(PocvCheckError, match="cannot read OpenSTA setup rise line: -0.2O8250") as error:
        pocv.parse_setup_report(SETUP_GARBLED.read_text(), "normal", 3.0)
    print(error.value)


def setup_section(text, edge, old, new):
    begin, end = text.index(f"ugra_setup_{edge}_begin"), text.index(f"ugra_setup_{edge}_end")
    assert old in text[begin:end], old
    return text[:begin] + text[begin:end].replace(old, new, 1) + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("ugra_setup_fall_end\n", ""), "no complete setup fall section"),
    (lambda t: t.replace("ugra_pocv_mode normal quantile 3.0\n", ""), "no POCV mode line"),
    (lambda t: setup_section(t, "rise", "library setup time", "library hold time"), "cannot read"),
    (lambda t: setup_section(t, "fall", "                          -0.305250    1.694750   library setup time\n", ""),
     "0 'setup'"),
    (lambda t: setup_section(t, "rise", "-0.208250    1.791750", "-0.208250    1.791760"), "times disagree"),
    (lambda t: setup_section(t, "fall", "Path Type: max", "Path Type: min"), "heading"),
    (lambda t: setup_section(t, "rise", "^ u1/D", "v u1/D"), "cannot read OpenSTA setup rise line"),
    (lambda t: setup_section(t, "rise", "0.255000    2.000000    2.000000", "0.256000    2.000000    2.000000"),
     "clock slews"),
    (lambda t: setup_section(t, "fall", "Startpoint:", "No paths found.\nStartpoint:"), "no setup fall path"),
])
def test_damaged_setup_report_fails(change, message):
    text = change(SETUP_NORMAL.read_text())
    assert text != SETUP_NORMAL.read_text()
    with pytest.raises(PocvCheckError, match=message) as error:
        pocv.parse_setup_report(text, "normal", 3.0)
    print(error.value)


def test_setup_report_in_another_mode_fails():
    with pytest.raises(PocvCheckError, match="not scalar"):
        pocv.parse_setup_report(SETUP_NORMAL.read_text(), "scalar", 3.0)


# Setup verdict

def judged(edge, report_path):
    constraints = pocv.read_constraints(CONSTRAINTS)
    normal = pocv.parse_setup_report(report_path.read_text(), "normal", 3.0)[edge]
    scalar = pocv.parse_setup_report(SETUP_SCALAR.read_text(), "scalar", 3.0)[edge]
    constraint = constraints[("setup_rising", edge)]
    mean = constraint.mean.at(normal.clock_slew_s, normal.data_slew_s)
    sigma = constraint.sigma.at(normal.clock_slew_s, normal.data_slew_s)
    return pocv.judge_setup(edge, normal.clock_slew_s, normal.data_slew_s, mean, sigma, normal.setup_s,
                            scalar.setup_s, 3.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_of_opensta_3_1_0_lacks_its_sigma(edge):
    item = judged(edge, SETUP_NORMAL)
    print(item.line(3.0))
    assert item.status == "sigma left out" and not item.passed
    assert item.line(3.0).startswith("MISS") and "left the library's ocv_sigma" in item.line(3.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_with_the_sigma_read_passes(edge):
    # This report came from the test library with the constraint sigma renamed
    # ocv_sigma_{rise,fall}_constraiint, which OpenSTA 3.1.0 reads
    item = judged(edge, SETUP_TWO_IS)
    print(item.line(3.0))
    assert item.passed


MEAN, SIGMA = 200e-12, 6e-12
EXPECTED = MEAN + 3 * SIGMA  # 218 ps, so 0.5% allows 1.09 ps


@pytest.mark.parametrize("reported, status", [
    (EXPECTED + 1.08e-12, "pass"), (EXPECTED + 1.10e-12, "miss"),
    (EXPECTED - 1.08e-12, "pass"), (EXPECTED - 1.10e-12, "miss"),
    (MEAN, "sigma left out"), (MEAN + 0.99e-12, "sigma left out"), (MEAN + 1.02e-12, "miss"),
])
def test_setup_tolerance_at_the_limit(reported, status):
    item = pocv.judge_setup("rise", 0.25e-9, 1e-9, MEAN, SIGMA, reported, MEAN, 3.0)
    print(item.line(3.0))
    assert item.status == status


def test_setup_with_a_scalar_miss_fails():
    assert pocv.judge_setup("fall", 0.25e-9, 1e-9, MEAN, SIGMA, EXPECTED, MEAN + 1.02e-12, 3.0).status == "miss"


def test_setup_sigma_inside_the_tolerance_is_undecided():
    item = pocv.judge_setup("rise", 0.25e-9, 1e-9, MEAN, 0.3e-12, MEAN + 0.9e-12, MEAN, 3.0)
    assert item.status == "undecided" and not item.passed


def test_setup_with_a_missing_number_fails():
    with pytest.raises(PocvCheckError):
        pocv.judge_setup("rise", 0.25e-9, 1e-9, MEAN, SIGMA, float("nan"), MEAN, 3.0)


# Pending row

TOOL_REASON = "tool: OpenSTA 3.1.0 reads the constraint sigma only as ocv_sigma_{rise,fall}_constraiint"


def setup_items(*statuses):
    return [pocv.SetupItem(edge, 0.25e-9, 1e-9, MEAN, SIGMA, EXPECTED, MEAN, MEAN, 1.09e-12, status, {})
            for edge, status in zip(("rise", "fall"), statuses)]


@pytest.mark.parametrize("statuses, reason, problem", [
    (("sigma left out", "sigma left out"), TOOL_REASON, None),
    (("sigma left out", "sigma left out"), None, "holds no row pocv:setup_constraint_sigma"),
    (("sigma left out", "pass"), "OpenSTA leaves it out", "starts with 'tool:'"),
    (("pass", "pass"), TOOL_REASON, "must be removed"),
    (("pass", "pass"), None, None),
    (("sigma left out", "miss"), TOOL_REASON, "no pending row can hold"),
    (("undecided", "sigma left out"), TOOL_REASON, "no pending row can hold"),
])
def test_pending_row_holds_only_the_left_out_sigma(tmp_path, statuses, reason, problem):
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:compare   ugra compare is not built\n"
                       + (f"{pocv.SETUP_ROW}   {reason}\n" if reason else ""))
    problems = pocv.hold_setup(setup_items(*statuses), pocv.setup_row(pending), pending)
    print(problems)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PocvCheckError, match="does not exist"):
        pocv.setup_row(tmp_path / "absent")


# OpenSTA setup runs

def two_is_library(tmp_path):
    # Give each constraint sigma a copy under the name that OpenSTA 3.1.0 reads
    text = CONSTRAINTS.read_text()
    for timing_type in pocv.CONSTRAINT_TYPES:
        for edge in ("rise", "fall"):
            group = group_text(timing_type, f"ocv_sigma_{edge}_constraint")
            start = text.index(f"timing_type : {timing_type};")
            start = text.index(group, start)
            copy = group.replace(f"ocv_sigma_{edge}_constraint", f"ocv_sigma_{edge}_constraiint")
            text = text[:start] + group + copy + text[start + len(group):]
    path = tmp_path / "two_is.lib"
    path.write_text(text)
    return path


@pytest.mark.slow
def test_opensta_setup_lacks_its_sigma(tmp_path):
    items = pocv.check_setup(CONSTRAINTS, tmp_path / "run")
    assert [item.status for item in items] == ["sigma left out", "sigma left out"]
    for item in items:
        assert item.reported_s == pytest.approx(item.mean_s, abs=0.01e-12)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA 3.1.0 reads the constraint sigma only as "
                                       "ocv_sigma_{rise,fall}_constraiint and gives the mean setup time in POCV mode")
def test_opensta_setup_is_mean_plus_three_sigma(tmp_path):
    items = pocv.check_setup(CONSTRAINTS, tmp_path / "run")
    assert all(item.passed for item in items)


@pytest.mark.slow
def test_opensta_setup_with_the_sigma_under_two_is_passes(tmp_path):
    items = pocv.check_setup(two_is_library(tmp_path), tmp_path / "run")
    for item in items:
        print(item.line(3.0))
    assert all(item.passed for item in items)
    # The hand value of the rise table at 255 ps and 1000 ps is 208.25 ps
    assert items[0].mean_s == pytest.approx(208.25e-12, rel=1e-9)
    assert items[0].reported_s == pytest.approx(208.25e-12 + 3 * 6.2e-12, abs=0.01e-12)


@pytest.mark.slow
@pytest.mark.parametrize("row, passed", [(True, True), (False, False)])
def test_whole_check_passes_only_with_the_pending_row(tmp_path, capsys, row, passed):
    pending = tmp_path / "pending"
    pending.write_text(f"{pocv.SETUP_ROW}   {TOOL_REASON}\n" if row else "unbuilt:compare   not built\n")
    result = pocv.check_library(CONSTRAINTS, tmp_path / "run", pending)
    lines = result.lines()
    print("\n".join(lines))
    assert result.passed is passed
    assert sum(line.startswith("MISS pocv setup") for line in lines) == 2
    assert sum(line.startswith("pass pocv read-back") for line in lines) == 4
    assert lines[-1].endswith("PASS" if passed else "FAIL")
