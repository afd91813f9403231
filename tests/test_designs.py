"""Sampling design tests"""

import warnings

import numpy as np
import pytest

from ugra.stats import designs


def test_monte_carlo_rows_depend_on_seed_and_index_only():
    small = designs.monte_carlo(5, 20, seed=11)
    large = designs.monte_carlo(5, 50, seed=11)
    print(f"monte carlo shapes {small.shape} {large.shape}")
    assert large.shape == (50, 5)
    assert np.array_equal(large[:20], small)
    assert np.array_equal(large[37], designs.monte_carlo_row(5, 11, 37))
    assert not np.array_equal(large, designs.monte_carlo(5, 50, seed=12))


def test_monte_carlo_is_standard_normal():
    X = designs.monte_carlo(4, 2000, seed=13)
    print(f"monte carlo mean {X.mean():.4f} std {X.std():.4f}")
    assert abs(X.mean()) < 0.05
    assert abs(X.std() - 1.0) < 0.03


def test_monte_carlo_refuses_bad_counts():
    with pytest.raises(ValueError):
        designs.monte_carlo(0, 10, seed=11)
    with pytest.raises(ValueError):
        designs.monte_carlo(3, 0, seed=11)
    with pytest.raises(ValueError):
        designs.monte_carlo_row(3, 11, -1)


def test_sobol_points_are_one_sequence():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        long = designs.sobol_normal(6, 30)
        short = designs.sobol_normal(6, 17)
        single = designs.sobol_normal(6, 1)
    print(f"sobol prefix of 17 out of 30, first point {short[0].round(3)}")
    assert long.shape == (30, 6)
    assert np.array_equal(long[:17], short)
    assert np.array_equal(long[:1], single)
    assert not np.array_equal(designs.sobol_normal(6, 17, seed=1), short)


def test_sobol_points_are_finite_normal_scores():
    X = designs.sobol_normal(3, 1024)
    print(f"sobol 1024 points, mean {X.mean():.4f} std {X.std():.4f} max {np.abs(X).max():.2f}")
    assert np.isfinite(X).all()
    assert abs(X.mean()) < 0.02
    assert abs(X.std() - 1.0) < 0.02


def test_sobol_refuses_bad_counts():
    with pytest.raises(ValueError):
        designs.sobol_normal(0, 4)
    with pytest.raises(ValueError):
        designs.sobol_normal(3, 0)


def test_least_samples():
    counts = (
        designs.least_samples("linear", 6),
        designs.least_samples("quad", 6),
        designs.least_samples("lowrank", 6, 3),
        designs.least_samples("lowrank", 34, 3),
    )
    print(f"least samples linear, quad, lowrank 3, lowrank 3 of 34: {counts}")
    assert counts == (7, 28, 25, 137)


@pytest.mark.parametrize(
    "method, rank, words",
    [
        ("cubic", None, "unknown method"),
        ("lowrank", None, "needs a rank"),
        ("lowrank", 0, "rank 0 over 6 parameters"),
        ("lowrank", 6, "rank 6 over 6 parameters"),
        ("lowrank", 7, "rank 7 over 6 parameters"),
        ("lowrank", 2.5, "rank 2.5 over 6 parameters"),
    ],
)
def test_least_samples_refuses(method, rank, words):
    print(f"least samples refuses {method} rank {rank}")
    with pytest.raises(ValueError, match=words):
        designs.least_samples(method, 6, rank)


@pytest.mark.parametrize(
    "method, rank, name, least",
    [
        ("linear", None, "linear over 6 parameters", 7),
        ("quad", None, "quad over 6 parameters", 28),
        ("lowrank", 3, "lowrank with rank 3 over 6 parameters", 25),
    ],
)
def test_check_sample_count_edges(method, rank, name, least):
    print(f"{name}: {least - 1} refused, {least} accepted")
    message = f"{name} needs at least {least} samples, got {least - 1}"
    with pytest.raises(ValueError, match=f"^{message}$"):
        designs.check_sample_count(method, 6, least - 1, rank)
    designs.check_sample_count(method, 6, least, rank)


def test_fit_designs_are_nested():
    linear = designs.fit_design("linear", 6, 7)
    lowrank = designs.fit_design("lowrank", 6, 25, rank=3)
    quad = designs.fit_design("quad", 6, 28)
    print("fit designs of 7, 25 and 28 points")
    assert np.array_equal(quad[:25], lowrank)
    assert np.array_equal(lowrank[:7], linear)
    with pytest.raises(ValueError, match="at least 28 samples, got 27"):
        designs.fit_design("quad", 6, 27)


def test_heldout_points_use_their_own_seed():
    heldout = designs.heldout_points(6, 20)
    fit = designs.fit_design("quad", 6, 64)
    gaps = np.linalg.norm(heldout[:, None, :] - fit[None, :, :], axis=2)
    print(f"held-out seed {designs.HELDOUT_SEED}, nearest fit point at {gaps.min():.3f}")
    assert designs.HELDOUT_SEED != designs.SOBOL_SEED
    assert heldout.shape == (20, 6)
    assert np.array_equal(heldout, designs.monte_carlo(6, 20, designs.HELDOUT_SEED))
    assert gaps.min() > 1e-6
