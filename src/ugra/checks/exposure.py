"""Exposure check against the kit's own mismatch draws"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import f as f_distribution

from ugra.kit.kit import Kit, resolve_cell
from ugra.kit.variation import (EXPOSED_MODELS, MODEL_TERMS, cell_parameters, derived_models_text, kit_model_lines,
                                mismatch_parameters)
from ugra.measure.benches import setup_cell
from ugra.measure.clock_to_output import FlopSetup
from ugra.measure.search import first_window, nominal_window, run_flop_job
from ugra.spice.runs import TEMPERATURE, CellSetup, run_job
from ugra.spice.session import SessionError, render, run_deck
from ugra.spice.tools import deck_limit
from ugra.stats.designs import monte_carlo, monte_carlo_block

FIGURES = ("cell_fall", "cell_rise")
LEVEL = 0.99
KIT_CORNER = "tt_mm"
LARGEST_SEED = 2**31 - 1
UNIT_SCALES = {"ps": 1e12, "uA": 1e6, "mV": 1e3, "pm": 1e12}

# Units of the model-card terms that the lone-device comparison prints
TERM_UNITS = {"vth0": "mV", "toxe": "pm", "voff": "mV"}

# Bias of the lone-device comparison, as a share of the supply
DEVICE_GATE = 0.5
DELAY_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
DEVICE_DRAIN = 0.5


@dataclass(frozen=True)
class SigmaComparison:
    """Two-sided F-test of the UGRA variance over the kit's variance."""

    label: str
    kit_sigma: float
    kit_count: int
    ugra_sigma: float
    ugra_count: int
    variance_ratio: float
    lower: float
    upper: float
    passed: bool
    reason: str
    unit: str = "ps"

    @property
    def sigma_ratio(self) -> float:
        return math.sqrt(self.variance_ratio) if self.variance_ratio >= 0 else math.nan

    def line(self) -> str:
        verdict = "pass" if self.passed else f"FAIL ({self.reason})"
        scale = UNIT_SCALES[self.unit]
        return (
            f"{self.label}: kit sigma {self.kit_sigma * scale:.4g} {self.unit} (n={self.kit_count}), "
            f"ugra sigma {self.ugra_sigma * scale:.4g} {self.unit} (n={self.ugra_count}), "
            f"variance ratio {self.variance_ratio:.4g} in [{self.lower:.4g}, {self.upper:.4g}], "
            f"sigma ratio {self.sigma_ratio:.4g}: {verdict}"
        )


@dataclass
class ExposureResult:
    cell: str
    point: tuple[int, int]
    samples: int
    seed: int
    comparisons: list[SigmaComparison] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.comparisons) and not self.failures and all(c.passed for c in self.comparisons)

    def lines(self) -> list[str]:
        verdict = "PASS" if self.passed else "FAIL"
        lines = [
            f"exposure {self.cell} point {self.point}, {self.samples} samples a side, seed {self.seed}: {verdict}"
        ]
        lines += [f"  {comparison.line()}" for comparison in self.comparisons]
        if not self.comparisons:
            lines.append("  no figure was compared")
        lines.append(f"  failed or missing samples: {len(self.failures)}")
        lines += [f"    {failure}" for failure in self.failures]
        return lines

    def line(self) -> str:
        verdict = "PASS" if self.passed else "FAIL"
        figures = "; ".join(
            f"{c.label} sigma kit {c.kit_sigma * UNIT_SCALES[c.unit]:.4g} {c.unit} "
            f"ugra {c.ugra_sigma * UNIT_SCALES[c.unit]:.4g} {c.unit} "
            f"{'pass' if c.passed else 'fail'}"
            for c in self.comparisons
        ) or "no figure compared"
        return (
            f"exposure {self.cell} {self.point} n={self.samples} seed {self.seed}: {figures}; "
            f"failed samples {len(self.failures)}: {verdict}"
        )


def compare_sigmas(
    label: str, kit_sigma: float, kit_count: int, ugra_sigma: float, ugra_count: int, level: float = LEVEL,
    unit: str = "ps",
) -> SigmaComparison:
    """F-test at the given level; a sigma that is not positive and finite fails."""
    if not 0.0 < level < 1.0:
        raise ValueError(f"F-test level must lie inside (0, 1), got {level}")

    # Reject counts and sigmas that make no test
    reason = ""
    for side, count in (("kit", kit_count), ("ugra", ugra_count)):
        if int(count) != count or count < 2:
            reason = reason or f"{side} sample count {count} is below 2"
    for side, sigma in (("kit", kit_sigma), ("ugra", ugra_sigma)):
        if not (math.isfinite(sigma) and sigma > 0.0):
            reason = reason or f"{side} sigma {sigma} is not positive and finite"
    if reason:
        return SigmaComparison(label, kit_sigma, kit_count, ugra_sigma, ugra_count,
                               math.nan, math.nan, math.nan, False, reason, unit)

    # Bound the variance ratio by the F quantiles of the two sample counts
    tail = (1.0 - level) / 2.0
    lower = float(f_distribution.ppf(tail, ugra_count - 1, kit_count - 1))
    upper = float(f_distribution.ppf(1.0 - tail, ugra_count - 1, kit_count - 1))
    ratio = (ugra_sigma / kit_sigma) ** 2
    if not math.isfinite(ratio):
        reason = f"variance ratio {ratio} is not finite"
    elif ratio < lower:
        reason = f"ugra variance below the {level:.0%} bound"
    elif ratio > upper:
        reason = f"ugra variance above the {level:.0%} bound"
    return SigmaComparison(label, kit_sigma, kit_count, ugra_sigma, ugra_count,
                           ratio, lower, upper, not reason, reason, unit)


def figure_values(
    records: pd.DataFrame, side: str, bench: int, point: int, figure: str, samples: list[int]
) -> tuple[np.ndarray, list[str]]:
    """Values of one figure for the expected samples, with a line for each failed or missing one."""
    needed = {"sample", "bench", "point", "figure", "value", "status"}
    missing_columns = needed - set(records.columns)
    if missing_columns:
        return np.array([]), [f"{side}: records lack columns {sorted(missing_columns)}"]

    rows = records[(records["bench"] == bench) & (records["point"] == point) & (records["figure"] == figure)]
    values = []
    failures = []
    for sample in samples:
        found = rows[rows["sample"] == sample]
        where = f"{side} sample {sample} bench {bench} point {point} {figure}"
        if len(found) != 1:
            failures.append(f"{where}: {len(found)} records")
            continue
        row = found.iloc[0]
        if row["status"] != "ok":
            reason = row["reason"] if "reason" in found.columns else ""
            failures.append(f"{where}: {row['status']} {reason}".rstrip())
            continue
        value, problem = finite_value(row["value"])
        if problem:
            failures.append(f"{where}: {problem}")
            continue
        values.append(value)
    return np.array(values, dtype=float), failures


def finite_value(text) -> tuple[float, str]:
    """A value read as a finite float, or NaN and what is wrong with it."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return math.nan, f"unreadable value {text!r}"
    if not math.isfinite(value):
        return math.nan, f"value {value}"
    return value, ""


def sample_sigma(values: np.ndarray) -> float:
    # Compute sigma here rather than in ugra.stats, so that a fault there cannot reach the reference
    if values.size < 2:
        return math.nan

    # Shift by the first value, so that equal values give a sigma of exactly zero
    shifted = values - values[0]
    mean = shifted.sum() / shifted.size
    return float(math.sqrt(((shifted - mean) ** 2).sum() / (shifted.size - 1)))


def compare_records(
    kit_records: pd.DataFrame,
    ugra_records: pd.DataFrame,
    benches: list[int],
    point: int,
    samples: list[int],
    figures: tuple[str, ...] = FIGURES,
    level: float = LEVEL,
) -> tuple[list[SigmaComparison], list[str]]:
    comparisons = []
    failures = []
    for bench in benches:
        for figure in figures:
            label = figure if len(benches) == 1 else f"bench {bench} {figure}"
            kit_values, kit_failures = figure_values(kit_records, "kit", bench, point, figure, samples)
            ugra_values, ugra_failures = figure_values(ugra_records, "ugra", bench, point, figure, samples)
            failures += kit_failures + ugra_failures
            comparisons.append(
                compare_sigmas(label, sample_sigma(kit_values), kit_values.size,
                               sample_sigma(ugra_values), ugra_values.size, level)
            )
    return comparisons, failures


def ngspice_seed(seed: int, index: int) -> int:
    """Seed of ngspice's generator for one kit sample, from the check's seed and the sample index."""
    state = np.random.SeedSequence([seed, index]).generate_state(1, dtype=np.uint32)[0]
    return int(state) % (LARGEST_SEED - 1) + 1


def mismatch_vectors(setup: CellSetup, samples: int, seed: int) -> list[tuple[int, np.ndarray]]:
    """UGRA samples with only the mismatch parameters drawn and the globals held at zero."""
    parameters = cell_parameters(setup.cell)
    if [parameter.name for parameter in parameters] != list(setup.parameters):
        raise SessionError(f"{setup.cell.name}: parameter list differs from the cell setup")
    columns = mismatch_parameters(parameters)
    if not columns:
        raise SessionError(f"{setup.cell.name}: no mismatch parameter is exposed")

    return list(enumerate(monte_carlo_block(len(parameters), columns, samples, seed)))


def run_kit_mismatch(
    setup: CellSetup, job_dir: Path, samples: int, point: int, nominal: pd.DataFrame, workers: int, seed: int
) -> pd.DataFrame:
    """Kit devices under the kit's tt_mm section, one setseed and reset per sample."""
    zero = np.zeros(len(setup.parameters))
    per_shard = max(1, math.ceil(samples / max(1, workers)))
    return run_job(setup, job_dir, [(index, zero) for index in range(samples)], [point], workers, per_shard,
                   nominal=nominal, derived=False, corner=KIT_CORNER,
                   kit_seeds=lambda index: ngspice_seed(seed, index))


def check_exposure(
    kit: Kit,
    cell_name: str = "sky130_fd_sc_hd__inv_1",
    point: tuple[int, int] | None = None,
    samples: int = 200,
    seed: int = 11,
    workers: int = 2,
    build: Path = Path("build/ugra"),
) -> ExposureResult:
    """Compare UGRA's mismatch-only delay sigma with the kit's own tt_mm draws at one grid point."""
    cell_name = resolve_cell(cell_name)
    if int(samples) != samples or samples < 2:
        raise ValueError(f"exposure check needs at least 2 samples, got {samples}")
    setup = setup_cell(kit, cell_name)
    if setup.flop is not None:
        return check_flop_exposure(kit, setup.flop, samples, seed, workers, build)
    arc = setup.arcs[0]
    if point is None:
        point = arc.check_points[1]
    point = tuple(point)
    if point not in arc.points:
        raise ValueError(f"{cell_name}: point {point} is not on the {len(arc.index_1)}x{len(arc.index_2)} grid")
    point_index = arc.points.index(point)
    job_dir = Path(build) / "exposure" / cell_name / f"seed{seed}_n{samples}_p{point[0]}_{point[1]}"
    print(f"exposure {cell_name} point {point}: nominal run")

    # Set the windows from a nominal run of the kit's devices
    zero = np.zeros(len(setup.parameters))
    nominal = run_job(setup, job_dir / "nominal", [(0, zero)], [point_index], 1, 1, derived=False, corner="tt")

    print(f"exposure {cell_name}: {samples} kit samples under {KIT_CORNER}")
    kit_records = run_kit_mismatch(setup, job_dir / "kit", samples, point_index, nominal, workers, seed)

    print(f"exposure {cell_name}: {samples} ugra samples, mismatch only, seed {seed}")
    vectors = mismatch_vectors(setup, samples, seed)
    per_shard = max(1, math.ceil(samples / max(1, workers)))
    ugra_records = run_job(setup, job_dir / "ugra", vectors, [point_index], workers, per_shard,
                           nominal=nominal, derived=True, corner="tt")

    comparisons, failures = compare_records(
        kit_records, ugra_records, [bench.index for bench in setup.benches], point_index, list(range(samples))
    )
    return ExposureResult(cell_name, point, samples, seed, comparisons, failures)


def check_flop_exposure(kit: Kit, setup: FlopSetup, samples: int, seed: int, workers: int,
                        build: Path) -> ExposureResult:
    """The same comparison on a flip-flop's clock-to-output at its reference point."""
    cell_name, clock, output = setup.cell.name, setup.clock, setup.output
    arc = next(arc for arc in setup.info.arcs
               if (arc.related_pin, arc.pin, arc.timing_type) == (clock, output, "rising_edge"))
    point = (arc.index_1.index(setup.point.clock_transition), arc.index_2.index(setup.point.load))
    job_dir = Path(build) / "exposure" / cell_name / f"seed{seed}_n{samples}_p{point[0]}_{point[1]}"
    per_shard = max(1, math.ceil(samples / max(1, workers)))
    zero = np.zeros(len(setup.parameters))
    print(f"exposure {cell_name} {clock}->{output} point {point}: nominal run")

    # Set the windows from a nominal run of the kit's devices
    nominal = run_flop_job(setup, job_dir / "nominal", [(0, zero)], 1, 1, first_window(setup), searches=False,
                           energy=False, derived=False)
    failed = nominal[nominal["status"] != "ok"]
    if len(failed):
        raise SessionError(f"{cell_name}: nominal {failed.iloc[0].figure} failed: {failed.iloc[0].reason}")
    window = nominal_window(setup, dict(zip(nominal["figure"], nominal["value"])), searches=False)

    print(f"exposure {cell_name}: {samples} kit samples under {KIT_CORNER}")
    kit_records = run_flop_job(setup, job_dir / "kit", [(index, zero) for index in range(samples)], workers,
                               per_shard, window, searches=False, energy=False, derived=False, corner=KIT_CORNER,
                               kit_seeds=lambda index: ngspice_seed(seed, index))

    print(f"exposure {cell_name}: {samples} ugra samples, mismatch only, seed {seed}")
    ugra_records = run_flop_job(setup, job_dir / "ugra", mismatch_vectors(setup, samples, seed), workers, per_shard,
                                window, searches=False, energy=False)

    comparisons, failures = compare_records(kit_records, ugra_records, [0], 0, list(range(samples)))

    # Compare the special devices alone, because they hardly move clock to output
    for model in sorted({device.model for device in setup.cell.devices} - set(DELAY_MODELS)):
        print(f"exposure {cell_name}: {samples} lone {model} devices a side")
        device_comparisons, device_failures = compare_device(kit, setup, model, samples, seed, job_dir)
        comparisons += device_comparisons
        failures += device_failures
    return ExposureResult(cell_name, point, samples, seed, comparisons, failures)


DEVICE_LINE = re.compile(r"^ugra device (\d+) (.+)$")
BIN_LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")


def device_values(output: str, samples: int, columns: int) -> tuple[np.ndarray, list[str]]:
    """The printed columns of every sample, shape (good samples, columns), with a line for each bad sample."""
    found: dict[int, list[str]] = {}
    for line in output.splitlines():
        if match := DEVICE_LINE.match(line.strip()):
            found.setdefault(int(match.group(1)), []).append(match.group(2))
    rows, failures = [], []
    for index in range(samples):
        texts = found.get(index, [])
        if len(texts) != 1:
            failures.append(f"device sample {index}: {len(texts)} lines")
            continue
        fields = texts[0].split()
        if len(fields) != columns:
            failures.append(f"device sample {index}: {len(fields)} values, expected {columns}")
            continue
        values = [finite_value(field) for field in fields]
        problems = [problem for _, problem in values if problem]
        if problems:
            failures.append(f"device sample {index}: {problems[0]}")
            continue
        rows.append([value for value, _ in values])
    return np.array(rows, dtype=float).reshape(len(rows), columns), failures


def bin_card(lines: list[str], width: float, length: float) -> str:
    """The model card whose bin holds the device, lower limits inclusive as in ngspice."""
    cards, card = [], None
    for line in lines:
        fields = line.split()
        if fields[:1] == [".model"]:
            card = fields[1]
            continue
        limits = {name: float(value) for name, value in BIN_LIMIT.findall(line)}
        if card and len(limits) == 4:
            slack = 1e-9
            if (limits["lmin"] * (1 - slack) <= length < limits["lmax"] * (1 - slack)
                    and limits["wmin"] * (1 - slack) <= width < limits["wmax"] * (1 - slack)):
                cards.append(card)
            card = None
    if len(cards) != 1:
        raise SessionError(f"{len(cards)} model cards hold w={width:g} l={length:g}, expected one")
    return cards[0]


def compare_device(kit: Kit, setup, model: str, samples: int, seed: int, job_dir: Path) -> tuple[
        list[SigmaComparison], list[str]]:
    """One device of the cell, the kit's own tt_mm draws against UGRA's named draws.

    Each model-card term is compared on its own, so that a term with a small share of the current is seen too,
    and so is the drain current at half the supply on gate and drain.
    """
    device = next(device for device in setup.cell.devices if device.model == model)
    terms = MODEL_TERMS[model]
    vdd = setup.thresholds.vdd
    card = bin_card(kit_model_lines(kit, model), device.width_um * 1e-6, device.length_um * 1e-6)
    outputs = {}
    for side, derived in (("kit", False), ("ugra", True)):
        folder = job_dir / f"device_{side}"
        folder.mkdir(parents=True, exist_ok=True)
        if derived:
            (folder / "derived_models.spice").write_text(derived_models_text(kit, setup.cell))
            draws = monte_carlo(len(terms), samples, seed)
            rows = [{"index": index, "draws": list(zip(terms, draws[index]))} for index in range(samples)]
        else:
            rows = [{"index": index, "seed": ngspice_seed(seed, index)} for index in range(samples)]
        deck = folder / "deck.sp"
        deck.write_text(render("device_mismatch.sp", model=model, side=side, models=setup.models,
                               model_library=kit.model_library, corner="tt" if derived else KIT_CORNER,
                               derived=derived, temperature=TEMPERATURE, gate=DEVICE_GATE * vdd,
                               drain=DEVICE_DRAIN * vdd, terms=terms, derived_model=EXPOSED_MODELS[model],
                               width=f"{device.width_um * 1e6:.6g}u", length=f"{device.length_um * 1e6:.6g}u",
                               card=card, samples=rows))
        outputs[side] = run_deck(deck, limit_s=deck_limit(samples))

    kit_values, kit_failures = device_values(outputs["kit"], samples, 1 + len(terms))
    ugra_values, ugra_failures = device_values(outputs["ugra"], samples, 1 + len(terms))
    labels = [(f"{model} drain current at {DEVICE_GATE * vdd:g} V gate and drain", "uA")]
    labels += [(f"{model} {term} of {card}", TERM_UNITS[term]) for term in terms]
    comparisons = [compare_sigmas(label, sample_sigma(kit_values[:, column]), kit_values.shape[0],
                                  sample_sigma(ugra_values[:, column]), ugra_values.shape[0], unit=unit)
                   for column, (label, unit) in enumerate(labels)]
    return comparisons, [f"kit {line}" for line in kit_failures] + [f"ugra {line}" for line in ugra_failures]
