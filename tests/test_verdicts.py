"""Library gate tests: verdicts, stamps, misses and pending rows"""

import json

import numpy as np
import pandas as pd
import pytest

from ugra import cli, flow
from ugra.checks.checks import CheckResult, Item, save_verdict
from ugra.checks.verdicts import VerdictError, arc_misses, fit_stamp, load_verdict, model_digests
from ugra.flow import build_library
from ugra.kit import libheader
from ugra.kit.kit import open_kit
from ugra.liberty import liberty
from ugra.measure.benches import setup_cell
from ugra.spice.runs import with_grid
from ugra.spice.store import cell_dir, check_point_indices, grid_stamp, mc_dir
from ugra.stats.surfaces import Surface

PS = 1e-12
CELLS = {"inv1": "sky130_fd_sc_hd__inv_1", "nand2": "sky130_fd_sc_hd__nand2_1"}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def small_setup(kit, name):
    setup = setup_cell(kit, CELLS[name])
    arc = setup.arcs[0]
    pick = lambda axis: (axis[0], axis[len(axis) // 2], axis[-1])
    return with_grid(setup, pick(arc.index_1), pick(arc.index_2))


def surface_at(setup, arc, point, figure):
    """A quadratic surface with distinct global and mismatch parts at every point."""
    n = len(setup.parameters)
    b = np.full(n, 2.0 * PS)
    b[setup.mismatch_columns] = (1.0 + 0.1 * point + 0.3 * arc + 0.05 * FIGURES.index(figure)) * PS
    A = np.zeros((n, n))
    A[0, 0] = 0.2 * PS
    first = setup.mismatch_columns[0]
    A[first, first] = 0.1 * PS
    return Surface("quad", (40 + point + 3 * FIGURES.index(figure)) * PS, b, A)


def fake_cell(kit, store, name):
    """Grid, nominal records and a fit of a cell on a 3x3 grid, written to a store."""
    setup = small_setup(kit, name)
    folder = cell_dir(setup, store)
    (folder / "char").mkdir(parents=True)
    (folder / "grid.json").write_text(json.dumps({**grid_stamp(setup), "models": setup.models}))
    rows = []
    for bench in setup.benches:
        for point in range(9):
            for index, figure in enumerate(FIGURES):
                rows.append((0, bench.index, point, figure, (30 + point + index) * PS, "ok", ""))
            rows += [(0, bench.index, point, "threshold_charge_rise", -3.6e-15, "ok", ""),
                     (0, bench.index, point, "threshold_charge_fall", 3.4e-15, "ok", "")]
    pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"]).to_csv(
        folder / "char" / "records.csv", index=False)
    surfaces = {str(arc): {str(point): {figure: surface_at(setup, arc, point, figure).to_dict() for figure in FIGURES}
                           for point in range(9)} for arc in range(len(setup.arcs))}
    fit_data = {"cell": setup.cell.name, "method": "quad", "rank": None, "samples": 30, "failed_samples": [],
                "parameters": setup.parameters, "grid": grid_stamp(setup), "models": setup.models,
                "points": list(range(9)), "surfaces": surfaces}
    (folder / "fit_quad.json").write_text(json.dumps(fit_data))
    return setup, fit_data


def pass_item(setup, arc=0, error=0.01):
    return Item(setup.cell.name, f"{setup.arcs[arc].related_pin}->{setup.arcs[arc].pin}", "(1,1)", "cell_rise",
                1.0, 1.0, error, 0.15, error <= 0.15)


def save_check(folder, name, setup, fit_data, items, size=None, points=None):
    """A verdict stamped as its check stamps it, on the reference size and points that the gate needs unless given."""
    stamp = {"fit": fit_stamp(fit_data)}
    points = check_point_indices(setup) if points is None else points
    if name.startswith("heldout"):
        stamp["points"] = {"seed": 20270531, "count": size or 20, "grid_points": points}
    else:
        variation = name.split("_")[1]
        stamp["mc"] = {"variation": variation, "seed": 11, "samples": size or 200, "grid": fit_data["grid"],
                       "points": points}
    CheckResult(name, items, stamp=stamp).save(folder)


@pytest.fixture
def gate(tmp_path, monkeypatch):
    """A store with inv1 and nand2, every verdict passed, and an empty pending list."""
    monkeypatch.chdir(tmp_path)
    kit = open_kit()
    store = tmp_path / "build" / "ugra"
    verdicts = store / "checks"
    cells = {name: fake_cell(kit, store, name) for name in CELLS}
    for name, (setup, fit_data) in cells.items():
        save_check(verdicts, f"heldout_{name}", setup, fit_data, [pass_item(setup)])
        save_check(verdicts, f"sigma_local_{name}", setup, fit_data, [pass_item(setup)])
        save_check(verdicts, f"sigma_total_{name}", setup, fit_data, [pass_item(setup)])
    inverter = cells["inv1"][0]
    save_verdict(verdicts, "exposure_inv1", True, {"models": model_digests(kit, inverter.cell), "samples": 200}, [])
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:compare not built\n")
    return {"kit": kit, "store": store, "verdicts": verdicts, "cells": cells, "pending": pending, "out": tmp_path / "lib" / "ugra.lib"}


def build(gate, variation="local"):
    return build_library(gate["kit"], list(CELLS), "quad", gate["out"], variation, gate["pending"],
                         gate["store"], gate["verdicts"])


# Writing

def test_library_reads_each_cell_entry_once(gate, monkeypatch):
    reads = []
    real = libheader.read_cell
    monkeypatch.setattr(libheader, "read_cell", lambda path, name: reads.append(name) or real(path, name))
    build(gate)
    print(f"reads {reads}")
    assert sorted(reads) == sorted(setup.cell.name for setup, _ in gate["cells"].values())


@pytest.mark.parametrize("variation", ["local", "total"])
def test_library_holds_the_population_it_names(gate, variation):
    path, written, left_out = build(gate, variation)
    print(f"wrote {written} with {variation} sigma")
    assert written == list(CELLS.values()) and left_out == []
    text = path.read_text()
    assert f"ocv_sigma tables hold the {variation} sigma" in text

    # The written sigma at each point is the surface sigma of that population
    setup, _ = gate["cells"]["nand2"]
    columns = setup.mismatch_columns if variation == "local" else None
    arc = setup.arcs[1]
    _, _, values = liberty.read_table(path, setup.cell.name, arc.related_pin, arc.pin, "ocv_sigma_fall_transition")
    expected = [[surface_at(setup, 1, row * 3 + column, "fall_transition").sigma(columns) for column in range(3)]
                for row in range(3)]
    assert np.allclose(values, expected, rtol=1e-6, atol=0)
    local = surface_at(setup, 1, 4, "fall_transition").sigma(setup.mismatch_columns)
    total = surface_at(setup, 1, 4, "fall_transition").sigma()
    assert total > 1.2 * local


# Missing and stale verdicts

@pytest.mark.parametrize("verdict", ["heldout_nand2", "sigma_local_nand2", "exposure_inv1"])
def test_missing_verdict_is_refused(gate, verdict):
    (gate["verdicts"] / f"{verdict}.json").unlink()
    with pytest.raises(VerdictError) as error:
        build(gate)
    print(error.value)
    cell = CELLS["inv1"] if verdict.startswith("exposure") else CELLS["nand2"]
    assert str(error.value).startswith(cell)
    assert ("exposure verdict" if verdict.startswith("exposure") else f"no {verdict.rsplit('_', 1)[0]} verdict") in str(error.value)
    assert not gate["out"].exists()


def test_total_library_needs_the_total_sigma_verdict(gate):
    (gate["verdicts"] / "sigma_total_inv1.json").unlink()
    with pytest.raises(VerdictError, match="no sigma_total verdict"):
        build(gate, "total")


@pytest.mark.parametrize("change", [
    lambda fit: fit.update(samples=40),
    lambda fit: fit.update(method="lowrank", rank=3),
    lambda fit: fit.update(grid={"index_1": [1.0, 2.0], "index_2": [1.0, 2.0]}),
    lambda fit: fit["surfaces"]["0"]["4"].update(cell_rise=Surface("linear", 1e-11, np.full(4, PS), np.zeros((4, 4))).to_dict()),
])
def test_stale_verdict_is_refused(gate, change):
    setup, fit_data = gate["cells"]["inv1"]
    judged = json.loads(json.dumps(fit_data))
    change(judged)
    save_check(gate["verdicts"], "sigma_local_inv1", setup, judged, [pass_item(setup)])
    with pytest.raises(VerdictError) as error:
        build(gate)
    print(error.value)
    assert str(error.value).startswith(f"{CELLS['inv1']}: the sigma_local verdict judged")
    assert "run `ugra check sigma inv1 --method quad --variation local` again" in str(error.value)


def test_exposure_of_changed_models_is_refused(gate):
    verdict = load_verdict(gate["verdicts"], "exposure_inv1")
    models = {model: "0" * 16 for model in verdict["stamp"]["models"]}
    save_verdict(gate["verdicts"], "exposure_inv1", True, {"models": models, "samples": 200}, [])
    with pytest.raises(VerdictError, match="no exposure verdict covers the derived sky130_fd_pr__"):
        build(gate)


def test_garbled_verdict_is_refused(gate):
    (gate["verdicts"] / "heldout_inv1.json").write_text('{"name": "heldout_inv1", "passed": tr')
    with pytest.raises(VerdictError, match="cannot be read"):
        build(gate)
    (gate["verdicts"] / "heldout_inv1.json").write_text('{"name": "heldout_inv1", "passed": true}')
    with pytest.raises(VerdictError, match="has no stamp"):
        build(gate)


# Misses and their pending rows

def miss_nand2(gate, error=0.2):
    setup, fit_data = gate["cells"]["nand2"]
    save_check(gate["verdicts"], "sigma_local_nand2", setup, fit_data,
               [pass_item(setup, 0), pass_item(setup, 1, error)])
    return f"miss:{CELLS['nand2']}:B-Y:sigma_local"


def test_miss_without_pending_row_fails(gate):
    key = miss_nand2(gate)
    with pytest.raises(VerdictError) as error:
        build(gate)
    print(error.value)
    assert f"{key}  sigma_local missed at (1,1) cell_rise: error 0.2 against 0.15" in str(error.value)
    assert not gate["out"].exists()


def test_miss_with_pending_row_is_left_out(gate):
    key = miss_nand2(gate)
    gate["pending"].write_text(f"{key}  sigma_local missed at (1,1) cell_rise: error 0.2 against 0.15\n")
    path, written, left_out = build(gate)
    print(f"wrote {written}, left out {[miss.key for miss in left_out]}")
    assert written == [CELLS["inv1"]]
    assert [miss.key for miss in left_out] == [key]
    assert CELLS["nand2"] not in path.read_text()


@pytest.mark.parametrize("written, measured", [(0.2, 0.25), (0.25, 0.2), (0.2381, 0.238), (0.238, 0.2381)])
def test_pending_row_with_another_error_fails(gate, written, measured):
    key = miss_nand2(gate, error=measured)
    gate["pending"].write_text(f"{key}  sigma_local missed at (1,1) cell_rise: error {written:.4g} against 0.15\n")
    with pytest.raises(VerdictError, match=f"error {measured:.4g} against 0.15"):
        build(gate)


def test_pending_row_at_another_point_fails(gate):
    key = miss_nand2(gate)
    gate["pending"].write_text(f"{key}  sigma_local missed at (0,0) cell_rise: error 0.2 against 0.15\n")
    with pytest.raises(VerdictError, match="does not hold it"):
        build(gate)


def test_heldout_miss_fails_even_with_a_row(gate):
    setup, fit_data = gate["cells"]["inv1"]
    save_check(gate["verdicts"], "heldout_inv1", setup, fit_data, [pass_item(setup, 0, 0.3)])
    key = f"miss:{CELLS['inv1']}:A-Y:heldout"
    gate["pending"].write_text(f"{key}  heldout missed at (1,1) cell_rise: error 0.3 against 0.15\n")
    with pytest.raises(VerdictError, match="does not hold it"):
        build(gate)


def test_failed_exposure_leaves_out_every_cell_of_its_models(gate):
    verdict = load_verdict(gate["verdicts"], "exposure_inv1")
    items = [{"label": "cell_fall", "variance_ratio": 2.31, "passed": False},
             {"label": "cell_rise", "variance_ratio": 1.1, "passed": True}]
    save_verdict(gate["verdicts"], "exposure_inv1", False, verdict["stamp"], items)
    models = sorted(verdict["stamp"]["models"])
    rows = [f"miss:{CELLS[name]}:{model}:exposure exposure_inv1 missed: variance ratio 2.31"
            for name in CELLS for model in models]
    gate["pending"].write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(VerdictError, match=models[-1]):
        build(gate)
    gate["pending"].write_text("\n".join(rows) + "\n")
    with pytest.raises(Exception, match="no cell to write"):
        build(gate)


@pytest.mark.parametrize("items, notes", [
    ([{"label": "cell_fall", "variance_ratio": float("nan"), "passed": False},
      {"label": "cell_rise", "variance_ratio": 1.1, "passed": True}], []),
    ([], ["no figure compared"]),
    ([{"label": "cell_fall", "variance_ratio": 2.31, "passed": False}], ["ugra sample 7 bench 0 point 24 cell_fall: failed"]),
])
def test_exposure_without_a_measured_ratio_cannot_be_pending(gate, items, notes):
    # A zero UGRA sigma, as the reused-sample fault gives, makes a ratio of nan
    verdict = load_verdict(gate["verdicts"], "exposure_inv1")
    save_verdict(gate["verdicts"], "exposure_inv1", False, verdict["stamp"], items, notes)
    models = sorted(verdict["stamp"]["models"])
    rows = [f"miss:{CELLS[name]}:{model}:exposure exposure_inv1 missed: variance ratio 2.31"
            for name in CELLS for model in models]
    gate["pending"].write_text("\n".join(rows) + "\n")
    with pytest.raises(VerdictError, match="failed without a finite variance ratio"):
        build(gate)


@pytest.mark.parametrize("verdict, size, least", [("heldout_inv1", 19, 20), ("sigma_local_inv1", 199, 200)])
def test_verdict_on_a_small_reference_is_refused(gate, verdict, size, least):
    setup, fit_data = gate["cells"]["inv1"]
    save_check(gate["verdicts"], verdict, setup, fit_data, [pass_item(setup)], size=size)
    with pytest.raises(VerdictError, match=f"judged on {size} samples, fewer than {least}"):
        build(gate)
    save_check(gate["verdicts"], verdict, setup, fit_data, [pass_item(setup)], size=least)
    assert build(gate)[1] == list(CELLS.values())


def test_exposure_on_a_small_sample_is_refused(gate):
    verdict = load_verdict(gate["verdicts"], "exposure_inv1")
    save_verdict(gate["verdicts"], "exposure_inv1", True, {**verdict["stamp"], "samples": 199}, [])
    with pytest.raises(VerdictError, match="199 samples a side, fewer than 200"):
        build(gate)


def test_sigma_verdict_of_the_other_population_is_refused(gate):
    setup, fit_data = gate["cells"]["inv1"]
    save_check(gate["verdicts"], "sigma_total_inv1", setup, fit_data, [pass_item(setup)])
    (gate["verdicts"] / "sigma_total_inv1.json").rename(gate["verdicts"] / "sigma_local_inv1.json")
    with pytest.raises(VerdictError, match="judged against a total Monte Carlo"):
        build(gate)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_item_of_each_arc_is_named(reverse):
    items = [{"arc": "A->Y", "point": "(0,0)", "figure": "cell_rise", "error": 0.3, "limit": 0.15, "passed": False},
             {"arc": "A->Y", "point": "(2,2)", "figure": "cell_fall", "error": 0.2, "limit": 0.05, "passed": False},
             {"arc": "B->Y", "point": "(1,1)", "figure": "rise_transition", "error": 0.16, "limit": 0.15, "passed": False},
             {"arc": "B->Y", "point": "(0,0)", "figure": "cell_rise", "error": 0.9, "limit": 1.0, "passed": True}]
    misses = arc_misses("nand", "sigma_total", items[::-1] if reverse else items)
    assert [(miss.key, miss.measured) for miss in misses] == [
        ("miss:nand:A-Y:sigma_total", "error 0.2"), ("miss:nand:B-Y:sigma_total", "error 0.16")]


# The command line

def test_lib_command_refuses_a_missing_verdict(gate, capsys):
    (gate["verdicts"] / "heldout_inv1.json").unlink()
    # The fixture's store lies where the command looks, build/ugra under the working folder
    code = cli.main(["lib", "--method", "quad", "--out", str(gate["out"]), "--pending", str(gate["pending"])])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert f"{CELLS['inv1']}: no heldout verdict" in error


def fake_local_monte_carlo(gate, name, spread=1.0, samples=200):
    """Local Monte Carlo records of a fake cell, made from its own surfaces, with the spread scaled."""
    from ugra.stats import designs

    setup, _ = gate["cells"][name]
    design = designs.monte_carlo_block(len(setup.parameters), setup.mismatch_columns, samples, 11)
    rows = []
    for bench in setup.benches:
        for point in check_point_indices(setup):
            for figure in FIGURES:
                values = surface_at(setup, bench.arc_index, point, figure).predict(design)
                values = values.mean() + spread * (values - values.mean())
                rows += [(sample, bench.index, point, figure, value, "ok", "") for sample, value in enumerate(values)]
    folder = mc_dir(setup, 11, "local", gate["store"])
    folder.mkdir(parents=True)
    pd.DataFrame(rows, columns=["sample", "bench", "point", "figure", "value", "status", "reason"]).to_csv(
        folder / "records.csv", index=False)
    (folder / "stamp.json").write_text(json.dumps({"variation": "local", "seed": 11, "samples": samples,
                                                   "grid": grid_stamp(setup), "models": setup.models,
                                                   "points": check_point_indices(setup)}))


def check_sigma(gate, capsys):
    code = cli.main(["check", "sigma", "inv1", "--method", "quad", "--variation", "local",
                     "--pending", str(gate["pending"])])
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_sigma_command_saves_a_stamped_verdict(gate, capsys):
    fake_local_monte_carlo(gate, "inv1")
    code, output = check_sigma(gate, capsys)
    assert code == 0 and "sigma_local_inv1: PASS, 12 items" in output
    verdict = load_verdict(gate["verdicts"], "sigma_local_inv1")
    assert verdict["stamp"]["fit"] == fit_stamp(gate["cells"]["inv1"][1])
    assert verdict["stamp"]["mc"]["variation"] == "local" and verdict["stamp"]["mc"]["seed"] == 11


def test_sigma_command_miss_passes_only_with_its_pending_row(gate, capsys):
    fake_local_monte_carlo(gate, "inv1", spread=1.3)
    code, output = check_sigma(gate, capsys)
    row = next(line for line in output.splitlines() if "must hold:" in line).split("must hold: ")[1]
    assert code == 1 and row.startswith(f"miss:{CELLS['inv1']}:A-Y:sigma_local  sigma_local missed at")

    # With the row in the pending list the miss is held, and the library leaves the cell out
    gate["pending"].write_text(row + "\n")
    code, output = check_sigma(gate, capsys)
    assert code == 0 and "every miss stands in" in output
    path, written, left_out = build(gate)
    assert written == [CELLS["nand2"]] and [miss.key for miss in left_out] == [row.split()[0]]

    # The library check then finds the cell left out, and passes on the row alone
    libsigma = ["check", "libsigma", "inv1", "--lib", str(path), "--method", "quad", "--pending", str(gate["pending"])]
    assert cli.main(libsigma) == 0
    gate["pending"].write_text(f"miss:{CELLS['inv1']}:A-Y:sigma_total  sigma_total missed at (1,1) cell_rise: "
                               f"error 0.2 against 0.15\n")
    assert cli.main(libsigma) == 1
    gate["pending"].write_text("unbuilt:compare not built\n")
    assert cli.main(libsigma) == 1


def test_sigma_command_refuses_a_small_monte_carlo(gate, capsys):
    fake_local_monte_carlo(gate, "inv1", samples=199)
    assert cli.main(["check", "sigma", "inv1", "--method", "quad", "--variation", "local"]) == 2
    assert "has 199 samples; the 15% bound needs 200" in capsys.readouterr().err
