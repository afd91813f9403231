"""Command line error tests"""

import json
import re
import time
from pathlib import Path

import numpy as np
import pytest

from ugra import cli, flow
from ugra.kit.kit import TT_LIBERTY, open_kit
from ugra.measure import combinational
from ugra.measure.benches import setup_cell
from ugra.spice import runs
from ugra.spice.runs import with_grid
from ugra.spice.store import check_point_indices

INV = "sky130_fd_sc_hd__inv_1"
MISSING_ATTRIBUTE = "slew_lower_threshold_pct_rise"


def run_cli(arguments, capsys):
    """Exit code and the one error line of a failing command."""
    print(f"ugra {' '.join(arguments)}")
    code = cli.main(arguments)
    captured = capsys.readouterr()
    pieces = [piece for piece in re.split(r"[\r\n]", captured.err) if piece.strip()]
    errors = [piece for piece in pieces if piece.startswith("ugra: error:")]
    print(f"exit {code}, stderr lines {errors}")
    assert "Traceback" not in captured.err
    assert len(errors) == 1, captured.err
    assert pieces[-1] == errors[0]
    return code, errors[0]


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path / "build" / "ugra"


# Names and kit

def test_unknown_cell(store, capsys):
    code, error = run_cli(["char", "nocell"], capsys)
    assert code == 2
    assert "unknown cell 'nocell'" in error


def test_unknown_kit(store, capsys):
    code, error = run_cli(["--kit", "nokit", "char", "inv1"], capsys)
    assert code == 2
    assert "unknown kit 'nokit'" in error


def test_pdk_root_unset(store, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, error = run_cli(["char", "inv1"], capsys)
    assert code == 2
    assert "PDK_ROOT is not set" in error


def test_pdk_root_empty(store, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "empty_pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    code, error = run_cli(["char", "inv1"], capsys)
    assert code == 2
    assert f"PDK_ROOT={empty} has no" in error


def fake_pdk_root(folder: Path) -> Path:
    """A kit tree of links to the real one, with a tt Liberty that lacks one threshold."""
    real = open_kit().root
    fake = folder / "fake_pdk" / real.name
    (fake / "libs.ref").mkdir(parents=True)
    (fake / "libs.tech").symlink_to(real / "libs.tech")
    library = fake / "libs.ref" / "sky130_fd_sc_hd"
    library.mkdir()
    for entry in (real / "libs.ref" / "sky130_fd_sc_hd").iterdir():
        if entry.name != "lib":
            (library / entry.name).symlink_to(entry)
    (library / "lib").mkdir()
    for entry in (real / "libs.ref" / "sky130_fd_sc_hd" / "lib").iterdir():
        if entry.name != TT_LIBERTY:
            (library / "lib" / entry.name).symlink_to(entry)

    # Drop the attribute's line from a copy of the tt Liberty
    lines = (real / "libs.ref" / "sky130_fd_sc_hd" / "lib" / TT_LIBERTY).read_text().splitlines(keepends=True)
    kept = [line for line in lines if MISSING_ATTRIBUTE not in line]
    assert len(lines) - len(kept) == 1
    (library / "lib" / TT_LIBERTY).write_text("".join(kept))
    return fake.parent


def test_header_without_threshold(store, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk_root(tmp_path)))
    code, error = run_cli(["char", "inv1"], capsys)
    assert code == 2
    assert f"missing attribute {MISSING_ATTRIBUTE}" in error
    assert not store.exists()


# Sample counts and ranks

@pytest.fixture
def gridded_store(store, monkeypatch):
    """A store that holds the kit's grid for inv1 and no nominal tables; no job may run on it."""
    setup = setup_cell(open_kit(), INV)
    folder = store / "inv1"
    folder.mkdir(parents=True)
    arc = setup.arcs[0]
    (folder / "grid.json").write_text(json.dumps({"index_1": arc.index_1, "index_2": arc.index_2,
                                                  "models": setup.models}))

    def refuse(*arguments, **keywords):
        raise AssertionError("a job started before the command refused its arguments")

    monkeypatch.setattr(flow, "run_job", refuse)
    return store


def test_fit_without_char(store, capsys):
    code, error = run_cli(["fit", "inv1", "--method", "quad", "--samples", "15"], capsys)
    assert code == 2
    assert "no grid for inv1: run `ugra char inv1` first" in error


@pytest.mark.parametrize("method, extra, samples, message", [
    ("quad", [], 14, "quad over 4 parameters needs at least 15 samples, got 14"),
    ("linear", [], 4, "linear over 4 parameters needs at least 5 samples, got 4"),
    ("lowrank", ["--rank", "3"], 16, "lowrank with rank 3 over 4 parameters needs at least 17 samples, got 16"),
    ("lowrank", ["--rank", "4"], 100, "lowrank rank 4 over 4 parameters must be an integer from 1 to 3"),
    ("lowrank", ["--rank", "0"], 100, "lowrank rank 0 over 4 parameters must be an integer from 1 to 3"),
    ("lowrank", [], 100, "lowrank needs a rank"),
])
def test_fit_refuses_before_any_run(gridded_store, capsys, method, extra, samples, message):
    code, error = run_cli(["fit", "inv1", "--method", method, *extra, "--samples", str(samples)], capsys)
    assert code == 2
    assert message in error


@pytest.mark.parametrize("method, extra, samples", [("quad", [], 15), ("lowrank", ["--rank", "3"], 17)])
def test_fit_at_least_count_goes_on_to_nominal(gridded_store, capsys, method, extra, samples):
    code, error = run_cli(["fit", "inv1", "--method", method, *extra, "--samples", str(samples)], capsys)
    assert code == 2
    assert "no nominal tables for inv1" in error


def test_char_of_other_models_is_refused(gridded_store, capsys):
    grid = gridded_store / "inv1" / "grid.json"
    grid.write_text(grid.read_text().replace('"models": "', '"models": "0'))
    code, error = run_cli(["fit", "inv1", "--method", "quad", "--samples", "15"], capsys)
    assert code == 2
    assert "the nominal tables of inv1 were run on other kit or derived device models" in error


def test_check_on_empty_store(store, capsys):
    code, error = run_cli(["check", "sigma", "inv1", "--method", "lowrank"], capsys)
    assert code == 2
    assert "run `ugra char inv1` first" in error


def test_pending_with_accuracy_row(store, capsys, tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:heldout the held-out check is not run\n")
    code, error = run_cli(["pending", str(path)], capsys)
    assert code == 2
    assert "names an accuracy check" in error


# ngspice error inside a job

@pytest.mark.slow
def test_ngspice_error_in_one_shard(store, capsys, monkeypatch):
    def say(text):
        with capsys.disabled():
            print(text)

    kit = open_kit()
    setup = setup_cell(kit, INV)
    arc = setup.arcs[0]
    pick = lambda axis: [axis[0], axis[len(axis) // 2], axis[-1]]
    setup = with_grid(setup, tuple(pick(arc.index_1)), tuple(pick(arc.index_2)))
    folder = store / "inv1"
    folder.mkdir(parents=True)
    (folder / "grid.json").write_text(json.dumps({"index_1": pick(arc.index_1), "index_2": pick(arc.index_2),
                                                  "models": setup.models}))

    # Run nominal tables at the check points of the 3x3 grid
    start = time.time()
    points = check_point_indices(setup)
    say(f"inv_1: nominal run at points {points}")
    nominal = runs.run_job(setup, folder / "char", [(0, np.zeros(len(setup.parameters)))], points, 1, 1)
    assert (nominal["status"] == "ok").all()

    # Break the second shard of the Monte Carlo after its sample
    render = combinational.render

    def broken(template, **fields):
        text = render(template, **fields)
        if fields["job"] == "mc_s11" and fields["shard"] == 1:
            text = text.replace('echo "ugra sample 1 end"\n', 'echo "ugra sample 1 end"\nalter nosuchdevice 1\n')
            assert "nosuchdevice" in text
        return text

    monkeypatch.setitem(flow.SHARD_SAMPLES, "mc", 1)
    with monkeypatch.context() as patch:
        patch.setattr(combinational, "render", broken)
        say(f"inv_1: Monte Carlo of 3 samples with a bad line in shard 1 ({time.time() - start:.1f} s so far)")
        code, error = run_cli(["--workers", "2", "mc", "inv1", "--samples", "3", "--seed", "11"], capsys)
    assert code == 2
    assert "1 of 3 shards failed" in error and "no such device or model name nosuchdevice" in error

    shards = folder / "mc_s11" / "pass0"
    done = {shard.name: (shard / "deck.done").exists() for shard in sorted(shards.glob("shard*"))}
    say(f"done markers {done}")
    assert done == {"shard0000": True, "shard0001": False, "shard0002": True}
    assert all((shards / name / "deck.out").is_file() for name in done)
    assert not (folder / "mc_s11" / "records.csv").exists()
    stamps = {name: (shards / name / "deck.out").stat().st_mtime_ns for name in done}

    # Run again without the bad line: only the failed shard runs
    say(f"inv_1: Monte Carlo again ({time.time() - start:.1f} s so far)")
    assert cli.main(["--workers", "2", "mc", "inv1", "--samples", "3", "--seed", "11"]) == 0
    after = {name: (shards / name / "deck.out").stat().st_mtime_ns for name in done}
    say(f"inv_1: done in {time.time() - start:.1f} s")
    assert after["shard0000"] == stamps["shard0000"] and after["shard0002"] == stamps["shard0002"]
    assert after["shard0001"] > stamps["shard0001"]
    assert (folder / "mc_s11" / "records.csv").is_file()


# Screening input

def test_screen_pin_pair_that_is_not_an_arc(store, capsys):
    code, error = run_cli(["screen", "dfxtp", "D", "Q", "--budget", "60"], capsys)
    assert code == 2
    assert "D->Q is not a clock-to-output arc of sky130_fd_sc_hd__dfxtp_1" in error
    assert "CLK->Q" in error


def test_screen_of_a_cell_with_no_sequential_arc(store, capsys):
    code, error = run_cli(["screen", "nand2", "A", "Y", "--budget", "60"], capsys)
    assert code == 2
    assert "sky130_fd_sc_hd__nand2_1 has no sequential arc" in error


def test_screen_of_an_unknown_cell(store, capsys):
    code, error = run_cli(["screen", "nocell", "CLK", "Q", "--budget", "60"], capsys)
    assert code == 2
    assert "unknown cell 'nocell'" in error


@pytest.mark.parametrize("budget", [35, 34, 0, -5])
def test_screen_budget_below_the_parameter_count_plus_two(store, capsys, budget):
    code, error = run_cli(["screen", "dfxtp", "CLK", "Q", "--budget", str(budget)], capsys)
    assert code == 2
    assert f"budget of {budget} runs" in error and "34 parameters" in error and "least budget is 36" in error
    assert not (store / "dfxtp").exists()


def test_screen_budget_of_the_parameter_count_plus_two_leaves_the_smallest_design():
    from ugra.stats.screen import screening_design
    design = screening_design(34, 36 - 1)
    assert (design.kind, design.runs) == ("ofat1", 35)
