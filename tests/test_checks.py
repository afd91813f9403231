"""Accuracy check tests"""

import json
import re

import numpy as np
import pandas as pd
import pytest

from ugra.checks import checks
from ugra.liberty import liberty
from ugra.stats import surfaces as surface_fits
from ugra.checks.checks import (
    CheckError,
    CheckResult,
    Item,
    heldout_error,
    judge_heldout,
    judge_sigma,
    reference_sigma,
    sigma_error,
)
from ugra.checks.libsigma import judge_library_sigma
from ugra.kit.kit import open_kit
from ugra.measure.benches import setup_cell
from ugra.spice.runs import with_grid
from ugra.stats.surfaces import Surface

PS = 1e-12
ARCS = {0: "A->Y", 1: "B->Y"}
POINTS = {0: "(0,0)", 4: "(1,1)", 8: "(2,2)"}


def linear(c, b):
    b = np.asarray(b, dtype=float)
    return Surface("linear", c, b, np.zeros((b.size, b.size)))


def surfaces(entries):
    """Surface records keyed by arc, point and figure, as a fit file holds them."""
    out = {}
    for (arc, point, figure), surface in entries.items():
        out.setdefault(str(arc), {}).setdefault(str(point), {})[figure] = surface.to_dict()
    return out


def standard_scores(count, seed=5):
    """Values with mean 0 and sample sigma 1 exactly."""
    values = np.random.default_rng(seed).standard_normal(count)
    values = values - values.mean()
    return values / np.sqrt(np.sum(values**2) / (count - 1))


# Held-out error

@pytest.mark.parametrize("predicted, direct, passed", [
    (104.99 * PS, 100 * PS, True),
    (105.01 * PS, 100 * PS, False),
    (95.01 * PS, 100 * PS, True),
    (94.99 * PS, 100 * PS, False),
    (11.99 * PS, 10 * PS, True),    # 2 ps floor above 5% of 10 ps
    (12.01 * PS, 10 * PS, False),
    (8.01 * PS, 10 * PS, True),
    (7.99 * PS, 10 * PS, False),
    (-8.01 * PS, -10 * PS, True),   # a negative delay uses its magnitude
])
def test_heldout_limits(predicted, direct, passed):
    error, limit = heldout_error(predicted, direct)
    print(f"predicted {predicted / PS} ps, direct {direct / PS} ps: error {error / PS:.4f} ps, limit {limit / PS:.4f} ps")
    assert limit == pytest.approx(max(0.05 * abs(direct), 2 * PS), rel=1e-12)
    assert (error <= limit) is passed


@pytest.mark.parametrize("predicted, direct", [(np.nan, 10 * PS), (10 * PS, np.nan), (np.inf, 10 * PS), (10 * PS, -np.inf)])
def test_heldout_non_finite_raises(predicted, direct):
    with pytest.raises(CheckError):
        heldout_error(predicted, direct)


def heldout_frame(values, failed=None, arc=0, point=4, figure="cell_rise"):
    failed = failed or [0] * len(values)
    return pd.DataFrame({"sample": range(len(values)), "arc": arc, "point": point, "figure": figure,
                         "value": values, "failed": failed})


@pytest.mark.parametrize("order", [(103.0, 106.0), (106.0, 103.0)])
def test_heldout_picks_worst_sample(order):
    direct = heldout_frame([value * PS for value in order])
    fit = surfaces({(0, 4, "cell_rise"): linear(100 * PS, [0.0, 0.0])})
    result = judge_heldout("inv", ARCS, np.zeros((2, 2)), direct, fit, POINTS)
    (item,) = result.items
    print(item.line())
    assert item.reference == pytest.approx(106 * PS)
    assert item.measured == pytest.approx(100 * PS)
    assert item.error == pytest.approx(6 * PS)
    assert not item.passed and not result.passed


@pytest.mark.parametrize("reverse", [False, True])
def test_heldout_worst_is_by_share_of_limit(reverse):
    # 3 ps off 20 ps is worse against its 2 ps floor than 4 ps off 100 ps against 5 ps
    predicted = np.array([20.0, 100.0]) * PS
    direct = np.array([23.0, 104.0]) * PS
    if reverse:
        predicted, direct = predicted[::-1], direct[::-1]
    points = np.array([[predicted[0] / PS - 60, 0.0], [predicted[1] / PS - 60, 0.0]])
    fit = surfaces({(0, 4, "cell_rise"): linear(60 * PS, [1 * PS, 0.0])})
    result = judge_heldout("inv", ARCS, points, heldout_frame(list(direct)), fit, POINTS)
    (item,) = result.items
    print(item.line())
    assert item.reference == pytest.approx(23 * PS)
    assert item.limit == pytest.approx(2 * PS)
    assert not item.passed


def test_heldout_passes_inside_bound():
    fit = surfaces({(0, 4, "cell_fall"): linear(100 * PS, [0.0])})
    result = judge_heldout("inv", ARCS, np.zeros((2, 1)), heldout_frame([104.9 * PS, 95.3 * PS], figure="cell_fall"),
                           fit, POINTS)
    assert result.passed and result.items[0].passed


def test_heldout_failed_direct_run_raises():
    fit = surfaces({(0, 4, "cell_rise"): linear(100 * PS, [0.0])})
    with pytest.raises(CheckError, match="1 held-out direct measures failed"):
        judge_heldout("inv", ARCS, np.zeros((2, 1)), heldout_frame([100 * PS, np.nan], failed=[0, 1]), fit, POINTS)


def test_heldout_unrecorded_nan_raises():
    fit = surfaces({(0, 4, "cell_rise"): linear(100 * PS, [0.0])})
    with pytest.raises(CheckError):
        judge_heldout("inv", ARCS, np.zeros((2, 1)), heldout_frame([100 * PS, np.nan]), fit, POINTS)


def test_heldout_missing_surface_raises():
    fit = surfaces({(0, 4, "cell_fall"): linear(100 * PS, [0.0])})
    with pytest.raises(KeyError):
        judge_heldout("inv", ARCS, np.zeros((1, 1)), heldout_frame([100 * PS]), fit, POINTS)


def test_heldout_without_runs_has_no_pass():
    result = judge_heldout("inv", ARCS, np.zeros((0, 1)), heldout_frame([]), {}, POINTS)
    assert not result.passed


# Reference sigma

def test_reference_sigma_of_known_values():
    values = np.array([11.0, 12.5, 9.75, 14.0, 10.25, 13.0]) * PS
    sigma = reference_sigma(values)
    print(f"reference sigma {sigma / PS:.6f} ps, numpy {np.std(values, ddof=1) / PS:.6f} ps")
    assert sigma == pytest.approx(np.std(values, ddof=1), rel=1e-12)
    assert reference_sigma(standard_scores(200) * 3 * PS) == pytest.approx(3 * PS, rel=1e-12)


CONSTANT_REASON = ("checks.reference_sigma tests sigma > 0 after rounding: ten samples of exactly 5 ps give "
                   "8.5e-28 s, so a constant Monte Carlo yields a ratio against rounding noise instead of raising")


@pytest.mark.parametrize("values", [
    [5 * PS] * 10,
    [17 * PS] * 200,
    [50 * PS] * 200,
    [0.0] * 10,
    [5 * PS, np.nan, 6 * PS],
    [5 * PS, np.inf, 6 * PS],
    [5 * PS],
    [],
])
def test_reference_sigma_refuses(values):
    with pytest.raises(CheckError):
        reference_sigma(np.array(values))


# Sigma error

@pytest.mark.parametrize("model, passed", [
    (11.49, True), (11.51, False), (8.51, True), (8.49, False), (10.0, True), (0.0, False),
])
def test_sigma_limits(model, passed):
    error = sigma_error(model * PS, 10 * PS)
    print(f"model {model} ps against 10 ps: error {error:.4f}")
    assert (error <= checks.SIGMA_PERCENT / 100) is passed


@pytest.mark.parametrize("model, reference", [
    (-1 * PS, 10 * PS), (np.nan, 10 * PS), (np.inf, 10 * PS), (10 * PS, 0.0), (10 * PS, -1 * PS), (10 * PS, np.nan),
])
def test_sigma_error_refuses(model, reference):
    with pytest.raises(CheckError):
        sigma_error(model, reference)


def monte_carlo_frame(sigma, count=200, arc=0, point=8, figure="cell_rise", failed=None):
    values = 50 * PS + sigma * standard_scores(count)
    return pd.DataFrame({"sample": range(count), "arc": arc, "point": point, "figure": figure,
                         "value": values, "failed": failed if failed is not None else 0})


@pytest.mark.parametrize("model, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_judge_sigma_limits(model, passed):
    frame = monte_carlo_frame(4 * PS)
    fit = surfaces({(0, 8, "cell_rise"): linear(50 * PS, [model * 4 * PS, 0.0])})
    result = judge_sigma("inv", ARCS, frame, fit, POINTS, figures=("cell_rise",))
    (item,) = result.items
    print(item.line())
    assert item.reference == pytest.approx(4 * PS, rel=1e-12)
    assert item.measured == pytest.approx(model * 4 * PS, rel=1e-12)
    assert item.passed is passed and result.passed is passed


def test_judge_sigma_failed_sample_raises():
    failed = np.zeros(200, dtype=int)
    failed[17] = 1
    frame = monte_carlo_frame(4 * PS, failed=failed)
    fit = surfaces({(0, 8, "cell_rise"): linear(50 * PS, [4 * PS])})
    with pytest.raises(CheckError, match="1 Monte Carlo samples failed"):
        judge_sigma("inv", ARCS, frame, fit, POINTS, figures=("cell_rise",))


SIGMAS = {"cell_rise": 4 * PS, "cell_fall": 3 * PS, "rise_transition": 0.6 * PS, "fall_transition": 0.9 * PS}


def every_figure(scale=None):
    frame = pd.concat([monte_carlo_frame(sigma, figure=figure) for figure, sigma in SIGMAS.items()])
    fit = surfaces({(0, 8, figure): linear(50 * PS, [sigma * (scale or {}).get(figure, 1.0)])
                    for figure, sigma in SIGMAS.items()})
    return frame, fit


def test_judge_sigma_judges_transitions():
    frame, fit = every_figure()
    result = judge_sigma("inv", ARCS, frame, fit, POINTS)
    assert sorted(item.figure for item in result.items) == sorted(SIGMAS)
    assert result.passed

    # Twice the fall transition sigma, and the two transitions swapped
    doubled = judge_sigma("inv", ARCS, frame, every_figure({"fall_transition": 2.0})[1], POINTS)
    print(doubled.worst().line())
    assert not doubled.passed and doubled.worst().figure == "fall_transition"
    swapped = judge_sigma("inv", ARCS, frame, every_figure({"rise_transition": 1.5, "fall_transition": 2 / 3})[1], POINTS)
    print(swapped.worst().line())
    assert not swapped.passed
    assert {item.figure for item in swapped.items if not item.passed} == {"rise_transition", "fall_transition"}


def test_judge_sigma_without_transitions_raises():
    frame, fit = every_figure()
    with pytest.raises(CheckError, match="no Monte Carlo values of fall_transition, rise_transition"):
        judge_sigma("inv", ARCS, frame[~frame["figure"].str.endswith("transition")], fit, POINTS)


@pytest.mark.parametrize("scale, passed", [(1.149, True), (1.151, False)])
def test_judge_local_sigma_of_the_mismatch_block(scale, passed):
    # A global term of 5 ps that the local Monte Carlo never draws, and a mismatch term of 2 ps
    surface = linear(50 * PS, [5 * PS, 2 * PS * scale])
    frame = monte_carlo_frame(2 * PS)
    fit = surfaces({(0, 8, "cell_rise"): surface})
    result = judge_sigma("inv", ARCS, frame, fit, POINTS, figures=("cell_rise",), columns=[1])
    print(result.items[0].line())
    assert result.items[0].measured == pytest.approx(2 * PS * scale, rel=1e-12)
    assert result.passed is passed
    assert not judge_sigma("inv", ARCS, frame, fit, POINTS, figures=("cell_rise",)).passed


def test_judge_sigma_constant_reference_raises():
    frame = monte_carlo_frame(0.0)
    frame["value"] = 17 * PS
    fit = surfaces({(0, 8, "cell_rise"): linear(50 * PS, [4 * PS])})
    with pytest.raises(CheckError):
        judge_sigma("inv", ARCS, frame, fit, POINTS, figures=("cell_rise",))


# Check results

def item(error, limit, passed=True, point="(0,0)"):
    return Item("inv", "A->Y", point, "cell_rise", 1.0, 1.0, error, limit, passed)


def test_result_without_items_has_no_pass():
    result = CheckResult("empty")
    assert not result.passed
    with pytest.raises(CheckError, match="no items"):
        result.worst()


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_largest_share_of_limit(reverse):
    # The largest error is not the worst against its own limit
    items = [item(3.0, 10.0, point="a"), item(2.0, 4.0, point="b")]
    result = CheckResult("order", items[::-1] if reverse else items)
    assert result.worst().point == "b"


def test_one_miss_fails_the_result(tmp_path):
    result = CheckResult("mixed", [item(1.0, 2.0), item(3.0, 2.0, passed=False)])
    assert not result.passed
    assert "MISS" in result.items[1].line() and result.items[0].line().startswith("pass")
    saved = json.loads(result.save(tmp_path).read_text())
    assert saved["passed"] is False and len(saved["items"]) == 2


def test_known_surfaces_pass():
    items = checks.known_surface_items()
    for entry in items:
        print(entry.line())
    assert len(items) == 10
    assert all(entry.passed for entry in items)
    unrefined = [entry for entry in items if entry.arc.endswith("unrefined")]
    assert [(entry.arc, entry.point) for entry in unrefined] == [
        ("lowrank rank 2 unrefined", "28 samples"), ("lowrank rank 3 unrefined", "28 samples")]


def smallest_eigenpairs(A, rank):
    values, vectors = np.linalg.eigh(A)
    order = np.argsort(np.abs(values), kind="stable")[:rank]
    return values[order], vectors[:, order]


def test_known_surfaces_miss_smallest_eigenpairs(monkeypatch):
    monkeypatch.setattr(surface_fits, "dominant_eigenpairs", smallest_eigenpairs)
    items = {(entry.arc, entry.point): entry for entry in checks.known_surface_items()}
    for entry in items.values():
        print(entry.line())
    for rank in (2, 3):
        entry = items[(f"lowrank rank {rank} unrefined", "28 samples")]
        assert not entry.passed and entry.measured < 0.9 * checks.KNOWN_SIGMA
    assert all(items[(method, point)].passed for method, point in items if not method.startswith("lowrank"))


# Library sigma against Monte Carlo

@pytest.fixture(scope="module")
def inverter():
    """inv_1 on the kit's first, middle and last index values."""
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__inv_1")
    arc = setup.arcs[0]
    pick = lambda axis: (axis[0], axis[len(axis) // 2], axis[-1])
    return with_grid(setup, pick(arc.index_1), pick(arc.index_2))


SIGMA_AT = {"cell_rise": 3 * PS, "cell_fall": 2 * PS, "rise_transition": 0.6 * PS, "fall_transition": 0.9 * PS}


def write_inverter(setup, path, sigma_scale=1.0, index_1=None, sigma_at=SIGMA_AT):
    arc = setup.arcs[0]
    index_1 = list(index_1 or arc.index_1)
    shape = (len(index_1), len(arc.index_2))
    tables = {figure: np.full(shape, 40 * PS) for figure in SIGMA_AT}
    sigma = {figure: np.full(shape, value * sigma_scale) for figure, value in sigma_at.items()}
    cell = {
        "name": setup.cell.name, "area": setup.info.area,
        "pg_pins": [{"name": pg.name, "pg_type": pg.pg_type, "voltage_name": pg.voltage_name} for pg in setup.info.pg_pins],
        "pins": [
            {"name": "A", "direction": "input", "capacitance": 2e-15},
            {"name": "Y", "direction": "output", "function": "(!A)"},
        ],
        "arcs": [{
            "related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "timing_type": "combinational",
            "index_1": index_1, "index_2": list(arc.index_2), "tables": tables, "sigma": sigma,
        }],
    }
    return liberty.write_library(path, setup.header, [cell], ["Test library with made-up values"])


def library_monte_carlo(setup):
    frames = [monte_carlo_frame(sigma, point=point, figure=figure)
              for figure, sigma in SIGMA_AT.items() for point in (0, 4, 8)]
    return pd.concat(frames, ignore_index=True)


def test_library_sigma_passes(inverter, tmp_path):
    path = write_inverter(inverter, tmp_path / "inv.lib")
    result = judge_library_sigma(path, inverter, library_monte_carlo(inverter))
    for entry in result.items:
        print(entry.line())
    assert len(result.items) == 12
    assert result.passed


def edited_copy(path, tmp_path, edit):
    """A copy of a written library with one edit made to its text."""
    text = path.read_text()
    changed = edit(text)
    assert changed != text
    copy = tmp_path / f"edited_{path.name}"
    copy.write_text(changed)
    return copy


def swap_transition_sigma(text):
    return (text.replace("ocv_sigma_rise_transition", "ocv_sigma_held_transition")
                .replace("ocv_sigma_fall_transition", "ocv_sigma_rise_transition")
                .replace("ocv_sigma_held_transition", "ocv_sigma_fall_transition"))


def double_table(name):
    def edit(text):
        start = text.index(f"{name} (")
        values = text.index("values (", start)
        end = text.index(");", values)
        scaled = re.sub(r"[0-9.eE+-]+(?=[,\"])", lambda match: repr(2 * float(match.group())), text[values:end])
        return text[:values] + scaled + text[end:]
    return edit


@pytest.mark.parametrize("label, edit, figures", [
    ("swapped transitions", swap_transition_sigma, {"ocv_sigma_rise_transition", "ocv_sigma_fall_transition"}),
    ("doubled rise transition", double_table("ocv_sigma_rise_transition"), {"ocv_sigma_rise_transition"}),
    ("doubled fall transition", double_table("ocv_sigma_fall_transition"), {"ocv_sigma_fall_transition"}),
])
def test_library_sigma_catches_edited_transition_tables(inverter, tmp_path, label, edit, figures):
    written = write_inverter(inverter, tmp_path / "inv.lib")
    assert judge_library_sigma(written, inverter, library_monte_carlo(inverter)).passed
    result = judge_library_sigma(edited_copy(written, tmp_path, edit), inverter, library_monte_carlo(inverter))
    print(f"{label}: {result.worst().line()}")
    assert not result.passed
    assert {item.figure for item in result.items if not item.passed} == figures


def test_library_sigma_twice_too_big_fails(inverter, tmp_path):
    path = write_inverter(inverter, tmp_path / "inv.lib", sigma_scale=2.0)
    result = judge_library_sigma(path, inverter, library_monte_carlo(inverter))
    worst = result.worst()
    print(worst.line())
    assert not result.passed
    assert worst.error == pytest.approx(1.0, rel=1e-6)


LIMIT = checks.SIGMA_PERCENT / 100


def reference_at_limit(written, side):
    """A float reference with an error of exactly the limit against written, or None if no float has one."""
    guess = written / (1 + side * LIMIT)
    for reference in (guess, np.nextafter(guess, 0.0), np.nextafter(guess, np.inf)):
        if sigma_error(written, float(reference)) == LIMIT:
            return float(reference)
    return None


def sigma_at_limit(header, side):
    """A sigma to write, its value as read back, and a reference at an error of the limit itself in floating point.

    Most written values have no float reference at exactly 15%, so the written sigma is stepped
    in its last printed digit from 3 ps times 1.15 (over) or 0.85 (under) until one has.
    """
    for step in range(200):
        value = (3 * (1 + side * LIMIT) + step * 1e-6) * PS
        written = float(liberty.number(value / header.time_scale)) * header.time_scale
        reference = reference_at_limit(written, side)
        if reference is not None:
            print(f"written {liberty.number(value / header.time_scale)} ns against reference {reference.hex()} s")
            return value, written, reference
    raise AssertionError("no written sigma within 200 steps has a reference at the limit")


def exact_monte_carlo(reference):
    """Three samples at -r, 0 and r at each check point, whose sample sigma is r in floating point."""
    rows = [{"sample": sample, "arc": 0, "point": point, "figure": figure, "value": value, "failed": 0}
            for figure in SIGMA_AT for point in (0, 4, 8)
            for sample, value in enumerate((-reference, 0.0, reference))]
    return pd.DataFrame(rows)


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
def test_library_sigma_at_exactly_the_limit_passes(inverter, tmp_path, side):
    value, written, reference = sigma_at_limit(inverter.header, side)
    path = write_inverter(inverter, tmp_path / "inv.lib", sigma_at={figure: value for figure in SIGMA_AT})
    result = judge_library_sigma(path, inverter, exact_monte_carlo(reference))
    print(f"{result.worst().line()} ({result.worst().error!r} against {LIMIT!r})")
    assert len(result.items) == 12
    for entry in result.items:
        assert entry.measured == written and entry.reference == reference
        assert entry.error == entry.limit == LIMIT
    assert result.passed


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
def test_library_sigma_just_past_the_limit_fails(inverter, tmp_path, side):
    value, written, reference = sigma_at_limit(inverter.header, side)
    path = write_inverter(inverter, tmp_path / "inv.lib", sigma_at={figure: value for figure in SIGMA_AT})

    # Move the reference one float away from the written sigma
    past = float(np.nextafter(reference, 0.0 if side > 0 else np.inf))
    result = judge_library_sigma(path, inverter, exact_monte_carlo(past))
    print(f"{result.worst().line()} ({result.worst().error!r} against {LIMIT!r})")
    assert len(result.items) == 12
    assert all(entry.error > entry.limit and not entry.passed for entry in result.items)
    assert not result.passed


def test_library_sigma_grid_mismatch_raises(inverter, tmp_path):
    arc = inverter.arcs[0]
    moved = [arc.index_1[0], arc.index_1[1] * 1.5, arc.index_1[2]]
    path = write_inverter(inverter, tmp_path / "inv.lib", index_1=moved)
    with pytest.raises(CheckError, match="has no index at the check point"):
        judge_library_sigma(path, inverter, library_monte_carlo(inverter))


def test_library_sigma_grid_shape_mismatch_raises(inverter, tmp_path):
    arc = inverter.arcs[0]
    path = write_inverter(inverter, tmp_path / "inv.lib", index_1=[arc.index_1[0], arc.index_1[2]])
    with pytest.raises((CheckError, ValueError)):
        judge_library_sigma(path, inverter, library_monte_carlo(inverter))


def test_library_sigma_without_monte_carlo_raises(inverter, tmp_path):
    path = write_inverter(inverter, tmp_path / "inv.lib")
    frame = library_monte_carlo(inverter)
    with pytest.raises(CheckError, match="no Monte Carlo"):
        judge_library_sigma(path, inverter, frame[frame["figure"] != "cell_fall"])


def test_library_sigma_failed_sample_raises(inverter, tmp_path):
    path = write_inverter(inverter, tmp_path / "inv.lib")
    frame = library_monte_carlo(inverter)
    frame.loc[5, "failed"] = 1
    with pytest.raises(CheckError, match="Monte Carlo samples failed"):
        judge_library_sigma(path, inverter, frame)


def test_library_sigma_missing_library_raises(inverter, tmp_path):
    with pytest.raises(FileNotFoundError):
        judge_library_sigma(tmp_path / "none.lib", inverter, library_monte_carlo(inverter))
