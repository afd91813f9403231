"""Special nfet draws and the kit's zero GAUSS terms"""

import math
import re
from pathlib import Path

import pytest

from ugra.kit.cells import load_cell, subcircuit
from ugra.kit.kit import SPECIAL_NFET, Kit, KitError, open_kit, section_files
from ugra.spice.session import run_deck
from ugra.kit.variation import (
    EXPOSED_MODELS,
    MISMATCH_DRAW,
    ZERO_GAUSS_REASON,
    derive_model,
    kit_model_lines,
    zero_gauss_terms,
)

DERIVED = EXPOSED_MODELS[SPECIAL_NFET]
TERMS = ("vth0", "toxe", "voff")
RELATIVE = 1e-6
LEAST_CURRENT_SHIFT = 1e-3


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def kit_lines(kit):
    return kit_model_lines(kit, SPECIAL_NFET)


def bins(lines):
    """Non-comment lines of each .model card."""
    cards = []
    for line in lines:
        if line.split()[:1] == [".model"]:
            cards.append([])
        elif cards and not line.lstrip().startswith("*"):
            cards[-1].append(line)
    return cards


def line_index(lines, term, card):
    """Index of the draw line of one term in one card."""
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [".model"]]
    end = starts[card + 1] if card + 1 < len(starts) else len(lines)
    found = [index for index in range(starts[card], end) if re.match(rf"\+\s*{term}\s*=", lines[index])]
    assert len(found) == 1, f"{term} is on {len(found)} lines of card {card}"
    return found[0]


# Derived subcircuit from the kit's text

def test_kit_model_file_is_found_through_the_includes(kit):
    path = kit.special_models
    print(f"special_nfet_01v8 is defined in {path}")
    assert path.name == f"{SPECIAL_NFET}__tt.pm3.spice"
    assert path in section_files(kit.model_library, "tt")
    assert any(line.split()[:2] == [".subckt", SPECIAL_NFET] for line in path.read_text().splitlines())


def test_every_bin_gets_each_term_once(kit_lines):
    derived = derive_model(kit_lines, SPECIAL_NFET)
    print(derived[0])
    assert derived[0].split()[1] == DERIVED
    assert derived[0].split()[-3:] == ["mvth0=0", "mtoxe=0", "mvoff=0"]
    assert derived[-1] == f".ends {DERIVED}"

    cards = bins(derived)
    assert len(cards) == 2
    for number, card in enumerate(cards):
        for term in TERMS:
            lines = [line for line in card if re.search(rf"\bm{term}\b", line)]
            print(f"  bin {number} {term}: {lines[0].strip()[:90]}")
            assert len(lines) == 1
            assert re.match(rf"\+\s*{term}\s*=", lines[0])
    assert not any("AGAUSS" in line for line in derived if not line.lstrip().startswith("*"))


def test_terms_follow_the_parameter_name_not_the_position(kit_lines):
    lines = subcircuit(kit_lines, SPECIAL_NFET, "the kit's model file")
    toxe, voff = line_index(lines, "toxe", 0), line_index(lines, "voff", 0)
    lines[toxe], lines[voff] = lines[voff], lines[toxe]

    derived = derive_model(lines, SPECIAL_NFET)
    print(f"swapped lines {toxe} and {voff}: {derived[toxe].strip()[:60]}")
    assert re.match(r"\+\s*voff\s*=.*\bmvoff\b", derived[toxe])
    assert re.match(r"\+\s*toxe\s*=.*\bmtoxe\b", derived[voff])


def test_commented_draws_are_left_alone(kit_lines):
    lines = list(kit_lines)
    comment = f"* + vth0 = {{0.1+{MISMATCH_DRAW}}}"
    lines.insert(line_index(lines, "vth0", 1), comment)
    assert comment in derive_model(lines, SPECIAL_NFET)


def missing_draw(lines):
    index = line_index(lines, "vth0", 1)
    lines[index] = lines[index].replace(MISMATCH_DRAW, "0")


def duplicated_draw(lines):
    index = line_index(lines, "toxe", 0)
    lines.insert(index + 1, lines[index])


def two_draws_on_one_line(lines):
    index = line_index(lines, "voff", 1)
    lines[index] = lines[index].replace("}", f"+{MISMATCH_DRAW}*0}}", 1)


def draw_on_another_parameter(lines):
    index = line_index(lines, "voff", 0)
    lines[index] = re.sub(r"voff\s*=", "voffl =", lines[index], count=1)


def other_agauss_left(lines):
    index = line_index(lines, "vth0", 0)
    lines[index] = lines[index].replace(MISMATCH_DRAW, "MC_MM_SWITCH*AGAUSS(0,1.0,2)")


def draw_before_the_first_card(lines):
    header = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", SPECIAL_NFET])
    lines.insert(header + 1, f"+ vth0 = {{{MISMATCH_DRAW}}}")


def no_subcircuit(lines):
    lines[:] = [line for line in lines if SPECIAL_NFET not in line.split()[:2]]


@pytest.mark.parametrize("fault", [missing_draw, duplicated_draw, two_draws_on_one_line, draw_on_another_parameter,
                                   other_agauss_left, draw_before_the_first_card, no_subcircuit])
def test_broken_kit_text_is_refused(kit_lines, fault):
    lines = list(kit_lines)
    fault(lines)
    with pytest.raises(KitError) as error:
        derive_model(lines, SPECIAL_NFET)
    print(f"{fault.__name__}: {error.value}")


# Model files found through a section's includes

def fake_kit(root: Path, section: str, files: dict[str, str]) -> Kit:
    combined = root / "sky130A/libs.tech/combined"
    combined.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text(text)
    (combined / "sky130.lib.spice").write_text(section)
    return Kit("sky130", root / "sky130A")


TT_SECTION = ".lib tt\n.include continuous/parameters_fet_tt.spice\n.include corners/tt.spice\n.endl tt\n"
SPECIAL_SECTION = ".lib tt\n.include corners/tt.spice\n.endl tt\n"
DEFINITION = f".subckt {SPECIAL_NFET} d g s b\n.ends {SPECIAL_NFET}\n"


def test_special_file_in_a_nested_include(tmp_path):
    kit = fake_kit(tmp_path, SPECIAL_SECTION, {
        "corners/tt.spice": '.include "../models/first.spice"\n.include "../models/second.spice"\n',
        "models/first.spice": f".subckt {SPECIAL_NFET}_other d g s b\n.ends\n",
        "models/second.spice": DEFINITION,
    })
    print(kit.special_models)
    assert kit.special_models == (tmp_path / "sky130A/libs.tech/combined/models/second.spice").resolve()


@pytest.mark.parametrize("first, second", [("", ""), (DEFINITION, DEFINITION)], ids=["none", "twice"])
def test_special_file_missing_or_twice_is_refused(tmp_path, first, second):
    kit = fake_kit(tmp_path, SPECIAL_SECTION, {
        "corners/tt.spice": '.include "../models/first.spice"\n.include "../models/second.spice"\n',
        "models/first.spice": first,
        "models/second.spice": second,
    })
    with pytest.raises(KitError, match="expected one") as error:
        kit.special_models
    print(error.value)


def test_missing_include_is_refused(tmp_path):
    kit = fake_kit(tmp_path, SPECIAL_SECTION, {"corners/tt.spice": '.include "../models/gone.spice"\n'})
    with pytest.raises(KitError, match="does not exist"):
        kit.special_models


@pytest.mark.parametrize("section", ["", ".lib tt\n.include corners/tt.spice\n", ".lib tt_mm\n.endl tt_mm\n"])
def test_missing_tt_section_is_refused(tmp_path, section):
    kit = fake_kit(tmp_path, section, {"corners/tt.spice": DEFINITION})
    with pytest.raises(KitError, match="no complete .lib tt section"):
        kit.special_models


# Relative GAUSS terms on zero

def test_kit_zero_gauss_terms(kit):
    terms = zero_gauss_terms(kit)
    for name, reason in terms:
        print(f"  {name}: {reason}")
    assert [name for name, _ in terms] == ["sw_nsd_pw_cj", "sw_psd_nw_cj", "sw_nw_pw_cj", "sw_pw_dnw_cj",
                                           "sw_dnw_sub_cj", "sw_nldd"]
    assert {reason for _, reason in terms} == {ZERO_GAUSS_REASON}


def test_zero_gauss_terms_pick_only_zero_mean_relative_draws(tmp_path):
    kit = fake_kit(tmp_path, TT_SECTION, {"continuous/parameters_fet_tt.spice": "\n".join([
        ".param zero_mean = {1.0} + MC_PR_SWITCH*GAUSS(0,0.025,1)",
        ".param lower_case = {1.0} + MC_PR_SWITCH*gauss( 0.0 , 0.025, 1)",
        ".param tiny_mean = {1.0} + MC_PR_SWITCH*GAUSS(1e-30,0.025,1)",
        ".param unit_mean = {1.0} + MC_PR_SWITCH*GAUSS(1,0.025,1)",
        ".param absolute = {0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)",
        "* .param commented = {0.0} + GAUSS(0,0.025,1)",
        ".param plain = {1.0}",
    ]) + "\n"})
    terms = zero_gauss_terms(kit)
    print(terms)
    assert terms == [("zero_mean", ZERO_GAUSS_REASON), ("lower_case", ZERO_GAUSS_REASON)]


@pytest.mark.parametrize("line", [
    ".param two_arguments = {1.0} + GAUSS(0,0.025)",
    ".param named_mean = {1.0} + GAUSS(nominal,0.025,1)",
    "+ GAUSS(0,0.025,1)",
])
def test_garbled_gauss_is_refused(tmp_path, line):
    kit = fake_kit(tmp_path, TT_SECTION, {"continuous/parameters_fet_tt.spice": line + "\n"})
    with pytest.raises(KitError, match="unreadable GAUSS") as error:
        zero_gauss_terms(kit)
    print(error.value)


@pytest.mark.parametrize("section", [
    ".lib tt\n.include corners/tt.spice\n.endl tt\n",
    ".lib tt\n.include continuous/parameters_fet_tt.spice\n.include continuous/parameters_fet_ss.spice\n.endl tt\n",
])
def test_fet_parameter_file_not_one_is_refused(tmp_path, section):
    files = {"continuous/parameters_fet_tt.spice": "", "continuous/parameters_fet_ss.spice": "", "corners/tt.spice": ""}
    kit = fake_kit(tmp_path, section, files)
    with pytest.raises(KitError, match="expected one"):
        zero_gauss_terms(kit)


def test_missing_fet_parameter_file_is_refused(tmp_path):
    kit = fake_kit(tmp_path, TT_SECTION, {})
    with pytest.raises(KitError, match="does not exist"):
        zero_gauss_terms(kit)


def printed_values(output: str) -> dict[str, list[float]]:
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", output, re.M):
        values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


@pytest.mark.slow
def test_relative_gauss_on_zero_evaluates_to_zero(tmp_path):
    # Draw a unit-mean GAUSS beside it to show that the draws are live
    runs = ["setseed 7", "reset", "setseed 8\nreset", "setseed 9\nreset"]
    blocks = "\n".join(f"{command}\nop\nprint v(zero_mean) v(unit_mean)" for command in runs)
    deck = tmp_path / "gauss.sp"
    deck.write_text(f"""* relative GAUSS on a zero mean
.param zero_draw = GAUSS(0,0.025,1)
.param unit_draw = GAUSS(1,0.025,1)
VZERO zero_mean 0 {{zero_draw}}
VUNIT unit_mean 0 {{unit_draw}}
RZERO zero_mean 0 1k
RUNIT unit_mean 0 1k
.control
set numdgt=12
{blocks}
quit
.endc
.end
""")
    values = printed_values(run_deck(deck))
    print(f"GAUSS(0,0.025,1): {values['v(zero_mean)']}")
    print(f"GAUSS(1,0.025,1): {values['v(unit_mean)']}")
    assert len(values["v(zero_mean)"]) == len(runs)
    assert values["v(zero_mean)"] == [0.0] * len(runs)
    assert len(set(values["v(unit_mean)"])) > 1
    assert all(value != 1.0 for value in values["v(unit_mean)"])


def kit_parameter(kit, name: str) -> float:
    """A .param of the files that the tt section reaches, read from the kit's text."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    found = [float(match.group(1)) for path in section_files(kit.model_library, "tt")
             for match in pattern.finditer(path.read_text(errors="replace"))]
    assert len(found) == 1, f"{name} is set {len(found)} times"
    return found[0]


@pytest.mark.slow
def test_one_sigma_moves_each_special_term(kit, tmp_path):
    device = next(device for device in load_cell(kit, "sky130_fd_sc_hd__dfxtp_1").devices if device.name == "X12")
    derived = derive_model(kit_model_lines(kit, SPECIAL_NFET), SPECIAL_NFET)
    (tmp_path / "special.spice").write_text("\n".join(derived) + "\n")
    cards = [line.split()[1] for line in derived if line.split()[:1] == [".model"]]
    instance = f"m.x1.m{SPECIAL_NFET}"

    # Read the device's threshold and current, and every card's terms
    vectors = [f"@{instance}[vth]", f"@{instance}[id]"]
    vectors += [f"@x1:{card}[{term}]" for card in cards for term in TERMS]
    prints = "\n".join(f"print {vector}" for vector in vectors)
    parameters = {term: f"m_{device.name.lower()}_{term}" for term in TERMS}
    cases = ["nominal"] + list(TERMS)
    blocks = []
    for case in cases:
        settings = "\n".join(f"alterparam {parameters[term]}={1 if term == case else 0}" for term in TERMS)
        blocks.append(f"{settings}\nreset\nop\necho case {case}\n{prints}")
    control = "\n".join(blocks)
    instance_terms = " ".join(f"m{term}={{{parameters[term]}}}" for term in TERMS)

    deck = tmp_path / "special.sp"
    deck.write_text(f"""* special_nfet_01v8 one sigma of each term
.lib "{kit.model_library}" tt
.include "special.spice"
.param {" ".join(f"{name}=0" for name in parameters.values())}
VD d 0 0.1
VG g 0 0.9
X1 d g 0 0 {DERIVED} w={device.width_um * 1e6:.6g}u l={device.length_um * 1e6:.6g}u {instance_terms}
.control
set numdgt=12
{control}
quit
.endc
.end
""")
    output = run_deck(deck)
    values = {}
    for case, block in zip(cases, re.split(r"^case \w+\s*$", output, flags=re.M)[1:]):
        values[case] = {name: found[0] for name, found in printed_values(block).items()}
    assert list(values) == cases

    # ngspice makes only the card of the device's bin, so exactly one card prints
    used = [card for card in cards if f"@x1:{card}[vth0]" in values["nominal"]]
    print(f"X12 uses card {used}")
    assert len(used) == 1
    expected_vectors = vectors[:2] + [f"@x1:{used[0]}[{term}]" for term in TERMS]
    for case in cases:
        assert set(values[case]) == set(expected_vectors), f"{case}: printed {sorted(values[case])}"

    # Expect the kit's slope over sqrt(l w mult), with mult 1
    area = math.sqrt(device.length_um * device.width_um)
    sigma = {term: kit_parameter(kit, f"{SPECIAL_NFET}__{term}_slope") / area for term in TERMS}
    print(f"X12 w={device.width_um:g} l={device.length_um:g}: one sigma {sigma}")

    nominal = values["nominal"]
    for case in TERMS:
        shifted = values[case]
        for card in used:
            for term in TERMS:
                name = f"@x1:{card}[{term}]"
                shift = shifted[name] - nominal[name]
                if term != case:
                    assert shift == 0.0, f"m{case}=1 moved {name}"
                    continue
                # The kit scales the toxe draw by the nominal toxe
                expected = sigma[term] * (nominal[name] if term == "toxe" else 1.0)
                print(f"  m{case}=1 {card} {term}: {nominal[name]:.9e} -> {shifted[name]:.9e}, "
                      f"shift {shift:.9e} against {expected:.9e}")
                assert shift == pytest.approx(expected, rel=RELATIVE)

        current = shifted[f"@{instance}[id]"] / nominal[f"@{instance}[id]"] - 1.0
        threshold = shifted[f"@{instance}[vth]"] - nominal[f"@{instance}[vth]"]
        print(f"  m{case}=1: device vth shift {threshold * 1e3:+.6f} mV, drain current {current:+.3%}")
        assert abs(current) > LEAST_CURRENT_SHIFT, f"m{case}=1 moved the drain current by only {current:.3%}"
        if case == "vth0":
            assert threshold == pytest.approx(sigma["vth0"], rel=RELATIVE)
