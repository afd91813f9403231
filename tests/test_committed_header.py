"""Slew trip points of the committed libraries against the kit"""

import re
from pathlib import Path

import pytest

from ugra.kit import libheader
from ugra.kit.kit import open_kit

ROOT = Path(__file__).parent.parent
LIBRARIES = ("lib/ugra_tt.lib", "lib/ugra_ci.lib")
SLEW_ATTRIBUTES = ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


@pytest.fixture(scope="module")
def kit_header():
    path = open_kit().tt_liberty
    assert path.is_file(), f"kit tt Liberty missing: {path}"
    return libheader.read_header(path)


def slew_mismatches(library: Path, kit: libheader.Header) -> list[str]:
    """Each slew attribute of the library that differs from the kit's, with both values."""
    header = libheader.read_header(library)
    return [f"{name} is {getattr(header, name):g} in {library.name} and {getattr(kit, name):g} in the kit"
            for name in SLEW_ATTRIBUTES if getattr(header, name) != getattr(kit, name)]


def header_with(tmp_path: Path, kit: libheader.Header, changes: dict[str, str | None]) -> Path:
    """The committed CI header with the kit's slew attributes, then the changes (None drops the line)."""
    text = (ROOT / LIBRARIES[1]).read_text()
    text = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()] + "}\n"
    for name in SLEW_ATTRIBUTES:
        value = changes.get(name, f"{getattr(kit, name):g}")
        line = re.compile(rf"^\s*{name}\s*:.*\n", re.M)
        assert len(line.findall(text)) == 1, f"{LIBRARIES[1]} header has no single {name} line"
        text = line.sub("" if value is None else f"    {name} : {value};\n", text)
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


# Committed libraries

@pytest.mark.parametrize("library", LIBRARIES)
def test_committed_library_has_the_kit_slew_trip_points(library, kit_header):
    mismatches = slew_mismatches(ROOT / library, kit_header)
    print(f"{library}: " + ("; ".join(mismatches) or "slew trip points and derate equal the kit's"))
    assert not mismatches, f"{library}: " + "; ".join(mismatches)


# The check on built headers

def test_header_with_the_kit_values_passes(tmp_path, kit_header):
    assert slew_mismatches(header_with(tmp_path, kit_header, {}), kit_header) == []


@pytest.mark.parametrize("name", SLEW_ATTRIBUTES)
def test_one_differing_attribute_fails(tmp_path, kit_header, name):
    value = getattr(kit_header, name) * 0.9
    mismatches = slew_mismatches(header_with(tmp_path, kit_header, {name: f"{value:g}"}), kit_header)
    print("; ".join(mismatches))
    assert mismatches == [f"{name} is {value:g} in header.lib and {getattr(kit_header, name):g} in the kit"]


@pytest.mark.parametrize("name", SLEW_ATTRIBUTES)
def test_missing_attribute_fails(tmp_path, kit_header, name):
    with pytest.raises(ValueError, match=f"missing attribute {name}"):
        slew_mismatches(header_with(tmp_path, kit_header, {name: None}), kit_header)
