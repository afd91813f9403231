"""Saved check verdicts and the library gate"""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from ugra.checks.checks import EXPOSURE_SAMPLES, HELDOUT_COUNT, SIGMA_SAMPLES
from ugra.checks.pending import Row
from ugra.kit.cells import Cell
from ugra.kit.kit import Kit, short_name
from ugra.kit.variation import EXPOSED_MODELS, derive_model, kit_model_lines
from ugra.spice.runs import CellSetup
from ugra.spice.store import STORE, StoreError, check_point_indices, scope_suffix

VERDICTS = STORE / "checks"

# A miss of these is an accuracy gate, which fails CI whatever signoff/pending holds
GATE_CHECKS = ("heldout",)


class VerdictError(StoreError):
    """A verdict that is missing, stale or unreadable, or a miss that signoff/pending does not hold."""


def digest(data) -> str:
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()[:16]


def fit_stamp(fit_data: dict) -> dict:
    """What a check of a fit judged: method, rank, samples, grid, parameters and the surfaces themselves."""
    return {
        "method": fit_data["method"],
        "rank": fit_data["rank"],
        "samples": fit_data["samples"],
        "grid": fit_data["grid"],
        "models": fit_data.get("models"),
        "parameters": fit_data["parameters"],
        "surfaces": digest(fit_data["surfaces"]),
    }


def verdict_name(check: str, setup: CellSetup, full: bool = False) -> str:
    """The name that a check's verdict is saved under, as in sigma_local_full_dfxtp for a flip-flop's release."""
    return f"{check}{scope_suffix(setup, full)}_{short_name(setup.cell.name)}"


def is_gate(check: str) -> bool:
    return any(check == gate or check.startswith(f"{gate}_") for gate in GATE_CHECKS)


def describe_fit(stamp: dict | None) -> str:
    if not stamp:
        return "no recorded fit"
    rank = f" rank {stamp['rank']}" if stamp.get("rank") else ""
    grid = stamp.get("grid") or {}
    size = f"{len(grid.get('index_1', []))}x{len(grid.get('index_2', []))}"
    return f"{stamp['method']}{rank} on {stamp['samples']} samples, {size} grid"


def model_digests(kit: Kit, cell: Cell) -> dict[str, str]:
    """A digest of each derived device model that the cell uses, with the kit's model files under it."""
    models = sorted({device.model for device in cell.devices})
    unexposed = [model for model in models if model not in EXPOSED_MODELS]
    if unexposed:
        raise VerdictError(f"{cell.name}: {unexposed[0]} draws are not exposed")
    return {model: digest([kit.models_digest, derive_model(kit_model_lines(kit, model), model)]) for model in models}


def load_verdict(folder: Path, name: str) -> dict | None:
    path = folder / f"{name}.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise VerdictError(f"{path} cannot be read: {error}") from error
    for key in ("name", "passed", "stamp", "items"):
        if key not in data:
            raise VerdictError(f"{path} has no {key}")
    return data


@dataclass(frozen=True)
class CheckMiss:
    """A missed arc or model, and the pending row that must stand for it."""

    cell: str
    key: str
    check: str
    measured: str
    detail: str

    def row(self) -> str:
        return f"{self.key}  {self.detail}"


def arc_misses(cell: str, check: str, items: list[dict]) -> list[CheckMiss]:
    """The worst missed item of each arc, as a miss with its pending key."""
    worst: dict[str, dict] = {}
    for item in items:
        if item["passed"]:
            continue
        held = worst.get(item["arc"])
        if held is None or item["error"] / item["limit"] > held["error"] / held["limit"]:
            worst[item["arc"]] = item
    misses = []
    for arc, item in sorted(worst.items()):
        measured = f"error {item['error']:.4g}"
        detail = (f"{check} missed at {item['point']} {item['figure']}: {measured} against "
                  f"{item['limit']:.4g}")
        misses.append(CheckMiss(cell, f"miss:{cell}:{arc.replace('->', '-')}:{check}", check, measured, detail))
    return misses


def cell_misses(kit: Kit, setup: CellSetup, fit_data: dict, variation: str, folder: Path = VERDICTS,
                full: bool = False) -> list[CheckMiss]:
    """Misses of every verdict that the library needs for this cell; a missing or stale verdict is refused."""
    cell = setup.cell.name
    short = short_name(cell)
    method = fit_data["method"]
    current = fit_stamp(fit_data)
    suffix = scope_suffix(setup, full)
    option = " --full" if suffix else ""
    points = check_point_indices(setup, full)
    misses = []

    # Held-out and sigma verdicts of this fit, at this scope's check points
    required = {
        f"heldout{suffix}": f"ugra check heldout {short} --method {method}{option}",
        f"sigma_{variation}{suffix}": f"ugra check sigma {short} --method {method} --variation {variation}{option}",
    }
    for check, command in required.items():
        verdict = load_verdict(folder, f"{check}_{short}")
        if verdict is None:
            raise VerdictError(f"{cell}: no {check} verdict, so it cannot be written; run `{command}` first")
        judged = verdict["stamp"].get("fit")
        if judged != current:
            raise VerdictError(f"{cell}: the {check} verdict judged {describe_fit(judged)}, not the current fit "
                               f"({describe_fit(current)}); run `{command}` again")
        if is_gate(check):
            judged = verdict["stamp"].get("points") or {}
            size, least, at = judged.get("count", 0), HELDOUT_COUNT, judged.get("grid_points")
        else:
            reference = verdict["stamp"].get("mc") or {}
            if reference.get("variation") != variation:
                raise VerdictError(f"{cell}: the {check} verdict was judged against a {reference.get('variation')} "
                                   f"Monte Carlo; run `{command}` again")
            size, least, at = reference.get("samples", 0), SIGMA_SAMPLES, reference.get("points")
        if at != points:
            raise VerdictError(f"{cell}: the {check} verdict judged grid points {at}, not the check points {points}; "
                               f"run `{command}` again")
        if size < least:
            raise VerdictError(f"{cell}: the {check} verdict was judged on {size} samples, fewer than {least}; "
                               f"run `{command}` again")
        if not verdict["passed"]:
            misses += arc_misses(cell, check, verdict["items"])
            if not any(not item["passed"] for item in verdict["items"]):
                raise VerdictError(f"{cell}: the {check} verdict failed with no missed item")

    # Exposure verdicts that cover each derived model
    exposures = [load_verdict(folder, path.stem) for path in sorted(folder.glob("exposure_*.json"))]
    for model, model_digest in model_digests(kit, setup.cell).items():
        covering = [verdict for verdict in exposures if verdict["stamp"].get("models", {}).get(model) == model_digest]
        if not covering:
            raise VerdictError(f"{cell}: no exposure verdict covers the derived {model}; "
                               f"run `ugra check exposure {short}` first")
        for verdict in covering:
            size = verdict["stamp"].get("samples", 0)
            if size < EXPOSURE_SAMPLES:
                raise VerdictError(f"{cell}: {verdict['name']} compared {size} samples a side, fewer than "
                                   f"{EXPOSURE_SAMPLES}; run `ugra check exposure` again")
            if not verdict["passed"]:
                held = exposure_misses(verdict, cell, [model])
                if not held:
                    raise VerdictError(f"{cell}: {verdict['name']} failed without a finite variance ratio for "
                                       f"every figure, so it cannot stand in signoff/pending")
                misses += held
    return misses


def exposure_misses(verdict: dict, cell: str, models: list[str]) -> list[CheckMiss]:
    """One miss for each derived model that a failed exposure verdict covers.

    Only a comparison that measured a finite variance ratio on every sample can stand in signoff/pending.
    A zero or non-finite sigma, a failed sample or no comparison at all gives no miss, so the check fails.
    """
    items = verdict["items"]
    if not items or verdict.get("notes") or not all(math.isfinite(item["variance_ratio"]) for item in items):
        return []
    failed = [item for item in items if not item["passed"]]
    if not failed:
        return []
    measured = f"variance ratio {failed[0]['variance_ratio']:.4g}"
    return [CheckMiss(cell, f"miss:{cell}:{model}:exposure", "exposure", measured, f"{verdict['name']} missed: {measured}")
            for model in models]


def uncovered(misses: list[CheckMiss], rows: list[Row]) -> list[CheckMiss]:
    """Misses that no pending row states exactly, with the point, figure and measured error of this run."""
    reasons = {row.key: row.reason for row in rows}
    return [miss for miss in misses if is_gate(miss.check) or reasons.get(miss.key) != miss.detail]
