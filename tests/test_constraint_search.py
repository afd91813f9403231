"""Setup and hold searches on the constraint grid"""

import math
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from ugra.measure import constraints
from ugra.measure.clock_to_output import SETTLED, FlopError
from ugra.measure.constraints import (CONSTRAINTS, TABLES, Job, constraint_grid, constraint_records,
                                      constraint_searches, plan_job, point_setup, run_constraints)
from ugra.measure.search import (CAPTURED, HOLD_CLEAR, PUSHOUT, RELAXED, RESOLUTION, Probe, checked_class, classify,
                                 first_window, hold_width, parse_probe, probe_count, reach, search_value)
from ugra.spice.session import SessionError, ShardResult

VDD = 1.8
REFERENCE = 268.7e-12
BOUNDARY = -64.2e-12


@pytest.fixture(scope="module")
def flop():
    from ugra.kit.kit import open_kit
    from ugra.measure.clock_to_output import setup_flop
    return setup_flop(open_kit(), "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q")


@pytest.fixture(scope="module")
def grid(flop):
    return constraint_grid(flop)


# A hold_rise probe as the deck prints it: Q falls to the old level of D

def hold_probe(index: int, arrival: float, delay: float, end: float, reference: float = REFERENCE) -> Probe:
    late = delay - (1 + PUSHOUT) * reference if delay >= 0 else 0.0
    settled = (1 - SETTLED) * VDD - end
    return Probe(0, "hold_rise", index, arrival, delay, late, settled, classify(delay, late, settled), 4)


def hold_delay(arrival: float) -> float:
    """Clock to output that climbs as D leaves sooner after the clock, and is lost below the boundary."""
    if arrival < BOUNDARY - 3e-12:
        return -1.0
    return REFERENCE * (1 + PUSHOUT * math.exp((BOUNDARY - arrival) / 2e-12))


def hold_search(low: float, high: float, flip: tuple[float, float] | None = None) -> list[Probe]:
    """Probes of a hold search: both ends, then the middle a fixed number of times.

    Inside the flip span Q crosses 50% in time and then returns to the level that it held.
    """
    def probe(index: int, arrival: float) -> Probe:
        delay = hold_delay(arrival)
        flipped = flip is not None and flip[0] <= arrival <= flip[1]
        if flipped:
            delay = 0.9 * REFERENCE
        end = 0.0 if delay > 0 and not flipped else VDD
        return hold_probe(index, arrival, delay, end)

    probes = [probe(0, high), probe(1, low)]
    if probes[0].deck_class != CAPTURED or probes[1].deck_class == CAPTURED:
        return probes
    for index in range(probe_count(low, high)):
        middle = (low + high) / 2
        probes.append(probe(index + 2, middle))
        if probes[-1].deck_class == CAPTURED:
            high = middle
        else:
            low = middle
    return probes


# Grid

def test_grid_is_read_from_the_kit(grid):
    print(f"CLK {[value * 1e12 for value in grid.clock]} ps, D {[value * 1e12 for value in grid.data]} ps")
    assert grid.clock == pytest.approx((10e-12, 500e-12, 1500e-12))
    assert grid.data == pytest.approx((10e-12, 500e-12, 1500e-12))
    assert grid.points == 9 and grid.middle == 4
    assert grid.point(2, 1) == 7
    assert grid.slews(5) == pytest.approx((500e-12, 1500e-12))
    with pytest.raises(ValueError, match="no point 9"):
        grid.slews(9)
    assert set(TABLES) == set(CONSTRAINTS)
    assert TABLES["hold_fall"] == ("hold_rising", "fall_constraint")


def test_unequal_grids_are_refused(flop):
    arcs = list(flop.info.arcs)
    index = next(number for number, arc in enumerate(arcs) if arc.timing_type == "hold_rising")
    for other in ((1e-11, 5e-10, 1.4e-9), (1e-11, 5e-10)):
        changed = list(arcs)
        changed[index] = replace(arcs[index], index_2=other)
        with pytest.raises(FlopError, match="different grids"):
            constraint_grid(replace(flop, info=replace(flop.info, arcs=tuple(changed))))


def test_missing_hold_group_is_refused(flop):
    arcs = tuple(arc for arc in flop.info.arcs if arc.timing_type != "hold_rising")
    with pytest.raises(FlopError, match="expected one hold_rising group"):
        constraint_grid(replace(flop, info=replace(flop.info, arcs=arcs)))


def test_group_without_its_fall_table_is_refused(flop):
    arcs = tuple(replace(arc, tables=("rise_constraint",)) if arc.timing_type == "setup_rising" else arc
                 for arc in flop.info.arcs)
    with pytest.raises(FlopError, match="no fall_constraint"):
        constraint_grid(replace(flop, info=replace(flop.info, arcs=arcs)))


# Probe waveforms at every grid point

def timeline(search: dict) -> dict:
    clock = search["clock"]
    clock_mid = float(search["clock_mid"])
    return {"fall_end": clock["delay"] + clock["rise"] + clock["width"] + clock["fall"],
            "third": clock["delay"] + 2 * clock["period"], "clock_mid": clock_mid,
            "second": float(search["clock_start"])}


def test_probe_waveforms_keep_clear_at_every_point(flop, grid):
    for point in range(grid.points):
        window = first_window(point_setup(flop, grid, point))
        plan = plan_job(flop, grid, Job(0, point, np.zeros(len(flop.parameters)), window.searches))
        assert [search["figure"] for search in plan.searches] == list(CONSTRAINTS)
        for search in plan.searches:
            times = timeline(search)
            data, low, high = search["data"], search["low"], search["high"]
            if search["hold"]:
                # The captured level is held for at least HOLD_CLEAR at the earliest return
                narrowest = hold_width(search, low)
                assert narrowest >= HOLD_CLEAR * (1 - 1e-9), (point, search["figure"])
                assert data["delay"] >= times["fall_end"] + HOLD_CLEAR * (1 - 1e-9)
                assert times["clock_mid"] - (data["delay"] + data["rise"]) >= reach(point_setup(flop, grid, point))
                latest = search["stop"] + max(high + search["tail"], 0)
            else:
                earliest = search["data_base"] - high
                assert earliest >= times["fall_end"] + HOLD_CLEAR * (1 - 1e-9), (point, search["figure"])
                latest = search["stop"]
            assert times["third"] > latest, (point, search["figure"])
            print(f"point {point} {search['figure']}: clock 50% at {times['clock_mid'] * 1e9:.4f} ns, "
                  f"last stop {latest * 1e9:.4f} ns, third edge {times['third'] * 1e9:.4f} ns")


@pytest.mark.parametrize("figure, q_edge, relaxed, levels", [
    ("setup_rise", "rise", "relaxed_rise", (0.0, VDD)),
    ("setup_fall", "fall", "relaxed_fall", (VDD, 0.0)),
    ("hold_rise", "fall", "relaxed_fall", (VDD, 0.0)),
    ("hold_fall", "rise", "relaxed_rise", (0.0, VDD)),
])
def test_each_search_moves_q_to_the_captured_level(flop, grid, figure, q_edge, relaxed, levels):
    window = first_window(point_setup(flop, grid, grid.middle))
    plan = plan_job(flop, grid, Job(0, grid.middle, np.zeros(len(flop.parameters)), {figure: window.searches[figure]}))
    search = plan.searches[0]
    assert search["q_edge"] == q_edge and RELAXED[figure] == relaxed
    assert search["reference_name"] == f"reference_{relaxed.split('_')[1]}"
    assert (search["data"]["v1"], search["data"]["v2"]) == levels


def test_deck_places_data_edges_in_full_precision(flop, grid):
    from ugra.measure.search import PUSHOUT as pushout
    from ugra.spice.runs import deck_fields
    from ugra.spice.session import render
    window = first_window(point_setup(flop, grid, 8))
    plan = plan_job(flop, grid, Job(3, 8, np.zeros(len(flop.parameters)), window.searches))
    text = render("constraint_search.sp", **deck_fields(flop, "job", 0, "tt", True), nets=flop.nets, pushout=pushout,
                  samples=[{"index": 0, "parameters": [], "seed": None, "plan": plan}], nodeset=[],
                  reference_names=["reference_rise", "reference_fall"], clock_pwl=False)
    hold = next(search for search in plan.searches if search["figure"] == "hold_fall")
    assert f"let data_wave[5] = {hold['data_base']:.12e} + arrival" in text
    assert "arrival_start" not in text
    assert text.count('echo "ugra probe s3p8 ') == 3 * len(CONSTRAINTS)
    assert "meas tran s3p8_relr " in text and "meas tran s3p8_relf " in text


# Probe classes of hold

def test_hold_pushout_just_short_and_just_past_the_limit():
    limit = (1 + PUSHOUT) * REFERENCE
    short = hold_probe(0, 0.0, limit * (1 - 1e-6), 0.0)
    past = hold_probe(0, 0.0, limit * (1 + 1e-6), 0.0)
    print(f"limit {limit * 1e12:.4f} ps: short class {short.deck_class}, past class {past.deck_class}")
    assert checked_class(short, REFERENCE) == CAPTURED
    assert checked_class(past, REFERENCE) == 1


def test_hold_probe_that_crosses_and_flips_back_is_not_captured():
    # Q fell through 50% in time, then returned to the level that the first edge stored
    probe = hold_probe(0, BOUNDARY + 5e-12, 0.9 * REFERENCE, VDD)
    assert probe.delay > 0 and probe.settled < 0
    assert checked_class(probe, REFERENCE) == 0

    # A flip-back span above the boundary moves the search to its upper end
    low, high = BOUNDARY - 90e-12, BOUNDARY + 110e-12
    span = (BOUNDARY, BOUNDARY + 60e-12)
    value, reason = search_value(hold_search(low, high, span), low, high, REFERENCE)
    print(f"boundary {BOUNDARY * 1e12:.2f} ps, flip-back to {span[1] * 1e12:.2f} ps, search {value * 1e12:.3f} ps")
    assert reason == ""
    assert span[1] < value <= span[1] + RESOLUTION


# Windows that miss

def test_hold_search_finds_its_boundary():
    low, high = BOUNDARY - 100e-12, BOUNDARY + 100e-12
    value, reason = search_value(hold_search(low, high), low, high, REFERENCE)
    exact = BOUNDARY
    print(f"search {value * 1e12:.4f} ps, exact {exact * 1e12:.4f} ps")
    assert reason == ""
    assert abs(value - exact) <= RESOLUTION


@pytest.mark.parametrize("low, high, end, found", [
    (BOUNDARY + 10e-12, BOUNDARY + 40e-12, "low end", "captured"),
    (BOUNDARY - 40e-12, BOUNDARY - 10e-12, "high end", "not captured"),
])
def test_hold_window_that_misses_fails_on_each_side(low, high, end, found):
    probes = hold_search(low, high)
    value, reason = search_value(probes, low, high, REFERENCE)
    print(reason)
    assert math.isnan(value)
    assert len(probes) == 2
    assert f"the {end} is {found}" in reason


# Probe lines of a grid deck

def test_grid_probe_line_is_read():
    probe = parse_probe("ugra probe s3p8 hold_fall 7 -4.11941E-10 2.9363E-10 -1.2E-12 0.18 2")
    assert probe == Probe(3, "hold_fall", 7, -4.11941e-10, 2.9363e-10, -1.2e-12, 0.18, 2, 8)


@pytest.mark.parametrize("line", [
    "ugra probe s3p8 hold_fall 7 -4.11941E-10 2.9363E-10 -1.2E-12 0.18",
    "ugra probe s3p8 hold_fall 7 -4.11941E-10 2.9363E-1O -1.2E-12 0.18 2",
    "ugra probe s3p8 hold_fall 7 -4.11941E-10 inf -1.2E-12 0.18 2",
    "ugra probe s3p hold_fall 7 -4.11941E-10 2.9363E-10 -1.2E-12 0.18 2",
    "ugra probe s3p8 hold_fall 7 -4.11941E-10 2.9363E-10 -1.2E-12 0.18 2 1E-10",
    "ugra probe s3p8 hold_fall -4.11941E-10 2.9363E-10 -1.2E-12 0.18 2",
])
def test_garbled_grid_probe_line_fails(line):
    with pytest.raises(SessionError, match="unreadable probe line"):
        parse_probe(line)


def grid_plan(flop, grid, figures=CONSTRAINTS, sample=0, point=4):
    window = first_window(point_setup(flop, grid, point))
    return plan_job(flop, grid, Job(sample, point, np.zeros(len(flop.parameters)),
                                    {figure: window.searches[figure] for figure in figures}))


def test_probe_without_its_grid_point_fails(flop, grid):
    plan = grid_plan(flop, grid, ("hold_rise",))
    result = ShardResult(values={"s0p4_relr": 3.2e-10, "s0p4_relf": 2.7e-10},
                         searches=["ugra probe s0 hold_rise 0 2.16667E-09 2.68731E-10 -2.6861E-11 0.18 2"])
    with pytest.raises(SessionError, match="names no grid point"):
        constraint_records(flop, {0: plan}, result)


def test_probe_of_another_point_fails(flop, grid):
    plan = grid_plan(flop, grid, ("hold_rise",))
    result = ShardResult(values={"s0p4_relr": 3.2e-10, "s0p4_relf": 2.7e-10},
                         searches=["ugra probe s0p5 hold_rise 0 2.16667E-09 2.68731E-10 -2.6861E-11 0.18 2"])
    with pytest.raises(SessionError, match="does not search"):
        constraint_records(flop, {0: plan}, result)


def test_search_without_its_relaxed_reference_is_stored_as_failed(flop, grid):
    plan = grid_plan(flop, grid, ("hold_rise",))
    result = ShardResult(values={"s0p4_relr": 3.2e-10}, failures={"s0p4_relf": "out of interval"},
                         searches=["ugra search s0p4 hold_rise no reference"])
    rows, _ = constraint_records(flop, {0: plan}, result)
    found = {row[2]: row for row in rows}
    print(found["hold_rise"])
    assert found["hold_rise"][4:] == ("failed", "relaxed_fall was not measured")
    assert found["relaxed_fall"][4:] == ("failed", "out of interval")

    # Probes of hold_fall are missing although its reference was measured
    plan = grid_plan(flop, grid, ("hold_rise", "hold_fall"))
    with pytest.raises(SessionError, match="0 probes printed"):
        constraint_records(flop, {0: plan}, result)


@pytest.mark.parametrize("name", ["s0_relr", "s0p4_cr", "s0p_relr", "s0p4_zz"])
def test_unreadable_grid_measure_fails(name):
    with pytest.raises(SessionError, match="unreadable measure name"):
        constraints.split_measure(name)


# Widened reruns, with the deck replaced by a boundary that each window brackets or misses

def fake_pass(boundaries: dict[str, float], calls: list):
    def run(setup, grid, pass_dir, jobs, workers, samples_per_shard, scale):
        calls.append((pass_dir.name, scale, [(job.sample, dict(job.windows)) for job in jobs]))
        rows = []
        for job in jobs:
            rows += [(job.sample, job.point, "relaxed_rise", 3.2e-10, "ok", ""),
                     (job.sample, job.point, "relaxed_fall", 2.7e-10, "ok", "")]
            for figure, (low, high) in job.windows.items():
                boundary = boundaries[figure] + job.sample * 1e-12
                window = f"[{low * 1e12:.4g}, {high * 1e12:.4g}] ps"
                if boundary < low:
                    rows.append((job.sample, job.point, figure, math.nan, "failed",
                                 f"window {window} misses the boundary: the low end is captured"))
                elif boundary > high:
                    rows.append((job.sample, job.point, figure, math.nan, "failed",
                                 f"window {window} misses the boundary: the high end is not captured"))
                else:
                    rows.append((job.sample, job.point, figure, boundary, "ok", ""))
        probes = pd.DataFrame(columns=list(Probe.__dataclass_fields__))
        return pd.DataFrame(rows, columns=constraints.COLUMNS), probes
    return run


def test_window_that_misses_runs_again_doubled_then_quadrupled(flop, tmp_path, monkeypatch):
    calls = []
    # hold_rise lies 30 ps below a 10 ps half-width (inside four times), setup_fall 50 ps above (outside)
    boundaries = {"setup_rise": 0.0, "setup_fall": 50e-12, "hold_rise": -30e-12, "hold_fall": 0.0}
    monkeypatch.setattr(constraints, "_run_pass", fake_pass(boundaries, calls))
    samples = [(index, np.zeros(len(flop.parameters))) for index in range(2)]
    centres = {figure: np.zeros(2) for figure in CONSTRAINTS}
    records = constraint_searches(flop, tmp_path, samples, 4, centres, {figure: 10e-12 for figure in CONSTRAINTS},
                                  1, 1)
    for name, scale, jobs in calls:
        print(name, scale, [(sample, {figure: (low * 1e12, high * 1e12) for figure, (low, high) in windows.items()})
                            for sample, windows in jobs])
    assert [call[:2] for call in calls] == [("pass0", 1.0), ("pass1", 2.0), ("pass2", 4.0)]
    assert calls[1][2][0][1] == {"setup_fall": pytest.approx((-20e-12, 20e-12)),
                                 "hold_rise": pytest.approx((-20e-12, 20e-12))}
    assert calls[2][2][0][1] == {"setup_fall": pytest.approx((-40e-12, 40e-12)),
                                 "hold_rise": pytest.approx((-40e-12, 40e-12))}
    assert records.attrs["runs"] == 6
    found = records.set_index(["sample", "figure"])
    print(records.to_string())
    for sample in (0, 1):
        assert found.loc[(sample, "hold_rise"), "status"] == "ok"
        assert found.loc[(sample, "hold_rise"), "value"] == pytest.approx(-30e-12 + sample * 1e-12)
        assert found.loc[(sample, "setup_fall"), "status"] == "failed"
        assert found.loc[(sample, "setup_fall"), "reason"] == ("window [-40, 40] ps misses the boundary: the high "
                                                               "end is not captured")
        assert found.loc[(sample, "setup_rise"), "status"] == "ok"
    assert len(records) == 2 * 6
    assert (tmp_path / "records.csv").is_file() and (tmp_path / "probes.csv").is_file()


def test_window_that_brackets_runs_once(flop, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(constraints, "_run_pass", fake_pass({figure: 0.0 for figure in CONSTRAINTS}, calls))
    samples = [(7, np.zeros(len(flop.parameters)))]
    records = constraint_searches(flop, tmp_path, samples, 0, {figure: np.array([8e-12]) for figure in CONSTRAINTS},
                                  {figure: 5e-12 for figure in CONSTRAINTS}, 1, 1)
    assert len(calls) == 1 and records.attrs["runs"] == 1
    assert (records["status"] == "ok").all()


@pytest.mark.parametrize("change, message", [
    ({"centres": {figure: np.zeros(3) for figure in CONSTRAINTS}}, "3 window centres for 2 samples"),
    ({"centres": {figure: np.array([0.0, math.nan]) for figure in CONSTRAINTS}}, "not finite"),
    ({"half_widths": {**{figure: 1e-11 for figure in CONSTRAINTS}, "hold_fall": 0.0}}, "not positive"),
    ({"half_widths": {"setup_rise": 1e-11}}, "no window centre or half-width for setup_fall"),
    ({"point": 9}, "no point 9"),
])
def test_bad_windows_are_refused_before_any_run(flop, tmp_path, monkeypatch, change, message):
    monkeypatch.setattr(constraints, "_run_pass", lambda *args: pytest.fail("a run started"))
    arguments = {"samples": [(index, np.zeros(len(flop.parameters))) for index in range(2)], "point": 4,
                 "centres": {figure: np.zeros(2) for figure in CONSTRAINTS},
                 "half_widths": {figure: 1e-11 for figure in CONSTRAINTS}, **change}
    with pytest.raises(ValueError, match=message):
        constraint_searches(flop, tmp_path, workers=1, samples_per_shard=1, **arguments)


def test_sample_twice_at_one_point_is_refused(flop, grid, tmp_path):
    job = Job(0, 4, np.zeros(len(flop.parameters)), {"hold_rise": (-1e-10, 1e-10)})
    with pytest.raises(ValueError, match="twice"):
        run_constraints(flop, grid, tmp_path, [job, job], 1, 1)


# Runs in ngspice

@pytest.mark.slow
def test_nominal_hold_search_agrees_with_probes_on_both_sides(flop, grid, tmp_path):
    from ugra.measure.constraints import constraint_sweep
    window = first_window(point_setup(flop, grid, grid.middle))
    job = Job(0, grid.middle, np.zeros(len(flop.parameters)), {"hold_rise": window.searches["hold_rise"]})
    print("dfxtp_1 nominal hold_rise at the middle point")
    records = run_constraints(flop, grid, tmp_path / "search", [job], 1, 1).set_index("figure")
    assert records.loc["hold_rise", "status"] == "ok", records.loc["hold_rise", "reason"]
    value = records.loc["hold_rise", "value"]
    print(f"hold_rise {value * 1e12:.3f} ps; probes at +-0.2 ps")
    probes = constraint_sweep(flop, tmp_path / "sweep", grid.middle, {"hold_rise": [value - 0.2e-12,
                                                                                     value + 0.2e-12]})
    found = dict(zip(probes["arrival"].round(16), probes["found"]))
    print(probes[["arrival", "delay", "late", "settled", "found"]].to_string())
    below, above = sorted(found)
    assert found[above] == CAPTURED
    assert found[below] != CAPTURED


@pytest.mark.slow
def test_shard_size_and_workers_move_no_figure(flop, grid, tmp_path):
    window = (-67e-12, -61e-12)
    vectors = [np.zeros(len(flop.parameters)), np.full(len(flop.parameters), 0.3)]
    runs = {}
    for name, workers, per_shard in (("apart", 2, 1), ("together", 1, 2)):
        jobs = [Job(index, grid.middle, vector, {"hold_rise": window}) for index, vector in enumerate(vectors)]
        print(f"two samples of hold_rise, {workers} workers, {per_shard} samples a shard")
        records = run_constraints(flop, grid, tmp_path / name, jobs, workers, per_shard)
        runs[name] = records
        print(records.to_string())
    pd.testing.assert_frame_equal(runs["apart"], runs["together"])


# Searches of chosen figures

def test_chosen_figure_alone_is_searched(flop, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(constraints, "_run_pass", fake_pass({figure: 0.0 for figure in CONSTRAINTS}, calls))
    samples = [(index, np.zeros(len(flop.parameters))) for index in range(3)]
    records = constraint_searches(flop, tmp_path, samples, 4, {"setup_rise": np.zeros(3)}, {"setup_rise": 1e-11},
                                  1, 1, figures=("setup_rise",))
    assert [set(windows) for _, windows in calls[0][2]] == [{"setup_rise"}] * 3
    assert set(records["figure"]) == {"setup_rise", "relaxed_rise", "relaxed_fall"}


@pytest.mark.parametrize("figures, centred, message", [
    (("setup_rise", "hold_fall"), ("setup_rise",), "no window centre or half-width for hold_fall"),
    (("setup_up",), ("setup_rise",), "setup_up is not a setup or hold search"),
    ((), ("setup_rise",), "at least one"),
    (("setup_rise", "setup_rise"), ("setup_rise",), "each figure once"),
])
def test_bad_figures_are_refused_before_any_run(flop, tmp_path, monkeypatch, figures, centred, message):
    monkeypatch.setattr(constraints, "_run_pass", lambda *args: pytest.fail("a run started"))
    samples = [(0, np.zeros(len(flop.parameters)))]
    with pytest.raises(ValueError, match=message):
        constraint_searches(flop, tmp_path, samples, 4, {figure: np.zeros(1) for figure in centred},
                            {figure: 1e-11 for figure in centred}, 1, 1, figures=figures)


# Step and tolerances of the deck

def test_grid_deck_carries_its_step_and_tolerances(flop, grid):
    from ugra.measure.search import PUSHOUT as pushout
    from ugra.spice.runs import deck_fields
    from ugra.spice.session import render
    window = first_window(point_setup(flop, grid, 4))
    plan = plan_job(flop, grid, Job(0, 4, np.zeros(len(flop.parameters)), window.searches))
    text = render("constraint_search.sp", **deck_fields(flop, "job", 0, "tt", True), nets=flop.nets, pushout=pushout,
                  samples=[{"index": 0, "parameters": [], "seed": None, "plan": plan}], nodeset=[],
                  reference_names=["reference_rise", "reference_fall"], clock_pwl=False,
                  options=constraints.OPTIONS)
    assert f".options {constraints.OPTIONS}\n" in text
    steps = {line.split()[1] for line in text.splitlines() if line.strip().startswith("tran ")}
    assert steps == {f"{constraints.STEP:.4e}", f"{constraints.STEP / 2:.4e}"}
    bare = render("constraint_search.sp", **deck_fields(flop, "job", 0, "tt", True), nets=flop.nets,
                  pushout=pushout, samples=[], nodeset=[], reference_names=[], clock_pwl=False)
    assert ".options" not in bare


@pytest.mark.slow
@pytest.mark.parametrize("point", [0, 8])
def test_halved_step_moves_no_constraint(flop, grid, tmp_path, monkeypatch, point):
    # Search within 5 ps of the committed CI sample's nominal values, at the step and then at half of it.
    # The values found here may differ from the committed ones by more than the resolution, because a search's
    # result depends on its window (hold_fall by 0.18 ps at point 0), so only the halved step is judged.
    from pathlib import Path
    from ugra.liberty.liberty import read_table
    sample = Path(__file__).parent.parent / "lib" / "ugra_ci.lib"
    clock, data = grid.slews(point)
    committed = {}
    for figure in CONSTRAINTS:
        timing_type, table = TABLES[figure]
        index_1, index_2, values = read_table(sample, flop.cell.name, "CLK", "D", table, timing_type=timing_type)
        row, column = (int(np.flatnonzero(np.isclose(axis, value, rtol=1e-6, atol=0))[0])
                       for axis, value in ((index_1, clock), (index_2, data)))
        committed[figure] = float(values[row, column])
    zero = np.zeros(len(flop.parameters))
    print(f"dfxtp_1 nominal setup and hold at point {point}, step {constraints.STEP * 1e12:g} ps")
    windows = {figure: (committed[figure] - 5e-12, committed[figure] + 5e-12) for figure in CONSTRAINTS}
    full = run_constraints(flop, grid, tmp_path / "step", [Job(0, point, zero, windows)], 1, 1)
    full = dict(zip(full["figure"], full["value"]))
    for figure in CONSTRAINTS:
        print(f"{figure}: committed {committed[figure] * 1e12:.4f} ps, searched {full[figure] * 1e12:.4f} ps")
    monkeypatch.setattr(constraints, "STEP", constraints.STEP / 2)
    windows = {figure: (full[figure] - 5e-12, full[figure] + 5e-12) for figure in CONSTRAINTS}
    print(f"again at {constraints.STEP * 1e12:g} ps")
    halved = run_constraints(flop, grid, tmp_path / "halved", [Job(0, point, zero, windows)], 1, 1)
    halved = dict(zip(halved["figure"], halved["value"]))
    for figure in (*CONSTRAINTS, "relaxed_rise", "relaxed_fall"):
        change = abs(halved[figure] - full[figure])
        print(f"{figure}: {full[figure] * 1e12:.4f} ps, halved step {halved[figure] * 1e12:.4f} ps")
        assert change < max(0.005 * abs(full[figure]), 0.1e-12), figure
