"""Response surfaces"""

from dataclasses import dataclass

import numpy as np

from ugra.spice.store import StoreError
from ugra.stats import designs

# Bound the Levenberg-Marquardt damping, relative to each column's scale
DAMPING_START = 1e-9
DAMPING_LIMIT = 1e9


@dataclass(eq=False)
class Surface:
    """f(x) = c + b.x + x.A.x over standard normal x."""

    method: str
    c: float
    b: np.ndarray
    A: np.ndarray
    rank: int | None = None
    eigenvalues: np.ndarray | None = None
    eigenvectors: np.ndarray | None = None

    def __post_init__(self) -> None:
        if self.method not in designs.METHODS:
            raise ValueError(f"unknown method {self.method!r}")
        self.c = float(self.c)
        self.b = np.asarray(self.b, dtype=float)
        self.A = np.asarray(self.A, dtype=float)
        n = self.b.size

        # Check shapes and values
        if self.b.ndim != 1 or n < 1 or self.A.shape != (n, n):
            raise ValueError(
                f"surface needs b of shape (n,) and A of shape (n, n), "
                f"got {self.b.shape} and {self.A.shape}"
            )
        if not (np.isfinite(self.c) and np.isfinite(self.b).all() and np.isfinite(self.A).all()):
            raise ValueError("surface coefficients must be finite")
        if not np.allclose(self.A, self.A.T, rtol=1e-12, atol=0.0):
            raise ValueError("surface matrix A must be symmetric")

        # Check the eigenpairs of a low-rank surface
        if self.method == "lowrank":
            self.eigenvalues = np.asarray(self.eigenvalues, dtype=float)
            self.eigenvectors = np.asarray(self.eigenvectors, dtype=float)
            shapes = (self.eigenvalues.shape, self.eigenvectors.shape)
            if shapes != ((self.rank,), (n, self.rank)):
                raise ValueError(
                    f"lowrank surface of rank {self.rank} has eigenpairs of shapes {shapes}"
                )

    @property
    def parameter_count(self) -> int:
        return self.b.size

    def predict(self, X: np.ndarray) -> np.ndarray:
        X = np.atleast_2d(np.asarray(X, dtype=float))
        if X.ndim != 2 or X.shape[1] != self.parameter_count:
            raise ValueError(
                f"points must have {self.parameter_count} columns, got shape {X.shape}"
            )
        return self.c + X @ self.b + np.einsum("ij,jk,ik->i", X, self.A, X)

    def mean(self) -> float:
        return self.c + float(np.trace(self.A))

    def variance(self, columns=None) -> float:
        """Variance over every parameter, or over the given block with the others held at zero."""
        b, A = self.b, self.A
        if columns is not None:
            columns = np.asarray(columns, dtype=int)
            if columns.ndim != 1 or columns.size == 0 or len(set(columns.tolist())) != columns.size:
                raise ValueError(f"a parameter block needs distinct column numbers, got {columns.tolist()}")
            if columns.min() < 0 or columns.max() >= self.parameter_count:
                raise ValueError(f"block {columns.tolist()} lies outside {self.parameter_count} parameters")
            b, A = b[columns], A[np.ix_(columns, columns)]
        return float(b @ b + 2.0 * np.trace(A @ A))

    def sigma(self, columns=None) -> float:
        return float(np.sqrt(self.variance(columns)))

    def padded(self, columns: list[int], parameter_count: int) -> "Surface":
        """The same surface over more parameters, its own at the given columns and zero weight on the rest."""
        columns = list(columns)
        if len(columns) != self.parameter_count or len(set(columns)) != len(columns) or (
                columns and (min(columns) < 0 or max(columns) >= parameter_count)):
            raise ValueError(f"columns {columns} cannot place {self.parameter_count} parameters among {parameter_count}")
        if columns == list(range(parameter_count)):
            return self
        b = np.zeros(parameter_count)
        b[columns] = self.b
        A = np.zeros((parameter_count, parameter_count))
        A[np.ix_(columns, columns)] = self.A
        vectors = None
        if self.method == "lowrank":
            vectors = np.zeros((parameter_count, self.rank))
            vectors[columns] = self.eigenvectors
        return Surface(self.method, self.c, b, A, self.rank, self.eigenvalues, vectors)

    def to_dict(self) -> dict:
        lowrank = self.method == "lowrank"
        return {
            "method": self.method,
            "c": self.c,
            "b": self.b.tolist(),
            "A": self.A.tolist(),
            "rank": self.rank,
            "eigenvalues": self.eigenvalues.tolist() if lowrank else None,
            "eigenvectors": self.eigenvectors.tolist() if lowrank else None,
        }

    @classmethod
    def from_dict(cls, data: dict) -> "Surface":
        keys = ("method", "c", "b", "A", "rank", "eigenvalues", "eigenvectors")
        missing = [key for key in keys if key not in data]
        if missing:
            raise ValueError(f"surface record lacks {', '.join(missing)}")
        return cls(**{key: data[key] for key in keys})


def dominant_eigenpairs(A: np.ndarray, rank: int) -> tuple[np.ndarray, np.ndarray]:
    """Eigenpairs of largest |lambda|, the rank-p approximation of least Frobenius norm."""
    values, vectors = np.linalg.eigh(A)

    # Keep the largest magnitudes
    order = np.argsort(-np.abs(values), kind="stable")[:rank]
    return values[order], vectors[:, order]


def _training_data(X: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    X = np.asarray(X, dtype=float)
    y = np.asarray(y, dtype=float)
    if X.ndim != 2 or y.ndim != 1 or X.shape[0] != y.size:
        raise ValueError(
            f"X must be (samples, parameters) and y (samples,), got {X.shape} and {y.shape}"
        )

    # Refuse non-finite samples
    bad = ~(np.isfinite(X).all(axis=1) & np.isfinite(y))
    if bad.any():
        raise ValueError(f"{int(bad.sum())} of {y.size} samples are not finite")
    return X, y


def _quadratic_features(X: np.ndarray) -> np.ndarray:
    # Scale cross terms by sqrt(2) so that the coefficient norm is the Frobenius norm of A
    rows, columns = np.triu_indices(X.shape[1])
    weights = np.where(rows == columns, 1.0, np.sqrt(2.0))
    return X[:, rows] * X[:, columns] * weights


def _symmetric_matrix(coefficients: np.ndarray, n: int) -> np.ndarray:
    rows, columns = np.triu_indices(n)
    weights = np.where(rows == columns, 1.0, 1.0 / np.sqrt(2.0))
    A = np.zeros((n, n))
    A[rows, columns] = coefficients * weights
    A[columns, rows] = coefficients * weights
    return A


def _least_squares(design: np.ndarray, y: np.ndarray) -> np.ndarray:
    return np.linalg.lstsq(design, y, rcond=None)[0]


def _fit_linear(X: np.ndarray, y: np.ndarray) -> tuple[float, np.ndarray]:
    coefficients = _least_squares(np.column_stack([np.ones(len(y)), X]), y)
    return coefficients[0], coefficients[1:]


def _fit_quad(X: np.ndarray, y: np.ndarray) -> tuple[float, np.ndarray, np.ndarray]:
    n = X.shape[1]
    design = np.column_stack([np.ones(len(y)), X, _quadratic_features(X)])
    coefficients = _least_squares(design, y)
    return coefficients[0], coefficients[1 : n + 1], _symmetric_matrix(coefficients[n + 1 :], n)


def _fit_with_directions(
    X: np.ndarray, y: np.ndarray, directions: np.ndarray
) -> tuple[float, np.ndarray, np.ndarray]:
    n = X.shape[1]
    design = np.column_stack([np.ones(len(y)), X, (X @ directions) ** 2])
    coefficients = _least_squares(design, y)
    return coefficients[0], coefficients[1 : n + 1], coefficients[n + 1 :]


def _lowrank_values(
    X: np.ndarray, c: float, b: np.ndarray, values: np.ndarray, directions: np.ndarray
) -> np.ndarray:
    return c + X @ b + ((X @ directions) ** 2) @ values


def _lowrank_step(
    X: np.ndarray, residual: np.ndarray, values: np.ndarray, directions: np.ndarray, damping: float
) -> np.ndarray:
    # Build the Jacobian in c, b, lambda and P
    projections = X @ directions
    jacobian = np.column_stack(
        [np.ones(len(residual)), X, projections**2]
        + [2.0 * values[i] * projections[:, [i]] * X for i in range(len(values))]
    )

    # Damp each unknown by its own column scale (Levenberg-Marquardt)
    scales = np.linalg.norm(jacobian, axis=0)
    augmented = np.vstack([jacobian, np.sqrt(damping) * np.diag(scales)])
    target = np.concatenate([residual, np.zeros(jacobian.shape[1])])
    return _least_squares(augmented, target)


def _trial_fit(
    X: np.ndarray, y: np.ndarray, directions: np.ndarray, step: np.ndarray
) -> tuple[float, np.ndarray, np.ndarray, np.ndarray, np.ndarray] | None:
    n, rank = directions.shape

    # Move the directions and keep each one unit length
    trial = directions + step[n + 1 + rank :].reshape(rank, n).T
    lengths = np.linalg.norm(trial, axis=0)
    if not (np.isfinite(trial).all() and (lengths > 0).all()):
        return None
    trial = trial / lengths

    # Refit c, b and lambda exactly, because they enter linearly
    c, b, values = _fit_with_directions(X, y, trial)
    return c, b, values, trial, y - _lowrank_values(X, c, b, values, trial)


def _refine_lowrank(
    X: np.ndarray, y: np.ndarray, directions: np.ndarray, iterations: int
) -> tuple[float, np.ndarray, np.ndarray, np.ndarray]:
    c, b, values = _fit_with_directions(X, y, directions)
    residual = y - _lowrank_values(X, c, b, values, directions)
    damping = DAMPING_START
    for _ in range(iterations):

        # Raise the damping until a step does not grow the residual
        trial = None
        while trial is None and damping <= DAMPING_LIMIT:
            step = _lowrank_step(X, residual, values, directions, damping)
            trial = _trial_fit(X, y, directions, step)
            if trial is None or trial[4] @ trial[4] > residual @ residual:
                trial = None
                damping *= 10.0
        if trial is None:
            break
        c, b, values, directions, residual = trial
        damping = max(damping / 10.0, DAMPING_START)
    return c, b, values, directions


def _orthonormal_eigenpairs(
    values: np.ndarray, directions: np.ndarray
) -> tuple[np.ndarray, np.ndarray]:
    # Rotate sum lambda_i P_i P_i^T onto orthonormal eigenvectors through a p by p problem
    basis, triangle = np.linalg.qr(directions)
    small_values, small_vectors = np.linalg.eigh(triangle @ np.diag(values) @ triangle.T)
    order = np.argsort(-np.abs(small_values), kind="stable")
    return small_values[order], basis @ small_vectors[:, order]


def _fit_lowrank(
    X: np.ndarray, y: np.ndarray, rank: int, iterations: int
) -> tuple[float, np.ndarray, np.ndarray, np.ndarray]:
    n = X.shape[1]

    # Estimate A from the linear fit's residual by minimum-norm least squares
    c, b = _fit_linear(X, y)
    residual = y - c - X @ b
    design = np.column_stack([np.ones(len(y)), X, _quadratic_features(X)])
    estimate = _symmetric_matrix(_least_squares(design, residual)[n + 1 :], n)

    # Start from the dominant directions and refine them
    _, directions = dominant_eigenpairs(estimate, rank)
    return _refine_lowrank(X, y, directions, iterations)


def fit_surface(
    method: str,
    X: np.ndarray,
    y: np.ndarray,
    rank: int | None = None,
    gauss_newton_iterations: int = 10,
) -> Surface:
    """Least-squares surface of one figure at one grid point."""
    X, y = _training_data(X, y)
    n = X.shape[1]
    designs.check_sample_count(method, n, len(y), rank)
    if int(gauss_newton_iterations) != gauss_newton_iterations or gauss_newton_iterations < 0:
        raise ValueError(
            f"Gauss-Newton iteration count must be 0 or more, got {gauss_newton_iterations}"
        )

    # Fit in units of the response's own spread to keep the Jacobian well scaled
    offset = float(y.mean())
    scale = float(y.std()) or 1.0
    scaled = (y - offset) / scale

    if method == "linear":
        c, b = _fit_linear(X, scaled)
        return Surface("linear", offset + scale * c, scale * b, np.zeros((n, n)))
    if method == "quad":
        c, b, A = _fit_quad(X, scaled)
        return Surface("quad", offset + scale * c, scale * b, scale * A)

    c, b, values, directions = _fit_lowrank(X, scaled, rank, gauss_newton_iterations)
    values, vectors = _orthonormal_eigenpairs(scale * values, directions)
    A = (vectors * values) @ vectors.T
    A = (A + A.T) / 2.0
    return Surface("lowrank", offset + scale * c, scale * b, A, rank, values, vectors)


def capped_count(method: str, samples: int, rank: int | None = None) -> int:
    """Most parameters that a sample count determines: (samples - 1) / (rank + 1) for lowrank."""
    if int(samples) != samples or samples < 1:
        raise ValueError(f"sample count must be a positive integer, got {samples}")
    if method == "linear":
        return samples - 1
    if method == "lowrank":
        if rank is None or int(rank) != rank or rank < 1:
            raise ValueError(f"lowrank needs a rank of 1 or more, got {rank}")
        return (samples - 1) // (rank + 1)
    if method != "quad":
        raise ValueError(f"unknown method {method!r}, expected one of {', '.join(designs.METHODS)}")
    count = 0
    while designs.least_samples("quad", count + 1) <= samples:
        count += 1
    return count


def strongest_columns(X: np.ndarray, y: np.ndarray, count: int) -> tuple[list[int], float]:
    """The count columns of largest variance share, and the share of the others.

    A column's share is b_i^2 + 2 A_ii^2, from a least-squares linear fit over every column and the
    minimum-norm quadratic estimate of its residual (the low-rank fit's own start), so that a parameter
    that acts through curvature alone is kept too. The samples must outnumber the columns. The kept
    columns are returned in their own order.
    """
    X, y = _training_data(X, y)
    n = X.shape[1]
    if not 1 <= count <= n:
        raise ValueError(f"cannot keep {count} of {n} parameters")
    if count == n:
        return list(range(n)), 0.0
    if len(y) < n + 1:
        raise ValueError(f"ranking {n} parameters by a linear fit needs at least {n + 1} samples, got {len(y)}")

    # Estimate each column's linear and quadratic variance
    c, b = _fit_linear(X, y)
    residual = y - c - X @ b
    design = np.column_stack([np.ones(len(y)), X, _quadratic_features(X)])
    curvature = np.diag(_symmetric_matrix(_least_squares(design, residual)[n + 1:], n))
    weights = b ** 2 + 2.0 * curvature ** 2

    order = np.argsort(-weights, kind="stable")
    kept = sorted(order[:count].tolist())
    total = float(weights.sum())
    share = float(weights[order[count:]].sum()) / total if total > 0 else 0.0
    return kept, share


def fit_capped(method: str, X: np.ndarray, y: np.ndarray, rank: int | None, cap: int) -> tuple[Surface, list[int], float]:
    """A surface over at most cap columns, the strongest first, with the linear variance share left out."""
    X = np.asarray(X, dtype=float)
    kept, share = strongest_columns(X, y, min(cap, X.shape[1]))
    return fit_surface(method, X[:, kept], y, rank), kept, share


def curved_least(parameter_count: int) -> int:
    """Unknowns of a curved surface: c, b and three quadratic terms."""
    if int(parameter_count) != parameter_count or parameter_count < 2:
        raise ValueError(f"a curved surface needs at least 2 parameters, got {parameter_count}")
    return int(parameter_count) + 4


def curved_samples(parameter_count: int) -> int:
    """Sample count of a curved fit, twice its unknowns."""
    return 2 * curved_least(parameter_count)


def curved_columns(slopes: np.ndarray) -> tuple[int, int]:
    """The two columns of largest |b|, strongest first, lower index first on a tie."""
    slopes = np.asarray(slopes, dtype=float)
    if slopes.ndim != 1 or slopes.size < 2 or not np.isfinite(slopes).all():
        raise ValueError(f"picking two columns needs at least two finite slopes, got {slopes.tolist()}")
    order = np.lexsort((np.arange(slopes.size), -np.abs(slopes)))
    return int(order[0]), int(order[1])


def fit_curved(X: np.ndarray, y: np.ndarray) -> Surface:
    """Least-squares surface quadratic in the two columns of largest linear slope and linear in the rest."""
    X, y = _training_data(X, y)
    n = X.shape[1]
    if n < 2:
        raise ValueError(f"a curved surface needs at least 2 parameters, got {n}")
    least = curved_least(n)
    if len(y) < least:
        raise ValueError(f"a curved surface over {n} parameters needs at least {least} samples, got {len(y)}")

    # Pick the two columns from a plain linear fit
    _, slopes = _fit_linear(X, y)
    first, second = curved_columns(slopes)

    # Refit with their squares and product
    a, b = X[:, first], X[:, second]
    coefficients = _least_squares(np.column_stack([np.ones(len(y)), X, a * a, a * b, b * b]), y)
    block = np.array([[coefficients[n + 1], coefficients[n + 2] / 2.0],
                      [coefficients[n + 2] / 2.0, coefficients[n + 3]]])

    # Place the block and its eigenpairs among every parameter
    values, small_vectors = np.linalg.eigh(block)
    order = np.argsort(-np.abs(values), kind="stable")
    vectors = np.zeros((n, 2))
    vectors[[first, second]] = small_vectors[:, order]
    A = np.zeros((n, n))
    A[np.ix_([first, second], [first, second])] = block
    return Surface("lowrank", coefficients[0], coefficients[1:n + 1], A, 2, values[order], vectors)


def known_quadratic_surface() -> Surface:
    """Rank-2 surface over six parameters with mean 50 ps and sigma exactly 3 ps."""
    b = np.array([0.8, -0.5, 0.3, 0.2, -0.1, 0.4])
    values = np.array([1.0, -0.6])
    raw = np.array([[1.0, 2.0, 0.0, -1.0, 0.5, 0.0], [0.0, 1.0, -1.0, 0.0, 2.0, 1.0]]).T
    vectors, _ = np.linalg.qr(raw)

    # Scale to a sigma of 3 ps and shift to a mean of 50 ps
    scale = 3e-12 / np.sqrt(b @ b + 2.0 * values @ values)
    values = scale * values
    A = (vectors * values) @ vectors.T
    A = (A + A.T) / 2.0
    c = 50e-12 - np.trace(A)
    return Surface("lowrank", c, scale * b, A, 2, values, vectors)


def surface_of(fit_data: dict, arc: int, point: int, figure: str) -> Surface:
    try:
        return Surface.from_dict(fit_data["surfaces"][str(arc)][str(point)][figure])
    except KeyError as error:
        raise StoreError(f"{fit_data['cell']} {fit_data['method']} fit has no surface for arc {arc} "
                         f"point {point} {figure}") from error
