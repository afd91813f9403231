"""Exposure check tests"""

import math

import numpy as np
import pandas as pd
import pytest
from scipy.stats import f as f_distribution

import ugra.checks.exposure as exposure
from ugra.stats import designs
from ugra.checks.exposure import (
    ExposureResult,
    compare_records,
    compare_sigmas,
    mismatch_vectors,
    ngspice_seed,
    sample_sigma,
)
from ugra.kit.kit import open_kit
from ugra.measure.benches import setup_cell

COUNT = 200
KIT_SIGMA = 4.2e-12


def bounds(ugra_count=COUNT, kit_count=COUNT):
    return (f_distribution.ppf(0.005, ugra_count - 1, kit_count - 1),
            f_distribution.ppf(0.995, ugra_count - 1, kit_count - 1))


def ugra_sigma_for(ratio):
    return KIT_SIGMA * math.sqrt(ratio)


def records(values_by_sample, figure="cell_fall", point=24, bench=0):
    rows = [(sample, bench, point, figure, value, "ok", "") for sample, value in values_by_sample.items()]
    return pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])


def both_figures(values, point=24):
    return pd.concat(
        [records(dict(enumerate(values)), "cell_fall", point), records(dict(enumerate(values * 0.6)), "cell_rise", point)],
        ignore_index=True,
    )


def normal_delays(seed, count=COUNT, mean=80e-12, sigma=KIT_SIGMA):
    return mean + sigma * np.random.Generator(np.random.PCG64(seed)).standard_normal(count)


# F-test bounds

def test_equal_sigmas_pass():
    result = compare_sigmas("cell_fall", KIT_SIGMA, COUNT, KIT_SIGMA, COUNT)
    print(result.line())
    assert result.passed
    assert result.variance_ratio == pytest.approx(1.0)


def test_bounds_match_f_quantiles():
    lower, upper = bounds()
    result = compare_sigmas("cell_fall", KIT_SIGMA, COUNT, KIT_SIGMA, COUNT)
    assert result.lower == pytest.approx(lower, rel=1e-12)
    assert result.upper == pytest.approx(upper, rel=1e-12)
    assert 0.69 < lower < 0.70 and 1.44 < upper < 1.45


def test_unequal_counts_take_ugra_degrees_first():
    result = compare_sigmas("cell_fall", KIT_SIGMA, 50, KIT_SIGMA, 200)
    assert result.lower == pytest.approx(f_distribution.ppf(0.005, 199, 49), rel=1e-12)
    assert result.upper == pytest.approx(f_distribution.ppf(0.995, 199, 49), rel=1e-12)


@pytest.mark.parametrize("side, factor, passes", [
    ("upper", 1.0 - 1e-6, True),
    ("upper", 1.0 + 1e-6, False),
    ("lower", 1.0 + 1e-6, True),
    ("lower", 1.0 - 1e-6, False),
])
def test_ratio_at_each_bound(side, factor, passes):
    lower, upper = bounds()
    ratio = (upper if side == "upper" else lower) * factor
    result = compare_sigmas("cell_fall", KIT_SIGMA, COUNT, ugra_sigma_for(ratio), COUNT)
    print(result.line())
    assert result.passed is passes


@pytest.mark.parametrize("larger", ["ugra", "kit"])
def test_ratio_just_outside_in_both_orders(larger):
    lower, upper = bounds()

    # Put the larger sigma on either side, just past the bound that side reaches
    if larger == "ugra":
        kit_sigma, ugra_sigma = KIT_SIGMA, KIT_SIGMA * math.sqrt(upper * 1.001)
    else:
        kit_sigma, ugra_sigma = KIT_SIGMA, KIT_SIGMA * math.sqrt(lower * 0.999)
    result = compare_sigmas("cell_rise", kit_sigma, COUNT, ugra_sigma, COUNT)
    print(result.line())
    assert not result.passed
    assert ("above" if larger == "ugra" else "below") in result.reason


@pytest.mark.parametrize("kit_sigma, ugra_sigma", [
    (KIT_SIGMA, 0.0),
    (0.0, KIT_SIGMA),
    (KIT_SIGMA, -KIT_SIGMA),
    (-KIT_SIGMA, KIT_SIGMA),
    (KIT_SIGMA, math.nan),
    (math.nan, KIT_SIGMA),
    (KIT_SIGMA, math.inf),
    (math.inf, KIT_SIGMA),
    (0.0, 0.0),
])
def test_sigma_not_positive_and_finite_fails(kit_sigma, ugra_sigma):
    result = compare_sigmas("cell_fall", kit_sigma, COUNT, ugra_sigma, COUNT)
    print(result.line())
    assert not result.passed
    assert "not positive and finite" in result.reason


@pytest.mark.parametrize("kit_count, ugra_count", [(1, COUNT), (COUNT, 1), (0, 0), (COUNT, 2.5)])
def test_too_few_samples_fail(kit_count, ugra_count):
    result = compare_sigmas("cell_fall", KIT_SIGMA, kit_count, KIT_SIGMA, ugra_count)
    assert not result.passed
    assert "below 2" in result.reason


@pytest.mark.parametrize("level", [0.0, 1.0, -0.5, 1.5])
def test_bad_level_is_refused(level):
    with pytest.raises(ValueError):
        compare_sigmas("cell_fall", KIT_SIGMA, COUNT, KIT_SIGMA, COUNT, level)


# Records

def test_sample_sigma_matches_numpy():
    values = normal_delays(3)
    assert sample_sigma(values) == pytest.approx(np.std(values, ddof=1), rel=1e-12)
    assert math.isnan(sample_sigma(values[:1]))


def test_records_from_the_same_distribution_pass():
    kit = both_figures(normal_delays(1))
    ugra = both_figures(normal_delays(2))
    comparisons, failures = compare_records(kit, ugra, [0], 24, list(range(COUNT)))
    for comparison in comparisons:
        print(comparison.line())
    assert failures == []
    assert [c.label for c in comparisons] == ["cell_fall", "cell_rise"]
    assert all(c.passed for c in comparisons)


def test_reused_parameters_fail():
    # One sample's parameters reused for every sample gives one delay over and over
    kit = both_figures(normal_delays(1))
    ugra = both_figures(np.full(COUNT, 80.3e-12))
    comparisons, failures = compare_records(kit, ugra, [0], 24, list(range(COUNT)))
    result = ExposureResult("sky130_fd_sc_hd__inv_1", (3, 3), COUNT, 11, comparisons, failures)
    print("\n".join(result.lines()))
    assert failures == []
    assert not result.passed
    assert all("ugra sigma 0.0" in c.reason for c in comparisons)


def test_failed_sample_fails_and_is_listed():
    kit = both_figures(normal_delays(1))
    ugra = both_figures(normal_delays(2))
    ugra.loc[(ugra["sample"] == 7) & (ugra["figure"] == "cell_fall"), ["status", "reason", "value"]] = \
        ["failed", "out of interval", math.nan]
    comparisons, failures = compare_records(kit, ugra, [0], 24, list(range(COUNT)))
    result = ExposureResult("sky130_fd_sc_hd__inv_1", (3, 3), COUNT, 11, comparisons, failures)
    print("\n".join(result.lines()))
    assert not result.passed
    assert len(failures) == 1
    assert "ugra sample 7" in failures[0] and "out of interval" in failures[0]
    assert "failed or missing samples: 1" in result.lines()[-2]
    assert "failed samples 1: FAIL" in result.line()


def test_missing_sample_fails():
    kit = both_figures(normal_delays(1))
    kit = kit[kit["sample"] != 120]
    comparisons, failures = compare_records(kit, both_figures(normal_delays(2)), [0], 24, list(range(COUNT)))
    assert not ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures).passed
    assert failures == ["kit sample 120 bench 0 point 24 cell_fall: 0 records",
                        "kit sample 120 bench 0 point 24 cell_rise: 0 records"]


def test_duplicate_sample_fails():
    kit = both_figures(normal_delays(1))
    kit = pd.concat([kit, kit.iloc[:1]], ignore_index=True)
    comparisons, failures = compare_records(kit, both_figures(normal_delays(2)), [0], 24, list(range(COUNT)))
    assert not ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures).passed
    assert failures == ["kit sample 0 bench 0 point 24 cell_fall: 2 records"]


def test_missing_figure_fails():
    kit = both_figures(normal_delays(1))
    kit = kit[kit["figure"] != "cell_rise"]
    comparisons, failures = compare_records(kit, both_figures(normal_delays(2)), [0], 24, list(range(COUNT)))
    result = ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures)
    print("\n".join(result.lines()))
    assert not result.passed
    assert len(failures) == COUNT
    assert not comparisons[1].passed


def test_garbled_value_fails():
    kit = both_figures(normal_delays(1)).astype({"value": object})
    kit.loc[3, "value"] = "8.0e-11ps"
    comparisons, failures = compare_records(kit, both_figures(normal_delays(2)), [0], 24, list(range(COUNT)))
    assert not ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures).passed
    assert failures == ["kit sample 3 bench 0 point 24 cell_fall: unreadable value '8.0e-11ps'"]


def test_infinite_value_fails():
    ugra = both_figures(normal_delays(2))
    ugra.loc[5, "value"] = math.inf
    comparisons, failures = compare_records(both_figures(normal_delays(1)), ugra, [0], 24, list(range(COUNT)))
    assert not ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures).passed
    assert failures == ["ugra sample 5 bench 0 point 24 cell_fall: value inf"]


def test_records_without_columns_fail():
    kit = both_figures(normal_delays(1)).drop(columns=["status"])
    comparisons, failures = compare_records(kit, both_figures(normal_delays(2)), [0], 24, list(range(COUNT)))
    assert not ExposureResult("x", (3, 3), COUNT, 11, comparisons, failures).passed
    assert "lack columns ['status']" in failures[0]


def test_empty_result_fails():
    result = ExposureResult("x", (3, 3), COUNT, 11, [], [])
    assert not result.passed
    assert "  no figure was compared" in result.lines()
    assert result.line().endswith("FAIL")


# Samples

def test_mismatch_vectors_hold_globals_at_zero():
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__nand2_1")
    vectors = mismatch_vectors(setup, 50, 11)
    matrix = np.vstack([vector for _, vector in vectors])
    assert [index for index, _ in vectors] == list(range(50))
    globals_ = [setup.parameters.index(name) for name in ("g_polycd", "g_activecd")]
    mismatch = [index for index, name in enumerate(setup.parameters) if name.startswith("m_")]
    assert len(mismatch) == 4
    assert np.all(matrix[:, globals_] == 0.0)
    assert len({tuple(row) for row in matrix[:, mismatch]}) == 50
    assert 0.6 < matrix[:, mismatch].std() < 1.4


def test_local_monte_carlo_draws_the_exposure_samples():
    # ugra mc --variation local and the exposure check draw the same mismatch samples
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__inv_1")
    design = designs.monte_carlo_block(len(setup.parameters), setup.mismatch_columns, 20, 11)
    assert np.array_equal(design, np.vstack([vector for _, vector in mismatch_vectors(setup, 20, 11)]))


@pytest.mark.parametrize("columns", [[], [1, 1], [-1], [4]])
def test_monte_carlo_block_refuses_bad_columns(columns):
    with pytest.raises(ValueError, match="not distinct parameters of 4"):
        designs.monte_carlo_block(4, columns, 5, 11)


def test_ngspice_seeds_are_distinct_and_in_range():
    seeds = [ngspice_seed(11, index) for index in range(2000)]
    assert len(set(seeds)) == len(seeds)
    assert all(1 <= seed <= 2**31 - 1 for seed in seeds)
    assert ngspice_seed(11, 5) == ngspice_seed(11, 5)
    assert ngspice_seed(11, 5) != ngspice_seed(12, 5)


def test_off_grid_point_is_refused(tmp_path):
    with pytest.raises(ValueError, match="not on the 7x7 grid"):
        exposure.check_exposure(open_kit(), point=(7, 0), samples=10, build=tmp_path)


# Simulations

@pytest.mark.slow
def test_inverter_exposure_matches_kit_draws(tmp_path):
    result = exposure.check_exposure(open_kit(), samples=200, seed=11, workers=2, build=tmp_path)
    print("\n".join(result.lines()))
    assert result.failures == []
    assert result.passed, result.line()


@pytest.mark.slow
def test_reused_sample_fault_fails(tmp_path, monkeypatch):
    # Reuse the first draw for every sample, as the reuse fault does
    def reused(parameter_count, samples, seed):
        row = np.random.Generator(np.random.PCG64(seed)).standard_normal(parameter_count)
        return np.tile(row, (samples, 1))

    monkeypatch.setattr(designs, "monte_carlo", reused)
    result = exposure.check_exposure(open_kit(), samples=30, seed=11, workers=2, build=tmp_path)
    print("\n".join(result.lines()))
    assert not result.passed
    for comparison in result.comparisons:
        assert comparison.kit_sigma > 0.0
        assert comparison.ugra_sigma == 0.0
        assert "ugra sigma 0.0 is not positive and finite" in comparison.reason


# Lone-device values

def test_device_values_are_read_in_sample_order():
    output = "ugra device 1 2.5e-05 -0.3\nnoise\nugra device 0 2.4e-05 -0.29\n"
    values, failures = exposure.device_values(output, 2, 2)
    assert failures == []
    assert values.tolist() == [[2.4e-05, -0.29], [2.5e-05, -0.3]]


@pytest.mark.parametrize("output, expected", [
    ("ugra device 0 2.4e-05 1\n", "device sample 1: 0 lines"),
    ("ugra device 0 2.4e-05 1\nugra device 1 2.5e-05 1\nugra device 1 2.6e-05 1\n", "device sample 1: 2 lines"),
    ("ugra device 0 2.4e-05 1\nugra device 1 2.5e-0x 1\n", "device sample 1: unreadable value '2.5e-0x'"),
    ("ugra device 0 2.4e-05 1\nugra device 1 nan 1\n", "device sample 1: value nan"),
    ("ugra device 0 2.4e-05 1\nugra device 1 2.5e-05\n", "device sample 1: 1 values, expected 2"),
])
def test_missing_or_garbled_device_value_fails(output, expected):
    values, failures = exposure.device_values(output, 2, 2)
    print(failures)
    assert failures == [expected]
    assert values.shape == (1, 2)


def test_device_comparison_with_a_failed_sample_fails():
    result = exposure.ExposureResult("cell", (3, 3), 2, 11,
                                     [exposure.compare_sigmas("device", 2e-6, 200, 2e-6, 200, unit="uA")],
                                     ["kit device sample 1: 0 lines"])
    assert not result.passed
    assert "2 uA" in result.comparisons[0].line()


def test_bin_card_takes_the_lower_limit_and_refuses_none():
    lines = [".model card.0 nmos", "+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7",
             ".model card.1 nmos", "+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7"]
    assert exposure.bin_card(lines, 0.36e-6, 0.15e-6) == "card.1"
    assert exposure.bin_card(lines, 0.39e-6, 0.15e-6) == "card.0"
    assert exposure.bin_card(list(reversed(lines[2:])) + lines[:2], 0.41e-6, 0.17e-6) == "card.0"
    with pytest.raises(exposure.SessionError, match="0 model cards"):
        exposure.bin_card(lines, 0.5e-6, 0.15e-6)
    with pytest.raises(exposure.SessionError, match="0 model cards"):
        exposure.bin_card(lines, 0.36e-6, 0.18e-6)


@pytest.mark.slow
def test_flip_flop_exposure_compares_the_special_devices(tmp_path):
    result = exposure.check_exposure(open_kit(), "dfxtp", samples=20, seed=11, workers=2, build=tmp_path)
    for line in result.lines():
        print(line)
    labels = [comparison.label for comparison in result.comparisons]
    assert labels[:2] == ["cell_fall", "cell_rise"]
    assert labels[2].startswith("sky130_fd_pr__special_nfet_01v8 drain current")
    assert [label.split()[1] for label in labels[3:]] == ["vth0", "toxe", "voff"]
    assert result.point == (3, 3)
    assert result.failures == []
    assert all(math.isfinite(comparison.variance_ratio) for comparison in result.comparisons)
