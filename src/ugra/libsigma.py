"""Written LVF sigma against Monte Carlo"""

from pathlib import Path

import numpy as np
import pandas as pd

from ugra import liberty
from ugra.checks import DELAY_FIGURES, SIGMA_PERCENT, CheckError, CheckResult, Item, reference_sigma, sigma_error
from ugra.runs import CellSetup

SIGMA_TABLES = {"cell_rise": "ocv_sigma_cell_rise", "cell_fall": "ocv_sigma_cell_fall"}


def judge_library_sigma(library: Path, setup: CellSetup, monte_carlo: pd.DataFrame,
                        limit_percent: float = SIGMA_PERCENT) -> CheckResult:
    """The library's ocv_sigma at each check point against the sample sigma of the Monte Carlo there."""
    result = CheckResult("library_sigma")
    for arc_index, arc in enumerate(setup.arcs):
        columns = len(arc.index_2)
        for figure in DELAY_FIGURES:
            index_1, index_2, values = liberty.read_table(library, setup.cell.name, arc.related_pin, arc.pin,
                                                          SIGMA_TABLES[figure])
            if not (np.allclose(index_1, arc.index_1, rtol=1e-6, atol=0)
                    and np.allclose(index_2, arc.index_2, rtol=1e-6, atol=0)):
                raise CheckError(f"{library}: {setup.cell.name} {arc.related_pin}->{arc.pin} {SIGMA_TABLES[figure]} "
                                 f"is not on the characterised grid")
            rows = monte_carlo[(monte_carlo["arc"] == arc_index) & (monte_carlo["figure"] == figure)]
            if rows.empty:
                raise CheckError(f"no Monte Carlo for {setup.cell.name} {arc.related_pin}->{arc.pin} {figure}")
            for point, group in rows.groupby("point"):
                if (group["failed"] > 0).any():
                    raise CheckError(f"{setup.cell.name} {figure} point {point}: Monte Carlo samples failed")
                row, column = divmod(int(point), columns)
                reference = reference_sigma(group["value"].to_numpy())
                written = float(values[row][column])
                error = sigma_error(written, reference)
                result.items.append(Item(setup.cell.name, f"{arc.related_pin}->{arc.pin}", f"({row},{column})",
                                         SIGMA_TABLES[figure], written, reference, error, limit_percent / 100,
                                         error <= limit_percent / 100))
    return result
