"""Flip-flop probe classes, setup search and shard parsing"""

import math
from dataclasses import replace

import pandas as pd
import pytest

from ugra.measure.clock_to_output import SETTLED
from ugra.measure.search import (CAPTURED, PUSHOUT, RESOLUTION, Probe, classify, counted_sweep, parse_probe,
                                 parse_shard, probe_count, search_value)
from ugra.spice.session import SessionError

VDD = 1.8
REFERENCE = 300e-12
BOUNDARY = 75.3e-12


def delay_at(arrival: float) -> float:
    """Clock-to-output that climbs steeply as data arrives later than the boundary."""
    if arrival < BOUNDARY - 3e-12:
        return -1.0
    return REFERENCE * (1 + PUSHOUT * math.exp((BOUNDARY - arrival) / 2e-12))


def margins(delay: float, end: float, rising: bool, reference: float = REFERENCE) -> tuple[float, float]:
    """The two margins as the deck computes them: lateness over the pushout limit and settling of Q."""
    late = delay - (1 + PUSHOUT) * reference if delay >= 0 else 0.0
    settled = end - SETTLED * VDD if rising else (1 - SETTLED) * VDD - end
    return late, settled


def deck_probe(index: int, arrival: float, delay: float, end: float, rising: bool = True) -> Probe:
    late, settled = margins(delay, end, rising)
    return Probe(0, "setup_rise", index, arrival, delay, late, settled, classify(delay, late, settled))


def bisect(low: float, high: float, delay=delay_at, rising: bool = True, flip: float | None = None) -> list[Probe]:
    """Probes as the deck prints them: both ends, then the middle a fixed number of times."""
    old, new = (0.0, VDD) if rising else (VDD, 0.0)

    def probe(index: int, arrival: float) -> Probe:
        value = delay(arrival)
        end = new if value > 0 and (flip is None or arrival > flip) else old
        return deck_probe(index, arrival, value, end, rising)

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


# Probe classes

@pytest.mark.parametrize("rising", [True, False])
def test_classes_at_the_pushout_limit(rising):
    settled = VDD if rising else 0.0
    just_short = (1 + PUSHOUT) * REFERENCE * (1 - 1e-6)
    just_past = (1 + PUSHOUT) * REFERENCE * (1 + 1e-6)
    print(f"rising {rising}: limit {(1 + PUSHOUT) * REFERENCE * 1e12:.4g} ps")
    assert deck_probe(0, 0.0, just_short, settled, rising).deck_class == CAPTURED
    assert deck_probe(0, 0.0, just_past, settled, rising).deck_class == 1
    assert deck_probe(0, 0.0, -1.0, settled, rising).deck_class == 0


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_that_flips_back_is_not_captured(rising):
    # Q crossed 50% in time but settled at its old level
    old = 0.0 if rising else VDD
    assert deck_probe(0, 0.0, 0.9 * REFERENCE, old, rising).deck_class == 0

    # Q stopped short of the settled band
    short = 0.85 * VDD if rising else 0.15 * VDD
    assert deck_probe(0, 0.0, 0.9 * REFERENCE, short, rising).deck_class == 0


@pytest.mark.parametrize("rising", [True, False])
def test_settled_band_just_inside_and_outside(rising):
    inside = SETTLED * VDD * (1 + 1e-6) if rising else (1 - SETTLED) * VDD * (1 - 1e-6)
    outside = SETTLED * VDD * (1 - 1e-6) if rising else (1 - SETTLED) * VDD * (1 + 1e-6)
    assert deck_probe(0, 0.0, REFERENCE, inside, rising).deck_class == CAPTURED
    assert deck_probe(0, 0.0, REFERENCE, outside, rising).deck_class == 0


def test_margin_sign_decides_where_printed_values_would_not():
    # A delay 0.25 fs past the limit prints equal to it at six digits, and the printed margin keeps the sign
    reference = 3.210765e-10
    delay = (1 + PUSHOUT) * reference + 0.25e-15
    late, settled = margins(delay, VDD, True, reference)
    printed = float(f"{delay:.5E}")
    print(f"delay {delay:.9e} prints {printed:.6e}; limit {(1 + PUSHOUT) * reference:.9e}; margin {late:.5E}")
    assert printed <= (1 + PUSHOUT) * reference
    assert classify(printed, float(f"{late:.5E}"), settled) == 1


def test_reference_must_be_positive():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    with pytest.raises(ValueError, match="not positive"):
        search_value(bisect(low, high), low, high, 0.0)
    with pytest.raises(ValueError, match="not positive"):
        search_value(bisect(low, high), low, high, math.nan)


def test_probe_judged_against_another_reference_fails():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    with pytest.raises(SessionError, match="was judged against"):
        search_value(bisect(low, high), low, high, REFERENCE * 1.001)


# Probe count

def test_probe_count_reaches_the_resolution():
    assert probe_count(0.0, 100e-12) == 10
    assert probe_count(0.0, 1024 * RESOLUTION * (1 - 1e-9)) == 10
    assert probe_count(0.0, 1024 * RESOLUTION * (1 + 1e-9)) == 11
    with pytest.raises(ValueError, match="empty"):
        probe_count(1e-12, 1e-12)


# Search

def test_search_finds_the_boundary_within_the_resolution():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high)
    value, reason = search_value(probes, low, high, REFERENCE)
    print(f"boundary {BOUNDARY * 1e12} ps, found {value * 1e12:.4f} ps after {len(probes)} probes")
    assert reason == ""
    assert len(probes) == 2 + probe_count(low, high)
    assert abs(value - BOUNDARY) <= RESOLUTION


def test_boundary_below_the_window_fails():
    low, high = BOUNDARY + 10e-12, BOUNDARY + 60e-12
    probes = bisect(low, high)
    value, reason = search_value(probes, low, high, REFERENCE)
    print(reason)
    assert math.isnan(value)
    assert "low end is captured" in reason


def test_boundary_above_the_window_fails():
    low, high = BOUNDARY - 60e-12, BOUNDARY - 10e-12
    probes = bisect(low, high)
    value, reason = search_value(probes, low, high, REFERENCE)
    print(reason)
    assert math.isnan(value)
    assert "high end is not captured" in reason


def test_flipped_back_probes_move_the_boundary():
    # Probes that cross and fall back below 80 ps are not captured, so the boundary moves up to 80 ps
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high, flip=80e-12)
    value, reason = search_value(probes, low, high, REFERENCE)
    print(f"found {value * 1e12:.4f} ps")
    assert reason == ""
    assert abs(value - 80e-12) <= RESOLUTION


def test_deck_class_that_disagrees_fails():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high)
    wrong = probes[4]
    probes[4] = replace(wrong, deck_class=CAPTURED if wrong.deck_class != CAPTURED else 0)
    with pytest.raises(SessionError, match="deck classed it"):
        search_value(probes, low, high, REFERENCE)


def test_missing_probe_fails():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high)
    with pytest.raises(SessionError, match="inside the window"):
        search_value(probes[:-1], low, high, REFERENCE)
    with pytest.raises(SessionError, match="not 0 to"):
        search_value(probes[:3] + probes[4:], low, high, REFERENCE)
    with pytest.raises(SessionError, match="both window ends"):
        search_value(probes[:1], low, high, REFERENCE)


def test_probe_off_the_middle_fails():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high)
    moved = probes[3]
    probes[3] = replace(moved, arrival=moved.arrival + 1e-12)
    with pytest.raises(SessionError, match="not the middle"):
        search_value(probes, low, high, REFERENCE)


def test_ends_out_of_order_fail():
    low, high = BOUNDARY - 50e-12, BOUNDARY + 50e-12
    probes = bisect(low, high)
    swapped = [replace(probes[1], index=0), replace(probes[0], index=1)]
    with pytest.raises(SessionError, match="window ends"):
        search_value(swapped + probes[2:], low, high, REFERENCE)


# Probe and shard lines

def test_probe_line_is_read():
    probe = parse_probe("ugra probe s3 setup_fall 7 2.03125E-10 2.9363E-10 -1.2E-12 0.18 2")
    assert probe == Probe(3, "setup_fall", 7, 2.03125e-10, 2.9363e-10, -1.2e-12, 0.18, 2)


@pytest.mark.parametrize("line", [
    "ugra probe s3 setup_fall 7 2.03125E-10 -1 0 1.8",
    "ugra probe s3 setup_fall 7 2.03125E-10 -1 0 1.8 3",
    "ugra probe s3 setup_fall 7 2.03125E-10 nan 0 1.8 0",
    "ugra probe s3 removal_fall 7 2.03125E-10 -1 0 1.8 0",
    "ugra probe s3 hold_fall 7 2.03125E-10 -1 0 1.8 0 4.1E-10",
    "ugra probe s3 setup_fall 7 2.03125E-1x -1 0 1.8 0",
])
def test_garbled_probe_line_fails(line):
    with pytest.raises(SessionError, match="unreadable probe line"):
        parse_probe(line)


def test_shard_keeps_probe_failures_as_outcomes():
    output = "\n".join([
        "s0_cr               =  2.707106e-10 targ=  3.645e-09 trig=  3.374e-09",
        "Error: measure  probe_q  when(WHEN) : out of interval",
        " meas tran probe_q when v(q)=0.9 rise=LAST td=4.5e-09 failed!",
        "ugra probe s0 setup_rise 1 -2.16667E-09 -1 0 -1.62 0",
        "Error: measure  s0_cf  trig : out of interval",
        " meas tran s0_cf trig v(clk) val=0.9 rise=1 td=6.3e-09 failed!",
        "ugra sample 0 end",
    ])
    result = parse_shard(output, ["s0_cr", "s0_cf"])
    assert result.values == {"s0_cr": pytest.approx(2.707106e-10)}
    assert result.failures == {"s0_cf": "trig : out of interval"}
    assert result.searches == ["ugra probe s0 setup_rise 1 -2.16667E-09 -1 0 -1.62 0"]


def test_shard_with_a_simulator_error_fails():
    output = "s0_cr = 2.7e-10\nError: RHS \"class\" invalid\nugra sample 0 end\n"
    with pytest.raises(SessionError, match="RHS"):
        parse_shard(output, ["s0_cr"])


def test_shard_missing_a_measure_fails():
    with pytest.raises(SessionError, match="neither printed nor failed"):
        parse_shard("s0_cr = 2.7e-10\n", ["s0_cr", "s0_cf"])


# Searches without their relaxed reference

@pytest.fixture(scope="module")
def reference_plan():
    from ugra.kit.kit import open_kit
    from ugra.measure.clock_to_output import setup_flop
    from ugra.measure.search import first_window, plan_sample
    flop = setup_flop(open_kit(), "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q")
    return flop, plan_sample(flop, first_window(flop), 0, energy=False)


def test_search_without_its_relaxed_reference_is_stored_as_failed(reference_plan):
    from ugra.measure.search import sample_records
    from ugra.spice.session import ShardResult
    flop, plan = reference_plan
    result = ShardResult(failures={"s0_relr": "out of interval", "s0_relf": "out of interval"},
                         searches=["ugra search s0 setup_rise no reference", "ugra search s0 setup_fall no reference"])
    rows, _ = sample_records(flop, {0: plan}, result)
    found = {row[1]: row for row in rows}
    print(found["setup_rise"], found["setup_fall"])
    assert found["setup_rise"][3:] == ("failed", "relaxed_rise was not measured")
    assert found["setup_fall"][3:] == ("failed", "relaxed_fall was not measured")


@pytest.mark.parametrize("line", ["ugra search s0p1 setup_rise no reference", "ugra search s0 setup_rise none"])
def test_unreadable_search_line_fails(reference_plan, line):
    from ugra.measure.search import sample_records
    from ugra.spice.session import ShardResult
    flop, plan = reference_plan
    result = ShardResult(failures={"s0_relr": "out of interval", "s0_relf": "out of interval"},
                         searches=[line, "ugra search s0 setup_fall no reference"])
    with pytest.raises(SessionError, match="unreadable search line"):
        sample_records(flop, {0: plan}, result)


# Runs of the flip-flop in ngspice

@pytest.fixture(scope="module")
def flop():
    from ugra.kit.kit import open_kit
    from ugra.measure.clock_to_output import setup_flop
    return setup_flop(open_kit(), "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q")


@pytest.fixture(scope="module")
def nominal(flop, tmp_path_factory):
    import numpy as np
    from ugra.measure.search import first_window, run_flop_job
    print("dfxtp_1 nominal sample with the wide first window")
    records = run_flop_job(flop, tmp_path_factory.mktemp("nominal"), [(0, np.zeros(len(flop.parameters)))], 1, 1,
                           first_window(flop))
    failed = records[records["status"] != "ok"]
    assert failed.empty, f"failed figures:\n{failed}"
    return dict(zip(records["figure"], records["value"]))


def zero(flop):
    import numpy as np
    return [(0, np.zeros(len(flop.parameters)))]


@pytest.mark.slow
def test_window_that_misses_fails_on_each_side(flop, nominal, tmp_path):
    from dataclasses import replace
    from ugra.measure.search import nominal_window, run_flop_job
    window = nominal_window(flop, nominal)
    rise, fall = nominal["setup_rise"], nominal["setup_fall"]
    window = replace(window, searches={"setup_rise": (rise + 10e-12, rise + 40e-12),
                                       "setup_fall": (fall - 40e-12, fall - 10e-12)})
    records = run_flop_job(flop, tmp_path, zero(flop), 1, 1, window, energy=False, extensions=0)
    found = records.set_index("figure")
    for figure in ("setup_rise", "setup_fall"):
        print(f"{figure}: {found.loc[figure, 'status']} {found.loc[figure, 'reason']}")
    assert found.loc["setup_rise", "status"] == "failed"
    assert "low end is captured" in found.loc["setup_rise", "reason"]
    assert found.loc["setup_fall", "status"] == "failed"
    assert "high end is not captured" in found.loc["setup_fall", "reason"]
    assert found.loc["cell_rise", "status"] == "ok"


@pytest.mark.slow
def test_setup_agrees_with_a_direct_sweep(flop, nominal, tmp_path):
    from ugra.measure.search import nominal_window, sweep
    window = nominal_window(flop, nominal)
    arrivals = {figure: [nominal[figure] + step * 1e-12 for step in range(-5, 6)] for figure in ("setup_rise",
                                                                                                 "setup_fall")}
    probes = sweep(flop, tmp_path, window, arrivals)
    for figure, group in probes.groupby("figure"):
        boundary = nominal[figure]
        print(f"{figure}: search {boundary * 1e12:.3f} ps; sweep "
              + ", ".join(f"{row.arrival * 1e12:.1f}:{row.found}" for row in group.itertuples()))
        for row in group.itertuples():
            if row.arrival >= boundary + 2 * RESOLUTION:
                assert row.found == CAPTURED, f"{figure} at {row.arrival * 1e12:.2f} ps"
            elif row.arrival <= boundary - 2 * RESOLUTION:
                assert row.found != CAPTURED, f"{figure} at {row.arrival * 1e12:.2f} ps"


@pytest.mark.slow
def test_energy_agrees_with_the_load_charge(flop, nominal, tmp_path):
    from ugra.measure.search import first_window, nominal_window, run_flop_job

    # Give both loads the window of the heavier one, so that Q settles inside it at both
    heavy = replace(flop, point=replace(flop.point, load=3 * flop.point.load))
    window = replace(nominal_window(flop, nominal, searches=False), settle=first_window(heavy).settle)
    energies = {}
    for load in (flop.point.load, 3 * flop.point.load):
        setup = replace(flop, point=replace(flop.point, load=load))
        records = run_flop_job(setup, tmp_path / f"load{load * 1e15:.0f}", zero(flop), 1, 1, window,
                               searches=False)
        values = records.set_index("figure")
        assert (values.loc[["energy_rise", "energy_fall"], "status"] == "ok").all()
        energies[load] = values.loc["energy_rise", "value"], values.loc["energy_fall", "value"]

    # Q rising draws C V^2 of the added load from the supply, Q falling draws none of it
    low, high = sorted(energies)
    load_energy = (high - low) * flop.thresholds.vdd ** 2
    rise_step = energies[high][0] - energies[low][0]
    fall_step = energies[high][1] - energies[low][1]
    internal = energies[low][0] - low * flop.thresholds.vdd ** 2
    print(f"added C V^2 {load_energy * 1e15:.3f} fJ, rise step {rise_step * 1e15:.3f} fJ, "
          f"fall step {fall_step * 1e15:.3f} fJ, internal rise {internal * 1e15:.3f} fJ")
    assert rise_step == pytest.approx(load_energy, rel=0.10)
    assert abs(fall_step) < 0.10 * load_energy
    assert 0 < internal < energies[low][0]


@pytest.mark.slow
def test_halved_step_moves_no_figure(flop, nominal, tmp_path):
    from dataclasses import replace
    from ugra.measure.search import nominal_window, run_flop_job
    window = nominal_window(flop, nominal)
    runs = {}
    for name, step in (("step", window.step), ("halved", window.step / 2)):
        records = run_flop_job(flop, tmp_path / name, zero(flop), 1, 1, replace(window, step=step))
        runs[name] = dict(zip(records["figure"], records["value"]))
    full, halved = runs["step"], runs["halved"]
    for figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rise", "setup_fall"):
        change = abs(halved[figure] - full[figure])
        print(f"{figure}: {full[figure] * 1e12:.4f} ps, halved step {halved[figure] * 1e12:.4f} ps")
        assert change < max(0.005 * abs(full[figure]), 0.1e-12), figure
    for figure in ("energy_rise", "energy_fall"):
        assert halved[figure] == pytest.approx(full[figure], rel=0.005)


@pytest.mark.slow
def test_stopped_run_resumes_without_repeating_finished_shards(flop, nominal, tmp_path, monkeypatch):
    import numpy as np
    from ugra.measure.search import nominal_window, run_flop_job
    from ugra.spice import session
    window = nominal_window(flop, nominal, searches=False)
    samples = [(index, np.full(len(flop.parameters), 0.5 * index)) for index in range(2)]
    real = session.run_deck
    ran = []

    def stop_after_one(deck, scale=1.0, limit_s=None):
        ran.append(deck.parent.name)
        if len(ran) > 1:
            raise session.SessionError("stopped")
        return real(deck, scale, limit_s)

    # Stop the run after its first shard
    monkeypatch.setattr(session, "run_deck", stop_after_one)
    with pytest.raises(session.SessionError, match="1 of 2 shards failed"):
        run_flop_job(flop, tmp_path, samples, 1, 1, window, searches=False, energy=False, extensions=0)

    # Start it again
    ran.clear()
    monkeypatch.setattr(session, "run_deck", lambda deck, scale=1.0, limit_s=None: ran.append(deck.parent.name)
                        or real(deck, scale, limit_s))
    records = run_flop_job(flop, tmp_path, samples, 1, 1, window, searches=False, energy=False, extensions=0)
    print(f"second start ran {ran}")
    assert ran == ["shard0001"]
    assert set(records["sample"]) == {0, 1}
    assert (records["status"] == "ok").all()


# Energy and settling from a shard's values

def energy_shard(flop, charge=-2.6434e-14, leakage=-3.1e-11, delay=270e-12, slew=60e-12):
    from ugra.measure.clock_to_output import operating_nodes
    from ugra.measure.search import first_window, plan_sample
    from ugra.spice.session import ShardResult
    window = first_window(flop)
    plan = plan_sample(flop, window, 0, searches=False)
    values = {"s0_cr": delay, "s0_cf": delay, "s0_rt": slew, "s0_ft": slew, "s0_sr": charge, "s0_sf": charge / 2,
              "s0_lk": leakage}
    for index, (net, _) in enumerate(operating_nodes(flop)):
        values[f"s0_n_{net.lower()}"] = VDD * (index % 2)
    return plan, ShardResult(values=values)


def test_energy_is_supply_charge_less_leakage(flop):
    from ugra.measure.search import sample_records
    plan, result = energy_shard(flop)
    rows, _ = sample_records(flop, {0: plan}, result)
    found = {row[1]: row for row in rows}
    high = plan.clock_to_q["high"]
    vdd = flop.thresholds.vdd
    expected = -vdd * (-2.6434e-14 + 3.1e-11 * high)
    print(f"energy_rise {found['energy_rise'][2] * 1e15:.4f} fJ, expected {expected * 1e15:.4f} fJ")
    assert found["energy_rise"][3] == "ok"
    assert found["energy_rise"][2] == pytest.approx(expected, rel=1e-12)
    assert found["energy_fall"][2] == pytest.approx(-vdd * (-2.6434e-14 / 2 + 3.1e-11 * high), rel=1e-12)


def test_energy_window_that_q_outlasts_is_refused(flop):
    from ugra.measure.search import sample_records
    plan, _ = energy_shard(flop)
    high = plan.clock_to_q["high"]
    ramp = flop.thresholds.ramp(flop.point.clock_transition, True)
    edge = high - ramp
    for delay, status in ((edge - 60e-12 * 2 - 1e-12, "ok"), (edge - 60e-12 * 2 + 1e-12, "failed")):
        _, result = energy_shard(flop, delay=delay)
        rows, _ = sample_records(flop, {0: plan}, result)
        found = {row[1]: row for row in rows}
        print(f"delay {delay * 1e12:.1f} ps: {found['energy_rise'][3]} {found['energy_rise'][4]}")
        assert found["energy_rise"][3] == status


def test_energy_without_its_charge_fails(flop):
    from ugra.measure.search import sample_records
    plan, result = energy_shard(flop)
    del result.values["s0_sr"]
    result.failures["s0_sr"] = "out of interval"
    rows, _ = sample_records(flop, {0: plan}, result)
    found = {row[1]: row for row in rows}
    assert found["energy_rise"][3] == "failed"
    assert found["energy_fall"][3] == "ok"


def test_samples_beyond_the_budget_are_refused_before_any_run(flop, tmp_path):
    import numpy as np
    from ugra.measure.search import first_window, run_flop_job
    samples = [(index, np.zeros(len(flop.parameters))) for index in range(3)]
    with pytest.raises(ValueError, match="3 samples exceed the budget of 2 runs"):
        run_flop_job(flop, tmp_path, samples, 1, 1, first_window(flop), budget=2)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("voltage, status", [(0.1 * VDD * (1 - 1e-6), "ok"), (0.1 * VDD * (1 + 1e-6), "failed"),
                                             (0.9 * VDD * (1 + 1e-6), "ok"), (0.9 * VDD * (1 - 1e-6), "failed")])
def test_energy_needs_a_settled_operating_point(flop, voltage, status):
    from ugra.measure.search import sample_records
    plan, result = energy_shard(flop)
    result.values["s0_n_q"] = voltage
    result.values["s0_n_slave_hold_n"] = 0.77 * VDD
    rows, _ = sample_records(flop, {0: plan}, result)
    found = {row[1]: row for row in rows}
    print(f"Q at {voltage:.6g} V: {found['energy_rise'][3]} {found['energy_rise'][4]}")
    assert found["energy_rise"][3] == status
    if status == "failed":
        assert "the operating point is not settled: q at" in found["energy_rise"][4]


def test_energy_without_an_operating_node_fails(flop):
    from ugra.measure.search import sample_records
    plan, result = energy_shard(flop)
    del result.values["s0_n_q"]
    rows, _ = sample_records(flop, {0: plan}, result)
    found = {row[1]: row for row in rows}
    assert found["energy_fall"][3] == "failed"
    assert "q was not measured" in found["energy_fall"][4]


@pytest.mark.parametrize("name", ["s0_zz", "s0_n_", "0_cr", "s0_n_Slave", "sx_cr"])
def test_unreadable_measure_name_fails(name):
    from ugra.measure.search import split_measure
    with pytest.raises(SessionError, match="unreadable measure name"):
        split_measure(name)


def test_sweep_count_must_match_each_figure():
    probes = pd.DataFrame({"figure": ["setup_rise", "setup_rise", "setup_fall"], "arrival": [1e-12, 2e-12, 3e-12]})
    found = counted_sweep(probes.copy(), [0, 2, 2], {"setup_rise": 2, "setup_fall": 1})
    print(found)
    assert list(found["found"]) == [0, 2, 2]
    for expected in ({"setup_rise": 2, "setup_fall": 2}, {"setup_rise": 2}, {"setup_rise": 1, "setup_fall": 1}):
        with pytest.raises(SessionError, match="sweep printed"):
            counted_sweep(probes.copy(), [0, 2, 2], expected)
