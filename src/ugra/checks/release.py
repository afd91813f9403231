"""The release library against its CI sample"""

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ugra.checks.checks import CheckError
from ugra.kit import libheader
from ugra.liberty import liberty
from ugra.liberty.library import RELEASE_LINE, SAMPLE_DIGEST

DIGEST_LINE = re.compile(rf"^\s*\*\s*{re.escape(SAMPLE_DIGEST)} \((?P<name>[^)]+)\): (?P<digest>\S*)\s*$")
COMMIT_LINE = re.compile(rf"^\s*\*\s*{re.escape(RELEASE_LINE)} (?P<commit>.*?)\.?\s*$")
COMMIT = re.compile(r"^[0-9a-f]{40}$")
CELL = re.compile(r'^\s*cell \("(?P<name>[^"]+)"\)', re.MULTILINE)
ARC_KEYS = ("related_pin", "timing_type", "timing_sense", "when")


@dataclass(frozen=True)
class Release:
    commit: str
    digest: str
    cells: tuple[str, ...]
    values: int


def header_comment(path: Path) -> list[str]:
    """Lines of the comment that opens a Liberty file."""
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "/*":
        raise CheckError(f"{path} does not open with a header comment")
    for end, line in enumerate(lines):
        if line.strip() == "*/":
            return lines[1:end]
    raise CheckError(f"{path}: the header comment never ends")


def cell_contents(path: Path, cell: str) -> dict[tuple, object]:
    """Each pin attribute of a cell as text, and each table of its timing groups as SI arrays."""
    header = libheader.read_header(path)
    try:
        group = libheader.cell_group(path, cell)
    except KeyError:
        raise CheckError(f"{path} has no cell {cell}") from None
    contents = {("area",): libheader.attribute_string(group, "area")}
    for pin in group.get_groups("pin"):
        name = libheader.group_argument(pin)
        for attribute in pin.attributes:
            contents[(name, attribute.name)] = libheader.attribute_string(pin, attribute.name)
        for timing in pin.get_groups("timing"):
            arc = tuple(libheader.attribute_string(timing, key) for key in ARC_KEYS)
            for table in timing.groups:
                key = (name, *arc, table.group_name)
                if key in contents:
                    raise CheckError(f"{path}: cell {cell} has two {table.group_name} tables on {name} {arc}")
                contents[key] = liberty.table_arrays(table, header, f"{path}: cell {cell} {key}")
    return contents


def _position(axis: np.ndarray, value: float, where: str) -> int:
    found = np.flatnonzero(np.isclose(axis, value, rtol=1e-12, atol=0))
    if len(found) != 1:
        raise CheckError(f"{where}: the release has no index at {value:.7g}")
    return int(found[0])


def compare_cell(release: Path, sample: Path, cell: str) -> int:
    """Every pin attribute and table entry of the sample's cell, found unchanged in the release's."""
    written, expected = cell_contents(release, cell), cell_contents(sample, cell)
    compared = 0
    for key, value in expected.items():
        where = f"{release}: cell {cell} {' '.join(str(part) for part in key if part is not None)}"
        if key not in written:
            raise CheckError(f"{where}: missing, while the CI sample has it")
        if not isinstance(value, tuple):
            if written[key] != value:
                raise CheckError(f"{where}: {written[key]} in the release, {value} in the CI sample")
            compared += 1
            continue
        index_1, index_2, values = value
        release_1, release_2, release_values = written[key]
        for row, first in enumerate(index_1):
            position_1 = _position(release_1, first, where)
            for column in range(len(index_2) or 1):
                if len(index_2):
                    found = release_values[position_1, _position(release_2, index_2[column], where)]
                    wanted = values[row, column]
                else:
                    found, wanted = release_values[position_1], values[row]
                if found != wanted:
                    raise CheckError(f"{where} at ({row},{column}): {found:.7g} in the release, {wanted:.7g} in "
                                     f"the CI sample, so they come from different runs")
                compared += 1
    return compared


def check_release(release: Path, sample: Path) -> Release:
    """The release names a clean commit and this sample's SHA-256, and holds the sample's every value."""
    comment = header_comment(release)
    digests = [match for match in map(DIGEST_LINE.match, comment) if match]
    commits = [match for match in map(COMMIT_LINE.match, comment) if match]
    if len(digests) != 1:
        raise CheckError(f"{release}: expected one line of the CI sample's SHA-256 in the header, found {len(digests)}")
    if len(commits) != 1:
        raise CheckError(f"{release}: expected one line naming the commit that wrote it, found {len(commits)}")
    commit, named = commits[0]["commit"], digests[0]["digest"]
    if not COMMIT.match(commit):
        raise CheckError(f"{release}: the commit that wrote it is given as {commit!r}, not as a clean commit")
    if not re.fullmatch(r"[0-9a-f]{64}", named):
        raise CheckError(f"{release}: the CI sample's SHA-256 is given as {named!r}")
    if not sample.is_file():
        raise CheckError(f"{sample} does not exist")
    actual = hashlib.sha256(sample.read_bytes()).hexdigest()
    if actual != named:
        raise CheckError(f"{sample} has SHA-256 {actual}, but {release} was written with a sample of {named}: "
                         f"run `make run` to write both libraries again")

    # Find the sample's cells, unchanged, in the release
    cells = tuple(CELL.findall(sample.read_text()))
    if not cells:
        raise CheckError(f"{sample} holds no cell")
    values = sum(compare_cell(release, sample, cell) for cell in cells)
    return Release(commit, named, cells, values)
