"""Flip-flop clock-to-output tables: bench, windows, points and kept parameters"""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ugra import flow
from ugra.kit import libheader
from ugra.kit.cells import Cell
from ugra.kit.kit import open_kit
from ugra.kit.libheader import read_cell, read_header
from ugra.measure import clock_to_output
from ugra.measure.benches import setup_cell
from ugra.measure.clock_to_output import FlopError, clock_cell, plan_clock_point, point_window
from ugra.spice.runs import split_name, with_grid
from ugra.spice.session import SessionError
from ugra.spice.store import (check_point_indices, check_stamp, fit_path, fit_point_indices, grid_stamp, mc_dir,
                              varied_names)

FLOP = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def flop(kit):
    return setup_cell(kit, FLOP)


# Bench

def test_flop_has_one_clock_to_output_bench(flop):
    arc = flop.arcs[0]
    print(f"{arc.related_pin}->{arc.pin} {arc.timing_type} {arc.sense}, {len(arc.index_1)}x{len(arc.index_2)}")
    assert flop.flop is not None
    assert (arc.related_pin, arc.pin, arc.timing_type, arc.sense) == ("CLK", "Q", "rising_edge", "non_unate")
    assert (len(arc.index_1), len(arc.index_2)) == (7, 7)
    assert len(flop.benches) == 1
    assert dict(zip(flop.cell.ports, flop.benches[0].nets)) == {
        "CLK": "clk", "D": "d", "Q": "q", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}


@pytest.mark.parametrize("cell_name", ["sky130_fd_sc_hd__inv_1", FLOP])
def test_setups_of_one_cell_are_equal(kit, cell_name):
    first, second = setup_cell(kit, cell_name), setup_cell(kit, cell_name)
    print(f"{cell_name}: {type(first.kind).__name__}")
    assert first == second and first.kind == second.kind


def test_combinational_cell_is_refused_by_the_flop_bench(kit):
    with pytest.raises(FlopError, match="has no sequential arc"):
        clock_cell(kit, "sky130_fd_sc_hd__inv_1", read_header(kit.tt_liberty),
                   read_cell(kit.tt_liberty, "sky130_fd_sc_hd__inv_1"))


@pytest.mark.parametrize("port", ["CLK", "D", "Q"])
def test_netlist_without_a_flop_pin_names_it(kit, monkeypatch, port):
    real = clock_to_output.load_cell(kit, FLOP)
    renamed = Cell(real.name, tuple(f"{name}X" if name == port else name for name in real.ports), real.devices)
    monkeypatch.setattr(clock_to_output, "load_cell", lambda kit, name: renamed)
    with pytest.raises(FlopError, match=f"has no {port} port"):
        setup_cell(kit, FLOP)


def test_refined_grid_keeps_the_flop_bench(flop):
    arc = flop.arcs[0]
    finer = with_grid(flop, arc.index_1[:3] + ((arc.index_1[2] + arc.index_1[3]) / 2,) + arc.index_1[3:], arc.index_2)
    assert finer.flop is flop.flop
    assert len(finer.arcs[0].index_1) == 8
    assert finer.benches[0].nets == flop.benches[0].nets


# Windows and points

NOMINAL = {"cell_rise": 300e-12, "cell_fall": 280e-12, "rise_transition": 60e-12, "fall_transition": 40e-12}


def test_point_window_from_nominal_and_from_load(flop):
    wide = point_window(flop.flop, 122.5e-12, 9e-15, None)
    narrow = point_window(flop.flop, 122.5e-12, 9e-15, NOMINAL)
    print(f"settle {wide.settle * 1e12:.4g} ps generous, {narrow.settle * 1e12:.4g} ps from nominal")
    derate = flop.thresholds.derate
    assert narrow.settle == pytest.approx(1.5 * (300e-12 + 3 * 60e-12 * derate) + 20e-12)
    assert narrow.step == pytest.approx(40e-12 * derate / 15)
    slow = point_window(flop.flop, 1.5e-9, 162e-15, {figure: 10 * value for figure, value in NOMINAL.items()})
    assert slow.step == clock_to_output.GRID_STEP_LIMIT
    assert wide.settle > narrow.settle


def test_point_window_refuses_a_missing_nominal_figure(flop):
    figures = dict(NOMINAL)
    del figures["fall_transition"]
    with pytest.raises(SessionError, match="no nominal fall_transition"):
        point_window(flop.flop, 122.5e-12, 9e-15, figures)


def test_point_plan_names_and_charge_windows(flop):
    bench = flop.benches[0]
    window = point_window(flop.flop, 122.5e-12, 9e-15, NOMINAL)
    plan = plan_clock_point(flop.flop, bench, 24, window, 3, scale=2.0, charges=True)
    figures = [split_name(name) for name in plan.names]
    print(f"{len(plan.names)} measures, stop {plan.stop * 1e9:.4g} ns")
    assert {(sample, bench_index, point) for sample, bench_index, point, _ in figures} == {(3, 0, 24)}
    assert {figure for *_, figure in figures} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                  "threshold_charge_rise", "threshold_charge_fall",
                                                  "data_threshold_charge_rise", "data_threshold_charge_fall"}
    clock = plan.benches[0]["clock"]
    data = plan.benches[0]["data"]
    assert plan.benches[0]["load"] == pytest.approx(flop.arcs[0].index_2[3])

    # The clock stays high until its edge has settled and for the doubled settling time, and D moves only
    # while the clock is low
    assert clock["width"] + clock["rise"] == pytest.approx(flop.thresholds.edge(122.5e-12, True) + 2 * window.settle)
    high_end = clock["delay"] + clock["rise"] + clock["width"] + clock["fall"]
    assert data["delay"] >= high_end - 1e-15
    assert data["delay"] + data["rise"] < clock["delay"] + clock["period"]
    windows = {name.split("_", 1)[1]: text for name, text in
               (measure.split(" ", 1) for measure in plan.measures) if "integ" in text}
    assert set(windows) == {"tr", "tf", "dtr", "dtf"}

    # Each charge runs from the start of its edge to the shaped edge's input threshold
    second = clock["delay"] + clock["period"]
    clock_fall = second + clock["rise"] + clock["width"]
    data_fall = data["delay"] + data["rise"] + data["width"]
    lead = flop.thresholds.lead(flop.arcs[0].index_1[3], True, 0.5)
    assert 0.5 * clock["rise"] < lead < clock["rise"]
    for code, node, start in (("tr", "VCLK", second), ("tf", "VCLK", clock_fall), ("dtr", "VD", data["delay"]),
                              ("dtf", "VD", data_fall)):
        print(code, windows[code])
        assert windows[code] == f"integ i(V{node}_sense) from={start:.6e} to={start + lead:.6e}"


def test_check_and_fit_points_of_the_flop(flop):
    middle = check_point_indices(flop)
    fitted = fit_point_indices(flop)
    print(f"check points {middle}, fit points {fitted}")
    assert middle == [3 * 7 + 3]
    assert fitted == [row * 7 + column for row in (0, 3, 6) for column in (0, 3, 5, 6)]
    assert fit_point_indices(flop, full=True) == list(range(49))


def test_release_of_the_flop_runs_apart_at_the_ends_and_middle(flop, tmp_path):
    from ugra.checks.verdicts import verdict_name

    full = check_point_indices(flop, full=True)
    print(f"release check points {full}")
    assert full == [0, 3 * 7 + 3, 48]
    assert mc_dir(flop, 11, "local", tmp_path, full=True).name == "mc_local_full_s11"
    assert mc_dir(flop, 11, "total", tmp_path).name == "mc_s11"
    assert fit_path(flop, "lowrank", tmp_path, full=True).name == "fit_lowrank_full.json"
    assert fit_path(flop, "lowrank", tmp_path).name == "fit_lowrank.json"
    assert verdict_name("sigma_local", flop, full=True) == "sigma_local_full_dfxtp"
    assert verdict_name("heldout", flop) == "heldout_dfxtp"


def test_release_of_a_combinational_cell_is_its_sample(kit, tmp_path):
    from ugra.checks.verdicts import verdict_name

    inverter = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    assert check_point_indices(inverter, full=True) == check_point_indices(inverter)
    assert mc_dir(inverter, 11, "local", tmp_path, full=True) == mc_dir(inverter, 11, "local", tmp_path)
    assert fit_path(inverter, "lowrank", tmp_path, full=True) == fit_path(inverter, "lowrank", tmp_path)
    assert verdict_name("heldout", inverter, full=True) == "heldout_inv1"


def test_release_of_the_flop_needs_its_own_verdicts(kit, flop, tmp_path):
    from ugra.checks.verdicts import VerdictError, cell_misses

    fit_data = {"method": "lowrank", "rank": 3, "samples": 80, "grid": grid_stamp(flop), "models": flop.models,
                "parameters": flop.parameters, "surfaces": {}}
    with pytest.raises(VerdictError, match=r"no heldout_full verdict.*ugra check heldout dfxtp --method lowrank --full"):
        cell_misses(kit, flop, fit_data, "local", tmp_path, full=True)
    with pytest.raises(VerdictError, match=r"no heldout verdict.*ugra check heldout dfxtp --method lowrank`"):
        cell_misses(kit, flop, fit_data, "local", tmp_path)


def test_fit_points_follow_values_on_a_refined_grid(flop):
    arc = flop.arcs[0]
    index_1 = arc.index_1[:3] + ((arc.index_1[2] + arc.index_1[3]) / 2,) + arc.index_1[3:]
    finer = with_grid(flop, index_1, arc.index_2)
    assert check_point_indices(finer) == [4 * 7 + 3]
    assert fit_point_indices(finer) == [row * 7 + column for row in (0, 4, 7) for column in (0, 3, 5, 6)]
    coarse = with_grid(flop, arc.index_1[:3] + arc.index_1[4:], arc.index_2)
    with pytest.raises(flow.StoreError, match="no point at 122.5 ps"):
        check_point_indices(coarse)


# Kept parameters

def write_kept(folder, names, models):
    path = folder / "dfxtp" / "screen" / "kept.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"kept": names, "responses": {"cell_rise": names}, "effects": {},
                                "stamp": {"models": models}}))
    return path


def test_kept_columns_in_parameter_order(flop, tmp_path):
    names = [flop.parameters[5], flop.parameters[1]]
    write_kept(tmp_path, names, flop.models)
    assert flow.kept_columns(flop, tmp_path) == [1, 5]
    varied = replace(flop, varied=[1, 5])
    rows = flow.embed(varied, np.array([[0.5, -2.0]]))
    assert rows.shape == (1, len(flop.parameters))
    assert rows[0, 1] == 0.5 and rows[0, 5] == -2.0 and np.count_nonzero(rows) == 2
    assert varied_names(varied) == [flop.parameters[1], flop.parameters[5]]


def counted_reads(monkeypatch) -> list[str]:
    """Names of the cells whose Liberty entries are read from here on."""
    reads = []
    real = libheader.read_cell

    def read(path, cell_name):
        reads.append(cell_name)
        return real(path, cell_name)

    monkeypatch.setattr(libheader, "read_cell", read)
    return reads


def test_flop_entry_is_read_once_for_its_runs(kit, flop, tmp_path, monkeypatch):
    arc = flop.arcs[0]
    folder = tmp_path / "dfxtp"
    folder.mkdir()
    (folder / "grid.json").write_text(json.dumps({"index_1": arc.index_1, "index_2": arc.index_2,
                                                  "models": flop.models}))
    write_kept(tmp_path, flop.parameters[:3], flop.models)
    reads = counted_reads(monkeypatch)

    # Load the cell as mc, fit and the held-out runs do, and ask for each scope's points
    setup = flow.load_setup(kit, "dfxtp", tmp_path)
    points = [fit_point_indices(setup), fit_point_indices(setup, True), check_point_indices(setup),
              check_point_indices(setup, True)]
    print(f"reads {reads}; {[len(group) for group in points]} points")
    assert reads == [FLOP]
    assert setup.varied == [0, 1, 2]


def test_kept_columns_refuse_a_missing_or_foreign_list(flop, tmp_path):
    with pytest.raises(flow.StoreError, match="run `ugra screen dfxtp CLK Q"):
        flow.kept_columns(flop, tmp_path)
    write_kept(tmp_path, ["m_nosuch_vth"], flop.models)
    with pytest.raises(flow.StoreError, match="m_nosuch_vth"):
        flow.kept_columns(flop, tmp_path)


def test_kept_columns_refuse_other_models(flop, tmp_path):
    write_kept(tmp_path, [flop.parameters[0]], "0" * 16)
    with pytest.raises(flow.StoreError, match="other kit or derived device models"):
        flow.kept_columns(flop, tmp_path)


def test_stamp_with_another_kept_list_is_refused(flop, tmp_path):
    varied = replace(flop, varied=[0, 2])
    stamp = {"grid": grid_stamp(varied), "models": varied.models, "varied": [flop.parameters[0]]}
    with pytest.raises(flow.StoreError, match="varied other parameters"):
        check_stamp(varied, stamp, tmp_path)
    without = {key: value for key, value in stamp.items() if key != "varied"}
    with pytest.raises(flow.StoreError, match="varied other parameters"):
        check_stamp(varied, without, tmp_path)
    check_stamp(varied, {**stamp, "varied": varied_names(varied)}, tmp_path)


# A committed screen

def committed_screen(folder, flop, **changes):
    names = [flop.parameters[3], flop.parameters[0]]
    stamp = {"command": "ugra screen dfxtp CLK Q --budget 60 --seed 11", "cell": FLOP, "clock": "CLK",
             "output": "Q", "budget": 60, "seed": 11, "spent": 58, "models": flop.models, **changes}
    path = folder / "screen_dfxtp.json"
    path.write_text(json.dumps({"kept": names, "responses": {"cell_rise": names}, "effects": {}, "stamp": stamp}))
    return path


def test_committed_screen_is_taken_into_the_store(kit, flop, tmp_path):
    source = committed_screen(tmp_path, flop)
    kept, stamp = flow.take_screen(kit, "dfxtp", "CLK", "Q", 60, 11, source, tmp_path / "store")
    print(f"kept {kept} from {stamp['command']}")
    assert (tmp_path / "store" / "dfxtp" / "screen" / "kept.json").read_bytes() == source.read_bytes()
    assert flow.kept_columns(flop, tmp_path / "store") == [0, 3]


@pytest.mark.parametrize("key, value", [("budget", 50), ("seed", 12), ("models", "0" * 16), ("clock", "D"),
                                        ("command", "ugra screen dfxtp CLK Q --budget 60 --seed 12")])
def test_committed_screen_of_another_command_is_refused(kit, flop, tmp_path, key, value):
    source = committed_screen(tmp_path, flop, **{key: value})
    with pytest.raises(flow.StoreError, match=f"was screened with {key}"):
        flow.take_screen(kit, "dfxtp", "CLK", "Q", 60, 11, source, tmp_path / "store")
    assert not (tmp_path / "store").exists()


def test_committed_screen_missing_or_garbled_is_refused(kit, flop, tmp_path):
    with pytest.raises(flow.StoreError, match="does not exist"):
        flow.take_screen(kit, "dfxtp", "CLK", "Q", 60, 11, tmp_path / "absent.json", tmp_path / "store")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(committed_screen(tmp_path, flop).read_text()[:-20])
    with pytest.raises(ValueError, match="not a kept-parameter file"):
        flow.take_screen(kit, "dfxtp", "CLK", "Q", 60, 11, garbled, tmp_path / "store")
    unknown = committed_screen(tmp_path, flop)
    unknown.write_text(unknown.read_text().replace(flop.parameters[3], "m_nosuch_vth"))
    with pytest.raises(flow.StoreError, match="m_nosuch_vth"):
        flow.take_screen(kit, "dfxtp", "CLK", "Q", 60, 11, unknown, tmp_path / "store")


def test_committed_screen_is_the_screen_that_make_run_repeats():
    from ugra.stats import screen as screening

    root = Path(__file__).resolve().parents[1]
    kept, stamp = screening.load_kept(root / "reports" / "screen_dfxtp.json")
    print(f"{len(kept)} kept by `{stamp['command']}`")
    assert stamp["command"] == "ugra screen dfxtp CLK Q --budget 60 --seed 11"
    assert f"`{stamp['command']}`" in (root / "reports" / "screen_dfxtp.md").read_text()
    makefile = (root / "Makefile").read_text()
    assert f"--budget {stamp['budget']} --seed $(SEED) --kept reports/screen_dfxtp.json" in makefile
    assert f"\nSEED = {stamp['seed']}\n" in makefile


# Time step at the grid's corners

@pytest.mark.slow
def test_halved_step_at_grid_corners(flop, tmp_path, monkeypatch):
    import time

    from ugra.spice.runs import run_job

    arc = flop.arcs[0]
    corners = [0, len(arc.index_2) - 1, len(arc.points) - len(arc.index_2), len(arc.points) - 1]
    zero = [(0, np.zeros(len(flop.parameters)))]

    def halved(*arguments):
        window = point_window(*arguments)
        return replace(window, step=window.step / 2)

    # Compare the nominal run's generous windows and the windows that follow from it
    start = time.time()
    print(f"dfxtp_1: corners {corners}, generous windows, full then half step")
    first = run_job(flop, tmp_path / "first", zero, corners, 2, 1, points_per_shard=2)
    with monkeypatch.context() as patch:
        patch.setattr(clock_to_output, "point_window", halved)
        first_half = run_job(flop, tmp_path / "first_half", zero, corners, 2, 1, points_per_shard=2)
    print(f"dfxtp_1: nominal windows, full then half step ({time.time() - start:.1f} s so far)")
    nominal = run_job(flop, tmp_path / "nominal", zero, corners, 2, 1, nominal=first, points_per_shard=2)
    with monkeypatch.context() as patch:
        patch.setattr(clock_to_output, "point_window", halved)
        nominal_half = run_job(flop, tmp_path / "nominal_half", zero, corners, 2, 1, nominal=first,
                               points_per_shard=2)
    print(f"dfxtp_1: done in {time.time() - start:.1f} s")

    worst = []
    for label, full, half in (("generous", first, first_half), ("nominal", nominal, nominal_half)):
        full = full.set_index(["point", "figure"])["value"]
        half = half.set_index(["point", "figure"])["value"]
        for (point, figure), value in full.items():
            if figure not in ("cell_rise", "cell_fall"):
                continue
            moved = abs(half[(point, figure)] - value)
            limit = max(0.005 * abs(value), 0.1e-12)
            print(f"  {label} point {point} {figure}: {value * 1e12:.4f} ps, half step moves "
                  f"{moved * 1e12:.4f} ps, limit {limit * 1e12:.4f} ps")
            worst.append((moved / limit, label, point, figure))
    ratio, label, point, figure = max(worst)
    print(f"dfxtp_1: worst move {ratio:.3f} of the limit, {label} windows at point {point} {figure}")
    assert ratio < 1.0


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_point_window_takes_the_slower_edge_and_the_faster_slew(flop, slower):
    quick, slow = {"cell": 200e-12, "transition": 30e-12}, {"cell": 260e-12, "transition": 90e-12}
    edges = {"rise": slow, "fall": quick} if slower == "rise" else {"rise": quick, "fall": slow}
    figures = {f"cell_{edge}": values["cell"] for edge, values in edges.items()}
    figures.update({f"{edge}_transition": values["transition"] for edge, values in edges.items()})
    window = point_window(flop.flop, 122.5e-12, 9e-15, figures)
    derate = flop.thresholds.derate
    print(f"{slower} slower: settle {window.settle * 1e12:.4g} ps, step {window.step * 1e12:.4g} ps")
    assert window.settle == pytest.approx(1.5 * (260e-12 + 3 * 90e-12 * derate) + 20e-12)
    assert window.step == pytest.approx(30e-12 * derate / 15)
