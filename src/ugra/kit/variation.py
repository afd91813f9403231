"""Derived device models with named variation parameters"""

import functools
import re
from dataclasses import dataclass

from ugra.kit.cells import Cell, subcircuit
from ugra.kit.kit import SPECIAL_NFET, Kit, KitError

# Global draws of the kit's mc section, one sigma each
GLOBAL_SIGMAS = {"g_polycd": ("sw_polycd", 1.5e-9), "g_activecd": ("sw_activecd", 5e-9)}

MISMATCH_DRAW = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"

EXPOSED_MODELS = {
    "sky130_fd_pr__nfet_01v8": "ugra__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "ugra__pfet_01v8_hvt",
    SPECIAL_NFET: "ugra__special_nfet_01v8",
}

# Mismatch terms of each model, as instance parameter suffixes
MODEL_TERMS = {
    "sky130_fd_pr__nfet_01v8": ("vth",),
    "sky130_fd_pr__pfet_01v8_hvt": ("vth",),
    SPECIAL_NFET: ("vth0", "toxe", "voff"),
}

TERM_NAMES = {"vth": "threshold", "vth0": "vth0", "toxe": "oxide thickness", "voff": "voff"}

ZERO_GAUSS_REASON = "relative GAUSS on a zero nominal evaluates to zero in ngspice"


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
        for term in MODEL_TERMS[device.model]:
            about = f"{TERM_NAMES[term]} mismatch of {device.model}"
            parameters.append(Parameter(f"m_{device.name.lower()}_{term}", "mismatch", device.name, about))
    return parameters


def mismatch_parameters(parameters: list[Parameter]) -> list[int]:
    return [index for index, parameter in enumerate(parameters) if parameter.kind == "mismatch"]


def derive_model(kit_lines: list[str], model: str) -> list[str]:
    if model == SPECIAL_NFET:
        return derive_special_model(kit_lines, model)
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


def derive_special_model(kit_lines: list[str], model: str) -> list[str]:
    derived_name = EXPOSED_MODELS[model]
    terms = MODEL_TERMS[model]
    source = subcircuit(kit_lines, model, "the kit's model file")

    out = []
    bins = []
    for index, line in enumerate(source):
        live = not line.lstrip().startswith("*")
        if index == 0:
            line = line.replace(model, derived_name, 1) + " " + " ".join(f"m{term}=0" for term in terms)
        elif line.startswith(".ends"):
            line = f".ends {derived_name}"
        elif live and line.split()[:1] == [".model"]:
            bins.append({term: 0 for term in terms})

        # Name each draw by the parameter that starts its line
        if live and MISMATCH_DRAW in line:
            match = re.match(r"\+\s*(\w+)\s*=", line)
            term = match.group(1) if match else None
            if not bins or term not in terms:
                raise KitError(f"{model}: a mismatch draw on '{line.strip()[:60]}' is not one of {', '.join(terms)}")
            bins[-1][term] += line.count(MISMATCH_DRAW)
            line = line.replace(MISMATCH_DRAW, f"m{term}")

        if live and re.search(r"AGAUSS", line, re.I):
            raise KitError(f"{model}: an AGAUSS is left on '{line.strip()[:60]}'")
        out.append(line)

    # Require each term exactly once per bin
    if not bins:
        raise KitError(f"{model}: no .model card in the kit's subcircuit")
    for number, counts in enumerate(bins):
        for term, count in counts.items():
            if count != 1:
                raise KitError(f"{model}: bin {number} has {count} {term} mismatch draws, expected one")
    return out


def kit_model_lines(kit: Kit, model: str) -> list[str]:
    path = kit.special_models if model == SPECIAL_NFET else kit.fet_models
    return path.read_text().splitlines()


def derived_models_text(kit: Kit, cell: Cell) -> str:
    models = tuple(sorted({device.model for device in cell.devices}))
    for model in models:
        if model not in EXPOSED_MODELS:
            raise KitError(f"{cell.name}: {model} draws are not exposed yet")
    return _derived_models_text(kit, models)


@functools.lru_cache(maxsize=None)
def _derived_models_text(kit: Kit, models: tuple[str, ...]) -> str:
    # Cache the text, because every cell setup digests it and the kit's files are large
    lines = ["* UGRA derived device models: the kit's subcircuits with named draws, written per run folder"]
    for model in models:
        lines += derive_model(kit_model_lines(kit, model), model) + [""]
    return "\n".join(lines) + "\n"


def derived_cell_text(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        terms = " ".join(f"m{term}={{m_{device.name.lower()}_{term}}}" for term in MODEL_TERMS[device.model])
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{EXPOSED_MODELS[device.model]} w={device.width_um * 1e6:.6g}u l={device.length_um * 1e6:.6g}u {terms}"
        )
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def zero_gauss_terms(kit: Kit) -> list[tuple[str, str]]:
    """Parameters of the tt fet file whose draw is a relative GAUSS on a zero mean."""
    path = kit.fet_parameters
    terms = []
    for line in path.read_text().splitlines():
        if line.lstrip().startswith("*") or not re.search(r"(?<![a-z_])GAUSS\s*\(", line, re.I):
            continue
        name = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        draw = re.search(r"(?<![a-z_])GAUSS\s*\(\s*([^,()]+),\s*([^,()]+),\s*([^,()]+)\)", line, re.I)
        if not name or not draw:
            raise KitError(f"{path}: unreadable GAUSS draw '{line.strip()[:80]}'")
        try:
            mean, _, _ = (float(value) for value in draw.groups())
        except ValueError as error:
            raise KitError(f"{path}: unreadable GAUSS draw '{line.strip()[:80]}'") from error
        if mean == 0.0:
            terms.append((name.group(1), ZERO_GAUSS_REASON))
    return terms
