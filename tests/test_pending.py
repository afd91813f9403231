"""Pending list tests"""

from pathlib import Path

import pytest

from ugra.checks.pending import ACCURACY_CHECKS, PendingError, check_pending, read_pending

SIGNOFF_PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

GOOD = """# Unmet figures, one row each
unbuilt:screen      ugra screen is not built yet

tool:pocv_constraint   OpenSTA 3.1.0 reads ocv_sigma_rise_constraiint only
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_good_list(tmp_path):
    rows = check_pending(write(tmp_path, GOOD))
    for row in rows:
        print(f"{row.line}: {row.key} | {row.reason}")
    assert [(row.key, row.line) for row in rows] == [("unbuilt:screen", 2), ("tool:pocv_constraint", 4)]
    assert rows[0].reason == "ugra screen is not built yet"


@pytest.mark.parametrize("line", ["unbuilt:screen", "unbuilt:screen   ", "unbuilt: screen is missing", ":screen reason",
                                  "unbuilt::screen reason", "un$built reason"])
def test_row_without_key_and_reason_raises(tmp_path, line):
    with pytest.raises(PendingError, match="pending:2: expected a key and a reason"):
        read_pending(write(tmp_path, f"unbuilt:compare not built\n{line}\n"))


def test_missing_file_raises(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        read_pending(tmp_path / "none")
    with pytest.raises(PendingError, match="does not exist"):
        check_pending(tmp_path / "none")


@pytest.mark.parametrize("name", ACCURACY_CHECKS)
@pytest.mark.parametrize("pattern", ["{}", "unbuilt:{}", "{}:inv1", "miss:{}:nand2"])
def test_accuracy_check_in_key_raises(tmp_path, name, pattern):
    key = pattern.format(name)
    with pytest.raises(PendingError, match=f"pending:3: {key} names an accuracy check"):
        check_pending(write(tmp_path, f"unbuilt:screen not built\n\n{key} missed by 7%\n"))


def test_accuracy_checks_are_the_four_gates():
    assert set(ACCURACY_CHECKS) == {"reference", "arcs", "heldout", "paths"}


@pytest.mark.parametrize("key", ["miss:heldout_nand2", "miss:paths/adder4", "reference.inv1"])
def test_accuracy_check_joined_to_a_name_raises(tmp_path, key):
    with pytest.raises(PendingError, match="names an accuracy check"):
        check_pending(write(tmp_path, f"{key} missed by 7%\n"))


def test_repeated_key_raises(tmp_path):
    with pytest.raises(PendingError, match="unbuilt:screen stands twice"):
        check_pending(write(tmp_path, GOOD + "unbuilt:screen another reason\n"))


def test_empty_list_has_no_rows(tmp_path):
    assert check_pending(write(tmp_path, "# nothing pending\n\n")) == []


def test_committed_list_passes():
    rows = check_pending(SIGNOFF_PENDING)
    print(f"{SIGNOFF_PENDING}: {len(rows)} rows")
    assert rows
    assert all(row.reason for row in rows)
