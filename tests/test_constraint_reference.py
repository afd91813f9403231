"""Paired constraint reference tests"""

import numpy as np
import pytest

from ugra.checks.checks import CheckError
from ugra.checks.constraints import (
    BOOTSTRAP_SEED,
    SIGMA_BOUND,
    STANDARD_ERROR,
    ConstraintFigure,
    bootstrap_error,
    heldout_items,
    paired_reference,
    reference_lines,
    reference_sizes,
    run_reference,
    surface_kurtosis,
)
from ugra.stats.surfaces import Surface, known_quadratic_surface

PS = 1e-12
FIGURE = ConstraintFigure("sky130_fd_sc_hd__dfxtp_1", "CLK->D", "(1,1)", "setup_rising rise_constraint")
NORMAL_KURTOSIS = 3.0


def report(result):
    print("\n".join(reference_lines(result)))


def standard_scores(count, seed):
    """Values with mean 0 and sample sigma 1 exactly."""
    values = np.random.Generator(np.random.PCG64(seed)).standard_normal(count)
    values = values - values.mean()
    return values / np.std(values, ddof=1)


def scaled(surface, factor):
    """The surface with every coefficient times factor, so its sigma is factor times as large."""
    return Surface("quad", factor * surface.c, factor * surface.b, factor * surface.A)


def passes(count=50, seed=1):
    """Draws of a 30 ps constraint whose surface tracks the searches within 0.2 ps."""
    f = 300 * PS + 30 * PS * standard_scores(count, seed)
    y = f + 0.2 * PS * standard_scores(count, seed + 100)
    return y, f, np.zeros(count, dtype=bool)


# Exact kurtosis

def test_kurtosis_matches_a_large_draw():
    surface = known_quadratic_surface()
    X = np.random.Generator(np.random.PCG64(21)).standard_normal((1_000_000, surface.parameter_count))
    values = surface.predict(X)
    centred = values - values.mean()
    drawn = np.mean(centred**4) / np.mean(centred**2) ** 2
    exact = surface_kurtosis(surface)
    print(f"known surface: exact kurtosis {exact:.4f}, drawn {drawn:.4f}")

    # A factor of 2 in k4 moves the kurtosis by its excess, which is above 3 here
    assert exact - 3 > 3
    assert exact == pytest.approx(drawn, abs=0.2)


def test_kurtosis_of_a_block_matches_a_draw_with_the_others_at_zero():
    surface = known_quadratic_surface()
    columns = [1, 3, 4]
    X = np.zeros((1_000_000, surface.parameter_count))
    X[:, columns] = np.random.Generator(np.random.PCG64(22)).standard_normal((X.shape[0], len(columns)))
    values = surface.predict(X)
    centred = values - values.mean()
    drawn = np.mean(centred**4) / np.mean(centred**2) ** 2
    exact = surface_kurtosis(surface, columns)
    print(f"known surface block {columns}: exact kurtosis {exact:.4f}, drawn {drawn:.4f}")
    assert exact - 3 > 3
    assert exact == pytest.approx(drawn, rel=0.05)
    assert exact != pytest.approx(surface_kurtosis(surface), rel=0.05)


def test_kurtosis_of_a_linear_surface_is_normal():
    b = np.array([3.0, -1.0, 0.5]) * PS
    surface = Surface("linear", 100 * PS, b, np.zeros((3, 3)))
    assert surface_kurtosis(surface) == pytest.approx(NORMAL_KURTOSIS, abs=1e-12)


@pytest.mark.parametrize("columns", [[], [0, 0], [6], [-1]])
def test_kurtosis_refuses_a_bad_block(columns):
    with pytest.raises(ValueError):
        surface_kurtosis(known_quadratic_surface(), columns)


def test_kurtosis_of_a_flat_surface_fails():
    with pytest.raises(CheckError):
        surface_kurtosis(Surface("quad", 1 * PS, np.zeros(2), np.zeros((2, 2))))


# Paired reference on a sound sample

def test_sound_draws_pass():
    y, f, failed = passes()
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert result.passed and result.count == 50 and result.heldout.passed
    assert result.reference_sigma == pytest.approx(30 * PS + result.s_y - result.s_f)
    assert result.sigma_error == pytest.approx(abs(result.s_y - result.s_f))
    assert result.item().passed and result.item().limit == SIGMA_BOUND


def test_hand_computed_sigma_difference():
    surface = known_quadratic_surface()
    noise = 2.25 * PS
    count = 400
    generator = np.random.Generator(np.random.PCG64(3))
    X = generator.standard_normal((count, surface.parameter_count))
    f = surface.predict(X)
    y = f + noise * generator.standard_normal(count)

    # Independent noise adds in quadrature: sqrt(3^2 + 2.25^2) - 3 = 0.75 ps
    hand = np.hypot(surface.sigma(), noise) - surface.sigma()
    assert surface.sigma() == pytest.approx(3 * PS)
    assert hand == pytest.approx(0.75 * PS)
    result = paired_reference(FIGURE, y, f, np.zeros(count, dtype=bool), surface.sigma(), surface_kurtosis(surface))
    report(result)
    print(f"hand figure {hand / PS:.3f} ps, s_y - s_f {(result.s_y - result.s_f) / PS:.3f} ps")
    assert abs((result.s_y - result.s_f) - hand) <= result.standard_error
    assert result.passed
    assert result.reference_sigma == pytest.approx(3.75 * PS, abs=result.standard_error)


# Reused and half-scale draws

def test_reused_draws_fail():
    truth = scaled(known_quadratic_surface(), 10)
    fit = scaled(known_quadratic_surface(), 10.2)
    x = np.random.Generator(np.random.PCG64(4)).standard_normal(truth.parameter_count)
    X = np.tile(x, (50, 1))
    result = paired_reference(FIGURE, truth.predict(X), fit.predict(X), np.zeros(50, dtype=bool), fit.sigma(),
                              surface_kurtosis(fit))
    report(result)
    assert not result.passed
    assert any(reason.startswith("s_y is zero") for reason in result.reasons)
    assert any(reason.startswith("s_f is zero") for reason in result.reasons)
    assert any("outside the 99% interval" in reason for reason in result.reasons)


def test_draws_at_half_scale_fail_the_interval():
    truth = scaled(known_quadratic_surface(), 10)
    fit = scaled(known_quadratic_surface(), 10.1)
    generator = np.random.Generator(np.random.PCG64(5))

    # Draw 400 at half scale, so that every size of the doubling sees them
    X = generator.standard_normal((400, truth.parameter_count)) / 2
    y = truth.predict(X) + 0.3 * PS * generator.standard_normal(400)
    f = fit.predict(X)

    def draw(count):
        return y[:count], f[:count], np.zeros(count, dtype=bool)

    result = run_reference(FIGURE, draw, fit.sigma(), surface_kurtosis(fit))
    report(result)
    assert result.s_f < 0.6 * result.sigma_f
    assert len(result.reasons) == 1 and "outside the 99% interval" in result.reasons[0]
    assert result.sigma_error <= SIGMA_BOUND


# Failed and zero samples

def test_a_failed_sample_fails_the_sigma():
    y, f, failed = passes()
    y[7] = np.nan
    failed[7] = True
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert not result.passed and result.failed == 1
    assert "1 of 50 searches failed (draws 7)" in result.reasons
    assert result.heldout is None
    assert not result.item().passed


def test_a_failed_count_fails_as_well():
    y, f, _ = passes()
    failed = np.zeros(50, dtype=int)
    failed[12] = 2
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    assert not result.passed and result.failed == 1


def test_zero_s_y_fails():
    y, f, failed = passes()
    y = np.full_like(y, 300 * PS)
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert any(reason.startswith("s_y is zero") for reason in result.reasons)


def test_zero_s_f_fails():
    y, f, failed = passes()
    f = np.full_like(f, 300 * PS)
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert any(reason.startswith("s_f is zero") for reason in result.reasons)


def test_zero_surface_sigma_fails():
    y, f, failed = passes()
    result = paired_reference(FIGURE, y, f, failed, 0.0, NORMAL_KURTOSIS)
    assert not result.passed and any(reason.startswith("surface sigma") for reason in result.reasons)


@pytest.mark.parametrize("count, passed", [(49, False), (50, True)])
def test_draw_count_just_short_of_and_at_least(count, passed):
    y, f, failed = passes(count)
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    print(f"{count} draws: {result.reasons}")
    assert result.passed == passed


# Limits, each just past and just short

@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_standard_error_limit(factor, passed):
    generator = np.random.Generator(np.random.PCG64(6))
    f = 30 * PS * standard_scores(50, 7)
    y = f + 8 * PS * generator.standard_normal(50)
    y = y * np.std(f, ddof=1) / np.std(y, ddof=1)

    # Scale both, which scales the bootstrap error exactly, to put it at the limit
    scale = factor * STANDARD_ERROR / bootstrap_error(y, f, BOOTSTRAP_SEED)
    y, f = scale * y, scale * f
    sigma_f = np.std(f, ddof=1)
    result = paired_reference(FIGURE, y, f, np.zeros(50, dtype=bool), sigma_f, NORMAL_KURTOSIS)
    report(result)
    assert result.standard_error == pytest.approx(factor * STANDARD_ERROR, rel=1e-6)
    assert result.passed == passed
    if not passed:
        assert len(result.reasons) == 1 and result.reasons[0].startswith("standard error")


@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_sigma_error_limit(factor, passed, sign):
    scores = standard_scores(50, 8)
    difference = sign * factor * SIGMA_BOUND
    f = 300 * PS + 30 * PS * scores
    y = 300 * PS + (30 * PS + difference) * scores
    result = paired_reference(FIGURE, y, f, np.zeros(50, dtype=bool), 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert result.sigma_error == pytest.approx(factor * SIGMA_BOUND, rel=1e-6)
    assert result.passed == passed


@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_written_sigma_limit(factor, passed):
    y, f, failed = passes()
    first = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    written = first.reference_sigma + factor * SIGMA_BOUND
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS, written=written)
    report(result)
    assert result.sigma_error == pytest.approx(factor * SIGMA_BOUND, rel=1e-6)
    assert result.passed == passed


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("nudge, passed", [(1e-4, True), (-1e-4, False)])
def test_interval_edges(side, nudge, passed):
    y, f, failed = passes()
    s_f = np.std(f, ddof=1)
    half_width = 2.58 * np.sqrt((NORMAL_KURTOSIS - 1) / (4 * 50))

    # Put s_f just inside or just outside the interval end
    if side == "high":
        sigma_f = s_f / (1 + half_width) * (1 + nudge)
    else:
        sigma_f = s_f / (1 - half_width) * (1 - nudge)
    result = paired_reference(FIGURE, y, f, failed, sigma_f, NORMAL_KURTOSIS)
    report(result)
    assert result.passed == passed
    if not passed:
        assert len(result.reasons) == 1 and "outside the 99% interval" in result.reasons[0]


# Doubling

def blockwise_draws(noise):
    """400 draws whose y matches f's mean and sigma in the blocks 0-49, 50-99, 100-199 and 200-399.

    Every prefix that the doubling takes then has s_y equal to s_f, so only the standard error decides.
    """
    generator = np.random.Generator(np.random.PCG64(9))
    y, f = [], []
    for start, stop in zip((0,) + reference_sizes()[:-1], reference_sizes()):
        size = stop - start
        block_f = 30 * PS * standard_scores(size, 10 + start)
        block_y = block_f + noise * generator.standard_normal(size)
        block_y = (block_y - block_y.mean()) * np.std(block_f, ddof=1) / np.std(block_y, ddof=1)
        f.append(300 * PS + block_f)
        y.append(300 * PS + block_y)
    return np.concatenate(y), np.concatenate(f)


def recording(y, f, failed=None):
    asked = []

    def draw(count):
        asked.append(count)
        flags = np.zeros(count, dtype=bool) if failed is None else failed[:count]
        return y[:count], f[:count], flags

    return draw, asked


def test_reference_sizes():
    assert reference_sizes() == (50, 100, 200, 400)


def test_doubling_stops_at_400_with_both_figures():
    y, f = blockwise_draws(60 * PS)
    draw, asked = recording(y, f)
    result = run_reference(FIGURE, draw, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert asked == [50, 100, 200, 400]
    assert result.count == 400 and not result.passed
    assert [count for count, _ in result.tried] == [50, 100, 200, 400]
    assert all(error > STANDARD_ERROR for _, error in result.tried)
    reason = result.reasons[0]
    assert len(result.reasons) == 1 and "still above 0.67 ps at 400 draws" in reason
    assert f"{result.standard_error / PS:.3f} ps" in reason
    assert f"s_y {result.s_y / PS:.3f} ps" in reason and f"s_f {result.s_f / PS:.3f} ps" in reason


def test_doubling_stops_once_the_standard_error_passes():
    y, f = blockwise_draws(10 * PS)
    draw, asked = recording(y, f)
    result = run_reference(FIGURE, draw, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert result.passed and 50 < result.count < 400
    assert asked == [size for size in reference_sizes() if size <= result.count]
    assert result.tried[-2][1] > STANDARD_ERROR >= result.tried[-1][1]


def test_doubling_stops_at_another_reason():
    y, f = blockwise_draws(60 * PS)
    failed = np.zeros(400, dtype=bool)
    failed[3] = True
    draw, asked = recording(y, f, failed)
    result = run_reference(FIGURE, draw, 30 * PS, NORMAL_KURTOSIS)
    assert asked == [50] and not result.passed


def test_doubling_refuses_draws_that_are_not_nested():
    y, f = blockwise_draws(60 * PS)

    def draw(count):
        start = 0 if count == 50 else 1
        return y[start:start + count], f[start:start + count], np.zeros(count, dtype=bool)

    with pytest.raises(ValueError, match="differ"):
        run_reference(FIGURE, draw, 30 * PS, NORMAL_KURTOSIS)


def test_doubling_refuses_a_short_draw():
    y, f, failed = passes()
    with pytest.raises(ValueError, match="asked for 50"):
        run_reference(FIGURE, lambda count: (y[:-1], f[:-1], failed[:-1]), 30 * PS, NORMAL_KURTOSIS)


# Garbled input

def test_unequal_lengths_raise():
    y, f, failed = passes()
    with pytest.raises(ValueError):
        paired_reference(FIGURE, y[:-1], f, failed, 30 * PS, NORMAL_KURTOSIS)
    with pytest.raises(ValueError):
        bootstrap_error(y[:-1], f, BOOTSTRAP_SEED)
    with pytest.raises(ValueError):
        paired_reference(FIGURE, y, f, failed[:-1], 30 * PS, NORMAL_KURTOSIS)


@pytest.mark.parametrize("where", ["y", "f"])
def test_nan_raises(where):
    y, f, failed = passes()
    (y if where == "y" else f)[5] = np.nan
    with pytest.raises(ValueError):
        paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    with pytest.raises(ValueError):
        bootstrap_error(y, f, BOOTSTRAP_SEED)


@pytest.mark.parametrize("sigma_f, kurtosis", [(np.nan, 3.0), (30 * PS, np.nan), (30 * PS, 0.5)])
def test_garbled_surface_figures_raise(sigma_f, kurtosis):
    y, f, failed = passes()
    with pytest.raises(ValueError):
        paired_reference(FIGURE, y, f, failed, sigma_f, kurtosis)


def test_bootstrap_is_fixed_by_its_seed():
    y, f, _ = passes()
    assert bootstrap_error(y, f, 1) == bootstrap_error(y, f, 1)
    assert bootstrap_error(y, f, 1) != bootstrap_error(y, f, 2)


# Held-out draws

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_heldout_reports_the_worst_draw(order):
    y = np.array([100.0, 100.0, 100.0])[order] * PS
    f = np.array([101.0, 103.0, 100.5])[order] * PS
    items = heldout_items(FIGURE, y, f, np.zeros(3, dtype=bool))
    print(items[0].line())
    assert len(items) == 1
    assert items[0].error == pytest.approx(3 * PS)
    assert items[0].measured == pytest.approx(103 * PS)
    assert items[0].limit == pytest.approx(5 * PS) and items[0].passed


@pytest.mark.parametrize("direct, predicted, passed", [
    (100.0, 104.99, True),
    (100.0, 105.01, False),
    (10.0, 11.99, True),
    (10.0, 12.01, False),
])
def test_heldout_limit(direct, predicted, passed):
    y = np.array([direct, direct]) * PS
    f = np.array([direct, predicted]) * PS
    assert heldout_items(FIGURE, y, f, np.zeros(2, dtype=bool))[0].passed == passed


def test_heldout_with_a_failed_draw_fails():
    y = np.array([100.0, np.nan]) * PS
    f = np.array([100.0, 101.0]) * PS
    with pytest.raises(CheckError, match="1 of 2 held-out searches failed"):
        heldout_items(FIGURE, y, f, np.array([False, True]))


def test_heldout_draw_in_the_report():
    y, f, failed = passes()
    f[11] += 1.5 * PS
    result = paired_reference(FIGURE, y, f, failed, 30 * PS, NORMAL_KURTOSIS)
    report(result)
    assert result.heldout_draw == 11
    assert any(line.startswith("  held-out pass") and "at draw 11" in line for line in reference_lines(result))
