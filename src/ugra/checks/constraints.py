"""Paired reference of constraint sigmas"""

from dataclasses import dataclass, field

import numpy as np

from ugra.checks.checks import CheckError, Item, heldout_error
from ugra.stats.surfaces import Surface

PS = 1e-12
STANDARD_ERROR = 0.67e-12
SIGMA_BOUND = 2e-12
INTERVAL_QUANTILE = 2.58
LEAST_DRAWS = 50
MOST_DRAWS = 400
BOOTSTRAP_RESAMPLES = 2000
BOOTSTRAP_SEED = 15


def reference_sizes() -> tuple[int, ...]:
    """Draw counts of the reference, from 50 doubling to 400."""
    sizes = [LEAST_DRAWS]
    while sizes[-1] < MOST_DRAWS:
        sizes.append(2 * sizes[-1])
    return tuple(sizes)


@dataclass(frozen=True)
class ConstraintFigure:
    cell: str
    arc: str
    point: str
    figure: str

    def __str__(self) -> str:
        return f"{self.cell} {self.arc} {self.point} {self.figure}"


def surface_kurtosis(surface: Surface, columns=None) -> float:
    """Exact kurtosis (not excess) of the surface over standard normal parameters.

    With columns, the kurtosis is that of the block of those parameters with the others at zero.
    """
    b, A = surface.b, surface.A
    if columns is not None:
        columns = np.asarray(columns, dtype=int)
        if columns.ndim != 1 or columns.size == 0 or len(set(columns.tolist())) != columns.size:
            raise ValueError(f"a parameter block needs distinct column numbers, got {columns.tolist()}")
        if columns.min() < 0 or columns.max() >= surface.parameter_count:
            raise ValueError(f"block {columns.tolist()} lies outside {surface.parameter_count} parameters")
        b, A = b[columns], A[np.ix_(columns, columns)]

    # Take the cumulants of a quadratic form in normal parameters
    square = A @ A
    k2 = b @ b + 2.0 * np.trace(square)
    k4 = 48.0 * (b @ square @ b) + 48.0 * np.trace(square @ square)
    if not k2 > 0:
        raise CheckError("the surface has no spread, so it has no kurtosis")
    return float(3.0 + k4 / k2**2)


def _paired_values(y, f) -> tuple[np.ndarray, np.ndarray]:
    y = np.asarray(y, dtype=float)
    f = np.asarray(f, dtype=float)
    if y.ndim != 1 or f.ndim != 1 or y.size != f.size:
        raise ValueError(f"searched and predicted values must be paired, got shapes {y.shape} and {f.shape}")
    return y, f


def _sample_sigma(values: np.ndarray, axis=None) -> np.ndarray:
    return np.std(values, axis=axis, ddof=1)


def _spread(values: np.ndarray) -> float:
    """Sample sigma, exactly zero when every value is the same."""
    if np.ptp(values) == 0:
        return 0.0
    return float(_sample_sigma(values))


def bootstrap_error(y, f, seed: int, resamples: int = BOOTSTRAP_RESAMPLES) -> float:
    """Bootstrap standard error of s_y - s_f, resampling whole draws so that each pair stays together."""
    y, f = _paired_values(y, f)
    if y.size < 2:
        raise ValueError(f"a bootstrap needs at least 2 draws, got {y.size}")
    if not (np.isfinite(y).all() and np.isfinite(f).all()):
        raise ValueError("a bootstrap needs finite values")
    if resamples < 2:
        raise ValueError(f"a bootstrap needs at least 2 resamples, got {resamples}")

    # Resample draw numbers, the same ones for y and f
    generator = np.random.Generator(np.random.PCG64(seed))
    chosen = generator.integers(0, y.size, size=(resamples, y.size))
    differences = _sample_sigma(y[chosen], axis=1) - _sample_sigma(f[chosen], axis=1)
    return float(_sample_sigma(differences))


def _failed_flags(failed, count: int) -> np.ndarray:
    flags = np.asarray(failed)
    if flags.shape != (count,):
        raise ValueError(f"failed flags must have one entry per draw ({count}), got shape {flags.shape}")
    if flags.dtype.kind not in "biu":
        raise ValueError(f"failed flags must be booleans or counts, got {flags.dtype}")
    return flags > 0


def _heldout_worst(figure: ConstraintFigure, y: np.ndarray, f: np.ndarray) -> tuple[Item, int]:
    errors = [heldout_error(predicted, direct) for predicted, direct in zip(f, y)]
    worst = int(np.argmax([error / limit for error, limit in errors]))
    error, limit = errors[worst]
    return Item(figure.cell, figure.arc, figure.point, figure.figure, f[worst], y[worst], error, limit,
                error <= limit), worst


def heldout_items(figure: ConstraintFigure, y, f, failed) -> list[Item]:
    """The worst draw of the surface's prediction against the search, each held to 5% or 2 ps."""
    y, f = _paired_values(y, f)
    flags = _failed_flags(failed, y.size)
    if flags.any():
        raise CheckError(f"{figure}: {int(flags.sum())} of {y.size} held-out searches failed "
                         f"(draws {_draw_list(flags)}), so the check cannot judge them")
    if y.size == 0:
        raise CheckError(f"{figure}: no held-out draws")
    return [_heldout_worst(figure, y, f)[0]]


def _draw_list(flags: np.ndarray, shown: int = 5) -> str:
    numbers = np.flatnonzero(flags).tolist()
    text = ", ".join(str(number) for number in numbers[:shown])
    return text + (f" and {len(numbers) - shown} more" if len(numbers) > shown else "")


@dataclass
class ConstraintReference:
    figure: ConstraintFigure
    count: int
    failed: int
    s_y: float
    s_f: float
    sigma_f: float
    written: float
    kurtosis: float
    standard_error: float
    low: float
    high: float
    heldout: Item | None = None
    heldout_draw: int | None = None
    reasons: list[str] = field(default_factory=list)
    tried: list[tuple[int, float]] = field(default_factory=list)

    @property
    def reference_sigma(self) -> float:
        return self.sigma_f + (self.s_y - self.s_f)

    @property
    def sigma_error(self) -> float:
        return abs(self.written - self.reference_sigma)

    @property
    def passed(self) -> bool:
        return not self.reasons

    def item(self) -> Item:
        """The written sigma against the reference sigma, for a sigma verdict."""
        figure = self.figure
        error = self.sigma_error if np.isfinite(self.sigma_error) else np.inf
        return Item(figure.cell, figure.arc, figure.point, figure.figure, self.written, self.reference_sigma,
                    error, SIGMA_BOUND, self.passed)


def paired_reference(figure: ConstraintFigure, y, f, failed, sigma_f: float, kurtosis: float,
                     written: float | None = None, seed: int = BOOTSTRAP_SEED) -> ConstraintReference:
    """The surface's sigma corrected by s_y - s_f over the same draws, with every reason that fails it."""
    y, f = _paired_values(y, f)
    count = y.size
    flags = _failed_flags(failed, count)
    written = sigma_f if written is None else written

    # Refuse garbled input
    if not np.isfinite(f).all():
        raise ValueError(f"{figure}: a surface prediction is not finite")
    if not np.isfinite(y[~flags]).all():
        raise ValueError(f"{figure}: a search that did not fail has a non-finite value")
    for name, value in (("sigma_f", sigma_f), ("written sigma", written), ("kurtosis", kurtosis)):
        if not np.isfinite(value):
            raise ValueError(f"{figure}: {name} is {value}")
    if kurtosis < 1:
        raise ValueError(f"{figure}: kurtosis {kurtosis} is below 1, which no distribution has")
    if written < 0:
        raise ValueError(f"{figure}: written sigma {written} is negative")

    # Take the statistics over the draws that searched
    kept_y, kept_f = y[~flags], f[~flags]
    enough = kept_y.size >= 2
    s_y = _spread(kept_y) if enough else np.nan
    s_f = _spread(kept_f) if enough else np.nan
    standard_error = bootstrap_error(kept_y, kept_f, seed) if enough else np.nan
    half_width = INTERVAL_QUANTILE * np.sqrt((kurtosis - 1) / (4 * count)) if count else np.inf
    low, high = sigma_f * (1 - half_width), sigma_f * (1 + half_width)

    # Collect every reason that fails it
    reasons = []
    if count < LEAST_DRAWS:
        reasons.append(f"{count} draws, fewer than {LEAST_DRAWS}")
    if flags.any():
        reasons.append(f"{int(flags.sum())} of {count} searches failed (draws {_draw_list(flags)})")
    if not enough:
        reasons.append(f"{kept_y.size} draws searched, too few for a sample sigma")
    for name, value in (("s_y", s_y), ("s_f", s_f)):
        if enough and not value > 0:
            reasons.append(f"{name} is zero, so the draws have no spread")
    if not sigma_f > 0:
        reasons.append(f"surface sigma is {sigma_f / PS:.4g} ps")
    if enough and not standard_error <= STANDARD_ERROR:
        reasons.append(f"standard error {standard_error / PS:.3f} ps is above {STANDARD_ERROR / PS:.2f} ps")
    if enough and sigma_f > 0 and not low <= s_f <= high:
        reasons.append(f"s_f {s_f / PS:.3f} ps lies outside the 99% interval of sigma_f, "
                       f"{low / PS:.3f} to {high / PS:.3f} ps")
    reference = sigma_f + (s_y - s_f)
    if enough and not reference > 0:
        reasons.append(f"reference sigma is {reference / PS:.4g} ps")
    error = abs(written - reference)
    if enough and not error <= SIGMA_BOUND:
        reasons.append(f"sigma error {error / PS:.3f} ps is above {SIGMA_BOUND / PS:.0f} ps")

    # Judge the same draws as held-out points
    heldout, heldout_draw = None, None
    if not flags.any() and count:
        heldout, heldout_draw = _heldout_worst(figure, y, f)

    return ConstraintReference(figure, count, int(flags.sum()), float(s_y), float(s_f), float(sigma_f),
                               float(written), float(kurtosis), float(standard_error), float(low), float(high),
                               heldout, heldout_draw, reasons, [(count, float(standard_error))])


def _only_standard_error(result: ConstraintReference) -> bool:
    return len(result.reasons) == 1 and result.reasons[0].startswith("standard error")


def run_reference(figure: ConstraintFigure, draw, sigma_f: float, kurtosis: float,
                  written: float | None = None, seed: int = BOOTSTRAP_SEED) -> ConstraintReference:
    """The paired reference from 50 draws, doubled while only its standard error fails, up to 400.

    draw(N) returns y, f and the failed flags of the first N draws, and a larger N must repeat them.
    """
    tried = []
    previous = None
    for count in reference_sizes():
        y, f, failed = draw(count)
        y, f = _paired_values(y, f)
        flags = np.asarray(failed)
        if y.size != count:
            raise ValueError(f"{figure}: asked for {count} draws, got {y.size}")

        # Check that the larger draw repeats the smaller one
        if previous is not None:
            size = previous[0].size
            same = [np.array_equal(new[:size], old, equal_nan=new.dtype.kind == "f")
                    for new, old in zip((y, f, flags), previous)]
            if not all(same):
                raise ValueError(f"{figure}: the first {size} of {count} draws differ from the {size} drawn before")
        previous = (y, f, flags)

        result = paired_reference(figure, y, f, failed, sigma_f, kurtosis, written, seed)
        tried.append((count, result.standard_error))
        result.tried = list(tried)
        if not _only_standard_error(result):
            return result

    result.reasons = [f"standard error {result.standard_error / PS:.3f} ps is still above "
                      f"{STANDARD_ERROR / PS:.2f} ps at {result.count} draws "
                      f"(s_y {result.s_y / PS:.3f} ps, s_f {result.s_f / PS:.3f} ps)"]
    return result


def _ps(value: float) -> str:
    return f"{value / PS:.3f} ps"


def reference_lines(result: ConstraintReference) -> list[str]:
    """Report lines of one constraint figure's reference, in ps."""
    tried = ", ".join(f"{count} draws {_ps(error)}" for count, error in result.tried)
    lines = [
        f"{result.figure}: paired reference over {result.count} draws, {result.failed} failed",
        f"  s_y {_ps(result.s_y)}, s_f {_ps(result.s_f)}",
        f"  sigma_f {_ps(result.sigma_f)}, 99% interval of s_f {_ps(result.low)} to {_ps(result.high)} "
        f"(kurtosis {result.kurtosis:.3f})",
        f"  standard error {_ps(result.standard_error)} against {_ps(STANDARD_ERROR)} ({tried})",
        f"  reference sigma {_ps(result.reference_sigma)}, written {_ps(result.written)}, "
        f"sigma error {_ps(result.sigma_error)} against {_ps(SIGMA_BOUND)}",
    ]
    if result.heldout is None:
        lines.append(f"  held-out not judged, {result.failed} searches failed")
    else:
        verdict = "pass" if result.heldout.passed else "MISS"
        lines.append(f"  held-out {verdict}: worst {_ps(result.heldout.error)} against {_ps(result.heldout.limit)} "
                     f"at draw {result.heldout_draw}")
    lines.append("  verdict pass" if result.passed else f"  verdict MISS: {'; '.join(result.reasons)}")
    return lines
