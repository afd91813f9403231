"""Kit median of the constraints"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ugra.checks.checks import CheckError
from ugra.liberty.liberty import read_table

# Timing type, constrained pin and related pin of each kind
KINDS = {
    "setup_rising": ("D", "CLK"),
    "hold_rising": ("D", "CLK"),
    "min_pulse_width": ("CLK", "CLK"),
}
TABLES = ("rise_constraint", "fall_constraint")

RELATIVE = "relative"
SCALED = "scaled"
DEFINITIONS = {
    RELATIVE: "median of |written - kit| / |kit|",
    SCALED: "median of |written - kit| / the largest |kit| of the same table",
}
# Setup and hold change sign across the kit's grid, where |written - kit| / |kit|
# grows without bound, so they are scaled by their table's largest magnitude.
KIND_DEFINITIONS = {"setup_rising": SCALED, "hold_rising": SCALED, "min_pulse_width": RELATIVE}


class KitMedianError(CheckError):
    """A kit median that could not be computed."""


@dataclass(frozen=True)
class Entry:
    kind: str
    table: str
    index: tuple[int, ...]
    written_s: float
    kit_s: float
    error_pct: float

    @property
    def difference_s(self) -> float:
        return abs(self.written_s - self.kit_s)

    def label(self) -> str:
        return f"{self.kind} {self.table} ({', '.join(map(str, self.index))})"


def entry_errors(written_s: np.ndarray, kit_s: np.ndarray, definition: str) -> np.ndarray:
    """Error in percent of each entry of one table by the named definition."""
    written_s, kit_s = np.asarray(written_s, float), np.asarray(kit_s, float)
    if written_s.shape != kit_s.shape:
        raise KitMedianError(f"written shape {written_s.shape} differs from the kit's {kit_s.shape}")
    if not (np.all(np.isfinite(written_s)) and np.all(np.isfinite(kit_s))):
        raise KitMedianError("a table entry is not a number")
    if definition == RELATIVE:
        scale = np.abs(kit_s)
    elif definition == SCALED:
        scale = np.full(kit_s.shape, np.max(np.abs(kit_s)))
    else:
        raise KitMedianError(f"unknown definition {definition}")
    if np.any(scale == 0):
        raise KitMedianError(f"a kit entry of 0 leaves the {definition} error undefined")
    return np.abs(written_s - kit_s) / scale * 100


@dataclass
class Median:
    name: str
    definition: str
    entries: list[Entry]

    @property
    def median_pct(self) -> float:
        return float(np.median([entry.error_pct for entry in self.entries]))

    @property
    def median_difference_s(self) -> float:
        return float(np.median([entry.difference_s for entry in self.entries]))

    @property
    def largest(self) -> Entry:
        return max(self.entries, key=lambda entry: entry.error_pct)

    def line(self) -> str:
        largest = self.largest
        return (f"kitmedian: {self.name}: {self.median_pct:.3f}% over {len(self.entries)} entries, "
                f"{DEFINITIONS[self.definition]}; median |written - kit| {self.median_difference_s * 1e12:.2f} ps; "
                f"largest {largest.error_pct:.3f}% at {largest.label()}, written "
                f"{largest.written_s * 1e12:.2f} ps against {largest.kit_s * 1e12:.2f} ps")


@dataclass
class KitMedianResult:
    library: Path
    cell: str
    kinds: dict[str, Median]
    combined: Median

    @property
    def passed(self) -> bool:
        figures = [median.median_pct for median in (*self.kinds.values(), self.combined)]
        return all(math.isfinite(figure) for figure in figures)

    def lines(self) -> list[str]:
        lines = [f"kitmedian: {self.cell} in {self.library.name} against the kit's tt tables at the kit's indices"]
        lines += [median.line() for median in self.kinds.values()]
        lines.append(self.combined.line() + ", at the kit's indices, as signoff's kit_median_error_tt_constraints_pct "
                     "is on tables that keep the kit's grids")
        return lines


def _tables(path: Path, cell: str, kind: str, table: str, label: str):
    pin, related_pin = KINDS[kind]
    try:
        return read_table(path, cell, related_pin, pin, table, timing_type=kind)
    except KeyError as error:
        raise KitMedianError(f"{label} has no {kind} {table} on {cell} pin {pin}") from error
    except (ValueError, OSError) as error:
        raise KitMedianError(f"cannot read {kind} {table} of {cell} in {label}: {error}") from error


def kit_median(lib_path: Path, kit_liberty: Path, cell: str) -> KitMedianResult:
    """Median error of the written setup, hold and pulse width tables against the kit's at the kit's indices.

    Setup and hold take the error over the largest kit magnitude of their
    table, pulse width the relative error, and the figure of all three
    together the relative error, as the sign-off defines it. The sign-off takes every written entry against
    the kit's table interpolated there, so on a refined grid its figure differs from this one.
    """
    lib_path, kit_liberty = Path(lib_path), Path(kit_liberty)
    print(f"kitmedian: reading {cell} from {lib_path.name} and {kit_liberty.name}", flush=True)
    kinds = {}
    every = []
    for kind, definition in KIND_DEFINITIONS.items():
        entries = []
        for table in TABLES:
            written = _tables(lib_path, cell, kind, table, lib_path.name)
            kit = _tables(kit_liberty, cell, kind, table, f"the kit's {kit_liberty.name}")

            # Compare at the kit's own indices only, which a refined grid keeps
            positions = []
            for axis, (ours, theirs) in enumerate(zip(written[:2], kit[:2]), start=1):
                found = [np.flatnonzero(np.isclose(ours, value, rtol=1e-6, atol=0)) for value in theirs]
                if any(len(indices) != 1 for indices in found):
                    raise KitMedianError(f"{kind} {table} index_{axis} of {lib_path.name} "
                                         f"({', '.join(f'{x * 1e12:g}' for x in ours)} ps) does not hold the kit's "
                                         f"({', '.join(f'{x * 1e12:g}' for x in theirs)} ps)")
                positions.append([int(indices[0]) for indices in found])
            values, kit_values = written[2], kit[2]
            if values.ndim == len(positions) == 2:
                values = values[np.ix_(*positions)]
            elif values.ndim == 1 and positions:
                values = values[positions[0]]
            if values.shape != kit_values.shape:
                raise KitMedianError(f"{kind} {table} has {values.shape} values, the kit {kit_values.shape}")
            errors = entry_errors(values, kit_values, definition)
            relative = entry_errors(values, kit_values, RELATIVE)
            for index in np.ndindex(values.shape):
                entries.append(Entry(kind, table, index, float(values[index]), float(kit_values[index]),
                                     float(errors[index])))
                every.append(Entry(kind, table, index, float(values[index]), float(kit_values[index]),
                                   float(relative[index])))
        kinds[kind] = Median(kind, definition, entries)
    return KitMedianResult(lib_path, cell, kinds, Median("constraints", RELATIVE, every))

