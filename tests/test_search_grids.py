"""Refinement of the setup, hold and pulse-width grids, with the searches replaced by known responses"""

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ugra import flow
from ugra.measure import constraints, pulse_width
from ugra.spice.store import StoreError

PS = 1e-12
NS = 1e-9
KIT = (0.01 * NS, 0.5 * NS, 1.5 * NS)


# Between-point misses of a doubled grid

@pytest.mark.parametrize("offset_ps, base_ps, missed", [
    (1.61, 30.0, True),    # 0.8 of 2 ps is 1.6 ps
    (1.59, 30.0, False),
    (4.18, 100.0, True),   # 0.8 of 5% of 104.17 ps is 4.17 ps
    (4.15, 100.0, False),
])
def test_edge_middle_just_past_the_share(offset_ps, base_ps, missed):
    table = np.full((3, 3), base_ps * PS)
    table[0, 1] += offset_ps * PS
    misses = flow.grid_misses(table)
    print(f"{offset_ps} ps over {base_ps} ps: {misses}")
    assert [(a, b) for a, b, _ in misses] == ([(0, 1)] if missed else [])


def test_cell_centre_takes_the_four_corners():
    # Corners that all differ: mean 25 ps, and the centre 27 ps is 1.0 of the 2 ps bound away
    table = np.array([[10, 15, 20], [20, 27, 30], [30, 35, 40]], dtype=float) * PS
    misses = flow.grid_misses(table)
    print(misses)
    assert [(a, b) for a, b, _ in misses] == [(1, 1)]
    assert misses[0][2] == pytest.approx(1.0)


def test_one_axis_grid():
    table = np.array([[100.0], [150.0], [180.0], [181.0], [182.0]]) * PS
    misses = flow.grid_misses(table)
    print(misses)
    assert [(a, b) for a, b, _ in misses] == [(1, 0)]


@pytest.mark.parametrize("table", [np.zeros((2, 3)), np.array([[1.0, np.nan, 2.0]]), np.zeros(3)])
def test_garbled_doubled_grid_fails(table):
    with pytest.raises(StoreError):
        flow.grid_misses(table)


# Tables whose middle row is curved (4 ps over its neighbours), the same transposed, and a centre alone off by 4 ps
CURVED_ROW = [[10, 20, 30], [14, 24, 34], [10, 20, 30]]
CENTRE_ONLY = [[10, 20, 30], [10, 24, 30], [10, 20, 30]]


@pytest.mark.parametrize("values, rows, columns", [
    (CURVED_ROW, {0}, set()),
    (np.transpose(CURVED_ROW), set(), {0}),
    (CENTRE_ONLY, {0}, {0}),
])
def test_cell_centre_splits_the_axis_of_its_own_error(values, rows, columns):
    table = np.array(values, dtype=float) * PS
    misses = [miss for miss in flow.grid_misses(table) if miss[:2] == (1, 1)]
    print(f"centre misses {misses}")
    assert misses
    assert flow.attributed_intervals(table, misses) == (rows, columns)


def test_edge_middles_split_their_own_interval():
    table = np.zeros((5, 5))
    assert flow.attributed_intervals(table, [(3, 0, 2.0), (0, 1, 1.5)]) == ({1}, {0})


# Refinement rounds

def setup_rise(clock, data):
    # Curved in the CLK transition below 500 ps, straight in D
    return (40 * np.exp(-clock / (0.3 * NS)) + 20 * data / NS) * PS


def hold_rise(clock, data):
    return (-30 + 10 * clock / NS - 5 * data / NS) * PS


def responses(calls, table=None):
    table = table or {"setup_rise": setup_rise, "setup_fall": lambda c, d: setup_rise(c, d) + 50 * PS,
                      "hold_rise": hold_rise, "hold_fall": lambda c, d: hold_rise(c, d) - 20 * PS,
                      "pulse_high": lambda c, d: (150 + 150 * np.sqrt(c / NS)) * PS,
                      "pulse_low": lambda c, d: (120 + 30 * c / NS) * PS}

    def search(name, wanted):
        calls.append((name, dict(wanted)))
        return {(figure, first, second): float(table[figure](first, second))
                for (first, second), figures in wanted.items() for figure in figures}
    return search


def kit_values(groups, axes, table):
    return {(figure, flow.femtoseconds(first), flow.femtoseconds(second)): float(table[figure](first, second))
            for group, figures in groups.items() for figure in figures
            for first in axes[group][0] for second in axes[group][1]}


def test_curved_group_gains_points_and_straight_group_keeps_the_kit_grid():
    calls = []
    search = responses(calls)
    table = {figure: (lambda f: lambda c, d: search("kit", {(c, d): {f}})[(f, c, d)])(figure)
             for figure in constraints.CONSTRAINTS}
    start = {group: (KIT, KIT) for group in flow.CONSTRAINT_GROUPS}
    known = kit_values(flow.CONSTRAINT_GROUPS, start, table)
    calls.clear()
    axes, known = flow.refine_searches("dfxtp", flow.CONSTRAINT_GROUPS, start, known, search)
    for name, wanted in calls:
        print(f"{name}: {len(wanted)} points")
    assert [name for name, _ in calls] == [f"between{index}" for index in range(len(calls))]
    print(f"setup CLK {[round(x / PS, 3) for x in axes['setup_rising'][0]]}")

    # The hold grid stays the kit's, searched once at its 16 points between
    assert axes["hold_rising"] == (KIT, KIT)
    assert sum(1 for _, wanted in calls for figures in wanted.values() if "hold_rise" in figures) == 16

    # The setup grid keeps the kit's indices, adds CLK points alone, most below 500 ps, and meets the share
    # between them
    clock, data = axes["setup_rising"]
    assert set(KIT) <= set(clock) and data == KIT
    added = set(clock) - set(KIT)
    assert len([value for value in added if value < 0.5 * NS]) > len([value for value in added if value > 0.5 * NS])
    fine = np.array([[setup_rise(c, d) for d in flow.doubled(data)] for c in flow.doubled(clock)])
    assert flow.grid_misses(fine) == []

    # No point is searched twice
    searched = [(point, figure) for _, wanted in calls for point, figures in wanted.items() for figure in figures]
    assert len(searched) == len(set(searched))
    tables = flow.searched_tables(flow.CONSTRAINT_GROUPS, axes, known)
    assert tables["setup_fall"].shape == (len(clock), len(data))
    assert tables["setup_fall"][-1, -1] == pytest.approx(setup_rise(1.5 * NS, 1.5 * NS) + 50 * PS)


def test_one_axis_pulse_grid():
    calls = []
    search = responses(calls)
    start = {"min_pulse_width": (KIT, (0.0,))}
    table = {figure: (lambda f: lambda c, d: search("kit", {(c, d): {f}})[(f, c, d)])(figure)
             for figure in pulse_width.PULSES}
    known = kit_values(flow.PULSE_GROUPS, start, table)
    calls.clear()
    axes, known = flow.refine_searches("dfxtp", flow.PULSE_GROUPS, start, known, search)
    transitions = axes["min_pulse_width"][0]
    print(f"pulse CLK {[round(x / PS, 3) for x in transitions]}")
    assert set(KIT) < set(transitions) and axes["min_pulse_width"][1] == (0.0,)
    assert all(second == 0.0 for _, wanted in calls for _, second in wanted)


@pytest.mark.parametrize("order", [("setup_rise", "setup_fall"), ("setup_fall", "setup_rise")])
def test_kink_that_no_round_resolves_fails_naming_the_worst(order):
    # A kink at 300 ps that no halving of the kit's intervals lands on; the other figure's kink is smaller
    steep, mild = order
    table = {steep: lambda c, d: 400 * abs(c - 0.3 * NS) / NS * PS,
             mild: lambda c, d: 100 * abs(c - 0.3 * NS) / NS * PS}
    groups = {"setup_rising": ("setup_rise", "setup_fall")}
    start = {"setup_rising": (KIT, KIT)}
    known = kit_values(groups, start, table)
    with pytest.raises(StoreError, match=f"after 3 refinements interpolation of setup_rising still misses .* at "
                                         f"{steep}") as error:
        flow.refine_searches("dfxtp", groups, start, known, responses([], table))
    print(error.value)


@pytest.mark.parametrize("offset_ps, fails", [(1.99, False), (2.01, True), (1.61, False)])
def test_last_round_keeps_a_point_within_the_bound_and_fails_one_past_it(monkeypatch, offset_ps, fails):
    # With no refinement round left, an edge middle 1.99 ps off is kept and 2.01 ps off fails; 1.61 ps is past
    # 0.8 of the bound and kept
    monkeypatch.setattr(flow, "REFINE_ROUNDS", 0)
    middle = (KIT[0] + KIT[1]) / 2
    table = {"setup_rise": lambda c, d: (30 + (offset_ps if c == middle else 0.0)) * PS}
    groups = {"setup_rising": ("setup_rise",)}
    start = {"setup_rising": (KIT, KIT)}
    known = kit_values(groups, start, table)
    if fails:
        with pytest.raises(StoreError, match="after 0 refinements .* 1.00 of it|after 0 refinements .* 1.01 of it"):
            flow.refine_searches("dfxtp", groups, start, known, responses([], table))
        return
    axes, _ = flow.refine_searches("dfxtp", groups, start, known, responses([], table))
    assert axes == start


def test_given_grid_reproduces_the_refined_tables():
    table = {"setup_rise": setup_rise, "setup_fall": lambda c, d: setup_rise(c, d) + 50 * PS}
    groups = {"setup_rising": ("setup_rise", "setup_fall")}
    start = {"setup_rising": (KIT, KIT)}
    known = kit_values(groups, start, table)
    refined, found = flow.refine_searches("dfxtp", groups, start, known, responses([], table))
    given, again = flow.given_searches("dfxtp", groups, start, refined, known, responses([], table))
    assert given == refined and refined != start
    first, second = flow.searched_tables(groups, refined, found), flow.searched_tables(groups, given, again)
    assert all(np.array_equal(first[figure], second[figure]) for figure in first)


def test_search_that_leaves_a_point_out_fails():
    def search(name, wanted):
        return {}
    start = {"setup_rising": (KIT, KIT)}
    groups = {"setup_rising": ("setup_rise", "setup_fall")}
    known = kit_values(groups, start, {"setup_rise": setup_rise, "setup_fall": setup_rise})
    with pytest.raises(StoreError, match="gave no value"):
        flow.refine_searches("dfxtp", groups, start, known, search)


# Given grids

def test_given_grid_is_searched_once_without_refinement():
    calls = []
    search = responses(calls)
    groups = {"setup_rising": ("setup_rise", "setup_fall")}
    start = {"setup_rising": (KIT, KIT)}
    table = {"setup_rise": setup_rise, "setup_fall": lambda c, d: setup_rise(c, d) + 50 * PS}
    known = kit_values(groups, start, table)
    given = {"setup_rising": ((KIT[0], 0.255 * NS) + KIT[1:], KIT)}
    axes, known = flow.given_searches("dfxtp", groups, start, given, known, search)
    print(calls)
    assert axes == given
    assert [name for name, _ in calls] == ["given"] and set(calls[0][1]) == {(0.255 * NS, data) for data in KIT}
    tables = flow.searched_tables(groups, axes, known)
    assert tables["setup_fall"][1, 2] == pytest.approx(setup_rise(0.255 * NS, 1.5 * NS) + 50 * PS)


def test_given_grid_without_the_kit_indices_fails():
    groups = {"setup_rising": ("setup_rise",)}
    start = {"setup_rising": (KIT, KIT)}
    known = kit_values(groups, start, {"setup_rise": setup_rise})
    with pytest.raises(StoreError, match="does not hold the kit's indices"):
        flow.given_searches("dfxtp", groups, start, {"setup_rising": (KIT[:2], KIT)}, known, responses([]))
    with pytest.raises(StoreError, match="no hold_rising grid"):
        flow.given_searches("dfxtp", {"hold_rising": ("hold_rise",)}, {"hold_rising": (KIT, KIT)},
                            {"setup_rising": (KIT, KIT)}, known, responses([]))


def test_grids_of_a_written_library(tmp_path):
    from ugra.liberty.liberty import read_table
    library = Path(__file__).parent / "cases" / "pocv" / "ugra_ci_constraints.lib"
    setup = SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__dfxtp_1"),
                            flop=SimpleNamespace(clock="CLK", data="D"))
    grids = flow.library_search_grids(setup, library)
    print(grids)
    index_1, index_2, _ = read_table(library, "sky130_fd_sc_hd__dfxtp_1", "CLK", "D", "rise_constraint",
                                     timing_type="hold_rising")
    assert grids["hold_rising"] == (tuple(index_1), tuple(index_2))
    assert grids["min_pulse_width"][1] == (0.0,) and len(grids["min_pulse_width"][0]) == 3

    # Tables of one group on two grids, and a missing group, fail
    text = library.read_text()
    edited = tmp_path / "edited.lib"
    low_pulse = 'index_1 ("0.01, 0.5, 1.5");\n                    values ("0.1265563'
    edited.write_text(text.replace(low_pulse, low_pulse.replace("0.5,", "0.6,"), 1))
    assert edited.read_text() != text
    with pytest.raises(StoreError, match="different grids"):
        flow.library_search_grids(setup, edited)
    edited.write_text(text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"))
    with pytest.raises(StoreError, match="no hold_rising"):
        flow.library_search_grids(setup, edited)


# Stored tables

@pytest.fixture
def stored(tmp_path, monkeypatch):
    grid = constraints.ConstraintGrid(KIT, KIT)
    setup = SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__dfxtp_1"), models="models",
                            flop=SimpleNamespace(clock="CLK", data="D"))
    monkeypatch.setattr(constraints, "constraint_grid", lambda flop: grid)
    monkeypatch.setattr(flow, "cell_dir", lambda setup, store: tmp_path / "dfxtp")
    monkeypatch.setattr(pulse_width, "cell_dir", lambda setup, store: tmp_path / "dfxtp")
    monkeypatch.setattr(pulse_width, "pulse_transitions", lambda flop: KIT)
    folder = tmp_path / "dfxtp" / "constraints"
    folder.mkdir(parents=True)
    (tmp_path / "dfxtp" / "pulse").mkdir()
    clock = (KIT[0], 0.255 * NS) + KIT[1:]
    data = {"models": "models", "clock": list(KIT), "data": list(KIT), "refined": True,
            "grids": {"setup_rising": {"index_1": list(clock), "index_2": list(KIT)},
                      "hold_rising": {"index_1": list(KIT), "index_2": list(KIT)}},
            "tables": {"setup_rise": np.arange(12.0).reshape(4, 3).tolist(),
                       "setup_fall": np.arange(12.0, 24.0).reshape(4, 3).tolist(),
                       "hold_rise": np.arange(9.0).reshape(3, 3).tolist(),
                       "hold_fall": np.arange(9.0, 18.0).reshape(3, 3).tolist()}}
    (folder / "tables.json").write_text(json.dumps(data))
    pulses = {"models": "models", "transitions": list(KIT), "refined": True, "index_1": list(clock),
              "tables": {"pulse_high": [1.0, 2.0, 3.0, 4.0], "pulse_low": [5.0, 6.0, 7.0, 8.0]}}
    (tmp_path / "dfxtp" / "pulse" / "tables.json").write_text(json.dumps(pulses))
    return SimpleNamespace(setup=setup, path=tmp_path, constraints=folder / "tables.json",
                           pulses=tmp_path / "dfxtp" / "pulse" / "tables.json")


def test_stored_tables_read_back(stored):
    grids, tables = flow.load_constraint_tables(stored.setup, stored.path)
    assert len(grids["setup_rising"][0]) == 4 and grids["hold_rising"] == (KIT, KIT)
    assert tables["setup_fall"][3, 2] == 23.0 and tables["hold_rise"][2, 0] == 6.0
    transitions, widths = pulse_width.load_pulse_widths(stored.setup, stored.path)
    assert transitions[1] == pytest.approx(0.255 * NS) and widths["pulse_low"][3] == 8.0


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(models="other"), "other models"),
    (lambda data: data["grids"]["hold_rising"].update(index_1=list(KIT[:2])), "kit's indices"),
    (lambda data: data["grids"]["hold_rising"].update(index_1=list(KIT[::-1])), "kit's indices"),
    (lambda data: data["tables"]["setup_rise"].pop(), "not a finite 4x3 table"),
    (lambda data: data["tables"]["hold_fall"][1].__setitem__(1, None), "not a finite 3x3 table"),
    (lambda data: data["tables"].pop("hold_fall"), "hold_fall"),
])
def test_stored_constraint_tables_refused(stored, change, message):
    data = json.loads(stored.constraints.read_text())
    change(data)
    stored.constraints.write_text(json.dumps(data))
    with pytest.raises(StoreError, match=message):
        flow.load_constraint_tables(stored.setup, stored.path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(transitions=[0.02 * NS, 0.5 * NS, 1.5 * NS]), "other kit transitions"),
    (lambda data: data.update(index_1=list(KIT[1:])), "kit's in order"),
    (lambda data: data["tables"]["pulse_high"].pop(), "pulse_high is not a finite"),
])
def test_stored_pulse_tables_refused(stored, change, message):
    data = json.loads(stored.pulses.read_text())
    change(data)
    stored.pulses.write_text(json.dumps(data))
    with pytest.raises(StoreError, match=message):
        pulse_width.load_pulse_widths(stored.setup, stored.path)


def test_release_takes_only_refined_tables(stored):
    flow.require_refined(stored.setup, stored.path)
    for path in (stored.constraints, stored.pulses):
        data = json.loads(path.read_text())
        for value in (False, None):
            data["refined"] = value
            path.write_text(json.dumps(data))
            with pytest.raises(StoreError, match="no tables that `ugra char dfxtp` refined"):
                flow.require_refined(stored.setup, stored.path)
        data["refined"] = True
        path.write_text(json.dumps(data))


def test_missing_tables_fail(stored):
    stored.constraints.unlink()
    stored.pulses.unlink()
    with pytest.raises(StoreError, match="no refined setup and hold tables"):
        flow.load_constraint_tables(stored.setup, stored.path)
    with pytest.raises(StoreError, match="no pulse widths"):
        pulse_width.load_pulse_widths(stored.setup, stored.path)
