"""Derived device models with named variation parameters"""

import functools
import re
from dataclasses import dataclass

from ugra.cells import Cell, subcircuit
from ugra.kit import Kit, KitError

# Global draws of the kit's mc section, one sigma each
GLOBAL_SIGMAS = {"g_polycd": ("sw_polycd", 1.5e-9), "g_activecd": ("sw_activecd", 5e-9)}

MISMATCH_DRAW = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"

EXPOSED_MODELS = {
    "sky130_fd_pr__nfet_01v8": "ugra__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "ugra__pfet_01v8_hvt",
}


@dataclass(frozen=True)
class Parameter:
    name: str
    kind: str
    device: str | None
    about: str


def cell_parameters(cell: Cell) -> list[Parameter]:
    parameters = [
        Parameter(name, "global", None, f"{source} shift of {sigma * 1e9:g} nm")
        for name, (source, sigma) in GLOBAL_SIGMAS.items()
    ]
    for device in cell.devices:
        if device.model not in EXPOSED_MODELS:
            raise KitError(f"{cell.name}: device {device.name} uses {device.model}, whose draws are not exposed yet")
        parameters.append(
            Parameter(f"m_{device.name.lower()}_vth", "mismatch", device.name, f"threshold mismatch of {device.model}")
        )
    return parameters


def mismatch_parameters(parameters: list[Parameter]) -> list[int]:
    return [index for index, parameter in enumerate(parameters) if parameter.kind == "mismatch"]


def derive_model(kit_lines: list[str], model: str) -> list[str]:
    derived_name = EXPOSED_MODELS[model]
    source = subcircuit(kit_lines, model, "the kit's model file")

    # Replace the one live mismatch draw with the instance parameter mvth
    live = [line for line in source if not line.lstrip().startswith("*") and MISMATCH_DRAW in line]
    if len(live) != 1:
        raise KitError(f"{model}: expected one mismatch draw, found {len(live)}")

    out = []
    for index, line in enumerate(source):
        if index == 0:
            line = line.replace(model, derived_name, 1) + " mvth=0"
        elif line.startswith(".ends"):
            line = f".ends {derived_name}"
        if not line.lstrip().startswith("*"):
            line = line.replace(MISMATCH_DRAW, "mvth")
            for parameter, (kit_name, sigma) in GLOBAL_SIGMAS.items():
                line = re.sub(rf"\b{kit_name}\b", f"({kit_name}+{sigma:g}*{parameter})", line)
        out.append(line)
    return out


def derived_models_text(kit: Kit, cell: Cell) -> str:
    models = tuple(sorted({device.model for device in cell.devices}))
    for model in models:
        if model not in EXPOSED_MODELS:
            raise KitError(f"{cell.name}: {model} draws are not exposed yet")
    return _derived_models_text(kit, models)


@functools.lru_cache(maxsize=None)
def _derived_models_text(kit: Kit, models: tuple[str, ...]) -> str:
    # Cache the text, because every cell setup digests it and the kit's file is large
    kit_lines = kit.fet_models.read_text().splitlines()
    lines = ["* UGRA derived device models: the kit's subcircuits with named draws, written per run folder"]
    for model in models:
        lines += derive_model(kit_lines, model) + [""]
    return "\n".join(lines) + "\n"


def derived_cell_text(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{EXPOSED_MODELS[device.model]} w={device.width_um * 1e6:.6g}u l={device.length_um * 1e6:.6g}u "
            f"mvth={{m_{device.name.lower()}_vth}}"
        )
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
