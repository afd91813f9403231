"""Derived device model tests against the kit's own devices"""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ugra.kit.cells import format_cell, load_cell, read_case
from ugra.kit.kit import SPECIAL_NFET, Kit, open_kit
from ugra.kit.libheader import TIMING_FIGURES
from ugra.measure.benches import setup_cell
from ugra.spice.runs import run_job
from ugra.spice.session import run_deck
from ugra.kit.variation import (
    EXPOSED_MODELS,
    GLOBAL_SIGMAS,
    _derived_models_text,
    cell_parameters,
    derived_cell_text,
    derived_models_text,
)

CASES = Path(__file__).parent / "cases"

RELATIVE = 1e-6
GLOBAL_AGREEMENT = 1e-3
GLOBAL_LEAST_SHIFT = 2e-3


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def grid_points(setup):
    arc = setup.arcs[0]
    last_1, last_2 = len(arc.index_1) - 1, len(arc.index_2) - 1
    return {"end": arc.points.index((0, 0)), "middle": arc.points.index((last_1 // 2, last_2 // 2))}


def timing_values(records):
    timing = records[records["figure"].isin(TIMING_FIGURES)]
    failed = timing[timing["status"] != "ok"]
    assert failed.empty, f"failed records:\n{failed}"
    return {(row.sample, row.bench, row.point, row.figure): row.value for row in timing.itertuples()}


def vector(setup, **values):
    out = np.zeros(len(setup.parameters))
    for name, value in values.items():
        out[setup.parameters.index(name)] = value
    return out


@pytest.mark.slow
@pytest.mark.parametrize("cell_name", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
def test_zero_parameters_give_kit_delay(kit, tmp_path, cell_name):
    setup = setup_cell(kit, cell_name)
    points = list(grid_points(setup).values())
    zero = np.zeros(len(setup.parameters))

    print(f"{cell_name}: derived models at zero, points {points}")
    derived = timing_values(run_job(setup, tmp_path / "derived", [(0, zero)], points, 1, 1, derived=True))
    print(f"{cell_name}: kit devices, points {points}")
    own = timing_values(run_job(setup, tmp_path / "kit", [(0, zero)], points, 1, 1, derived=False))

    assert set(derived) == set(own)
    assert len(own) == 4 * len(setup.benches) * len(points)
    for key in sorted(own):
        error = abs(derived[key] - own[key]) / abs(own[key])
        print(f"  bench {key[1]} point {key[2]} {key[3]}: kit {own[key]:.7e} derived {derived[key]:.7e} "
              f"relative {error:.2e}")
        assert error <= RELATIVE, f"{key}: derived {derived[key]} against kit {own[key]}"


@pytest.mark.slow
def test_mismatch_sign_and_device(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    middle = grid_points(setup)["middle"]
    by_model = {device.model: f"m_{device.name.lower()}_vth" for device in setup.cell.devices}
    nfet = by_model["sky130_fd_pr__nfet_01v8"]
    pfet = by_model["sky130_fd_pr__pfet_01v8_hvt"]
    samples = [(0, vector(setup)), (1, vector(setup, **{nfet: 1.0})), (2, vector(setup, **{pfet: 1.0}))]

    print(f"inv_1 point {middle}: nominal, {nfet}=+1, {pfet}=+1")
    values = timing_values(run_job(setup, tmp_path / "sign", samples, [middle], 1, 3))

    def delay(sample, figure):
        return values[(sample, 0, middle, figure)]

    fall_n = delay(1, "cell_fall") - delay(0, "cell_fall")
    rise_n = delay(1, "cell_rise") - delay(0, "cell_rise")
    fall_p = delay(2, "cell_fall") - delay(0, "cell_fall")
    rise_p = delay(2, "cell_rise") - delay(0, "cell_rise")
    print(f"  {nfet}=+1: cell_fall {fall_n * 1e12:+.4f} ps, cell_rise {rise_n * 1e12:+.4f} ps")
    print(f"  {pfet}=+1: cell_fall {fall_p * 1e12:+.4f} ps, cell_rise {rise_p * 1e12:+.4f} ps")

    # A higher nfet threshold slows the falling output
    assert fall_n > 0.0

    # The kit adds delvto to the signed pmos vth0, so +1 lowers |Vth| and speeds the rising output.
    # The kit's ss corner slows the pfet with a negative shift, which agrees.
    assert rise_p < 0.0

    # Each device moves its own edge more than the other edge
    assert abs(fall_n) > abs(rise_n)
    assert abs(rise_p) > abs(fall_p)


@dataclasses.dataclass(frozen=True)
class KitWithLibrary(Kit):
    library: Path = Path()

    @property
    def model_library(self) -> Path:
        return self.library


def library_copy(kit, folder: Path, kit_name: str, value: float) -> Path:
    """tt section of the kit's library that includes a parameter file with one global set to value."""
    folder.mkdir(parents=True, exist_ok=True)
    source_folder = kit.model_library.parent

    # Set the one global in a copy of the tt parameter file
    parameters = source_folder / "continuous/parameters_fet_tt.spice"
    lines = parameters.read_text().splitlines()
    changed = [index for index, line in enumerate(lines) if re.match(rf"\.param\s+{kit_name}\s*=", line)]
    assert len(changed) == 1, f"{kit_name} is set on {len(changed)} lines of {parameters}"
    lines[changed[0]] = f".param {kit_name} = {value:.6g}"
    parameter_copy = folder / "parameters_fet_tt.spice"
    parameter_copy.write_text("\n".join(lines) + "\n")

    # Copy the tt section with absolute includes
    section = []
    inside = False
    for line in kit.model_library.read_text().splitlines():
        if re.match(r"\.lib\s+tt\s*$", line):
            inside = True
        if not inside:
            continue
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = match.group(1).strip('"')
            target = parameter_copy if path == "continuous/parameters_fet_tt.spice" else source_folder / path
            assert target.is_file(), target
            line = f'.include "{target}"'
        section.append(line)
        if re.match(r"\.endl\s+tt\s*$", line):
            break
    assert section and section[-1].startswith(".endl"), "no tt section in the kit's library"
    assert sum(str(parameter_copy) in line for line in section) == 1
    library = folder / "sky130_tt_copy.lib.spice"
    library.write_text("\n".join(section) + "\n")
    return library


@pytest.mark.slow
def test_global_one_sigma_matches_kit_shift(kit, tmp_path):
    setup = setup_cell(kit, "sky130_fd_sc_hd__inv_1")
    middle = grid_points(setup)["middle"]
    zero = np.zeros(len(setup.parameters))
    names = list(GLOBAL_SIGMAS)

    # Run UGRA's derived models at each global = +1
    samples = [(0, zero)] + [(index + 1, vector(setup, **{name: 1.0})) for index, name in enumerate(names)]
    print(f"inv_1 point {middle}: derived models at {', '.join(f'{name}=+1' for name in names)}")
    derived = timing_values(run_job(setup, tmp_path / "derived", samples, [middle], 1, len(samples)))

    for index, name in enumerate(names):
        kit_name, sigma = GLOBAL_SIGMAS[name]
        library = library_copy(kit, tmp_path / name, kit_name, sigma)
        copy = dataclasses.replace(setup, kit=KitWithLibrary(kit.name, kit.root, library))
        print(f"inv_1 point {middle}: kit devices with {kit_name} = {sigma:g} in a copy of the tt parameters")
        own = timing_values(run_job(copy, tmp_path / f"kit_{name}", [(0, zero)], [middle], 1, 1, derived=False))
        deck = (tmp_path / f"kit_{name}/pass0/shard0000/deck.sp").read_text()
        assert str(library) in deck

        for figure in ("cell_fall", "cell_rise"):
            nominal = derived[(0, 0, middle, figure)]
            shifted = derived[(index + 1, 0, middle, figure)]
            reference = own[(0, 0, middle, figure)]
            agreement = abs(shifted - reference) / reference
            shift = abs(shifted - nominal) / nominal
            print(f"  {name}=+1 {figure}: nominal {nominal:.7e}, derived {shifted:.7e}, kit copy {reference:.7e}, "
                  f"agreement {agreement:.2e}, shift {shift:.2%}")
            assert shift > GLOBAL_LEAST_SHIFT, f"{name} {figure} moved only {shift:.3%}"
            assert agreement <= GLOBAL_AGREEMENT, f"{name} {figure}: derived {shifted} against kit copy {reference}"


# Parameter lists

def test_flip_flop_parameters():
    cell = read_case(CASES / "sky130_fd_sc_hd__dfxtp_1.sp")
    parameters = cell_parameters(cell)
    names = [parameter.name for parameter in parameters]
    print(f"dfxtp_1: {len(names)} parameters, {names[:3]} ... {names[-3:]}")
    assert len(names) == 34
    assert names[:3] == ["g_polycd", "g_activecd", "m_x0_vth"]
    assert names[-1] == "m_x23_vth"
    assert names[13:20] == ["m_x11_vth", "m_x12_vth0", "m_x12_toxe", "m_x12_voff",
                            "m_x13_vth0", "m_x13_toxe", "m_x13_voff"]
    assert [parameter.kind for parameter in parameters] == ["global"] * 2 + ["mismatch"] * 32

    # Expect the terms in netlist order, three for each special device
    expected = []
    for device in cell.devices:
        terms = ("vth0", "toxe", "voff") if device.model == SPECIAL_NFET else ("vth",)
        expected += [f"m_{device.name.lower()}_{term}" for term in terms]
    assert names[2:] == expected
    assert sum(device.model == SPECIAL_NFET for device in cell.devices) == 4


@pytest.mark.parametrize("cell_name, names", [
    ("sky130_fd_sc_hd__inv_1", ["g_polycd", "g_activecd", "m_x0_vth", "m_x1_vth"]),
    ("sky130_fd_sc_hd__nand2_1", ["g_polycd", "g_activecd", "m_x0_vth", "m_x1_vth", "m_x2_vth", "m_x3_vth"]),
])
def test_combinational_parameters_unchanged(cell_name, names):
    parameters = cell_parameters(read_case(CASES / f"{cell_name}.sp"))
    print(f"{cell_name}: {[parameter.name for parameter in parameters]}")
    assert [parameter.name for parameter in parameters] == names
    assert [parameter.kind for parameter in parameters] == ["global"] * 2 + ["mismatch"] * (len(names) - 2)


def test_special_device_line():
    text = derived_cell_text(read_case(CASES / "sky130_fd_sc_hd__dfxtp_1.sp"))
    line = next(line for line in text.splitlines() if line.startswith("X12 "))
    print(line)
    assert line == ("X12 slave clk_n slave_hold_n VNB ugra__special_nfet_01v8 w=360000u l=150000u "
                    "mvth0={m_x12_vth0} mtoxe={m_x12_toxe} mvoff={m_x12_voff}")
    assert "X1 slave_n slave VGND VNB ugra__nfet_01v8 w=650000u l=150000u mvth={m_x1_vth}" in text.splitlines()


def test_special_model_only_where_used(kit):
    special = f".subckt  {EXPOSED_MODELS[SPECIAL_NFET]} "
    inverter = derived_models_text(kit, read_case(CASES / "sky130_fd_sc_hd__inv_1.sp"))
    flip_flop = derived_models_text(kit, read_case(CASES / "sky130_fd_sc_hd__dfxtp_1.sp"))
    assert special not in inverter
    assert flip_flop.count(special) == 1
    for model in EXPOSED_MODELS.values():
        assert flip_flop.count(f" {model} ") == 1, model

    # Serve the second call from the cache
    hits = _derived_models_text.cache_info().hits
    again = derived_models_text(kit, read_case(CASES / "sky130_fd_sc_hd__dfxtp_1.sp"))
    assert again is flip_flop
    assert _derived_models_text.cache_info().hits == hits + 1


# Flip-flop at zero against the kit's devices

def clock_to_q(kit, cell, folder: Path, derived: bool) -> dict[str, float]:
    folder.mkdir(parents=True)
    if derived:
        (folder / "derived_models.spice").write_text(derived_models_text(kit, cell))
        (folder / "derived_cell.spice").write_text(derived_cell_text(cell))
        loads = ['.include "derived_models.spice"', '.include "derived_cell.spice"']
        loads += [f".param {parameter.name}=0" for parameter in cell_parameters(cell)]
    else:
        (folder / "kit_cell.spice").write_text(format_cell(cell, "test_derived_models"))
        loads = ['.include "kit_cell.spice"']
    newline = "\n"
    deck = folder / "clock_to_q.sp"
    deck.write_text(f"""* {cell.name} clock to q
.lib "{kit.model_library}" tt
{newline.join(loads)}

* supplies
VVPWR vpwr 0 1.8
VVGND vgnd 0 0

* clock edges at 0.5, 4.5 and 8.5 ns; D rises before the second and falls before the third
VCLK clk 0 pulse(0 1.8 0.5n 0.15n 0.15n 1.85n 4n)
VD d 0 pwl(0 0 2n 0 2.15n 1.8 6n 1.8 6.15n 0)
XDUT clk d vgnd vgnd vpwr vpwr q {cell.name}
CQ q 0 9f

.control
set num_threads=1
tran 2e-12 11n 0 2e-12
meas tran rise_clock_to_q trig v(clk) val=0.9 td=4n rise=1 targ v(q) val=0.9 td=4n rise=1
meas tran fall_clock_to_q trig v(clk) val=0.9 td=8n rise=1 targ v(q) val=0.9 td=8n fall=1
quit
.endc
.end
""")
    # Note that meas prints seven digits, so each value is rounded by at most 5e-7 relative
    output = run_deck(deck)
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+_clock_to_q)\s+=\s+([-+0-9.eE]+)\s+targ=", output, re.M)}
    assert set(values) == {"rise_clock_to_q", "fall_clock_to_q"}, f"{deck}: measured {values}"
    return values


@pytest.mark.slow
def test_flip_flop_at_zero_gives_kit_clock_to_q(kit, tmp_path):
    cell = load_cell(kit, "sky130_fd_sc_hd__dfxtp_1")
    print("dfxtp_1: kit devices")
    own = clock_to_q(kit, cell, tmp_path / "kit", derived=False)
    print("dfxtp_1: derived models at zero")
    derived = clock_to_q(kit, cell, tmp_path / "derived", derived=True)
    assert f" {SPECIAL_NFET} " in (tmp_path / "kit/kit_cell.spice").read_text()
    assert f" {EXPOSED_MODELS[SPECIAL_NFET]} " in (tmp_path / "derived/derived_cell.spice").read_text()

    for name in sorted(own):
        error = abs(derived[name] - own[name]) / abs(own[name])
        print(f"  {name}: kit {own[name]:.9e} derived {derived[name]:.9e} relative {error:.2e}")
        assert 50e-12 < own[name] < 1e-9
        assert error <= RELATIVE, f"{name}: derived {derived[name]} against kit {own[name]}"
