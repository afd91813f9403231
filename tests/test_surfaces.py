"""Response surface tests"""

import json

import numpy as np
import pytest

from ugra.stats import designs
from ugra.stats import surfaces
from ugra.stats.surfaces import capped_count, fit_capped, strongest_columns


def quadratic_truth(parameter_count: int, seed: int) -> surfaces.Surface:
    generator = np.random.Generator(np.random.PCG64(seed))
    b = generator.normal(0.0, 1e-12, parameter_count)
    A = generator.normal(0.0, 0.5e-12, (parameter_count, parameter_count))
    return surfaces.Surface("quad", 40e-12, b, (A + A.T) / 2.0)


def lowrank_truth(eigenvalues: list[float], parameter_count: int, seed: int) -> surfaces.Surface:
    generator = np.random.Generator(np.random.PCG64(seed))
    vectors, _ = np.linalg.qr(generator.standard_normal((parameter_count, parameter_count)))
    vectors = vectors[:, : len(eigenvalues)]
    A = (vectors * eigenvalues) @ vectors.T
    b = generator.normal(0.0, 1.0, parameter_count)
    return surfaces.Surface("quad", 10.0, b, (A + A.T) / 2.0)


def fit_on_design(truth: surfaces.Surface, method: str, samples: int, rank=None):
    X = designs.fit_design(method, truth.parameter_count, samples, rank)
    return surfaces.fit_surface(method, X, truth.predict(X), rank)


def test_known_surface():
    truth = surfaces.known_quadratic_surface()
    values = np.linalg.eigvalsh(truth.A)
    print(f"known surface mean {truth.mean():.4e} sigma {truth.sigma():.4e}")
    assert truth.parameter_count == 6
    assert truth.sigma() == pytest.approx(3e-12, rel=1e-12)
    assert truth.mean() == pytest.approx(50e-12, rel=1e-12)
    assert np.count_nonzero(np.abs(values) > 1e-3 * np.abs(values).max()) == 2
    assert np.count_nonzero(truth.b) == 6


@pytest.mark.parametrize(
    "method, rank, extra",
    [("quad", None, 0), ("quad", None, 5), ("lowrank", 2, 0), ("lowrank", 2, 5),
     ("lowrank", 3, 0), ("lowrank", 3, 5)],
)
def test_fit_reproduces_known_sigma(method, rank, extra):
    truth = surfaces.known_quadratic_surface()
    samples = designs.least_samples(method, 6, rank) + extra
    surface = fit_on_design(truth, method, samples, rank)
    error = surface.sigma() / truth.sigma() - 1.0
    print(f"{method} rank {rank} on {samples} samples: sigma error {error:.2e}")
    assert abs(error) < 0.01


def test_linear_on_linear_truth():
    b = np.array([1.5e-12, -0.7e-12, 0.2e-12, 0.05e-12])
    X = designs.fit_design("linear", 4, 5)
    surface = surfaces.fit_surface("linear", X, 30e-12 + X @ b)
    print(f"linear fit b {surface.b}")
    assert surface.c == pytest.approx(30e-12, rel=1e-9)
    assert np.allclose(surface.b, b, rtol=1e-9, atol=0.0)
    assert not surface.A.any()
    assert surface.sigma() == pytest.approx(np.linalg.norm(b), rel=1e-9)


def test_dominant_eigenpairs_by_magnitude_in_both_orders():
    for values, kept in (([-5.0, 1.0, 0.1], [-5.0, 1.0]), ([5.0, -1.0, 0.1], [5.0, -1.0]),
                         ([0.1, 1.0, -5.0], [-5.0, 1.0]), ([0.1, -1.0, 5.0], [5.0, -1.0])):
        rotation, _ = np.linalg.qr(np.array([[1.0, 0.3, 0.2], [0.1, 1.0, -0.4], [0.5, 0.0, 1.0]]))
        A = (rotation * values) @ rotation.T
        found, vectors = surfaces.dominant_eigenpairs((A + A.T) / 2.0, 2)
        print(f"eigenvalues {values} keep {found.round(6)}")
        assert np.allclose(found, kept, atol=1e-12)
        assert np.allclose(np.abs(vectors.T @ rotation[:, [values.index(v) for v in kept]]),
                           np.eye(2), atol=1e-9)


@pytest.mark.parametrize("order", ["dominant first", "dominant last"])
def test_lowrank_keeps_dominant_eigenvalues(order):
    values = [4.0, -2.0, 0.01, 0.005]
    if order == "dominant last":
        values = values[::-1]
    rotation, _ = np.linalg.qr(np.array(
        [[1.0, 0.5, 0.0, -0.3], [0.2, 1.0, 0.4, 0.0], [0.0, -0.6, 1.0, 0.5], [0.3, 0.0, 0.2, 1.0]]
    ))
    A = (rotation * values) @ rotation.T
    truth = surfaces.Surface("quad", 1.0, np.array([0.5, -0.3, 0.2, 0.1]), (A + A.T) / 2.0)
    surface = fit_on_design(truth, "lowrank", 20, rank=2)
    dominant = rotation[:, [values.index(4.0), values.index(-2.0)]]
    alignment = np.linalg.norm(surface.eigenvectors.T @ dominant, axis=0)
    print(f"{order}: fitted eigenvalues {surface.eigenvalues.round(4)}, alignment {alignment}")
    assert np.allclose(surface.eigenvalues, [4.0, -2.0], rtol=0.02)
    assert (alignment > 0.999).all()


def test_quad_predicts_heldout_points():
    truth = quadratic_truth(6, seed=5)
    surface = fit_on_design(truth, "quad", 40)
    points = designs.heldout_points(6, 20)
    error = np.max(np.abs(surface.predict(points) / truth.predict(points) - 1.0))
    print(f"quad held-out relative error {error:.2e}")
    assert error < 1e-9


LOCAL_MINIMUM_SIX = (
    "measured: Gauss-Newton stops in a local minimum with an rms residual of 7.6% of sigma, "
    "worst held-out error 131%, sigma 8.7% high"
)
LOCAL_MINIMUM_FOURTEEN = (
    "measured: Gauss-Newton stops in a local minimum with an rms residual of 1.4% of sigma, "
    "worst held-out error 2.9%, sigma 0.17% low"
)


@pytest.mark.parametrize(
    "eigenvalues, parameter_count, seed, samples",
    [
        pytest.param([3.0, -1.5], 6, 2, 24,
                     marks=pytest.mark.xfail(strict=True, reason=LOCAL_MINIMUM_SIX)),
        ([2.0, 1.0, -0.8], 8, 3, 38),
        pytest.param([2.0, 1.0, -0.8], 14, 1, 80,
                     marks=pytest.mark.xfail(strict=True, reason=LOCAL_MINIMUM_FOURTEEN)),
        ([2.0, 1.0, -0.8], 14, 2, 80),
    ],
)
def test_lowrank_predicts_heldout_points(eigenvalues, parameter_count, seed, samples):
    rank = len(eigenvalues)
    truth = lowrank_truth(eigenvalues, parameter_count, seed)
    surface = fit_on_design(truth, "lowrank", samples, rank)
    points = designs.heldout_points(parameter_count, 20)
    error = np.max(np.abs(surface.predict(points) / truth.predict(points) - 1.0))
    print(f"lowrank rank {rank} over {parameter_count} on {samples} samples: "
          f"held-out relative error {error:.2e}")
    assert error < 1e-6


def test_lowrank_predicts_known_surface_heldout_points():
    truth = surfaces.known_quadratic_surface()
    surface = fit_on_design(truth, "lowrank", 24, rank=2)
    points = designs.heldout_points(6, 20)
    error = np.max(np.abs(surface.predict(points) / truth.predict(points) - 1.0))
    print(f"lowrank rank 2 on the known surface: held-out relative error {error:.2e}")
    assert error < 1e-6


def flipped_known_surface() -> surfaces.Surface:
    """The known surface with its second eigenvalue of opposite sign, sigma still 3 ps."""
    truth = surfaces.known_quadratic_surface()
    values = truth.eigenvalues * np.array([1.0, -1.0])
    A = (truth.eigenvectors * values) @ truth.eigenvectors.T
    A = (A + A.T) / 2.0
    return surfaces.Surface("quad", 50e-12 - np.trace(A), truth.b, A)


FLIPPED_RANK_TWO = (
    "measured: Gauss-Newton stops in a local minimum with an rms residual of 3.9% of sigma and "
    "eigenvalues -2.80 and 1.93 ps against 1.52 and 0.91 ps, sigma 5.81 ps (94% high). "
    "The residual stays at 3.9% after 50 or 500 iterations."
)
FLIPPED_RANK_THREE = (
    "measured: Gauss-Newton stops in a local minimum with an rms residual of 6.5% of sigma, "
    "sigma 3.31 ps (10.2% high). The residual stays at 6.5% after 50 or 500 iterations."
)


@pytest.mark.parametrize(
    "rank, samples",
    [
        pytest.param(2, 19, marks=pytest.mark.xfail(strict=True, reason=FLIPPED_RANK_TWO)),
        pytest.param(3, 25, marks=pytest.mark.xfail(strict=True, reason=FLIPPED_RANK_THREE)),
    ],
)
def test_lowrank_sigma_of_flipped_known_surface(rank, samples):
    truth = flipped_known_surface()
    surface = fit_on_design(truth, "lowrank", samples, rank)
    error = surface.sigma() / truth.sigma() - 1.0
    print(f"flipped known surface, lowrank rank {rank} on {samples} samples: "
          f"sigma {surface.sigma() * 1e12:.3f} ps, error {error:+.4f}")
    assert abs(error) < 0.01


def test_lowrank_eigenvectors_are_orthonormal():
    truth = surfaces.known_quadratic_surface()
    surface = fit_on_design(truth, "lowrank", 30, rank=3)
    rebuilt = (surface.eigenvectors * surface.eigenvalues) @ surface.eigenvectors.T
    print(f"lowrank rank 3 eigenvalues {surface.eigenvalues}")
    assert np.allclose(surface.eigenvectors.T @ surface.eigenvectors, np.eye(3), atol=1e-9)
    assert np.allclose(rebuilt, surface.A, rtol=0.0, atol=1e-9 * np.abs(surface.A).max())


def test_moments_against_monte_carlo():
    truth = surfaces.known_quadratic_surface()
    generator = np.random.Generator(np.random.PCG64(2718))
    values = truth.predict(generator.standard_normal((10**6, 6)))
    mean_error = (values.mean() - truth.mean()) / truth.sigma()
    variance_error = values.var(ddof=1) / truth.variance() - 1.0
    print(f"10^6 draws: mean error {mean_error:.2e} sigma, variance error {variance_error:.2e}")
    assert abs(mean_error) < 0.01
    assert abs(variance_error) < 0.01


@pytest.mark.parametrize("method, rank", [("linear", None), ("quad", None), ("lowrank", 2)])
def test_dict_round_trip(method, rank):
    truth = surfaces.known_quadratic_surface()
    surface = fit_on_design(truth, method, designs.least_samples(method, 6, rank) + 5, rank)
    copy = surfaces.Surface.from_dict(json.loads(json.dumps(surface.to_dict())))
    points = designs.heldout_points(6, 5)
    print(f"{method} round trip through JSON")
    assert copy.method == method and copy.rank == surface.rank
    assert np.array_equal(copy.predict(points), surface.predict(points))
    assert copy.sigma() == surface.sigma()


def test_from_dict_refuses_garbled_records():
    record = surfaces.known_quadratic_surface().to_dict()
    print("garbled surface records")
    with pytest.raises(ValueError, match="lacks A"):
        surfaces.Surface.from_dict({key: value for key, value in record.items() if key != "A"})
    with pytest.raises(ValueError, match="shape"):
        surfaces.Surface.from_dict(record | {"A": record["A"][:5]})
    with pytest.raises(ValueError, match="finite"):
        surfaces.Surface.from_dict(record | {"c": float("nan")})
    with pytest.raises(ValueError, match="eigenpairs"):
        surfaces.Surface.from_dict(record | {"eigenvalues": record["eigenvalues"][:1]})
    with pytest.raises(ValueError, match="unknown method"):
        surfaces.Surface.from_dict(record | {"method": "cubic"})


@pytest.mark.parametrize("above", [True, False], ids=["upper", "lower"])
@pytest.mark.parametrize("skew, accepted", [(0.5e-12, True), (1.5e-12, False)])
def test_symmetry_tolerance_on_each_side(above, skew, accepted):
    truth = surfaces.known_quadratic_surface()
    assert np.array_equal(truth.A, truth.A.T)

    # Scale the largest off-diagonal entry on one side only, so its mirror differs by skew relative
    off_diagonal = np.abs(truth.A) * (1 - np.eye(truth.parameter_count))
    row, column = sorted(np.unravel_index(np.argmax(off_diagonal), truth.A.shape))
    A = truth.A.copy()
    if above:
        A[row, column] *= 1 + skew
    else:
        A[column, row] *= 1 + skew
    relative = abs(A[row, column] - A[column, row]) / min(abs(A[row, column]), abs(A[column, row]))
    print(f"A[{row},{column}] against its mirror: relative difference {relative:.3e}")
    assert relative == pytest.approx(skew, rel=1e-3)

    if accepted:
        surfaces.Surface("quad", truth.c, truth.b, A)
    else:
        with pytest.raises(ValueError, match="must be symmetric"):
            surfaces.Surface("quad", truth.c, truth.b, A)


@pytest.mark.parametrize(
    "method, rank, least", [("linear", None, 7), ("quad", None, 28), ("lowrank", 2, 19)]
)
def test_fit_refuses_one_below_least_count(method, rank, least):
    truth = surfaces.known_quadratic_surface()
    X = designs.sobol_normal(6, least - 1)
    print(f"{method} refuses {least - 1} samples")
    with pytest.raises(ValueError, match=f"needs at least {least} samples, got {least - 1}"):
        surfaces.fit_surface(method, X, truth.predict(X), rank)


def test_fit_refuses_bad_inputs():
    truth = surfaces.known_quadratic_surface()
    X = designs.sobol_normal(6, 30)
    y = truth.predict(X)
    print("fit refuses non-finite values and mismatched shapes")
    with pytest.raises(ValueError, match="2 of 30 samples are not finite"):
        surfaces.fit_surface("quad", X, np.where(np.arange(30) % 15 == 3, np.nan, y))
    with pytest.raises(ValueError, match="1 of 30 samples are not finite"):
        surfaces.fit_surface("quad", np.where(np.arange(30)[:, None] == 7, np.inf, X), y)
    with pytest.raises(ValueError, match="got \\(30, 6\\) and \\(29,\\)"):
        surfaces.fit_surface("quad", X, y[:29])
    with pytest.raises(ValueError, match="unknown method"):
        surfaces.fit_surface("cubic", X, y)
    with pytest.raises(ValueError, match="columns"):
        truth.predict(X[:, :5])


# Local sigma of the mismatch block

def blocked_surface() -> surfaces.Surface:
    """Two global parameters (0, 1) and three mismatch parameters (2, 3, 4), with cross terms."""
    b = np.array([2.0, -1.0, 0.5, -0.3, 0.4])
    A = np.array([
        [0.4, -0.2, 0.1, 0.0, -0.05],
        [-0.2, 0.1, 0.0, 0.3, 0.0],
        [0.1, 0.0, 0.2, 0.05, 0.0],
        [0.0, 0.3, 0.05, -0.1, 0.02],
        [-0.05, 0.0, 0.0, 0.02, 0.3],
    ])
    return surfaces.Surface("quad", 30e-12, b * 1e-12, A * 1e-12)


def test_local_sigma_by_hand():
    surface = blocked_surface()

    # b_m.b_m = 0.25 + 0.09 + 0.16, tr A_mm^2 = 0.04 + 2 x 0.0025 + 0.01 + 2 x 0.0004 + 0.09 (ps^2)
    local = np.sqrt(0.5 + 2 * 0.1458) * 1e-12

    # b.b = 5.5, and tr A^2 adds the global block (0.25) and both cross blocks (2 x 0.1025)
    total = np.sqrt(5.5 + 2 * (0.25 + 0.205 + 0.1458)) * 1e-12
    print(f"local sigma {surface.sigma([2, 3, 4]):.12e} by hand {local:.12e}")
    print(f"total sigma {surface.sigma():.12e} by hand {total:.12e}")
    assert surface.sigma([2, 3, 4]) == pytest.approx(local, rel=1e-9)
    assert surface.sigma() == pytest.approx(total, rel=1e-9)
    assert surface.sigma([4, 2, 3]) == pytest.approx(local, rel=1e-9)


def test_local_sigma_matches_mismatch_draws():
    surface = blocked_surface()
    generator = np.random.Generator(np.random.PCG64(3))
    X = np.zeros((400_000, 5))
    X[:, 2:] = generator.standard_normal((400_000, 3))
    drawn = surface.predict(X).std(ddof=1)
    print(f"local sigma {surface.sigma([2, 3, 4]):.5e}, from mismatch draws {drawn:.5e}")
    assert drawn == pytest.approx(surface.sigma([2, 3, 4]), rel=0.01)


@pytest.mark.parametrize("columns", [[], [2, 2], [5], [-1], [[2, 3]]])
def test_bad_block_is_refused(columns):
    with pytest.raises(ValueError):
        blocked_surface().sigma(columns)


# Capped surfaces

@pytest.mark.parametrize("method, rank, samples, count", [
    ("lowrank", 3, 80, 19), ("lowrank", 3, 77, 19), ("lowrank", 3, 76, 18), ("linear", None, 25, 24),
    ("quad", None, 15, 4), ("quad", None, 14, 3),
])
def test_capped_count_just_past_each_limit(method, rank, samples, count):
    found = capped_count(method, samples, rank)
    print(f"{method} on {samples} samples keeps {found}")
    assert found == count
    if method == "lowrank":
        assert 1 + count * (rank + 1) <= samples < 1 + (count + 1) * (rank + 1)
    else:
        assert designs.least_samples(method, count) <= samples < designs.least_samples(method, count + 1)


@pytest.mark.parametrize("method, rank, samples", [("lowrank", None, 80), ("lowrank", 0, 80), ("nokind", None, 80),
                                                   ("linear", None, 0)])
def test_capped_count_refuses_bad_input(method, rank, samples):
    with pytest.raises(ValueError):
        capped_count(method, samples, rank)


@pytest.mark.parametrize("weights", [(3.0, 0.2, 1.0, 0.5), (0.5, 1.0, 0.2, 3.0)])
def test_strongest_columns_in_both_orders(weights):
    generator = np.random.default_rng(4)
    X = generator.standard_normal((40, 4))
    y = X @ np.array(weights) + 7.0
    kept, share = strongest_columns(X, y, 2)
    expected = sorted(np.argsort(weights)[-2:].tolist())
    left = sorted(weights)[:2]
    print(f"weights {weights}: kept {kept}, share left out {share:.4f}")
    assert kept == expected
    assert share == pytest.approx(sum(value ** 2 for value in left) / sum(value ** 2 for value in weights), rel=1e-9)


def test_strongest_columns_refuses_too_few_samples_and_bad_counts():
    X = np.random.default_rng(5).standard_normal((4, 4))
    with pytest.raises(ValueError, match="at least 5 samples"):
        strongest_columns(X, X[:, 0], 2)
    for count in (0, 5):
        with pytest.raises(ValueError, match="cannot keep"):
            strongest_columns(X, X[:, 0], count)
    with pytest.raises(ValueError):
        strongest_columns(X, X[:3, 0], 2)


def test_capped_fit_padded_keeps_sigma_and_predictions():
    generator = np.random.default_rng(6)
    X = generator.standard_normal((60, 5))
    y = 1e-10 + 1e-12 * (4 * X[:, 1] - 2 * X[:, 3] + 0.01 * X[:, 0] + 0.5 * X[:, 1] ** 2)
    surface, kept, share = fit_capped("lowrank", X, y, 1, 2)
    padded = surface.padded([2 * column for column in kept], 10)
    wide = np.zeros((60, 10))
    wide[:, [2 * column for column in kept]] = X[:, kept]
    print(f"kept {kept}, share {share:.2e}, sigma {padded.sigma() * 1e12:.4f} ps")
    assert kept == [1, 3]
    assert share < 0.01
    assert padded.sigma() == pytest.approx(surface.sigma(), rel=1e-12)
    assert padded.sigma([2, 6]) == pytest.approx(surface.sigma(), rel=1e-12)
    assert np.allclose(padded.predict(wide), surface.predict(X[:, kept]), rtol=1e-12)
    with pytest.raises(ValueError):
        surface.padded([0], 10)
    with pytest.raises(ValueError):
        surface.padded([0, 10], 10)


def test_capped_fit_keeps_a_parameter_that_acts_through_curvature():
    X = designs.sobol_normal(24, 80)
    weights = np.concatenate([[6.0, 4.0, 3.0, 2.0, 1.5, 1.0], np.full(17, 0.05)])
    y = 1e-10 + 1e-12 * (X[:, :23] @ weights + 2.0 * X[:, 23] ** 2)
    surface, kept, share = fit_capped("lowrank", X, y, 3, 19)
    truth = np.sqrt(weights @ weights + 2 * 2.0 ** 2) * 1e-12
    print(f"kept {kept}, share left out {share:.4f}, sigma {surface.sigma() * 1e12:.3f} ps against "
          f"{truth * 1e12:.3f} ps")
    assert 23 in kept
    assert share > 0
    assert surface.sigma() == pytest.approx(truth, rel=0.1)


# Curved surface, quadratic in two columns
CURVED_B = np.array([0.3, -2.1, 0.45, 1.7, -0.6]) * 1e-12
CURVED_BLOCK = (0.37e-12, -0.21e-12, 0.52e-12)


def curved_truth_values(X: np.ndarray, first: int = 1, second: int = 3) -> np.ndarray:
    square, product, other = CURVED_BLOCK
    a, b = X[:, first], X[:, second]
    return 31.5e-12 + X @ CURVED_B + square * a * a + product * a * b + other * b * b


def test_curved_counts():
    print(f"curved least and sample counts for 2, 5 and 11 parameters: "
          f"{[(surfaces.curved_least(n), surfaces.curved_samples(n)) for n in (2, 5, 11)]}")
    assert [surfaces.curved_least(n) for n in (2, 5, 11)] == [6, 9, 15]
    assert [surfaces.curved_samples(n) for n in (2, 5, 11)] == [12, 18, 30]
    for bad in (1, 0, 2.5):
        with pytest.raises(ValueError, match="at least 2 parameters"):
            surfaces.curved_least(bad)


def test_curved_recovers_a_known_surface():
    X = designs.sobol_normal(5, surfaces.curved_samples(5))
    surface = surfaces.fit_curved(X, curved_truth_values(X))
    square, product, other = CURVED_BLOCK
    print(f"curved fit c {surface.c:.6e}, b {surface.b}, block {surface.A[np.ix_([1, 3], [1, 3])].ravel()}")
    assert surface.method == "lowrank" and surface.rank == 2
    assert surface.c == pytest.approx(31.5e-12, rel=1e-10)
    assert surface.b == pytest.approx(CURVED_B, rel=1e-9, abs=1e-22)
    expected = np.zeros((5, 5))
    expected[np.ix_([1, 3], [1, 3])] = [[square, product / 2.0], [product / 2.0, other]]
    assert surface.A == pytest.approx(expected, rel=1e-9, abs=1e-22)
    assert np.count_nonzero(surface.A) == 4

    # Eigenpairs rebuild the block, largest magnitude first, zero outside the two columns
    rebuilt = (surface.eigenvectors * surface.eigenvalues) @ surface.eigenvectors.T
    assert rebuilt == pytest.approx(surface.A, abs=1e-24)
    assert abs(surface.eigenvalues[0]) > abs(surface.eigenvalues[1])
    assert not surface.eigenvectors[[0, 2, 4]].any()
    assert surfaces.Surface.from_dict(json.loads(json.dumps(surface.to_dict()))).predict(X) == pytest.approx(
        surface.predict(X), rel=1e-14)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1), (0, 4), (4, 0)])
def test_curved_picks_the_strongest_slopes_in_both_orders(first, second):
    slopes = np.array([0.1, -0.2, 0.15, 0.05, -0.12]) * 1e-12
    slopes[first], slopes[second] = 2.0e-12, -1.5e-12
    X = designs.sobol_normal(5, 20)
    y = 10e-12 + X @ slopes + 0.4e-12 * X[:, first] * X[:, second]
    surface = surfaces.fit_curved(X, y)
    held = designs.heldout_points(5, 50)
    print(f"strongest slopes at {first} and {second}: block at {np.flatnonzero(surface.A.any(axis=0)).tolist()}")
    assert surfaces.curved_columns(slopes) == (first, second)
    assert sorted(np.flatnonzero(surface.A.any(axis=0)).tolist()) == sorted([first, second])
    assert surface.predict(held) == pytest.approx(10e-12 + held @ slopes + 0.4e-12 * held[:, first] * held[:, second],
                                                  rel=1e-9)


def test_curved_columns_ties_and_refusals():
    assert surfaces.curved_columns(np.array([1.0, -1.0, 1.0])) == (0, 1)
    assert surfaces.curved_columns(np.array([0.5, 2.0, -2.0, 2.0])) == (1, 2)
    assert surfaces.curved_columns(np.array([-3.0, 0.5, 0.5])) == (0, 1)
    for bad in ([1.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(ValueError, match="two finite slopes"):
            surfaces.curved_columns(np.array(bad))
    print("ties go to the lower index, and one or a non-finite slope is refused")


def test_curved_refuses_one_below_the_least_count_and_takes_it():
    X = designs.sobol_normal(5, surfaces.curved_least(5))
    y = curved_truth_values(X)
    with pytest.raises(ValueError, match="over 5 parameters needs at least 9 samples, got 8"):
        surfaces.fit_curved(X[:-1], y[:-1])
    surface = surfaces.fit_curved(X, y)
    held = designs.heldout_points(5, 50)
    print(f"curved fit on exactly {len(y)} samples: worst held-out error "
          f"{np.abs(surface.predict(held) - curved_truth_values(held)).max():.2e} s")
    assert surface.predict(held) == pytest.approx(curved_truth_values(held), rel=1e-8)


def test_curved_refuses_one_column_and_bad_samples():
    X = designs.sobol_normal(2, 10)
    with pytest.raises(ValueError, match="at least 2 parameters, got 1"):
        surfaces.fit_curved(X[:, :1], X[:, 0])
    y = X[:, 0] + X[:, 1] ** 2
    y[3] = np.nan
    with pytest.raises(ValueError, match="1 of 10 samples are not finite"):
        surfaces.fit_curved(X, y)
    with pytest.raises(ValueError, match="X must be"):
        surfaces.fit_curved(X, y[:-1])
    print("one column, a failed sample and a short response are refused")


def test_curved_sigma_against_numpy():
    X = designs.sobol_normal(5, surfaces.curved_samples(5))
    surface = surfaces.fit_curved(X, curved_truth_values(X))
    square, product, other = CURVED_BLOCK

    # Variance of b.x + s a^2 + p a b + t b^2 for independent standard normal a and b
    variance = np.sum(CURVED_B ** 2) + 2.0 * square ** 2 + product ** 2 + 2.0 * other ** 2
    print(f"curved sigma {surface.sigma():.6e} s against {np.sqrt(variance):.6e} s")
    assert surface.sigma() == pytest.approx(np.sqrt(variance), rel=1e-9)
    assert surface.mean() == pytest.approx(31.5e-12 + square + other, rel=1e-9)

    # Sample sigma of 400000 draws, whose standard error is near 0.1%
    draws = np.random.Generator(np.random.PCG64(11)).standard_normal((400000, 5))
    sampled = np.std(curved_truth_values(draws), ddof=1)
    print(f"sample sigma of 400000 draws {sampled:.6e} s")
    assert surface.sigma() == pytest.approx(sampled, rel=5e-3)

    # Prediction at one point
    point = np.array([[0.4, -1.3, 0.8, 2.1, -0.7]])
    assert surface.predict(point)[0] == pytest.approx(curved_truth_values(point)[0], rel=1e-10)
