"""Statistics helper tests"""

import math

import numpy as np
import pytest

from ugra.stats import stats

LEVEL = 0.99


def test_sample_sigma_small_set():
    sigma = stats.sample_sigma([1.0, 2.0, 3.0, 4.0])
    print(f"sigma of 1..4 is {sigma:.6f}")
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)


@pytest.mark.parametrize(
    "values, words",
    [([], "at least 2"), ([2.0], "at least 2"), ([1.0, float("nan"), 3.0], "1 of 3"),
     ([1.0, 2.0, float("inf")], "1 of 3")],
)
def test_sample_sigma_refuses(values, words):
    print(f"sample sigma refuses {values}")
    with pytest.raises(ValueError, match=words):
        stats.sample_sigma(values)


def test_worst_late_small_set():
    worst = stats.worst_late([1.0, 2.0, 3.0, 4.0])
    print(f"worst late of 1..4 is {worst:.6f}")
    assert worst == pytest.approx(2.5 + 3.0 * math.sqrt(5.0 / 3.0), rel=1e-12)
    with pytest.raises(ValueError):
        stats.worst_late([1.0, float("nan")])


def test_bootstrap_interval_of_a_mean():
    values = np.random.Generator(np.random.PCG64(5)).normal(10.0, 2.0, 200)
    low, high = stats.bootstrap_interval(values, np.mean)
    again = stats.bootstrap_interval(values, np.mean)
    half_width = 1.645 * 2.0 / math.sqrt(200)
    print(f"bootstrap 90% interval of the mean ({low:.4f}, {high:.4f}), "
          f"normal half width {half_width:.4f}")
    assert (low, high) == again
    assert low < values.mean() < high
    assert (high - low) / 2.0 == pytest.approx(half_width, rel=0.2)


def test_bootstrap_interval_refuses():
    print("bootstrap refuses a bad level and a non-finite statistic")
    with pytest.raises(ValueError):
        stats.bootstrap_interval([1.0, 2.0, 3.0], np.mean, level=1.0)
    with pytest.raises(ValueError, match="not finite"):
        stats.bootstrap_interval([1.0, 2.0, 3.0], lambda values: float("nan"))


def test_sigma_standard_error_small_set():
    # Kurtosis of this set is 1.5, so the error is sqrt(0.5 / 24)
    error = stats.sigma_standard_error([-1.0, 1.0, -1.0, 1.0, 0.0, 0.0])
    print(f"standard error of a six-value sigma {error:.6f}")
    assert error == pytest.approx(math.sqrt(1.0 / 48.0), rel=1e-12)


def test_sigma_standard_error_of_normal_samples():
    values = np.random.Generator(np.random.PCG64(11)).standard_normal(200)
    error = stats.sigma_standard_error(values)
    print(f"standard error of a 200-sample normal sigma {error:.4f}")
    assert error == pytest.approx(0.05, abs=0.01)
    with pytest.raises(ValueError):
        stats.sigma_standard_error([3.0, 3.0, 3.0, 3.0])


def test_f_test_bounds():
    low, high = stats.f_test_bounds(200, 5000)
    swapped_low, swapped_high = stats.f_test_bounds(5000, 200)
    print(f"F-test bounds 200 over 5000 ({low:.4f}, {high:.4f})")
    assert low < 1.0 < high
    assert swapped_low == pytest.approx(1.0 / high, rel=1e-9)
    assert swapped_high == pytest.approx(1.0 / low, rel=1e-9)


def test_f_test_bounds_reject_one_percent_of_equal_variances():
    generator = np.random.Generator(np.random.PCG64(17))
    first = generator.standard_normal((20000, 10)).var(axis=1, ddof=1)
    second = generator.standard_normal((20000, 30)).var(axis=1, ddof=1)
    low, high = stats.f_test_bounds(10, 30)
    rejected = np.mean((first / second < low) | (first / second > high))
    print(f"F-test rejects {rejected:.4f} of 20000 equal-variance pairs")
    assert 0.0075 < rejected < 0.0125


@pytest.mark.parametrize("n1, n2", [(1, 200), (200, 1), (2.5, 200)])
def test_f_test_bounds_refuse_counts(n1, n2):
    print(f"F-test refuses counts {n1} and {n2}")
    with pytest.raises(ValueError):
        stats.f_test_bounds(n1, n2)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("factor", [1.0 + 1e-9, 1.0 - 1e-9])
def test_sigma_ratio_at_each_bound_in_both_orders(side, factor):
    n1, n2 = 200, 5000
    low, high = stats.f_test_bounds(n1, n2, LEVEL)
    bound = low if side == "low" else high
    expected = (factor > 1.0) == (side == "low")
    sigma2 = 3e-12
    sigma1 = sigma2 * math.sqrt(bound * factor)
    passed, ratio, _, _ = stats.sigma_ratio_within_f(sigma1, n1, sigma2, n2, LEVEL)
    swapped, _, _, _ = stats.sigma_ratio_within_f(sigma2, n2, sigma1, n1, LEVEL)
    print(f"{side} bound {bound:.6f}, ratio {ratio:.9f}: {passed} and swapped {swapped}")
    assert passed is expected
    assert swapped is expected


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf")])
def test_sigma_ratio_refuses_bad_sigma(bad):
    print(f"F-test refuses sigma {bad}")
    with pytest.raises(ValueError):
        stats.sigma_ratio_within_f(bad, 200, 3e-12, 200)
    with pytest.raises(ValueError):
        stats.sigma_ratio_within_f(3e-12, 200, bad, 200)
