"""Kit median tests"""

from pathlib import Path

import numpy as np
import pytest

from ugra.checks import kitmedian
from ugra.checks.kitmedian import RELATIVE, SCALED, Entry, KitMedianError, Median, entry_errors, kit_median

CASES = Path(__file__).parent / "cases" / "kitmedian"
HAND_KIT = CASES / "hand_kit.lib"
HAND_WRITTEN = CASES / "hand_written.lib"
CONSTRAINTS = Path(__file__).parent / "cases" / "pocv" / "ugra_ci_constraints.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def edited(tmp_path, old, new):
    text = HAND_WRITTEN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# Entry errors

def test_three_entries_by_hand():
    # |110 - 100| / 100, |190 - 200| / 200 and |500 - 400| / 400 are 10%, 5% and 25%
    errors = entry_errors([110e-12, 190e-12, 500e-12], [100e-12, 200e-12, 400e-12], RELATIVE)
    print(f"relative errors {errors}")
    assert errors == pytest.approx([10, 5, 25])
    assert float(np.median(errors)) == pytest.approx(10)

    # Over the largest magnitude, |-100|: 10%, 20% and 10%, median 10%
    errors = entry_errors([-30e-12, 30e-12, -110e-12], [-40e-12, 10e-12, -100e-12], SCALED)
    print(f"scaled errors {errors}")
    assert errors == pytest.approx([10, 20, 10])
    assert float(np.median(errors)) == pytest.approx(10)


@pytest.mark.parametrize("kit", [[-100e-12, 50e-12], [50e-12, -100e-12]])
def test_largest_magnitude_in_both_orders(kit):
    written = [value + 10e-12 for value in kit]
    assert entry_errors(written, kit, SCALED) == pytest.approx([10, 10])


@pytest.mark.parametrize("written, kit, message", [
    ([1e-12, 2e-12], [1e-12, 0.0], "kit entry of 0"),
    ([1e-12, float("nan")], [1e-12, 2e-12], "not a number"),
    ([1e-12], [1e-12, 2e-12], "shape"),
])
def test_undefined_error_fails(written, kit, message):
    with pytest.raises(KitMedianError, match=message):
        entry_errors(written, kit, RELATIVE)


def test_scaled_error_of_an_all_zero_table_fails():
    with pytest.raises(KitMedianError, match="kit entry of 0"):
        entry_errors([1e-12, 2e-12], [0.0, 0.0], SCALED)


def entries(errors):
    return [Entry("hold_rising", "rise_constraint", (0, k), 0.0, 1.0, error) for k, error in enumerate(errors)]


@pytest.mark.parametrize("errors, largest", [([30.0, 10.0, 20.0], (0, 0)), ([10.0, 20.0, 30.0], (0, 2))])
def test_largest_error_in_both_orders(errors, largest):
    median = Median("hold_rising", SCALED, entries(errors))
    print(median.line())
    assert median.largest.index == largest and median.median_pct == pytest.approx(20)


# Whole libraries

def test_hand_libraries():
    result = kit_median(HAND_WRITTEN, HAND_KIT, FLOP)
    for line in result.lines():
        print(line)
    assert result.passed
    assert result.kinds["setup_rising"].median_pct == pytest.approx(7.5)
    assert result.kinds["hold_rising"].median_pct == pytest.approx(10)
    assert result.kinds["min_pulse_width"].median_pct == pytest.approx(10)
    assert result.kinds["min_pulse_width"].median_difference_s == pytest.approx(22.5e-12)
    assert len(result.combined.entries) == 18 and result.combined.median_pct == pytest.approx(15)
    assert "as signoff's kit_median_error_tt_constraints_pct is on tables that keep the kit's grids" in \
        result.lines()[-1]


def test_hand_libraries_swapped_give_other_figures():
    result = kit_median(HAND_KIT, HAND_WRITTEN, FLOP)
    assert result.kinds["min_pulse_width"].median_pct != pytest.approx(10)


@pytest.mark.parametrize("old, new", [
    ('index_1 ("0.01, 0.5, 1.5");\n                    values ("0.11, 0.19, 0.5");',
     'index_1 ("0.01, 0.6, 1.5");\n                    values ("0.11, 0.19, 0.5");'),
    ('index_2 ("0.01, 0.5, 1.5");\n                    values ("0.12, 0.33, 0.026");',
     'index_2 ("0.01, 0.5, 1.4");\n                    values ("0.12, 0.33, 0.026");'),
    ('index_2 ("0.01, 0.5, 1.5");\n                    values ("0.12, 0.33, 0.026");',
     'index_2 ("0.01, 0.5");\n                    values ("0.12, 0.33");'),
])
def test_indices_that_differ_fail(tmp_path, old, new):
    with pytest.raises(KitMedianError, match="does not hold the kit's") as error:
        kit_median(edited(tmp_path, old, new), HAND_KIT, FLOP)
    print(error.value)


@pytest.mark.parametrize("old, new", [
    # A refined pulse-width grid, its added entry far from every kit value
    ('index_1 ("0.01, 0.5, 1.5");\n                    values ("0.11, 0.19, 0.5");',
     'index_1 ("0.01, 0.25, 0.5, 1.0, 1.5");\n                    values ("0.11, 9.0, 0.19, 9.0, 0.5");'),
    # A refined setup grid, its added entries in both axes and in the last interval
    ('index_1 ("0.5");\n                    index_2 ("0.01, 0.5, 1.5");\n                    values ("0.11, 0.18, -0.04");',
     'index_1 ("0.5, 1.0");\n                    index_2 ("0.01, 0.5, 1.0, 1.5");\n'
     '                    values ("0.11, 0.18, 9.0, -0.04", "9.0, 9.0, 9.0, 9.0");'),
])
def test_refined_grid_is_judged_at_the_kit_indices(tmp_path, old, new):
    result = kit_median(edited(tmp_path, old, new), HAND_KIT, FLOP)
    print(result.lines()[-1])
    assert result.kinds["setup_rising"].median_pct == pytest.approx(7.5)
    assert result.kinds["min_pulse_width"].median_pct == pytest.approx(10)
    assert len(result.combined.entries) == 18 and result.combined.median_pct == pytest.approx(15)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "has no hold_rising rise_constraint"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", "has no min_pulse_width"),
    ('fall_constraint ("ugra_constraint_3")', 'fall_transition ("ugra_constraint_3")',
     "has no min_pulse_width fall_constraint"),
])
def test_missing_table_fails(tmp_path, old, new, message):
    with pytest.raises(KitMedianError, match=message) as error:
        kit_median(edited(tmp_path, old, new), HAND_KIT, FLOP)
    print(error.value)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(KitMedianError, match="cannot read"):
        kit_median(edited(tmp_path, 'values ("0.11, 0.18, -0.04");', 'values ("0.11, 0.1B, -0.04");'), HAND_KIT, FLOP)


def test_missing_library_or_cell_fails(tmp_path):
    with pytest.raises(KitMedianError):
        kit_median(tmp_path / "absent.lib", HAND_KIT, FLOP)
    with pytest.raises(KitMedianError):
        kit_median(HAND_WRITTEN, HAND_KIT, "sky130_fd_sc_hd__dfxtp_2")


def test_kit_zero_fails(tmp_path):
    text = HAND_KIT.read_text().replace('values ("-0.08, 0.005, -0.2");', 'values ("-0.08, 0, -0.2");')
    kit = tmp_path / "zero_kit.lib"
    kit.write_text(text)
    with pytest.raises(KitMedianError, match="kit entry of 0"):
        kit_median(HAND_WRITTEN, kit, FLOP)


def test_test_library_against_the_kit():
    from ugra.kit.kit import open_kit
    result = kit_median(CONSTRAINTS, open_kit().tt_liberty, FLOP)
    for line in result.lines():
        print(line)
    assert [len(median.entries) for median in result.kinds.values()] == [18, 18, 6]
    # signoff 1.6c gave kit_median_error_tt_constraints_pct = 34.777 for this
    # library's sky130_fd_sc_hd__dfxtp_1 alone
    assert result.combined.median_pct == pytest.approx(34.777, abs=0.0005)


def test_kinds_and_definitions_agree():
    assert set(kitmedian.KIND_DEFINITIONS) == set(kitmedian.KINDS)
    assert set(kitmedian.KIND_DEFINITIONS.values()) <= set(kitmedian.DEFINITIONS)
