"""Setup, hold and pulse width between grid points against direct searches"""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from ugra.liberty.liberty import interpolate, read_table
from ugra.measure.constraints import CONSTRAINTS
from ugra.measure.pulse_width import PULSES

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "between_points.csv"
LIBRARIES = ("lib/ugra_tt.lib", "lib/ugra_ci.lib")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12

# The specification's bound between points
BETWEEN_PERCENT = 5.0
BETWEEN_PS = 2.0

# Timing type, table, constrained pin and related pin of each figure
TABLES = {
    "setup_rise": ("setup_rising", "rise_constraint", "D", "CLK"),
    "setup_fall": ("setup_rising", "fall_constraint", "D", "CLK"),
    "hold_rise": ("hold_rising", "rise_constraint", "D", "CLK"),
    "hold_fall": ("hold_rising", "fall_constraint", "D", "CLK"),
    "pulse_high": ("min_pulse_width", "rise_constraint", "CLK", "CLK"),
    "pulse_low": ("min_pulse_width", "fall_constraint", "CLK", "CLK"),
}


def read_cases(path: Path) -> list[dict]:
    """Rows of figure, CLK transition, D transition (setup and hold only) and a listed miss's reason."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = []
    for number, row in enumerate(csv.DictReader(lines), start=2):
        if set(row) != {"figure", "clock_ps", "data_ps", "miss"} or None in row.values():
            raise ValueError(f"{path.name} row {number}: expected figure, clock_ps, data_ps and miss")
        figure = row["figure"]
        if figure not in TABLES:
            raise ValueError(f"{path.name} row {number}: {figure!r} is not a setup, hold or pulse figure")
        try:
            clock = float(row["clock_ps"]) * PS
            data = float(row["data_ps"]) * PS if row["data_ps"] else None
        except ValueError as error:
            raise ValueError(f"{path.name} row {number}: {error}") from error
        if not clock > 0 or (data is None) != (figure in PULSES) or (data is not None and not data > 0):
            raise ValueError(f"{path.name} row {number}: {figure} needs a positive CLK transition"
                             f"{' alone' if figure in PULSES else ' and D transition'}")
        rows.append({"figure": figure, "clock": clock, "data": data, "miss": row["miss"].strip()})
    if not rows:
        raise ValueError(f"{path.name} holds no case")
    return rows


def written_value(library: Path, case: dict) -> tuple[float, str]:
    """OpenSTA's lookup of the written table, bilinear between its points, and the axes on which the case
    lies on a written point."""
    timing_type, table, pin, related = TABLES[case["figure"]]
    index_1, index_2, values = read_table(library, FLOP, related, pin, table, timing_type=timing_type)
    on = [name for name, axis, value in (("CLK", index_1, case["clock"]), ("D", index_2, case["data"]))
          if value is not None and np.any(np.isclose(axis, value, rtol=1e-6, atol=0))]
    where = f"on a written {' and '.join(on)} index" if on else "between the written points"
    if case["data"] is None:
        return interpolate(index_1, [0.0], np.reshape(values, (-1, 1)), case["clock"], 0.0), where
    return interpolate(index_1, index_2, values, case["clock"], case["data"]), where


def case_id(case: dict) -> str:
    where = f"{case['clock'] / PS:g}" + ("" if case["data"] is None else f"-{case['data'] / PS:g}")
    return f"{case['figure']}-{where}"


CASE_ROWS = read_cases(CASES)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Each case's figure searched at its own transitions on the nominal sample, Q at the reference load."""
    from ugra.kit.kit import open_kit
    from ugra.measure.clock_to_output import setup_flop
    from ugra.measure.constraints import nominal_at
    from ugra.measure.pulse_width import pulse_widths
    flop = setup_flop(open_kit(), FLOP, "CLK", "Q")
    folder = tmp_path_factory.mktemp("between")
    wanted = {}
    for case in CASE_ROWS:
        if case["data"] is not None:
            wanted.setdefault((case["clock"], case["data"]), set()).add(case["figure"])
    print(f"dfxtp_1 setup and hold searches at {len(wanted)} points between the kit's grid points, load "
          f"{flop.point.load * 1e15:g} fF", flush=True)
    records = nominal_at(flop, folder / "constraints", wanted, 2)
    found = {}
    for row in records[records["figure"].isin(CONSTRAINTS)].itertuples():
        found[(row.figure, row.clock, row.data)] = row.value if row.status == "ok" else math.nan
    zero = [(0, np.zeros(len(flop.parameters)))]
    for clock in sorted({case["clock"] for case in CASE_ROWS if case["data"] is None}):
        print(f"dfxtp_1 pulse searches at CLK transition {clock / PS:g} ps", flush=True)
        pulses = pulse_widths(flop, folder / f"pulse{clock / PS:g}", zero, 1, transitions=(clock,))
        for row in pulses[pulses["figure"].isin(PULSES)].itertuples():
            found[(row.figure, clock, None)] = row.value if row.status == "ok" else math.nan
    return found


def marked(case: dict):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {case['miss']}")] if case["miss"] else []
    return pytest.param(case, marks=marks, id=case_id(case))


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("case", [marked(case) for case in CASE_ROWS])
def test_written_table_between_points(direct, library, case):
    value = direct.get((case["figure"], case["clock"], case["data"]), math.nan)
    assert math.isfinite(value), f"the direct {case['figure']} search failed or is missing"
    written, where = written_value(ROOT / library, case)
    error = written - value
    bound = max(BETWEEN_PERCENT / 100 * abs(value), BETWEEN_PS * PS)
    print(f"{library} {case_id(case)}: written {written / PS:.2f} ps, direct {value / PS:.2f} ps, error "
          f"{error / PS:+.2f} ps, bound {bound / PS:.2f} ps, {where}")
    assert abs(error) <= bound


# The case file

def test_cases_name_the_issue_points():
    names = {case_id(case) for case in CASE_ROWS}
    assert {"hold_rise-1000-100", "pulse_high-1000"} <= names
    assert len(names) == len(CASE_ROWS)


@pytest.mark.parametrize("row, message", [
    ("setup_rise,250", "expected figure"),
    ("setup_rize,250,250,", "not a setup, hold or pulse figure"),
    ("setup_rise,fast,250,", "could not convert"),
    ("setup_rise,250,,", "and D transition"),
    ("pulse_high,250,250,", "alone"),
    ("hold_fall,-10,250,", "positive"),
])
def test_garbled_case_fails(tmp_path, row, message):
    path = tmp_path / "cases.csv"
    path.write_text(f"figure,clock_ps,data_ps,miss\n{row}\n")
    with pytest.raises(ValueError, match=message):
        read_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cases(tmp_path / "cases.csv")
    (tmp_path / "cases.csv").write_text("# only a comment\n")
    with pytest.raises(ValueError, match="no case"):
        read_cases(tmp_path / "cases.csv")
