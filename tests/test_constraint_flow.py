"""Setup and hold in the flow, with the searches replaced by a known response"""

import json
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from ugra import flow
from ugra.checks.verdicts import VerdictError, digest
from ugra.liberty.library import constraint_arcs
from ugra.measure import constraints
from ugra.spice.store import StoreError
from ugra.stats import screen as screening

FLOP = "sky130_fd_sc_hd__dfxtp_1"
NAMES = ["g_polycd", "g_activecd", "m_x1_vth", "m_x2_vth", "m_x3_vth", "m_x4_vth"]
MISMATCH = [2, 3, 4, 5]
GRID = constraints.ConstraintGrid((0.05e-9, 0.5e-9, 1.5e-9), (0.06e-9, 0.5e-9, 1.4e-9))
PS = 1e-12

# Each constraint's known response: nominal, slopes per sigma and one curvature term
TRUTH = {
    "setup_rise": (80 * PS, [2, -1, 30, 6, -1, 0.05], (2, 3, 1.5)),
    "setup_fall": (200 * PS, [-3, 1, 5, 25, 2, 0.04], (3, 2, -2.0)),
    "hold_rise": (-60 * PS, [2, 1, -20, 3, 6, 0.03], (2, 4, 1.0)),
    "hold_fall": (-150 * PS, [4, -3, 2, -18, 9, 0.02], (3, 4, 0.8)),
}


def truth(figure, X):
    nominal, slopes, (first, second, curvature) = TRUTH[figure]
    X = np.atleast_2d(X)
    return nominal + X @ (np.array(slopes) * PS) + curvature * PS * X[:, first] * X[:, second]


@pytest.fixture
def store(tmp_path, monkeypatch):
    setup = SimpleNamespace(cell=SimpleNamespace(name=FLOP), parameters=list(NAMES), mismatch_columns=list(MISMATCH),
                            models="models", flop=SimpleNamespace(clock="CLK", data="D"))
    monkeypatch.setattr(flow, "load_setup", lambda kit, cell, store=None: setup)
    monkeypatch.setattr(constraints, "constraint_grid", lambda flop: GRID)

    # Screen: effects of one sigma, and the lists that the left-out rule gives
    effects = {figure: dict(zip(NAMES, np.array(TRUTH[figure][1]) * PS)) for figure in TRUTH}
    effects["cell_rise"] = dict(zip(NAMES, [1e-12, 0, 2e-12, 0, 0, 0]))
    lists = {figure: [NAMES[index] for index in screening.constraint_list(np.array(list(values.values())))]
             for figure, values in effects.items() if figure in TRUTH}
    kept = {"kept": ["g_polycd", "m_x1_vth"], "responses": {"cell_rise": ["m_x1_vth", "g_polycd"]},
            "effects": effects, "constraints": lists, "stamp": {}}
    folder = tmp_path / "dfxtp" / "screen"
    folder.mkdir(parents=True)
    monkeypatch.setattr(flow, "screen_dir", lambda name, store=None: folder)
    (folder / "kept.json").write_text(json.dumps(kept))

    # Nominal tables whose corners all differ
    nominal = flow.constraint_dir(setup, tmp_path) / "nominal"
    nominal.mkdir(parents=True)
    rows = []
    for figure in constraints.CONSTRAINTS:
        for point in range(GRID.points):
            value = TRUTH[figure][0] + (point - GRID.middle) * 3.7 * PS if point != GRID.middle else TRUTH[figure][0]
            rows.append((0, point, figure, value, "ok", ""))
    pd.DataFrame(rows, columns=constraints.COLUMNS).to_csv(nominal / "records.csv", index=False)
    (nominal / "stamp.json").write_text(json.dumps({"models": "models", "clock": list(GRID.clock),
                                                    "data": list(GRID.data)}))

    # Refined tables on the kit's grid itself
    tables = {figure: [[float(value) for value in row] for row in
                       np.array([value for _, _, name, value, _, _ in rows if name == figure]).reshape(3, 3)]
              for figure in constraints.CONSTRAINTS}
    grids = {group: {"index_1": list(GRID.clock), "index_2": list(GRID.data)} for group in flow.CONSTRAINT_GROUPS}
    (nominal.parent / "tables.json").write_text(json.dumps({"models": "models", "clock": list(GRID.clock),
                                                            "data": list(GRID.data), "refined": True, "grids": grids,
                                                            "tables": tables}))
    return SimpleNamespace(path=tmp_path, setup=setup, lists=lists, calls=[])


def fake_searches(calls, failing=()):
    """Searches that return the known response, and fail a draw that a test names."""
    def searches(setup, job_dir, samples, point, centres, half_widths, workers, samples_per_shard, figures=None):
        calls.append((job_dir.name, len(samples), dict(half_widths)))
        rows = []
        for position, (index, vector) in enumerate(samples):
            for figure in figures or constraints.CONSTRAINTS:
                value = float(truth(figure, vector)[0])
                low, high = centres[figure][position] - half_widths[figure], centres[figure][position] + half_widths[figure]
                if (index, figure) in failing or not low <= value <= high:
                    rows.append((index, point, figure, np.nan, "failed", "window misses the boundary"))
                else:
                    rows.append((index, point, figure, value, "ok", ""))
        return pd.DataFrame(rows, columns=constraints.COLUMNS)
    return searches


def test_nominal_tables_read_back(store):
    grid, tables = flow.load_constraint_nominal(store.setup, store.path)
    assert grid == GRID
    assert tables["setup_rise"].shape == (3, 3)
    assert tables["hold_fall"][1, 1] == pytest.approx(TRUTH["hold_fall"][0])
    assert tables["setup_fall"][2, 2] == pytest.approx(TRUTH["setup_fall"][0] + 4 * 3.7 * PS)


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "stamp.json").unlink(), "no nominal setup and hold"),
    (lambda folder: (folder / "stamp.json").write_text(json.dumps({"models": "other"})), "other models"),
    (lambda folder: (folder / "records.csv").write_text(
        (folder / "records.csv").read_text().replace(",ok,", ",failed,", 1)), "lacks a value"),
])
def test_nominal_tables_refused(store, change, message):
    change(flow.constraint_dir(store.setup, store.path) / "nominal")
    with pytest.raises(StoreError, match=message):
        flow.load_constraint_nominal(store.setup, store.path)


def test_fit_and_reference_of_a_known_response(store, monkeypatch):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    fit_data = flow.fit_constraints(None, "dfxtp", 1, store.path)
    print(f"fit on {fit_data['samples']} samples, lists {fit_data['lists']}")
    longest = max(len(names) for names in store.lists.values())
    assert fit_data["samples"] == 2 * (longest + 4)
    assert fit_data["point"] == GRID.middle

    # Fit windows sit on the nominal value, four screened sigmas wide each side
    _, _, half_widths = store.calls[0]
    whole = np.sqrt(np.sum(np.square(TRUTH["setup_rise"][1]))) * PS
    assert half_widths["setup_rise"] == pytest.approx(4 * whole)

    setup, fitted, results = flow.check_constraints(None, "dfxtp", 1, store.path)
    # The surfaces are exact, so only the draws' own spread can fail them. Seed 11's first mismatch column has a
    # sample sigma of 1.17 over 50 draws, which puts hold_rise's s_f just above its 99% interval.
    for figure, result in results.items():
        print(f"{figure}: N {result.count} sigma error {result.sigma_error / PS:.4f} ps, reasons {result.reasons}")
        assert result.count == 50
        assert result.sigma_error < 0.01 * PS
        inside = result.low <= result.s_f <= result.high
        assert result.passed == inside
        assert inside == (figure != "hold_rise")
        # Both curved parameters are mismatch ones, so the local sigma is sqrt(b_m.b_m + c^2) by hand
        slopes, curvature = np.array(TRUTH[figure][1])[MISMATCH], TRUTH[figure][2][2]
        assert result.sigma_f == pytest.approx(np.sqrt(slopes @ slopes + curvature ** 2) * PS, rel=1e-3)


def test_failed_reference_draw_fails_the_sigma(store, monkeypatch):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    flow.fit_constraints(None, "dfxtp", 1, store.path)
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls, failing={(7, "hold_rise")}))
    _, _, results = flow.check_constraints(None, "dfxtp", 1, store.path)
    assert not results["hold_rise"].passed
    assert results["hold_rise"].heldout is None
    assert any("failed" in reason for reason in results["hold_rise"].reasons)
    assert results["setup_rise"].passed


def test_fit_refuses_stale_lists(store, monkeypatch):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    flow.fit_constraints(None, "dfxtp", 1, store.path)
    path = flow.constraint_dir(store.setup, store.path) / "fit.json"
    data = json.loads(path.read_text())
    data["lists"]["setup_rise"] = data["lists"]["setup_rise"][:-1]
    path.write_text(json.dumps(data))
    with pytest.raises(StoreError, match="other models, grid or kept lists"):
        flow.load_constraint_fit(store.setup, store.path)


# A setup grid refined in its last D interval, and the kit's hold grid
REFINED = {"setup_rising": (GRID.clock, GRID.data[:2] + (0.95e-9,) + GRID.data[2:]),
           "hold_rising": (GRID.clock, GRID.data)}


def refined_tables():
    shapes = {"setup": (3, 4), "hold": (3, 3)}
    return {figure: np.arange(np.prod(shapes[figure.split("_")[0]]), dtype=float).reshape(shapes[figure.split("_")[0]])
            * PS + index * PS for index, figure in enumerate(TRUTH)}


def test_library_arcs_at_the_fitted_point():
    setup = SimpleNamespace(cell=SimpleNamespace(name=FLOP), flop=SimpleNamespace(clock="CLK", data="D"))
    model = {"grids": REFINED, "tables": refined_tables(),
             "sigma": {figure: (index + 1) * PS for index, figure in enumerate(TRUTH)},
             "sigma_at": (GRID.clock[1], GRID.data[2])}
    setup_arc, hold_arc = constraint_arcs(setup, model)
    assert (setup_arc["timing_type"], hold_arc["timing_type"]) == ("setup_rising", "hold_rising")
    assert setup_arc["index_2"] == list(REFINED["setup_rising"][1]) and hold_arc["index_2"] == list(GRID.data)
    assert setup_arc["sigma_index_1"] == [GRID.clock[1]] and setup_arc["sigma_index_2"] == [GRID.data[2]]
    assert hold_arc["sigma"]["fall_constraint"][0, 0] == pytest.approx(4 * PS)
    assert setup_arc["tables"]["fall_constraint"][0, 1] == pytest.approx(2 * PS)
    model["tables"]["hold_rise"] = np.zeros((2, 3))
    with pytest.raises(StoreError, match="hold_rise"):
        constraint_arcs(setup, model)
    model["tables"]["hold_rise"] = np.zeros((3, 4))
    with pytest.raises(StoreError, match="hold_rise"):
        constraint_arcs(setup, model)


def _verdicts(folder, fit_data, heldout=True, sigma=True, seed=11, draws=50):
    stamp = {"fit": digest(fit_data), "variation": "local", "seed": seed,
             "draws": {figure: draws for figure in constraints.CONSTRAINTS}}
    item = {"cell": FLOP, "arc": "CLK->D", "point": "(1,1)", "figure": "setup_fall", "measured": 3e-11,
            "reference": 3.3e-11, "error": 3e-12, "limit": 2e-12, "passed": False}
    for name, passed in (("heldout_constraints_dfxtp", heldout), ("sigma_constraints_dfxtp", sigma)):
        (folder / f"{name}.json").write_text(json.dumps({"name": name, "passed": passed, "stamp": stamp,
                                                         "items": [] if passed else [item], "notes": []}))


def test_constraint_gate(store, monkeypatch, tmp_path):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    fit_data = flow.fit_constraints(None, "dfxtp", 1, store.path)
    folder = tmp_path / "verdicts"
    folder.mkdir()
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    with pytest.raises(VerdictError, match="no heldout_constraints verdict"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)

    _verdicts(folder, fit_data)
    assert flow.constraint_misses(None, store.setup, "local", pending, folder, store.path) == []

    # A library of the total population carries no constraint sigma, so it needs the held-out verdict alone
    (folder / "sigma_constraints_dfxtp.json").unlink()
    assert flow.constraint_misses(None, store.setup, "total", pending, folder, store.path) == []
    with pytest.raises(VerdictError, match="no sigma_constraints verdict"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)

    # Another seed and a smaller reference are refused
    _verdicts(folder, fit_data, seed=12)
    with pytest.raises(VerdictError, match="seed 12"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)
    _verdicts(folder, fit_data, draws=49)
    with pytest.raises(VerdictError, match="49 draws, fewer than 50"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)
    _verdicts(folder, fit_data, draws=50)
    assert flow.constraint_misses(None, store.setup, "local", pending, folder, store.path) == []

    # A sigma miss needs its pending row; a held-out miss is never held
    _verdicts(folder, fit_data, sigma=False)
    with pytest.raises(VerdictError, match="does not hold it"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)
    pending.write_text(f"miss:{FLOP}:CLK-D:sigma_constraints  sigma_constraints missed at (1,1) setup_fall: "
                       f"error 3e-12 against 2e-12\n")
    misses = flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)
    assert [miss.key for miss in misses] == [f"miss:{FLOP}:CLK-D:sigma_constraints"]
    _verdicts(folder, fit_data, heldout=False)
    with pytest.raises(VerdictError, match="accuracy gate"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)

    # A verdict of another fit is stale
    _verdicts(folder, {"other": 1})
    with pytest.raises(VerdictError, match="another constraint fit"):
        flow.constraint_misses(None, store.setup, "local", pending, folder, store.path)


def test_total_population_writes_no_constraint_sigma():
    setup = SimpleNamespace(cell=SimpleNamespace(name=FLOP), flop=SimpleNamespace(clock="CLK", data="D"))
    model = {"grids": REFINED, "tables": refined_tables(), "sigma": None, "sigma_at": (GRID.clock[1], GRID.data[1])}
    for arc in constraint_arcs(setup, model):
        assert arc["sigma"] == {} and "sigma_index_1" not in arc


def test_plain_monte_carlo_of_a_known_response(store, monkeypatch):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    flow.fit_constraints(None, "dfxtp", 1, store.path)
    lines = flow.plain_constraint_mc(None, "dfxtp", "setup_rise", 200, 12, 1, store.path)
    print("\n".join(lines))
    name, samples, half_widths = store.calls[-1]
    assert (name, samples, list(half_widths)) == ("plain_setup_rise_s12", 200, ["setup_rise"])

    # The hand figure: the sample sigma of the known response at the same 200 draws
    draws = flow.designs.monte_carlo_block(len(NAMES), MISMATCH, 200, 12)
    expected = np.std(truth("setup_rise", draws), ddof=1)
    assert f"sigma {expected * 1e12:.3f} ps" in lines[0]
    with pytest.raises(StoreError, match="not one of"):
        flow.plain_constraint_mc(None, "dfxtp", "setup", 200, 12, 1, store.path)


def test_library_constraint_sigma_against_the_reference(store, monkeypatch, tmp_path):
    monkeypatch.setattr(constraints, "constraint_searches", fake_searches(store.calls))
    fit_data = flow.fit_constraints(None, "dfxtp", 1, store.path)
    folder = tmp_path / "verdicts"
    folder.mkdir()
    references = {"setup_rise": 36.6 * PS, "setup_fall": 28.3 * PS, "hold_rise": 35.8 * PS, "hold_fall": 26.0 * PS}
    items = [{"cell": FLOP, "arc": "CLK->D", "point": "(1,1)", "figure": figure, "measured": value,
              "reference": value, "error": 0.0, "limit": 2e-12, "passed": True} for figure, value in references.items()]
    (folder / "sigma_constraints_dfxtp.json").write_text(json.dumps(
        {"name": "sigma_constraints_dfxtp", "passed": True, "stamp": {"fit": digest(fit_data)}, "items": items}))
    _, nominal = flow.load_constraint_nominal(store.setup, store.path)
    written = dict(references)

    def read_table(path, cell, related, pin, table, timing_type=None):
        figure = {("setup_rising", "rise"): "setup_rise", ("setup_rising", "fall"): "setup_fall",
                  ("hold_rising", "rise"): "hold_rise", ("hold_rising", "fall"): "hold_fall"}[
            (timing_type, "rise" if "rise_constraint" in table else "fall")]
        if table.startswith("ocv_sigma_"):
            return np.array([GRID.clock[1]]), np.array([GRID.data[1]]), np.array([[written[figure]]])
        return np.array(GRID.clock), np.array(GRID.data), nominal[figure]
    monkeypatch.setattr(flow.library.liberty, "read_table", read_table)

    def judged():
        found = flow.check_library_constraints(None, "dfxtp", tmp_path / "lib", folder, store.path)
        print([(item.figure, round(item.error / PS, 3), item.passed) for item in found])
        return {item.figure: item.passed for item in found}

    assert all(judged().values())

    # Swap setup's two edges, then double hold_fall, then miss by just over 2 ps
    written.update(setup_rise=references["setup_fall"], setup_fall=references["setup_rise"])
    verdicts = judged()
    assert not verdicts["setup_rise"] and not verdicts["setup_fall"] and verdicts["hold_rise"]
    written.update(references, hold_fall=2 * references["hold_fall"])
    assert not judged()["hold_fall"]
    written.update(references, hold_rise=references["hold_rise"] + 2.01 * PS)
    assert not judged()["hold_rise"]
    written.update(references, hold_rise=references["hold_rise"] - 1.99 * PS)
    assert judged()["hold_rise"]

    # A written entry off the store's refined table, then a table on another grid
    written.update(references)
    nominal["setup_fall"] = nominal["setup_fall"].copy()
    nominal["setup_fall"][2, 0] += 0.01 * PS
    verdicts = judged()
    assert not verdicts["setup_fall table"] and verdicts["setup_fall nominal"] and verdicts["setup_rise table"]
    nominal["setup_fall"][2, 0] -= 0.01 * PS
    assert all(judged().values())
    nominal["hold_rise"] = nominal["hold_rise"][:, :2]
    with pytest.raises(StoreError, match="not on the 3x3 grid"):
        judged()
