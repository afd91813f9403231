"""Accuracy checks of surfaces against direct runs and Monte Carlo"""

import itertools
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ugra.kit.libheader import TIMING_FIGURES
from ugra.stats import designs
from ugra.stats.surfaces import Surface, fit_surface, known_quadratic_surface

HELDOUT_PERCENT = 5.0
HELDOUT_PS = 2.0
SIGMA_PERCENT = 15.0
KNOWN_PERCENT = 1.0
KNOWN_SIGMA = 3e-12

# Reference sizes that the bounds are set for
SIGMA_SAMPLES = 200
HELDOUT_COUNT = 20
EXPOSURE_SAMPLES = 200


class CheckError(Exception):
    """A check that cannot reach a verdict."""


@dataclass
class Item:
    cell: str
    arc: str
    point: str
    figure: str
    measured: float
    reference: float
    error: float
    limit: float
    passed: bool

    def __post_init__(self) -> None:
        for name in ("measured", "reference", "error", "limit"):
            setattr(self, name, float(getattr(self, name)))
        self.passed = bool(self.passed)

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (f"{verdict} {self.cell} {self.arc} {self.point} {self.figure}: "
                f"model {self.measured:.6g} reference {self.reference:.6g} error {self.error:.4g} limit {self.limit:.4g}")


@dataclass
class CheckResult:
    name: str
    items: list[Item] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    stamp: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return bool(self.items) and all(item.passed for item in self.items)

    def worst(self) -> Item:
        if not self.items:
            raise CheckError(f"{self.name}: no items were judged")
        return max(self.items, key=lambda item: item.error / item.limit)

    def save(self, folder: Path) -> Path:
        return save_verdict(folder, self.name, self.passed, self.stamp, [asdict(item) for item in self.items],
                            self.notes)


def save_verdict(folder: Path, name: str, passed: bool, stamp: dict, items: list[dict],
                 notes: list[str] | None = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"name": name, "passed": bool(passed), "stamp": stamp, "items": items,
                                "notes": notes or []}, indent=1))
    return path


def heldout_error(predicted: float, direct: float) -> tuple[float, float]:
    """Absolute error and its limit: 5% of the direct value or 2 ps, whichever is larger."""
    if not (np.isfinite(predicted) and np.isfinite(direct)):
        raise CheckError(f"non-finite value in held-out comparison ({predicted}, {direct})")
    limit = max(HELDOUT_PERCENT / 100 * abs(direct), HELDOUT_PS * 1e-12)
    return abs(predicted - direct), limit


def judge_heldout(cell: str, arc_names: dict[int, str], points: np.ndarray, direct: pd.DataFrame,
                  surfaces: dict, point_names: dict[int, str]) -> CheckResult:
    """Surface predictions at held-out parameter points against direct runs at the same points."""
    result = CheckResult("heldout")
    failed = direct[direct["failed"] > 0]
    if len(failed):
        raise CheckError(f"{cell}: {len(failed)} held-out direct measures failed, so the check cannot judge them")
    for (arc, point, figure), group in direct.groupby(["arc", "point", "figure"]):
        surface = Surface.from_dict(surfaces[str(arc)][str(point)][figure])
        group = group.sort_values("sample")
        predicted = surface.predict(points[group["sample"].to_numpy()])
        errors = [heldout_error(p, d) for p, d in zip(predicted, group["value"].to_numpy())]
        worst = int(np.argmax([error / limit for error, limit in errors]))
        error, limit = errors[worst]
        result.items.append(Item(cell, arc_names[arc], point_names[point], figure,
                                 float(predicted[worst]), float(group["value"].to_numpy()[worst]),
                                 error, limit, error <= limit))
    return result


def reference_sigma(values: np.ndarray) -> float:
    """Sample sigma of Monte Carlo values, computed here and not through ugra.stats."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise CheckError(f"reference needs at least 2 finite values, got {values.size}")
    if np.ptp(values) == 0:
        raise CheckError(f"all {values.size} reference values are equal, so the reference has no spread")
    sigma = float(np.sqrt(np.sum((values - values.mean()) ** 2) / (values.size - 1)))
    if not sigma > 0:
        raise CheckError(f"reference sigma is {sigma}, so no ratio can be judged")
    return sigma


def sigma_error(model: float, reference: float) -> float:
    if not np.isfinite(model) or model < 0:
        raise CheckError(f"model sigma is {model}")
    if not (np.isfinite(reference) and reference > 0):
        raise CheckError(f"reference sigma is {reference}")
    return abs(model - reference) / reference


def judge_sigma(cell: str, arc_names: dict[int, str], monte_carlo: pd.DataFrame, surfaces: dict,
                point_names: dict[int, str], figures=TIMING_FIGURES, limit_percent=SIGMA_PERCENT,
                name: str = "sigma", columns=None) -> CheckResult:
    """Exact surface sigma against the sample sigma of the Monte Carlo at the check points.

    With columns, the surface sigma is that of the block of those parameters with the others at zero,
    which must match a Monte Carlo that drew only that block.
    """
    result = CheckResult(name)
    for (arc, point, figure), group in monte_carlo.groupby(["arc", "point", "figure"]):
        if figure not in figures:
            continue
        if (group["failed"] > 0).any():
            raise CheckError(f"{cell} {arc_names[arc]} {figure}: {int((group['failed'] > 0).sum())} "
                             f"Monte Carlo samples failed")
        reference = reference_sigma(group["value"].to_numpy())
        model = Surface.from_dict(surfaces[str(arc)][str(point)][figure]).sigma(columns)
        error = sigma_error(model, reference)
        result.items.append(Item(cell, arc_names[arc], point_names[point], figure, model, reference,
                                 error, limit_percent / 100, error <= limit_percent / 100))
    missing = sorted(set(figures) - {item.figure for item in result.items})
    if missing:
        raise CheckError(f"{cell}: no Monte Carlo values of {', '.join(missing)}")
    return result


def known_surface_items() -> list[Item]:
    """Each method fitted on a surface whose sigma is known to be 3 ps."""
    truth = known_quadratic_surface()
    linear_truth = Surface("linear", truth.c, truth.b * KNOWN_SIGMA / np.linalg.norm(truth.b),
                           np.zeros_like(truth.A))
    cases = [("linear", None, linear_truth), ("quad", None, truth), ("lowrank", 2, truth), ("lowrank", 3, truth)]
    items = []
    n = truth.parameter_count

    # Fit each at its least count and with n samples more
    for (method, rank, surface), extra in itertools.product(cases, (0, n)):
        count = designs.least_samples(method, n, rank) + extra
        X = designs.sobol_normal(n, count)
        fitted = fit_surface(method, X, surface.predict(X), rank)
        model = fitted.sigma()
        error = sigma_error(model, KNOWN_SIGMA)
        label = method if rank is None else f"{method} rank {rank}"
        items.append(Item("known", label, f"{count} samples", "sigma", model, KNOWN_SIGMA, error,
                          KNOWN_PERCENT / 100, error <= KNOWN_PERCENT / 100))

    # Fit lowrank at the quad count without refinement. The minimum-norm
    # estimate of A is then exact, so only the choice of eigenpairs decides the
    # sigma, and a wrong choice cannot be rescued or hidden by Gauss-Newton.
    count = designs.least_samples("quad", n)
    X = designs.sobol_normal(n, count)
    for rank in (2, 3):
        fitted = fit_surface("lowrank", X, truth.predict(X), rank, gauss_newton_iterations=0)
        model = fitted.sigma()
        error = sigma_error(model, KNOWN_SIGMA)
        items.append(Item("known", f"lowrank rank {rank} unrefined", f"{count} samples", "sigma", model,
                          KNOWN_SIGMA, error, KNOWN_PERCENT / 100, error <= KNOWN_PERCENT / 100))
    return items
