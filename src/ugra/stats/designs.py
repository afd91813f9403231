"""Sampling designs"""

import numpy as np
from scipy.stats import norm, qmc

SOBOL_SEED = 20261219
HELDOUT_SEED = 20270531
METHODS = ("linear", "quad", "lowrank")

# Keep Sobol uniforms this far from 0 and 1 so that no normal score is infinite
UNIFORM_MARGIN = 1e-12


def _check_count(name: str, value: int, least: int) -> None:
    if int(value) != value or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value}")


def monte_carlo_row(parameter_count: int, seed: int, index: int) -> np.ndarray:
    """Standard normal draw of one Monte Carlo sample, from its seed and index alone."""
    _check_count("parameter count", parameter_count, 1)
    _check_count("sample index", index, 0)

    # Jump the stream by the index so that any worker can draw any sample
    generator = np.random.Generator(np.random.PCG64(seed).jumped(index))
    return generator.standard_normal(parameter_count)


def monte_carlo(parameter_count: int, samples: int, seed: int) -> np.ndarray:
    """Monte Carlo design of shape (samples, parameter_count)."""
    _check_count("sample count", samples, 1)
    rows = [monte_carlo_row(parameter_count, seed, index) for index in range(samples)]
    return np.vstack(rows)


def monte_carlo_block(parameter_count: int, columns: list[int], samples: int, seed: int) -> np.ndarray:
    """Monte Carlo design that draws only the given columns and holds every other parameter at zero."""
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns) or min(columns) < 0 or max(columns) >= parameter_count:
        raise ValueError(f"columns {columns} are not distinct parameters of {parameter_count}")
    design = np.zeros((samples, parameter_count))
    design[:, columns] = monte_carlo(len(columns), samples, seed)
    return design


def heldout_points(parameter_count: int, count: int) -> np.ndarray:
    """Normal points from a seed that no fit design uses."""
    return monte_carlo(parameter_count, count, HELDOUT_SEED)


def sobol_normal(parameter_count: int, count: int, seed: int = SOBOL_SEED) -> np.ndarray:
    """First count points of one scrambled Sobol sequence, as normal scores."""
    _check_count("parameter count", parameter_count, 1)
    _check_count("point count", count, 1)

    # Draw a power of two and slice, to avoid scipy's balance warning
    power = (count - 1).bit_length()
    sampler = qmc.Sobol(d=parameter_count, scramble=True, rng=seed)
    uniform = sampler.random_base2(power)[:count]

    # Map to normal scores
    uniform = np.clip(uniform, UNIFORM_MARGIN, 1.0 - UNIFORM_MARGIN)
    return norm.ppf(uniform)


def least_samples(method: str, parameter_count: int, rank: int | None = None) -> int:
    """Least sample count that determines a surface of this method."""
    _check_count("parameter count", parameter_count, 1)
    n = parameter_count
    if method == "linear":
        return n + 1
    if method == "quad":
        return (n + 1) * (n + 2) // 2
    if method != "lowrank":
        raise ValueError(f"unknown method {method!r}, expected one of {', '.join(METHODS)}")

    # Check the rank
    if rank is None:
        raise ValueError("lowrank needs a rank")
    if int(rank) != rank or rank < 1 or rank >= n:
        raise ValueError(
            f"lowrank rank {rank} over {n} parameters must be an integer from 1 to {n - 1}"
        )
    return 1 + n + rank * n


def describe_method(method: str, parameter_count: int, rank: int | None = None) -> str:
    """Short name of a method and its size, for messages."""
    if method == "lowrank":
        return f"lowrank with rank {rank} over {parameter_count} parameters"
    return f"{method} over {parameter_count} parameters"


def check_sample_count(
    method: str, parameter_count: int, samples: int, rank: int | None = None
) -> None:
    """Refuse a sample count below the method's least count."""
    least = least_samples(method, parameter_count, rank)
    if samples < least:
        name = describe_method(method, parameter_count, rank)
        raise ValueError(f"{name} needs at least {least} samples, got {samples}")


def fit_design(
    method: str, parameter_count: int, samples: int, rank: int | None = None
) -> np.ndarray:
    """Fit design of a method, a prefix of the one Sobol sequence shared by every method."""
    check_sample_count(method, parameter_count, samples, rank)
    return sobol_normal(parameter_count, samples)
