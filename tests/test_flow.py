"""Job, arc value and grid refinement tests"""

import json
import time
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from ugra import flow
from ugra.flow import BETWEEN_PS, REFINE_SHARE, StoreError, between_misses
from ugra.kit.kit import open_kit
from ugra.kit.libheader import TIMING_FIGURES
from ugra.measure import combinational
from ugra.measure.benches import setup_cell
from ugra.measure.combinational import Window
from ugra.spice import runs
from ugra.spice.runs import arc_values, run_job
from ugra.spice.session import SessionError
from ugra.spice.store import check_point_indices, grid_stamp, load_fit, load_mc
from ugra.stats import designs

PS = 1e-12
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


# Slowest side state

def two_state_setup():
    benches = [SimpleNamespace(index=0, arc_index=0), SimpleNamespace(index=1, arc_index=0),
               SimpleNamespace(index=2, arc_index=1)]
    return SimpleNamespace(benches=benches)


def records(rows):
    return pd.DataFrame(
        [(sample, bench, point, figure, value, status, "" if status == "ok" else "trig(TRIG) : out of interval")
         for sample, bench, point, figure, value, status in rows],
        columns=["sample", "bench", "point", "figure", "value", "status", "reason"],
    )


@pytest.mark.parametrize("first, second", [(10 * PS, 12 * PS), (12 * PS, 10 * PS)])
def test_slowest_side_state_is_taken(first, second):
    values = arc_values(two_state_setup(), records([
        (0, 0, 5, "cell_rise", first, "ok"),
        (0, 1, 5, "cell_rise", second, "ok"),
        (0, 2, 5, "cell_rise", 3 * PS, "ok"),
    ]))
    print(values)
    arc0 = values[values["arc"] == 0].iloc[0]
    assert arc0["value"] == 12 * PS
    assert arc0["failed"] == 0
    assert values[values["arc"] == 1].iloc[0]["value"] == 3 * PS


@pytest.mark.parametrize("failed_bench", [0, 1])
def test_failed_side_state_makes_no_value(failed_bench):
    rows = [(0, bench, 5, "cell_fall", (10 + bench) * PS, "ok") for bench in (0, 1)]
    rows[failed_bench] = (0, failed_bench, 5, "cell_fall", float("nan"), "failed")
    values = arc_values(two_state_setup(), records(rows))
    print(values)
    arc0 = values[values["arc"] == 0].iloc[0]
    assert np.isnan(arc0["value"])
    assert arc0["failed"] == 1


def test_failed_state_with_a_stale_value_makes_no_value():
    values = arc_values(two_state_setup(), records([
        (0, 0, 5, "rise_transition", 10 * PS, "ok"),
        (0, 1, 5, "rise_transition", -1 * PS, "failed"),
    ]))
    arc0 = values[values["arc"] == 0].iloc[0]
    assert np.isnan(arc0["value"]) and arc0["failed"] == 1


def test_charges_are_not_arc_values():
    values = arc_values(two_state_setup(), records([
        (0, 0, 5, "cell_rise", 10 * PS, "ok"),
        (0, 1, 5, "cell_rise", 11 * PS, "ok"),
        (0, 0, 5, "threshold_charge_rise", -3e-15, "ok"),
    ]))
    assert set(values["figure"]) == {"cell_rise"}


def test_missing_side_state_raises():
    with pytest.raises(SessionError, match="1 of 2 side states"):
        arc_values(two_state_setup(), records([(0, 0, 5, "cell_rise", 10 * PS, "ok")]))


# Between-point bound

def grid_frame(values, arc=0, figure="cell_rise"):
    return pd.DataFrame([(arc, point, figure, value) for point, value in enumerate(np.ravel(values))],
                        columns=["arc", "point", "figure", "value"])


def bilinear_fine():
    """A 3x3 grid doubled to 5x5, where every added point is exactly the interpolation of the grid."""
    grid = np.array([[10.0, 14.0, 30.0], [12.0, 17.0, 35.0], [20.0, 26.0, 50.0]]) * PS
    fine = np.empty((5, 5))
    for a in range(5):
        for b in range(5):
            neighbours = grid[a // 2:(a + 1) // 2 + 1, b // 2:(b + 1) // 2 + 1]
            fine[a, b] = neighbours.mean()
    return fine


def test_interpolated_points_miss_nothing():
    assert between_misses(grid_frame(bilinear_fine()), 3, 3) == []


def offset_case(value, error, point=(3, 1)):
    """A flat doubled grid with one added point off its interpolation by error."""
    fine = np.full((5, 5), value - error)
    fine[point] = value
    return grid_frame(fine)


@pytest.mark.parametrize("value, error, missed", [
    (100 * PS, 4.01 * PS, True),    # 5% bound of 5 ps, refined past 4 ps
    (100 * PS, 3.99 * PS, False),
    (10 * PS, 1.61 * PS, True),     # 2 ps floor, refined past 1.6 ps
    (10 * PS, 1.59 * PS, False),
    (-100 * PS, 4.01 * PS, True),   # a negative delay uses its magnitude
])
def test_between_bound_edges(value, error, missed):
    misses = between_misses(offset_case(value, error), 3, 3)
    print(f"value {value / PS} ps, error {error / PS} ps: {misses}")
    assert REFINE_SHARE == 0.8 and BETWEEN_PS == 2.0
    if missed:
        (miss,) = misses
        assert (miss.row, miss.column, miss.figure) == (1, 0, "cell_rise")
        limit = max(0.05 * abs(value), 2 * PS)
        assert miss.ratio == pytest.approx(error / limit, rel=1e-9)
    else:
        assert misses == []


@pytest.mark.parametrize("point, row, column", [((2, 1), None, 0), ((1, 2), 0, None), ((3, 3), 1, 1)])
def test_edge_middles_split_one_axis(point, row, column):
    # An edge middle spans one interval; a centre spans one in each axis
    (miss,) = between_misses(offset_case(100 * PS, 6 * PS, point), 3, 3)
    assert (miss.row, miss.column) == (row, column)


def test_edge_middle_miss_with_a_clean_centre():
    # Curvatures of opposite sign cancel at the centre but not at the edges
    fine = bilinear_fine()
    fine[2, 1] += 6 * PS
    fine[1, 2] -= 6 * PS
    misses = between_misses(grid_frame(fine), 3, 3)
    assert {(miss.row, miss.column) for miss in misses} == {(None, 0), (0, None)}


def test_missing_point_raises():
    frame = grid_frame(bilinear_fine())
    with pytest.raises(StoreError, match="24 values on a doubled grid of 25"):
        between_misses(frame[frame["point"] != 4], 3, 3)


@pytest.mark.parametrize("point", [8, 12])
def test_failed_point_raises(point):
    values = bilinear_fine().ravel().copy()
    values[point] = np.nan
    with pytest.raises(StoreError, match="missing on the doubled grid"):
        between_misses(grid_frame(values), 3, 3)


def test_each_arc_and_figure_is_judged_alone():
    other = offset_case(100 * PS, 4.01 * PS)
    other["arc"] = 1
    other["figure"] = "fall_transition"
    both = pd.concat([grid_frame(bilinear_fine()), other], ignore_index=True)
    misses = between_misses(both, 3, 3)
    assert [(miss.row, miss.column, miss.arc, miss.figure) for miss in misses] == [(1, 0, 1, "fall_transition")]


def test_doubled_axis():
    assert flow.doubled((1.0, 2.0, 4.0)) == (1.0, 1.5, 2.0, 3.0, 4.0)


# Check points

def test_check_points_are_ends_and_middle():
    setup = setup_cell(open_kit(), INV)
    indices = check_point_indices(setup)
    print(f"inv_1 grid {len(setup.arcs[0].index_1)}x{len(setup.arcs[0].index_2)}, check points {indices}")
    assert indices == [0, 24, 48]


# Runs with ngspice

@pytest.fixture(scope="module")
def kit():
    return open_kit()


def small_grid(setup):
    """The kit's first, middle and last index values, a 3x3 grid."""
    arc = setup.arcs[0]
    pick = lambda axis: (axis[0], axis[len(axis) // 2], axis[-1])
    return runs.with_grid(setup, pick(arc.index_1), pick(arc.index_2))


def timing(frame):
    frame = frame[frame["figure"].isin(TIMING_FIGURES)]
    assert (frame["status"] == "ok").all(), frame[frame["status"] != "ok"]
    return frame.set_index(["sample", "bench", "point", "figure"])["value"].sort_index()


@pytest.mark.slow
def test_results_do_not_depend_on_workers(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    setup = setup_cell(kit, INV)
    samples = list(enumerate(designs.monte_carlo(len(setup.parameters), 3, seed=11)))
    points = [0, 24]

    start = time.time()
    print(f"inv_1: 3 samples at points {points}, one shard on one worker")
    one = run_job(setup, tmp_path / "store_a" / "job", samples, points, workers=1, samples_per_shard=3)
    print(f"inv_1: the same in three shards on two workers ({time.time() - start:.1f} s so far)")
    three = run_job(setup, tmp_path / "store_b" / "job", samples, points, workers=2, samples_per_shard=1)
    print(f"inv_1: done in {time.time() - start:.1f} s")

    assert len(list((tmp_path / "store_b" / "job" / "pass0").glob("shard*/deck.done"))) == 3
    left, right = timing(one), timing(three)
    assert len(left) == 3 * len(points) * 4
    differences = (left - right).abs()
    print(f"largest difference {differences.max():.3e} s over {len(left)} values")
    assert left.index.equals(right.index)
    assert (left.to_numpy() == right.to_numpy()).all()


def halved(window_function):
    def wrapper(*arguments, **keywords):
        window = window_function(*arguments, **keywords)
        return Window(window.settle_rise, window.settle_fall, window.step / 2)
    return wrapper


@pytest.mark.slow
@pytest.mark.parametrize("cell_name", [INV, NAND])
def test_halved_step_at_grid_ends(kit, tmp_path, monkeypatch, cell_name):
    monkeypatch.chdir(tmp_path)
    setup = setup_cell(kit, cell_name)
    ends = [0, len(setup.arcs[0].points) - 1]
    zero = [(0, np.zeros(len(setup.parameters)))]

    # Compare both window kinds: the nominal run's first guess and the windows that follow from it
    start = time.time()
    print(f"{cell_name}: points {ends}, first windows, full then half step")
    first = run_job(setup, tmp_path / "first", zero, ends, 1, 1)
    with monkeypatch.context() as patch:
        patch.setattr(combinational, "first_window", halved(combinational.first_window))
        first_half = run_job(setup, tmp_path / "first_half", zero, ends, 1, 1)
    print(f"{cell_name}: nominal windows, full then half step ({time.time() - start:.1f} s so far)")
    nominal = run_job(setup, tmp_path / "nominal", zero, ends, 1, 1, nominal=first)
    with monkeypatch.context() as patch:
        patch.setattr(combinational, "nominal_window", halved(combinational.nominal_window))
        nominal_half = run_job(setup, tmp_path / "nominal_half", zero, ends, 1, 1, nominal=first)
    print(f"{cell_name}: done in {time.time() - start:.1f} s")

    worst = []
    for label, full, half in (("first", first, first_half), ("nominal", nominal, nominal_half)):
        full, half = timing(full), timing(half)
        assert full.index.equals(half.index)
        for key, value in full.items():
            if key[3] not in ("cell_rise", "cell_fall"):
                continue
            moved = abs(half[key] - value)
            limit = max(0.005 * abs(value), 0.1 * PS)
            print(f"  {label} bench {key[1]} point {key[2]} {key[3]}: {value / PS:.5f} ps, "
                  f"half step moves {moved / PS:.5f} ps, limit {limit / PS:.5f} ps")
            worst.append((moved / limit, label, key))
    ratio, label, key = max(worst)
    print(f"{cell_name}: worst move {ratio:.3f} of the limit, {label} windows at {key}")
    assert ratio < 1.0


@pytest.mark.slow
def test_stopped_job_resumes_with_unfinished_shard(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    setup = small_grid(setup_cell(kit, INV))
    samples = list(enumerate(designs.monte_carlo(len(setup.parameters), 2, seed=11)))
    job = tmp_path / "job"

    print("inv_1: two shards of one sample at point 4")
    first = run_job(setup, job, samples, [4], workers=2, samples_per_shard=1)
    shards = sorted((job / "pass0").glob("shard*"))
    assert [shard.name for shard in shards] == ["shard0000", "shard0001"]
    stamps = {shard.name: (shard / "deck.out").stat().st_mtime_ns for shard in shards}

    # Lose the marker of the second shard, as a stop before its marker would
    (job / "pass0" / "shard0001" / "deck.done").unlink()
    time.sleep(0.05)
    print("inv_1: run again")
    again = run_job(setup, job, samples, [4], workers=2, samples_per_shard=1)
    after = {shard.name: (shard / "deck.out").stat().st_mtime_ns for shard in shards}
    print(f"out stamps before {stamps}, after {after}")
    assert after["shard0000"] == stamps["shard0000"]
    assert after["shard0001"] > stamps["shard0001"]
    assert (job / "pass0" / "shard0001" / "deck.done").exists()
    pd.testing.assert_frame_equal(first, again)


# Results of another grid

@pytest.mark.parametrize("variation, job", [("total", "mc_s11"), ("local", "mc_local_s11")])
def test_fit_and_monte_carlo_of_another_grid_are_refused(tmp_path, variation, job):
    setup = setup_cell(open_kit(), INV)
    folder = tmp_path / "inv1"
    (folder / job).mkdir(parents=True)
    (folder / job / "records.csv").write_text("sample,bench,point,figure,value,status,reason\n")
    stale = {"index_1": list(setup.arcs[0].index_1[:-1]), "index_2": list(setup.arcs[0].index_2)}
    stamp = {"variation": variation, "seed": 11, "samples": 200, "models": setup.models,
             "points": check_point_indices(setup)}
    (folder / job / "stamp.json").write_text(json.dumps({**stamp, "grid": stale}))
    (folder / "fit_lowrank.json").write_text(json.dumps({"parameters": setup.parameters, "grid": stale,
                                                         "models": setup.models}))
    with pytest.raises(StoreError, match="another grid"):
        load_mc(setup, 11, variation, tmp_path)
    with pytest.raises(StoreError, match="another grid"):
        load_fit(setup, "lowrank", tmp_path)

    # Other kit or derived models are refused on the right grid
    current = grid_stamp(setup)
    (folder / job / "stamp.json").write_text(json.dumps({**stamp, "grid": current, "models": "0" * 16}))
    (folder / "fit_lowrank.json").write_text(json.dumps({"parameters": setup.parameters, "grid": current,
                                                         "models": "0" * 16}))
    with pytest.raises(StoreError, match="other kit or derived device models"):
        load_mc(setup, 11, variation, tmp_path)
    with pytest.raises(StoreError, match="other kit or derived device models"):
        load_fit(setup, "lowrank", tmp_path)

    # The current grid and models are accepted, and the other population is not read in its place
    (folder / job / "stamp.json").write_text(json.dumps({**stamp, "grid": current}))
    records, found = load_mc(setup, 11, variation, tmp_path)
    assert records.empty and found["variation"] == variation
    other = "local" if variation == "total" else "total"
    with pytest.raises(StoreError, match=f"no {other} Monte Carlo with seed 11"):
        load_mc(setup, 11, other, tmp_path)


@pytest.mark.parametrize("variation, job", [("total", "mc_s11"), ("local", "mc_local_s11")])
def test_monte_carlo_and_fit_at_other_points_are_refused(tmp_path, variation, job):
    setup = setup_cell(open_kit(), INV)
    folder = tmp_path / "inv1"
    (folder / job).mkdir(parents=True)
    (folder / job / "records.csv").write_text("sample,bench,point,figure,value,status,reason\n")
    current = {"grid": grid_stamp(setup), "models": setup.models}
    middle = check_point_indices(setup)[1:2]
    (folder / job / "stamp.json").write_text(json.dumps({"variation": variation, "seed": 11, "samples": 200,
                                                         **current, "points": middle}))
    (folder / "fit_lowrank.json").write_text(json.dumps({"parameters": setup.parameters, **current,
                                                         "points": middle}))
    with pytest.raises(StoreError, match="other points than the check points of inv1"):
        load_mc(setup, 11, variation, tmp_path)
    with pytest.raises(StoreError, match="other points than inv1's fit points"):
        load_fit(setup, "lowrank", tmp_path)

    # A stamp that names no points is refused too
    (folder / job / "stamp.json").write_text(json.dumps({"variation": variation, "seed": 11, "samples": 200,
                                                         **current}))
    with pytest.raises(StoreError, match="other points"):
        load_mc(setup, 11, variation, tmp_path)


def test_unknown_variation_is_refused(tmp_path):
    setup = setup_cell(open_kit(), INV)
    with pytest.raises(StoreError, match="unknown variation 'global'"):
        load_mc(setup, 11, "global", tmp_path)


# Decks of other models

def test_deck_of_other_models_is_run_again(tmp_path, monkeypatch):
    from dataclasses import replace

    setup = setup_cell(open_kit(), INV)
    started = []

    def fake_shards(shards, workers, label, scale=1.0):
        started.append([deck for deck, _ in shards if not deck.with_suffix(".done").exists()])
        return []

    monkeypatch.setattr(runs, "run_shards", fake_shards)
    zero = [(0, np.zeros(len(setup.parameters)))]
    run_job(setup, tmp_path / "job", zero, [0], 1, 1, charges=True)
    deck = tmp_path / "job" / "pass0" / "shard0000" / "deck.sp"
    print(deck.read_text().splitlines()[0])
    assert deck.read_text().splitlines()[0].endswith(f"models {setup.models}")

    # A finished deck is kept while its models stay, and run again once they change
    deck.with_suffix(".done").write_text("done\n")
    run_job(setup, tmp_path / "job", zero, [0], 1, 1, charges=True)
    assert started[-1] == []
    run_job(replace(setup, models="0" * 16), tmp_path / "job", zero, [0], 1, 1, charges=True)
    assert started[-1] == [deck] and not deck.with_suffix(".done").exists()


def test_models_digest_follows_the_kit_files(tmp_path):
    from ugra.kit.kit import tree_digest

    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "models_global.spice").write_text(".param sw_mm_vth0_nfet = 3.356e-03\n")
    first = tree_digest(folder)
    tree_digest.cache_clear()
    (folder / "continuous" / "models_global.spice").write_text(".param sw_mm_vth0_nfet = 1.0068e-02\n")
    print(f"digest {first} then {tree_digest(folder)}")
    assert tree_digest(folder) != first
    tree_digest.cache_clear()
