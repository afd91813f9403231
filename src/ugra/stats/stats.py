"""Sample statistics"""

from collections.abc import Callable

import numpy as np
from scipy import stats as scipy_stats


def _finite_values(values: np.ndarray, least: int = 2) -> np.ndarray:
    values = np.asarray(values, dtype=float).ravel()
    bad = int((~np.isfinite(values)).sum())
    if bad:
        raise ValueError(f"{bad} of {values.size} values are not finite")
    if values.size < least:
        raise ValueError(f"need at least {least} values, got {values.size}")
    return values


def sample_sigma(values: np.ndarray) -> float:
    """Sample standard deviation (ddof = 1)."""
    return float(np.std(_finite_values(values), ddof=1))


def worst_late(values: np.ndarray) -> float:
    """Late side of the 99.7% interval, taken as the mean plus three sigma."""
    values = _finite_values(values)
    return float(values.mean() + 3.0 * sample_sigma(values))


def bootstrap_interval(
    values: np.ndarray,
    statistic: Callable[[np.ndarray], float],
    level: float = 0.9,
    resamples: int = 2000,
    seed: int = 11,
) -> tuple[float, float]:
    """Two-sided percentile bootstrap interval of a statistic."""
    values = _finite_values(values)
    if not 0.0 < level < 1.0 or resamples < 2:
        raise ValueError(
            f"bootstrap needs a level inside (0, 1) and 2 or more resamples, "
            f"got {level} and {resamples}"
        )

    # Resample with replacement from a fixed seed
    generator = np.random.Generator(np.random.PCG64(seed))
    indices = generator.integers(0, values.size, size=(resamples, values.size))
    results = np.array([statistic(values[row]) for row in indices], dtype=float)
    if not np.isfinite(results).all():
        raise ValueError("bootstrap statistic is not finite on every resample")

    tail = (1.0 - level) / 2.0
    low, high = np.quantile(results, [tail, 1.0 - tail])
    return float(low), float(high)


def sigma_standard_error(values: np.ndarray) -> float:
    """Relative standard error of a sample sigma, sqrt((k - 1) / 4N) with k the sample kurtosis."""
    values = _finite_values(values, least=4)
    if np.ptp(values) == 0.0:
        raise ValueError("kurtosis is undefined for values that are all equal")
    kurtosis = scipy_stats.kurtosis(values, fisher=False)
    return float(np.sqrt((kurtosis - 1.0) / (4.0 * values.size)))


def f_test_bounds(n1: int, n2: int, level: float = 0.99) -> tuple[float, float]:
    """Two-sided bounds on the ratio of two sample variances, sample 1 over sample 2."""
    if int(n1) != n1 or int(n2) != n2 or n1 < 2 or n2 < 2:
        raise ValueError(f"F-test needs two sample counts of at least 2, got {n1} and {n2}")
    if not 0.0 < level < 1.0:
        raise ValueError(f"F-test level must lie inside (0, 1), got {level}")

    tail = (1.0 - level) / 2.0
    low = scipy_stats.f.ppf(tail, n1 - 1, n2 - 1)
    high = scipy_stats.f.ppf(1.0 - tail, n1 - 1, n2 - 1)
    return float(low), float(high)


def sigma_ratio_within_f(
    sigma1: float, n1: int, sigma2: float, n2: int, level: float = 0.99
) -> tuple[bool, float, float, float]:
    """F-test of two sample sigmas: (passed, variance ratio, low bound, high bound)."""
    for name, sigma in (("first", sigma1), ("second", sigma2)):
        if not (np.isfinite(sigma) and sigma > 0.0):
            raise ValueError(f"{name} sigma must be positive and finite, got {sigma}")

    ratio = float((sigma1 / sigma2) ** 2)
    low, high = f_test_bounds(n1, n2, level)
    return bool(low <= ratio <= high), ratio, low, high
