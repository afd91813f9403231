"""Written LVF sigma against Monte Carlo"""

from pathlib import Path

import numpy as np
import pandas as pd

from ugra.checks.checks import SIGMA_PERCENT, CheckError, CheckResult, Item, reference_sigma, sigma_error
from ugra.liberty import liberty
from ugra.kit.libheader import TIMING_FIGURES
from ugra.spice.runs import CellSetup


def judge_library_sigma(library: Path, setup: CellSetup, monte_carlo: pd.DataFrame,
                        limit_percent: float = SIGMA_PERCENT, name: str = "library_sigma") -> CheckResult:
    """The library's ocv_sigma tables at each check point against the sample sigma of the Monte Carlo there."""
    result = CheckResult(name)
    for arc_index, arc in enumerate(setup.arcs):
        columns = len(arc.index_2)
        label = f"{setup.cell.name} {arc.related_pin}->{arc.pin}"
        for figure in TIMING_FIGURES:
            table = liberty.SIGMA_TABLES[figure]
            index_1, index_2, values = liberty.read_table(library, setup.cell.name, arc.related_pin, arc.pin, table,
                                                          timing_type=arc.timing_type)
            rows = monte_carlo[(monte_carlo["arc"] == arc_index) & (monte_carlo["figure"] == figure)]
            if rows.empty:
                raise CheckError(f"no Monte Carlo for {label} {figure}")
            for point, group in rows.groupby("point"):
                if (group["failed"] > 0).any():
                    raise CheckError(f"{label} {figure} point {point}: Monte Carlo samples failed")
                row, column = divmod(int(point), columns)

                # Find the check point among the table's own indices, which may be a sub-grid
                where_1 = np.flatnonzero(np.isclose(index_1, arc.index_1[row], rtol=1e-6, atol=0))
                where_2 = np.flatnonzero(np.isclose(index_2, arc.index_2[column], rtol=1e-6, atol=0))
                if len(where_1) != 1 or len(where_2) != 1:
                    raise CheckError(f"{library}: {label} {table} has no index at the check point ({row},{column})")
                reference = reference_sigma(group["value"].to_numpy())
                written = float(values[where_1[0]][where_2[0]])
                error = sigma_error(written, reference)
                result.items.append(Item(setup.cell.name, f"{arc.related_pin}->{arc.pin}", f"({row},{column})",
                                         table, written, reference, error, limit_percent / 100,
                                         error <= limit_percent / 100))
    return result
