"""Process kit paths and cell names"""

import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    """A kit, path or cell name that UGRA cannot use."""


CELLS = {
    "inv1": "sky130_fd_sc_hd__inv_1",
    "inv4": "sky130_fd_sc_hd__inv_4",
    "nand2": "sky130_fd_sc_hd__nand2_1",
    "a21oi": "sky130_fd_sc_hd__a21oi_1",
    "mux2": "sky130_fd_sc_hd__mux2_1",
    "dfxtp": "sky130_fd_sc_hd__dfxtp_1",
}

KITS = {"sky130": "sky130A"}

TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

MODEL_SECTION = "tt"

SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def cell_netlist(self) -> Path:
        return self.root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    @property
    def model_library(self) -> Path:
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def fet_models(self) -> Path:
        return self.root / "libs.tech/combined/continuous/models_fet.spice"

    @property
    def special_models(self) -> Path:
        """The file of the tt section that defines the special_nfet_01v8 subcircuit."""
        return defining_file(self.model_library, MODEL_SECTION, SPECIAL_NFET)

    @property
    def fet_parameters(self) -> Path:
        """The fet parameter file that the tt section includes."""
        return section_file(self.model_library, MODEL_SECTION, "parameters_fet_")

    @property
    def tt_liberty(self) -> Path:
        return self.root / "libs.ref/sky130_fd_sc_hd/lib" / TT_LIBERTY

    @property
    def models_digest(self) -> str:
        """Digest of every file that the combined model library can load."""
        return tree_digest(self.model_library.parent)


@functools.lru_cache(maxsize=None)
def tree_digest(folder: Path) -> str:
    digest = hashlib.sha256()
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(folder)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def section_includes(library: Path, section: str) -> list[Path]:
    """Files that one .lib section of the library includes, in order."""
    if not library.is_file():
        raise KitError(f"no model library at {library}")
    lines = library.read_text().splitlines()
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".lib", section]:
            inside = True
            start = index + 1
        elif inside and fields[:2] == [".endl", section]:
            return include_paths(lines[start:index], library.parent)
    raise KitError(f"{library} has no complete .lib {section} section")


def include_paths(lines: list[str], folder: Path) -> list[Path]:
    # Resolve against the including file's folder, as ngspice does
    paths = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            paths.append(folder / match.group(1).strip("\"'"))
    return paths


def section_file(library: Path, section: str, prefix: str) -> Path:
    """The one file that a section includes directly whose name starts with prefix."""
    found = [path for path in section_includes(library, section) if path.name.startswith(prefix)]
    if len(found) != 1:
        raise KitError(f".lib {section} of {library} includes {len(found)} files named {prefix}*, expected one")
    if not found[0].is_file():
        raise KitError(f".lib {section} of {library} includes {found[0]}, which does not exist")
    return found[0]


@functools.lru_cache(maxsize=None)
def section_files(library: Path, section: str) -> tuple[Path, ...]:
    """Every file that a section reaches through its includes, depth first."""
    reached = []
    pending = list(reversed(section_includes(library, section)))
    while pending:
        path = pending.pop().resolve()
        if path in reached:
            continue
        if not path.is_file():
            raise KitError(f".lib {section} of {library} reaches {path}, which does not exist")
        reached.append(path)
        pending += reversed(include_paths(path.read_text(errors="replace").splitlines(), path.parent))
    return tuple(reached)


@functools.lru_cache(maxsize=None)
def defining_file(library: Path, section: str, subcircuit: str) -> Path:
    """The one file, among those a section reaches, that defines a subcircuit."""
    header = re.compile(rf"^\.subckt\s+{re.escape(subcircuit)}(\s|$)", re.M | re.I)
    found = [path for path in section_files(library, section) if header.search(path.read_text(errors="replace"))]
    if len(found) != 1:
        raise KitError(f".lib {section} of {library} defines {subcircuit} in {len(found)} files, expected one")
    return found[0]


def open_kit(name: str = "sky130", pdk_root: str | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this machine has {', '.join(sorted(KITS))}")

    root_text = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root_text:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")

    kit = Kit(name, Path(root_text) / KITS[name])
    for path in (kit.cell_netlist, kit.model_library, kit.fet_models, kit.tt_liberty):
        if not path.is_file():
            raise KitError(f"PDK_ROOT={root_text} has no {path.relative_to(root_text)}")
    return kit


def resolve_cell(name: str) -> str:
    if name in CELLS:
        return CELLS[name]
    if name in CELLS.values():
        return name
    raise KitError(f"unknown cell '{name}': known cells are {', '.join(CELLS)}")


def short_name(kit_name: str) -> str:
    for short, full in CELLS.items():
        if full == kit_name:
            return short
    raise KitError(f"unknown cell '{kit_name}'")


def read_cell_list(path: Path) -> list[str]:
    """Short cell names of a list file, one a line, with # comments.

    The Makefile reads the same file with sed and keys the fit counts by short name, so a kit name is refused.
    """
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1:
            raise KitError(f"{path}:{number}: expected one cell name, got {text!r}")
        if text not in CELLS:
            raise KitError(f"{path}:{number}: {text!r} is not a short cell name ({', '.join(CELLS)})")
        names.append(text)
    if not names:
        raise KitError(f"{path} lists no cell")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{path} lists {repeated[0]} twice")
    return names
