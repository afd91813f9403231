"""Process kit paths and cell names"""

import functools
import hashlib
import os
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
        return self.root / "libs.tech/combined/corners/tt/specialized_cells.spice"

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
