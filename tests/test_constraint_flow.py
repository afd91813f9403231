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


def test_library_arcs_at_the_fitted_point():
    setup = SimpleNamespace(cell=SimpleNamespace(name=FLOP), flop=SimpleNamespace(clock="CLK", data="D"))
    tables = {figure: np.arange(9.0).reshape(3, 3) * PS + index * PS for index, figure in enumerate(TRUTH)}
    model = {"clock": GRID.clock, "data": GRID.data, "tables": tables,
             "sigma": {figure: (index + 1) * PS for index, figure in enumerate(TRUTH)}, "sigma_point": (1, 2)}
    setup_arc, hold_arc = constraint_arcs(setup, model)
    assert (setup_arc["timing_type"], hold_arc["timing_type"]) == ("setup_rising", "hold_rising")
    assert setup_arc["sigma_index_1"] == [GRID.clock[1]] and setup_arc["sigma_index_2"] == [GRID.data[2]]
    assert hold_arc["sigma"]["fall_constraint"][0, 0] == pytest.approx(4 * PS)
    assert setup_arc["tables"]["fall_constraint"][0, 1] == pytest.approx(2 * PS)
    model["tables"]["hold_rise"] = np.zeros((2, 3))
    with pytest.raises(StoreError, match="hold_rise"):
        constraint_arcs(setup, model)


def _verdicts(folder, fit_data, heldout=True, sigma=True):
    stamp = {"fit": digest(fit_data), "variation": "local"}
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
    with pytest.raises(VerdictError, match="judged the local sigma, not the total"):
        flow.constraint_misses(None, store.setup, "total", pending, folder, store.path)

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
