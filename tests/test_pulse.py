"""Flip-flop minimum pulse width"""

import math
import time
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from ugra.measure.clock_to_output import SETTLED, FlopError
from ugra.measure.pulse_width import (NARROWEST, PULSE_ENDS, PULSE_SEARCHES, SWEEP_STEP, PulseWindow, judge_sweep,
                                      pulse_points, pulse_statistics, sweep_widths, worst_pulses)
from ugra.measure.search import (CAPTURED, HOLD_CLEAR, PUSHOUT, RESOLUTION, Probe, checked_class, classify, parse_probe,
                                 probe_count, search_value)
from ugra.spice.session import SessionError, ShardResult

VDD = 1.8
REFERENCE = 321e-12
BOUNDARY = 181.03e-12
SETTLE = 1.27e-9


@pytest.fixture(scope="module")
def flop():
    from ugra.kit.kit import open_kit
    from ugra.measure.clock_to_output import setup_flop
    return setup_flop(open_kit(), "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q")


def plan_for(flop, searches: dict, settle: float = SETTLE):
    from ugra.measure.pulse_width import plan_pulses
    return plan_pulses(flop, PulseWindow(settle, searches), 0)


def crossing(points: list[tuple[float, float]], level: float, rising: bool, after: float) -> float:
    """First time after a given one at which a PWL waveform crosses a level in one direction."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return math.nan


def delay_at(width: float) -> float:
    """Clock-to-output that climbs steeply as the pulse narrows towards the boundary."""
    if width < BOUNDARY - 3e-12:
        return -1.0
    return REFERENCE * (1 + PUSHOUT * math.exp((BOUNDARY - width) / 2e-12))


def pulse_probe(index: int, width: float, delay: float, end: float, figure: str = "pulse_high_rise",
                point: int = 1, span: float | None = None) -> Probe:
    rising = figure.endswith("rise")
    late = delay - (1 + PUSHOUT) * REFERENCE if delay >= 0 else 0.0
    settled = end - SETTLED * VDD if rising else (1 - SETTLED) * VDD - end
    return Probe(0, figure, index, width, delay, late, settled, classify(delay, late, settled), point,
                 width if span is None else span)


def bisect(low: float, high: float, figure: str = "pulse_high_rise", point: int = 1, boundary_shift: float = 0.0):
    """Probes as the deck prints them: the wide end, the narrow end, then the middle a fixed number of times."""
    old, new = (0.0, VDD) if figure.endswith("rise") else (VDD, 0.0)

    def probe(index: int, width: float) -> Probe:
        value = delay_at(width - boundary_shift)
        return pulse_probe(index, width, value, new if value > 0 else old, figure, point)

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


def probe_line(probe: Probe) -> str:
    return (f"ugra probe s{probe.sample}p{probe.point} {probe.figure} {probe.index} {probe.arrival:.6G} "
            f"{probe.delay:.6G} {probe.late:.6G} {probe.settled:.6G} {probe.deck_class} {probe.span:.6G}")


# Transitions and windows

def test_transitions_are_the_header_index(flop):
    from ugra.kit import libheader
    from ugra.measure.pulse_width import pulse_transitions
    group = next(arc for arc in libheader.read_cell(flop.kit.tt_liberty, flop.cell.name).arcs
                 if arc.timing_type == "min_pulse_width")
    found = pulse_transitions(flop)
    print(f"CLK transitions {[value * 1e12 for value in found]} ps")
    assert found == group.index_1
    assert len(found) == 3 and list(found) == sorted(found)


def test_nominal_window_spans_both_ramps_and_the_settling(flop):
    from ugra.measure.pulse_width import first_pulse_window, pulse_transitions
    from ugra.measure.search import first_window
    window = first_pulse_window(flop)
    settle = first_window(flop).settle
    for point, transition in enumerate(pulse_transitions(flop)):
        ramps = flop.thresholds.ramp(transition, True) + flop.thresholds.ramp(transition, False)
        for figure in PULSE_SEARCHES:
            low, high = window.searches[(figure, point)]
            assert low == NARROWEST
            assert high == pytest.approx(ramps + settle, rel=1e-12)
        count = probe_count(low, high)
        print(f"transition {transition * 1e12:g} ps: window {low * 1e12:g} to {high * 1e12:.1f} ps, {count} halvings")
        assert 2 ** (count - 1) * RESOLUTION < high - low <= 2 ** count * RESOLUTION


def test_half_width_follows_the_clock_ramp_above_the_setup_spread(flop):
    from ugra.measure.pulse_width import SETUP_SIGMA, pulse_half_width, pulse_transitions
    halves = [pulse_half_width(flop, transition) for transition in pulse_transitions(flop)]
    print(f"setup sigma {SETUP_SIGMA * 1e12:.2f} ps; half-widths {[round(half * 1e12, 1) for half in halves]} ps")
    assert SETUP_SIGMA == pytest.approx(36.6e-12, rel=1e-3)
    assert halves[0] == pytest.approx(6 * SETUP_SIGMA)

    # Above the floor the bound is 2 x 9.37 ps per ramp of the 122.5 ps reference transition, six times over
    ramp = flop.thresholds.ramp(pulse_transitions(flop)[2], True)
    reference = flop.thresholds.ramp(122.5e-12, True)
    assert halves[2] == pytest.approx(6 * 2 * 9.370e-12 / reference * ramp, rel=1e-3)
    assert halves[0] < halves[1] < halves[2]


def test_varied_window_is_centred_on_the_nominal_width(flop):
    from ugra.measure.pulse_width import nominal_pulse_window, pulse_half_width, pulse_transitions
    rows = [(0, 0, 1, figure, value, "ok", "") for figure, value in zip(PULSE_SEARCHES, (181e-12, 151e-12, 648e-12,
                                                                                         642e-12))]
    nominal = pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])
    window = nominal_pulse_window(flop, nominal)
    half = pulse_half_width(flop, pulse_transitions(flop)[1])
    assert window.searches[("pulse_low_rise", 1)] == pytest.approx((648e-12 - half, 648e-12 + half))

    # Clamp a narrow end that would fall below zero width
    assert window.searches[("pulse_high_fall", 1)] == pytest.approx((NARROWEST, 151e-12 + half))

    # Refuse a failed or missing nominal search
    failed = nominal.copy()
    failed.loc[2, ["value", "status"]] = [math.nan, "failed"]
    with pytest.raises(SessionError, match="no pulse_low_rise at CLK transition 1"):
        nominal_pulse_window(flop, failed)
    with pytest.raises(SessionError, match="no pulse_high_rise"):
        nominal_pulse_window(flop, nominal.iloc[1:])


def test_widened_window_keeps_a_positive_narrow_end():
    from ugra.measure.pulse_width import pulse_widened
    window = PulseWindow(SETTLE, {("pulse_high_rise", 0): (NARROWEST, 401e-12),
                                  ("pulse_low_rise", 1): (300e-12, 700e-12)})
    wider = pulse_widened(window, 2.0)
    assert wider.searches[("pulse_high_rise", 0)] == pytest.approx((NARROWEST, 601e-12 - NARROWEST / 2))
    assert wider.searches[("pulse_low_rise", 1)] == pytest.approx((100e-12, 900e-12))
    assert wider.settle == SETTLE


# Stimulus

@pytest.mark.parametrize("figure", PULSE_SEARCHES)
def test_stimulus_times(flop, figure):
    plan = plan_for(flop, {(figure, point): (NARROWEST, 3e-9) for point in range(3)})
    for search in plan.pulses:
        fixed = search["fixed_points"]
        times = [time for time, _ in fixed]
        assert times == sorted(set(times))
        data = search["data"]
        data_end = data["delay"] + data["rise"]

        # D settles a full settling time before the probed pulse, and moves to the level that Q must follow
        assert search["edge_start"] - data_end == pytest.approx(SETTLE, rel=1e-9)
        assert (data["v1"], data["v2"]) == ((0.0, VDD) if figure.endswith("rise") else (VDD, 0.0))
        if figure.startswith("pulse_high"):
            # The wide first pulse ends before D moves
            assert fixed[-2] == (pytest.approx(data["delay"] - HOLD_CLEAR), 0.0)
            assert search["clock_mid"] == f"{search['first_mid']:.12e}"
        else:
            # CLK stays high from the first rising edge to the probed low pulse
            assert fixed[-2][1] == VDD and fixed[-1] == (search["edge_start"], VDD)
            assert fixed[-2][0] < data["delay"]
            assert search["clock_mid"] == "pulse_second"
        print(f"{figure} point {search['point']}: D settles at {data_end * 1e9:.4f} ns, probe starts "
              f"{search['edge_start'] * 1e9:.4f} ns")


@pytest.mark.parametrize("figure", PULSE_SEARCHES)
def test_wide_pulse_reaches_the_rail_and_keeps_its_width(flop, figure):
    plan = plan_for(flop, {(figure, 1): (NARROWEST, 3e-9)})
    search = plan.pulses[0]
    high = figure.startswith("pulse_high")
    width = 2e-9
    points = pulse_points(search, width)
    first = crossing(points, VDD / 2, high, search["edge_start"])
    second = crossing(points, VDD / 2, not high, first)
    print(f"{figure}: 50% points {first * 1e9:.6f} and {second * 1e9:.6f} ns")
    assert points[-3][1] == points[-2][1] == (VDD if high else 0.0)
    assert second - first == pytest.approx(width, abs=1e-18)
    assert first == pytest.approx(search["first_mid"], abs=1e-18)


@pytest.mark.parametrize("figure", PULSE_SEARCHES)
@pytest.mark.parametrize("point", [0, 1, 2])
def test_pulse_shorter_than_the_ramp_is_a_clipped_triangle(flop, figure, point):
    from ugra.measure.pulse_width import TIP, pulse_transitions
    plan = plan_for(flop, {(figure, point): (NARROWEST, 3e-9)})
    search = plan.pulses[0]
    high = figure.startswith("pulse_high")
    ramp = replace(flop.thresholds, shape=0.0).ramp(pulse_transitions(flop)[point], True)
    for width in (NARROWEST, 0.3 * ramp, ramp - 2 * TIP, ramp - 1e-18, ramp + 1e-18, ramp + 3 * TIP):
        points = pulse_points(search, width)
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), width
        first = crossing(points, VDD / 2, high, search["edge_start"])
        second = crossing(points, VDD / 2, not high, first)
        assert second - first == pytest.approx(width, abs=1e-18), width
        extreme = max(level for _, level in points[-3:]) if high else min(level for _, level in points[-3:])
        if width < ramp - 2 * TIP:
            # The tip stops short of the far rail, at the height where the two ramps meet
            meet = VDD * (0.5 + width / (2 * ramp))
            assert abs(extreme - (meet if high else VDD - meet)) <= VDD * TIP / ramp * (1 + 1e-6)
            assert (extreme < VDD) if high else (extreme > 0.0)
    print(f"{figure} at {ramp * 1e12:.1f} ps ramps: a {0.3 * ramp * 1e12:.1f} ps pulse peaks at "
          f"{VDD * (0.5 + 0.15):.3f} V from the low side")


def test_narrow_end_that_does_not_pass_the_thresholds_is_refused(flop):
    with pytest.raises(ValueError, match="does not pass the clock thresholds"):
        plan_for(flop, {("pulse_low_rise", 1): (0.0, 3e-9)})


def test_transition_index_outside_the_header_is_refused(flop):
    with pytest.raises(ValueError, match="no index 3"):
        plan_for(flop, {("pulse_low_rise", 3): (NARROWEST, 3e-9)})


# Probe classes

@pytest.mark.parametrize("figure", ["pulse_high_rise", "pulse_low_fall"])
def test_classes_just_past_the_pushout_limit(figure):
    settled = VDD if figure.endswith("rise") else 0.0
    limit = (1 + PUSHOUT) * REFERENCE
    short = pulse_probe(0, 200e-12, limit * (1 - 1e-6), settled, figure)
    past = pulse_probe(0, 200e-12, limit * (1 + 1e-6), settled, figure)
    print(f"{figure}: limit {limit * 1e12:.4g} ps, classes {short.deck_class} and {past.deck_class}")
    assert short.deck_class == CAPTURED and checked_class(short, REFERENCE) == CAPTURED
    assert past.deck_class == 1 and checked_class(past, REFERENCE) == 1
    assert pulse_probe(0, 200e-12, -1.0, settled, figure).deck_class == 0


def test_pulse_probe_judged_against_another_reference_fails():
    probe = pulse_probe(3, 200e-12, REFERENCE, VDD)
    with pytest.raises(SessionError, match="probe 3 of sample 0 pulse_high_rise at transition 1 was judged"):
        checked_class(probe, REFERENCE * 1.001)


# Search

@pytest.mark.parametrize("figure", PULSE_SEARCHES)
def test_search_finds_the_width_within_the_resolution(figure):
    low, high = NARROWEST, 2.9e-9
    probes = bisect(low, high, figure)
    value, reason = search_value(probes, low, high, REFERENCE, PULSE_ENDS)
    print(f"{figure}: boundary {BOUNDARY * 1e12} ps, found {value * 1e12:.4f} ps after {len(probes)} probes")
    assert reason == ""
    assert len(probes) == 2 + probe_count(low, high)
    assert abs(value - BOUNDARY) <= RESOLUTION


def shard(flop, searches: dict, probes: list[Probe], references=("s0p1_pwr", "s0p1_pwf")):
    from ugra.measure.pulse_width import pulse_records
    plan = plan_for(flop, searches)
    result = ShardResult(values={name: REFERENCE for name in references},
                         searches=[probe_line(probe) for probe in probes])
    return pulse_records(flop, {0: plan}, result)


def test_window_that_misses_the_boundary_is_stored_as_failed(flop):
    narrow_captured = (BOUNDARY + 10e-12, BOUNDARY + 40e-12)
    wide_not_captured = (BOUNDARY - 40e-12, BOUNDARY - 10e-12)
    good = (NARROWEST, 2.9e-9)
    searches = {("pulse_high_rise", 1): narrow_captured, ("pulse_high_fall", 1): good,
                ("pulse_low_rise", 1): good, ("pulse_low_fall", 1): wide_not_captured}
    probes = [probe for (figure, _), (low, high) in searches.items() for probe in bisect(low, high, figure)]
    rows, _ = shard(flop, searches, probes)
    records = pd.DataFrame(rows, columns=["sample", "point", "figure", "value", "status", "reason"])
    records.insert(1, "bench", 0)
    found = records.set_index("figure")
    for figure in PULSE_SEARCHES:
        print(f"{figure}: {found.loc[figure, 'status']} {found.loc[figure, 'reason']}")
    assert found.loc["pulse_high_rise", "status"] == "failed"
    assert math.isnan(found.loc["pulse_high_rise", "value"])
    assert "misses the boundary: the narrow end is captured" in found.loc["pulse_high_rise", "reason"]
    assert found.loc["pulse_low_fall", "status"] == "failed"
    assert "misses the boundary: the wide end is not captured" in found.loc["pulse_low_fall", "reason"]
    assert found.loc["pulse_high_fall", "status"] == "ok"

    # The failed direction fails the pulse and any statistic over it
    worst = worst_pulses(records).set_index("figure")
    assert worst.loc["pulse_high", "status"] == "failed"
    assert "pulse_high_rise: window" in worst.loc["pulse_high", "reason"]
    assert worst.loc["pulse_low", "status"] == "failed"
    with pytest.raises(SessionError, match="no statistic is computed over a failed sample"):
        pulse_statistics(worst.reset_index(), "pulse_high", 1)


def test_missing_reference_fails_the_search(flop):
    searches = {("pulse_high_rise", 1): (NARROWEST, 2.9e-9)}
    rows, _ = shard(flop, searches, [], references=("s0p1_pwf",))
    found = {row[2]: row for row in rows}
    assert found["pulse_high_rise"][4] == "failed"
    assert found["pulse_high_rise"][5] == "pulse_reference_rise was not measured"

    # Probes printed without their reference are an error
    with pytest.raises(SessionError, match="without a reference"):
        shard(flop, searches, bisect(NARROWEST, 2.9e-9), references=("s0p1_pwf",))


# Probe lines

def test_pulse_probe_line_is_read():
    probe = parse_probe("ugra probe s3p2 pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.47641E-10")
    assert probe == Probe(3, "pulse_low_fall", 7, 3.4764e-10, 3.72825e-10, 1.96412e-11, 0.18, 1, 2, 3.47641e-10)


@pytest.mark.parametrize("line", [
    "ugra probe s3p2 pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1",
    "ugra probe s3 pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
    "ugra probe s3p2 setup_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
    "ugra probe s3 setup_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
    "ugra probe s3p2 pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 nan",
    "ugra probe s3p2 pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 4 3.4764E-10",
    "ugra probe s3p2 pulse_mid_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
    "ugra probe s3p2 pulse_low_fall 7 3.4764E-1x 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
    "ugra probe s3px pulse_low_fall 7 3.4764E-10 3.72825E-10 1.96412E-11 0.18 1 3.4764E-10",
])
def test_garbled_pulse_probe_line_fails(line):
    with pytest.raises(SessionError, match="unreadable probe line"):
        parse_probe(line)


def test_missing_probe_fails(flop):
    searches = {("pulse_high_rise", 1): (NARROWEST, 2.9e-9)}
    probes = bisect(NARROWEST, 2.9e-9)
    with pytest.raises(SessionError, match="inside the window"):
        shard(flop, searches, probes[:-1])
    with pytest.raises(SessionError, match="not 0 to"):
        shard(flop, searches, probes[:5] + probes[6:])
    with pytest.raises(SessionError, match="both window ends"):
        shard(flop, searches, probes[:1])


def test_probe_of_a_search_that_the_deck_does_not_plan_fails(flop):
    searches = {("pulse_high_rise", 1): (NARROWEST, 2.9e-9)}
    stray = [replace(probe, figure="pulse_low_rise") for probe in bisect(NARROWEST, 2.9e-9)][:1]
    with pytest.raises(SessionError, match="which the deck does not search"):
        shard(flop, searches, bisect(NARROWEST, 2.9e-9) + stray)


@pytest.mark.parametrize("error", [0.02e-12, -0.02e-12])
def test_pulse_measured_on_clk_at_another_width_fails(flop, error):
    searches = {("pulse_high_rise", 1): (NARROWEST, 2.9e-9)}
    probes = bisect(NARROWEST, 2.9e-9)
    probes[6] = replace(probes[6], span=probes[6].arrival + error)
    with pytest.raises(SessionError, match="measured a"):
        shard(flop, searches, probes)

    # A difference within the print and the tolerance passes
    probes[6] = replace(probes[6], span=probes[6].arrival + error / 4)
    shard(flop, searches, probes)


def test_unreadable_search_line_fails(flop):
    from ugra.measure.pulse_width import pulse_records
    plan = plan_for(flop, {("pulse_high_rise", 1): (NARROWEST, 2.9e-9)})
    result = ShardResult(values={"s0p1_pwr": REFERENCE, "s0p1_pwf": REFERENCE},
                         searches=["ugra search s0 pulse_high_rise no reference"])
    with pytest.raises(SessionError, match="unreadable search line"):
        pulse_records(flop, {0: plan}, result)


@pytest.mark.parametrize("name", ["s0_pwr", "s0p1_cr", "s0p1_zz", "s0p_pwr", "s0p1_pwr2"])
def test_unreadable_pulse_measure_name_fails(name):
    from ugra.measure.pulse_width import split_pulse_measure
    with pytest.raises(SessionError, match="unreadable measure name"):
        split_pulse_measure(name)


# Worst direction and statistics

def directional(values: dict, status: dict | None = None) -> pd.DataFrame:
    rows = [(sample, 0, point, figure, value, (status or {}).get((sample, figure), "ok"), "")
            for (sample, point, figure), value in values.items()]
    return pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])


@pytest.mark.parametrize("rise, fall", [(181e-12, 151e-12), (151e-12, 181e-12)])
def test_pulse_is_the_wider_direction(rise, fall):
    records = directional({(0, 1, "pulse_high_rise"): rise, (0, 1, "pulse_high_fall"): fall,
                           (0, 1, "pulse_low_rise"): fall, (0, 1, "pulse_low_fall"): rise})
    worst = worst_pulses(records).set_index("figure")
    assert worst.loc["pulse_high", "value"] == 181e-12
    assert worst.loc["pulse_low", "value"] == 181e-12
    assert (worst["status"] == "ok").all() and (worst["point"] == 1).all()


@pytest.mark.parametrize("failed", ["pulse_high_rise", "pulse_high_fall"])
def test_pulse_with_a_failed_direction_fails(failed):
    values = {(0, 1, figure): 200e-12 for figure in PULSE_SEARCHES}
    values[(0, 1, failed)] = math.nan
    worst = worst_pulses(directional(values, {(0, failed): "failed"})).set_index("figure")
    assert worst.loc["pulse_high", "status"] == "failed" and math.isnan(worst.loc["pulse_high", "value"])
    assert worst.loc["pulse_high", "reason"].startswith(failed)
    assert worst.loc["pulse_low", "status"] == "ok"


def test_pulse_without_one_direction_fails():
    worst = worst_pulses(directional({(0, 1, "pulse_low_rise"): 300e-12})).set_index("figure")
    assert worst.loc["pulse_low", "status"] == "failed"
    assert worst.loc["pulse_low", "reason"] == "pulse_low_fall was not searched"


def test_statistics_of_good_samples():
    records = directional({(sample, 1, "pulse_high"): value for sample, value in enumerate((180e-12, 184e-12,
                                                                                           182e-12))})
    found = pulse_statistics(records, "pulse_high", 1)
    assert found["samples"] == 3
    assert found["mean"] == pytest.approx(182e-12)
    assert found["sigma"] == pytest.approx(2e-12)


@pytest.mark.parametrize("bad", [0, 2])
def test_statistics_refuse_a_failed_sample(bad):
    values = {(sample, 1, "pulse_low"): 340e-12 + sample * 1e-12 for sample in range(3)}
    values[(bad, 1, "pulse_low")] = math.nan
    records = directional(values, {(bad, "pulse_low"): "failed"})
    with pytest.raises(SessionError, match=f"1 of 3 samples failed, first sample {bad}"):
        pulse_statistics(records, "pulse_low", 1)

    # A missing value that claims to be good is refused too
    records.loc[records["sample"] == bad, "status"] = "ok"
    with pytest.raises(SessionError, match="failed"):
        pulse_statistics(records, "pulse_low", 1)


def test_statistics_refuse_too_few_or_repeated_samples():
    with pytest.raises(SessionError, match="needs two samples"):
        pulse_statistics(directional({(0, 1, "pulse_low"): 340e-12}), "pulse_low", 1)
    with pytest.raises(SessionError, match="no pulse_low at CLK transition 2"):
        pulse_statistics(directional({(0, 1, "pulse_low"): 340e-12}), "pulse_low", 2)
    twice = pd.concat([directional({(0, 1, "pulse_low"): 340e-12})] * 2, ignore_index=True)
    with pytest.raises(SessionError, match="stored twice"):
        pulse_statistics(twice, "pulse_low", 1)


# Reruns with a doubled window

def test_search_that_misses_runs_again_with_doubled_windows(flop, tmp_path, monkeypatch):
    from ugra.measure import pulse_width

    # A search brackets when its window holds the boundary; the high pulse's boundary lies far out
    boundaries = {"pulse_high_rise": 900e-12, "pulse_high_fall": 150e-12, "pulse_low_rise": 350e-12,
                  "pulse_low_fall": 5e-9}
    calls = []

    def fake_pass(setup, pass_dir, samples, workers, per_shard, windows, scale, sweeps=None):
        calls.append((pass_dir.name, scale, {index: dict(window.searches) for index, window in windows.items()}))
        rows = []
        for index, _ in samples:
            points = {point for _, point in windows[index].searches}
            rows += [(index, 0, point, figure, REFERENCE, "ok", "") for point in points
                     for figure in ("pulse_reference_rise", "pulse_reference_fall")]
            for (figure, point), (low, high) in windows[index].searches.items():
                inside = low <= boundaries[figure] <= high
                rows.append((index, 0, point, figure, boundaries[figure] if inside else math.nan,
                             "ok" if inside else "failed", "" if inside else "window misses the boundary"))
        records = pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"])
        probes = pd.DataFrame(columns=list(Probe.__dataclass_fields__))
        return records, probes, 10 * len(samples)

    monkeypatch.setattr(pulse_width, "_run_pulse_pass", fake_pass)
    window = PulseWindow(SETTLE, {(figure, 1): (NARROWEST, 700e-12) for figure in PULSE_SEARCHES})
    records = pulse_width.pulse_widths(flop, tmp_path, [(0, np.zeros(3)), (1, np.zeros(3))], 1, window)
    for name, scale, windows in calls:
        print(f"{name} scale {scale}: {windows}")
    assert [call[0] for call in calls] == ["pass0", "pass1", "pass2"]
    assert calls[1][2][0] == {("pulse_high_rise", 1): (NARROWEST, pytest.approx(1050e-12 - NARROWEST / 2)),
                              ("pulse_low_fall", 1): (NARROWEST, pytest.approx(1050e-12 - NARROWEST / 2))}
    assert calls[2][2][0] == {("pulse_low_fall", 1): (NARROWEST, pytest.approx(1750e-12 - 3 * NARROWEST / 2))}
    found = records.set_index(["sample", "figure"])
    assert found.loc[(0, "pulse_high_rise"), "value"] == 900e-12
    assert found.loc[(1, "pulse_low_fall"), "status"] == "failed"
    assert found.loc[(1, "pulse_high"), "value"] == 900e-12
    assert "pulse_low_fall: window misses the boundary" in found.loc[(1, "pulse_low"), "reason"]
    assert records.attrs["runs"] == 6
    assert records.attrs["transients"] == 60
    assert len(records[(records["sample"] == 0) & (records["figure"] == "pulse_reference_rise")]) == 1


# Direct sweep

def sweep_probes(values: dict, flips: dict) -> pd.DataFrame:
    """Classes of a sweep: captured from each figure's flip width upwards, unless the list says otherwise."""
    rows = []
    for figure, value in values.items():
        for index, width in enumerate(sweep_widths(value)):
            found = flips[figure](width) if callable(flips[figure]) else int(width >= flips[figure]) * CAPTURED
            rows.append({"figure": figure, "index": index, "arrival": width, "found": found})
    return pd.DataFrame(rows)


def test_sweep_widths_straddle_the_value():
    widths = sweep_widths(181.03e-12)
    steps = np.diff(widths)
    assert np.allclose(steps, SWEEP_STEP, rtol=1e-9, atol=0)
    middle = len(widths) // 2
    assert widths[middle - 1] < 181.03e-12 < widths[middle]
    with pytest.raises(ValueError, match="below"):
        sweep_widths(3e-12)


def test_sweep_that_flips_once_at_the_value_passes():
    values = {"pulse_high_rise": 181.03e-12, "pulse_low_fall": 341.83e-12}
    lines, passed = judge_sweep(sweep_probes(values, {"pulse_high_rise": 181.0e-12,
                                                      "pulse_low_fall": 341.9e-12}), values)
    print("\n".join(lines))
    assert passed


def test_sweep_with_pushed_out_probes_below_the_flip_passes():
    values = {"pulse_high_rise": 181.03e-12}
    lines, passed = judge_sweep(sweep_probes(values, {
        "pulse_high_rise": lambda width: CAPTURED if width > 181e-12 else 1 if width > 176e-12 else 0}), values)
    print("\n".join(lines))
    assert passed


@pytest.mark.parametrize("flip, message", [
    (183.2e-12, "does not hold the search's value"),
    (179.9e-12, "does not hold the search's value"),
    (lambda width: CAPTURED if width > 181e-12 and not 183e-12 < width < 184e-12 else 0, "flips 3 times"),
    (lambda width: CAPTURED, "flips 0 times"),
    (lambda width: 1 if width > 181e-12 else 0, "flips 0 times"),
    (lambda width: 0 if width > 181e-12 else CAPTURED, "captured below"),
])
def test_sweep_that_disagrees_fails(flip, message):
    values = {"pulse_low_rise": 181.03e-12}
    lines, passed = judge_sweep(sweep_probes(values, {"pulse_low_rise": flip}), values)
    print("\n".join(lines))
    assert not passed
    assert message in lines[0]


def test_sweep_without_its_probes_fails():
    values = {"pulse_low_rise": 181.03e-12, "pulse_high_fall": 151e-12}
    probes = sweep_probes({"pulse_low_rise": 181.03e-12}, {"pulse_low_rise": 181.0e-12})
    lines, passed = judge_sweep(probes, values)
    assert not passed
    assert lines[1] == "pulse_high_fall: FAIL, the sweep printed 0 probes"


# Cells that have no pulse to search

def test_cell_without_a_min_pulse_width_group_is_refused(flop):
    from ugra.measure.pulse_width import first_pulse_window
    info = replace(flop.info, arcs=tuple(arc for arc in flop.info.arcs if arc.timing_type != "min_pulse_width"))
    with pytest.raises(FlopError, match="sky130_fd_sc_hd__dfxtp_1 has no min_pulse_width group on pin CLK"):
        first_pulse_window(replace(flop, info=info))


def test_min_pulse_width_group_without_a_fall_table_is_refused(flop):
    from ugra.measure.pulse_width import pulse_transitions
    arcs = tuple(replace(arc, tables=("rise_constraint",)) if arc.timing_type == "min_pulse_width" else arc
                 for arc in flop.info.arcs)
    with pytest.raises(FlopError, match="dfxtp_1: the min_pulse_width group on pin CLK has no fall_constraint"):
        pulse_transitions(replace(flop, info=replace(flop.info, arcs=arcs)))


def test_cell_without_the_clock_pin_is_refused(flop):
    from ugra.measure.pulse_width import pulse_transitions
    info = replace(flop.info, pins=tuple(pin for pin in flop.info.pins if pin.name != "CLK"))
    with pytest.raises(FlopError, match="sky130_fd_sc_hd__dfxtp_1 has no pin CLK"):
        pulse_transitions(replace(flop, info=info))


def test_check_of_a_combinational_cell_is_refused(tmp_path, monkeypatch, capsys):
    from ugra import cli
    monkeypatch.chdir(tmp_path)
    code = cli.main(["check", "pulse", "nand2"])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "sky130_fd_sc_hd__nand2_1 has no sequential arc" in error


# Runs of the flip-flop in ngspice

@pytest.mark.slow
def test_nominal_searches_at_the_middle_transition(flop, tmp_path):
    from ugra.measure.pulse_width import first_pulse_window, pulse_transitions, pulse_widths
    point = 1
    window = first_pulse_window(flop, [point])
    print(f"dfxtp_1 nominal pulse searches at CLK transition {pulse_transitions(flop)[point] * 1e12:g} ps")
    start = time.time()
    records = pulse_widths(flop, tmp_path, [(0, np.zeros(len(flop.parameters)))], 1, window)
    elapsed = time.time() - start
    found = records.set_index("figure")
    for row in records.itertuples():
        print(f"{row.figure}: {row.value * 1e12:.3f} ps {row.status} {row.reason}")
    print(f"{records.attrs['transients']} transients in {elapsed:.1f} s")
    assert (records["status"] == "ok").all()
    assert (records["point"] == point).all()
    for figure in PULSE_SEARCHES:
        low, high = window.searches[(figure, point)]
        assert low < found.loc[figure, "value"] < high
    assert found.loc["pulse_high", "value"] == max(found.loc["pulse_high_rise", "value"],
                                                   found.loc["pulse_high_fall", "value"])
    assert found.loc["pulse_low", "value"] == max(found.loc["pulse_low_rise", "value"],
                                                  found.loc["pulse_low_fall", "value"])
    assert records.attrs["transients"] == 1 + sum(2 + probe_count(*window.searches[(figure, point)])
                                                  for figure in PULSE_SEARCHES)

    # Every probe's clock pulse was measured at its own width
    probes = pd.read_csv(tmp_path / "probes.csv")
    assert len(probes) == records.attrs["transients"] - 1
    assert (abs(probes["span"] - probes["arrival"]) <= 1e-5 * probes["arrival"] + RESOLUTION / 10).all()


@pytest.mark.slow
def test_windows_that_miss_fail_on_each_side_in_ngspice(flop, tmp_path):
    from ugra.measure.pulse_width import pulse_widths
    window = PulseWindow(first_window_settle(flop), {("pulse_high_rise", 1): (1.0e-9, 1.2e-9),
                                                     ("pulse_low_fall", 1): (NARROWEST, 50e-12)})
    records = pulse_widths(flop, tmp_path, [(0, np.zeros(len(flop.parameters)))], 1, window, extensions=0)
    found = records.set_index("figure")
    for figure in ("pulse_high_rise", "pulse_low_fall"):
        print(f"{figure}: {found.loc[figure, 'status']} {found.loc[figure, 'reason']}")
    assert found.loc["pulse_high_rise", "status"] == "failed"
    assert "the narrow end is captured" in found.loc["pulse_high_rise", "reason"]
    assert found.loc["pulse_low_fall", "status"] == "failed"
    assert "the wide end is not captured" in found.loc["pulse_low_fall", "reason"]
    assert found.loc["pulse_reference_rise", "status"] == "ok"
    assert records.attrs["transients"] == 1 + 2 * 2


def first_window_settle(flop) -> float:
    from ugra.measure.search import first_window
    return first_window(flop).settle
