"""Local sigma of a low-rank fit against sample count, on stored runs of one point"""

from pathlib import Path

import pandas as pd
import pytest

from ugra.checks.checks import SIGMA_PERCENT, reference_sigma, sigma_error
from ugra.kit.kit import open_kit
from ugra.measure.benches import setup_cell
from ugra.stats import designs
from ugra.stats.surfaces import fit_surface

CASE = Path(__file__).parent / "cases" / "fits" / "nand2_1_B_Y_4_5_fall_transition.csv"


@pytest.fixture(scope="module")
def runs():
    frame = pd.read_csv(CASE, comment="#")
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__nand2_1")
    sobol = frame[frame["source"] == "sobol"].sort_values("sample")
    local = frame[frame["source"] == "mc_local_s11"]
    assert list(sobol["sample"]) == list(range(40)) and len(local) == 200
    return setup, sobol["value"].to_numpy(), reference_sigma(local["value"].to_numpy())


@pytest.mark.parametrize("count", [
    pytest.param(25, marks=pytest.mark.xfail(strict=True, reason="listed miss: the least count, 16.3% over")),
    pytest.param(32, marks=pytest.mark.xfail(strict=True, reason="listed miss: 23.8% over")),
    40,
])
def test_local_fall_transition_sigma_of_nand2_b_at_4_5(runs, count):
    setup, values, reference = runs
    X = designs.fit_design("lowrank", len(setup.parameters), count, 3)
    surface = fit_surface("lowrank", X, values[:count], 3)
    model = surface.sigma(setup.mismatch_columns)
    error = sigma_error(model, reference)
    print(f"rank 3 on {count} samples: local sigma {model * 1e12:.4f} ps against {reference * 1e12:.4f} ps, "
          f"error {error:.1%}")
    assert error <= SIGMA_PERCENT / 100
