"""Sequential mapping check"""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ugra.checks.paths import (
    Library, Netlist, PathCheckError, evaluate, parse_netlist, read_library, yosys_setup,
)
from ugra.checks.pocv import PocvCheckError, constraint_table, within_tolerance
from ugra.kit.libheader import read_cell
from ugra.spice.tools import STA_SEQMAP_LIMIT_S, YOSYS_SEQMAP_LIMIT_S, require_tool, run_tool

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "yosys" / "counter4.v"
TOP = "counter4"
CLOCK_PORT = "clk"
MAP_SCRIPT = ROOT / "yosys" / "seqmap.tcl"
STA_SCRIPT = ROOT / "sta" / "seqmap.tcl"

FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"
DFF_TYPE = "$_DFF_P_"
STATE = tuple(f"count[{k}]" for k in range(4))
DATA_INPUTS = ("en",)
OUTPUTS = STATE + ("wrap",)

# ABC's scorr prints this when the network that Yosys hands it has no
# latches, which is always so, because the abc pass extracts the logic
# between the registers. It is let through only on the line after scorr,
# and a test shows that scorr prints it and leaves such a network unchanged.
ABC_NOTICES = frozenset({'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'})

PROBLEM = re.compile(r"warn|error|fatal", re.I)
KINDS = {"reg2reg": "register-to-register", "reg2out": "register-to-output"}


class SeqmapError(PathCheckError):
    """A sequential mapping check that could not run or did not pass."""


def tool_problems(text: str) -> list[str]:
    """Lines of a tool's output that name a warning or an error."""
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line)]


def yosys_problems(text: str) -> list[str]:
    """Problem lines of a Yosys log, less ABC's notice where it answers scorr."""
    problems = []
    previous = ""
    for line in text.splitlines():
        stripped = line.strip()
        if PROBLEM.search(line) and not (stripped in ABC_NOTICES and previous == "ABC: + scorr"):
            problems.append(stripped)
        if stripped:
            previous = stripped
    return problems


# Counter function

def counter_next(count: int, enable: bool) -> tuple[int, bool]:
    """Next count and the wrap flag of the 4-bit counter."""
    return (count + enable) % 16, bool(enable and count == 15)


def check_counter(netlist: Netlist, library: Library) -> int:
    """Compare the registers and logic of the netlist with the counter on every state and input, return the count."""
    for label, found, expected in (("inputs", netlist.inputs, (CLOCK_PORT,) + DATA_INPUTS),
                                   ("outputs", netlist.outputs, OUTPUTS)):
        if sorted(found) != sorted(expected):
            raise SeqmapError(f"mapped netlist {label} {', '.join(found) or 'none'} differ from the counter's "
                              f"{', '.join(expected)}")

    # Find the register of each count bit
    clock = netlist.net(CLOCK_PORT)
    registers = {}
    for flop in (i for i in netlist.instances if i.cell == FLIP_FLOP):
        missing = [pin for pin in ("CLK", "D", "Q") if pin not in flop.pins]
        if missing:
            raise SeqmapError(f"register {flop.name} leaves {', '.join(missing)} open")
        if flop.pins["CLK"] != clock:
            raise SeqmapError(f"register {flop.name} is clocked by {flop.pins['CLK']}, not by {CLOCK_PORT}")
        bit = flop.pins["Q"]
        if bit not in STATE:
            raise SeqmapError(f"register {flop.name} drives {bit}, which is not a count bit")
        if bit in registers:
            raise SeqmapError(f"registers {registers[bit].name} and {flop.name} both drive {bit}")
        registers[bit] = flop
    if set(registers) != set(STATE):
        raise SeqmapError(f"no register drives {', '.join(sorted(set(STATE) - set(registers)))}")

    # Cut the netlist at the registers and evaluate its logic
    logic = Netlist(netlist.module, list(DATA_INPUTS) + list(STATE),
                    ["wrap"] + [registers[bit].pins["D"] for bit in STATE], netlist.instances, netlist.canonical)
    misses = []
    for count, enable in itertools.product(range(16), (False, True)):
        values = evaluate(logic, library, {"en": enable, **{bit: bool(count >> k & 1) for k, bit in enumerate(STATE)}})
        found = sum(int(values[registers[bit].pins["D"]]) << k for k, bit in enumerate(STATE))
        wrap = values[netlist.net("wrap")]
        expected, expected_wrap = counter_next(count, enable)
        if (found, wrap) != (expected, expected_wrap):
            misses.append(f"count={count} en={int(enable)} gives next {found} wrap {int(wrap)}, "
                          f"expected {expected} wrap {int(expected_wrap)}")
    if misses:
        raise SeqmapError(f"mapped netlist differs from the counter on {len(misses)} of 32 vectors, first at "
                          f"{misses[0]}")
    print("seqmap: mapped netlist equals the counter on 32 vectors", flush=True)
    return 32


# Mapping

def dff_mapping(log: str, library: Path) -> str | None:
    """Cell that dfflibmap chose for the rising-edge flip-flop, or None where the log has no dfflibmap pass."""
    if "Executing DFFLIBMAP pass" not in log:
        return None
    if re.search(rf"^\s*unmapped dff/dlatch cell: {re.escape(DFF_TYPE)}\s*$", log, re.M):
        raise SeqmapError(f"dfflibmap found no cell in {library.name} for the rising-edge D flip-flop "
                          f"({DFF_TYPE}) that the registers of {TOP} need")
    mapped = re.findall(rf"^\s*mapped (\d+) {re.escape(DFF_TYPE)} cells to \\(\S+) cells\.\s*$", log, re.M)
    if len(mapped) != 1:
        raise SeqmapError(f"Yosys log names {len(mapped)} dfflibmap mappings of {DFF_TYPE}, expected one")
    return mapped[0][1]


def map_counter(library: Library, workdir: Path, design: Path = DESIGN) -> tuple[Netlist, Path, str]:
    """Map the counter with dfflibmap and ABC, check it, and return the netlist, its file and the mapper."""
    env, mapper, netlist_path, log = yosys_setup(library, design, TOP, MAP_SCRIPT, workdir, SeqmapError)

    # Run Yosys and read its log
    for stale in (netlist_path, log):
        if stale.exists():
            stale.unlink()
    run = run_tool(["yosys", "-Q", "-T", "-l", str(log), "-c", str(MAP_SCRIPT)], workdir, YOSYS_SEQMAP_LIMIT_S,
                   SeqmapError, env)
    output = log.read_text() if log.exists() else run.stdout + run.stderr
    flop = dff_mapping(output, library.path)
    problems = yosys_problems(output)
    if run.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise SeqmapError(f"Yosys failed (exit {run.returncode}): {detail}")
    if flop is None:
        raise SeqmapError("Yosys log has no dfflibmap pass")
    notices = sum(line.strip() in ABC_NOTICES for line in output.splitlines())
    if notices:
        print(f"seqmap: Yosys log holds {notices} ABC scorr notices on a latch-free network, which are not "
              f"warnings", flush=True)
    if not netlist_path.is_file():
        raise SeqmapError("Yosys wrote no mapped netlist")

    # Check cells and registers
    netlist = parse_netlist(netlist_path.read_text())
    foreign = sorted({i.cell for i in netlist.instances} - set(library.cells))
    if foreign:
        raise SeqmapError(f"mapped netlist uses cells that {library.path.name} does not hold: {', '.join(foreign)}")
    flops = sum(i.cell == FLIP_FLOP for i in netlist.instances)
    if flop != FLIP_FLOP or flops != len(STATE):
        raise SeqmapError(f"mapped netlist holds {flops} {FLIP_FLOP} (dfflibmap chose {flop}), "
                          f"the counter needs {len(STATE)}")
    check_counter(netlist, library)
    return netlist, netlist_path, mapper


# STA report

@dataclass
class PinRow:
    pin: str
    cell: str
    edge: str
    cap_pf: float | None
    slew_ns: float | None
    delay_ns: float | None
    time_ns: float


@dataclass
class TimedPath:
    kind: str
    start: str
    end: str
    group: str
    launch: list[PinRow]
    arrival_s: float
    required_s: float | None
    slack_s: float | None
    setup_s: float | None
    output_delay_s: float | None
    clock_slew_s: float | None

    def line(self) -> str:
        return (f"seqmap: {KINDS[self.kind]} {self.launch[0].pin} -> {self.launch[-1].pin}, {len(self.launch)} pins, "
                f"arrival {self.arrival_s * 1e9:.5f} ns, required {self.required_s * 1e9:.5f} ns, slack "
                f"{self.slack_s * 1e9:+.5f} ns")


NUMBER = r"-?\d+\.\d+"
_HEADER = {"Startpoint", "Endpoint", "Path Group", "Path Type"}
_TABLE_HEADER = ["Cap", "Slew", "Delay", "Time", "Description"]
_PIN = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,4}})([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_CLOCK = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,3}})clock (\S+) \((rise|fall) edge\)\s*$")
_LABELLED = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,2}})(clock network delay \(ideal\)|clock reconvergence pessimism|"
                       rf"library setup time|output external delay|data arrival time|data required time|"
                       rf"slack \((?:MET|VIOLATED)\))\s*$")
_REGISTER = "rising edge-triggered flip-flop clocked by {clock}"


def parse_report(text: str, kind: str, clock: str = CLOCK_PORT) -> TimedPath:
    """Read the one path of a report_checks -format full -fields {slew cap input_pins} section."""
    label = KINDS[kind]
    begin, end = text.find(f"ugra_{kind}_begin"), text.find(f"ugra_{kind}_end")
    if begin < 0 or end < 0 or end < begin:
        raise SeqmapError(f"OpenSTA output has no complete {label} section")
    lines = [line.rstrip() for line in text[begin:end].splitlines()[1:]]
    if not any(line.strip() for line in lines):
        raise SeqmapError(f"OpenSTA reported no {label} path")
    if any(line.strip() == "No paths found." for line in lines):
        raise SeqmapError(f"OpenSTA found no {label} path")

    # Read the heading
    fields = {}
    body = None
    for number, line in enumerate(lines):
        if not line.strip():
            continue
        match = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type):\s+(\S+)(?:\s+\((.+)\))?", line)
        if match:
            if match.group(1) in fields:
                raise SeqmapError(f"OpenSTA {label} section holds more than one path")
            fields[match.group(1)] = (match.group(2), match.group(3))
            continue
        if line.split() == _TABLE_HEADER and number + 1 < len(lines) and set(lines[number + 1].strip()) == {"-"}:
            body = number + 2
            break
        raise SeqmapError(f"cannot read OpenSTA {label} line: {line.strip()}")
    if body is None or set(fields) != _HEADER:
        raise SeqmapError(f"OpenSTA {label} path lacks {', '.join(sorted(_HEADER - set(fields))) or 'its table'}")

    start, start_kind = fields["Startpoint"]
    end_point, end_kind = fields["Endpoint"]
    if fields["Path Type"][0] != "max":
        raise SeqmapError(f"OpenSTA {label} path is a {fields['Path Type'][0]} path, not a max path")
    register = _REGISTER.format(clock=clock)
    if fields["Path Group"][0] != clock:
        reason = f", though {FLIP_FLOP} has a setup check on D" if kind == "reg2reg" else ""
        raise SeqmapError(f"OpenSTA {label} path {start} -> {end_point} is in group {fields['Path Group'][0]}, "
                          f"not timed by clock {clock}{reason}")
    wanted_end = register if kind == "reg2reg" else f"output port clocked by {clock}"
    if start_kind != register or end_kind != wanted_end:
        raise SeqmapError(f"OpenSTA {label} path runs from {start} ({start_kind}) to {end_point} ({end_kind})")

    # Read the launch rows, the capture rows and the summary
    part = "launch"
    launch, capture = [], []
    clock_slews: dict[str, list[float | None]] = {"launch": [], "capture": []}
    times: dict[str, list[float]] = {}
    closed = 0
    for line in lines[body:]:
        if not line.strip():
            if part == "launch" and "data arrival time" in times:
                part = "capture"
            continue
        if set(line.strip()) == {"-"}:
            closed += 1
            part = "summary"
            continue
        match = _PIN.match(line)
        if match and part != "summary":
            numbers = [float(x) for x in match.group(1).split()]
            values = [None] * (4 - len(numbers)) + numbers
            row = PinRow(match.group(3), match.group(4), match.group(2), *values)
            (launch if part == "launch" else capture).append(row)
            continue
        match = _CLOCK.match(line)
        if match and part != "summary":
            if match.group(2) != clock or match.group(3) != "rise":
                raise SeqmapError(f"OpenSTA {label} path is launched or captured by another clock edge: "
                                  f"{line.strip()}")
            numbers = [float(x) for x in match.group(1).split()]
            clock_slews[part].append(numbers[0] if len(numbers) == 3 else None)
            continue
        match = _LABELLED.match(line)
        if match:
            numbers = [float(x) for x in match.group(1).split()]
            name = match.group(2)
            if name in ("library setup time", "output external delay"):
                if len(numbers) != 2 or part != "capture":
                    raise SeqmapError(f"cannot read OpenSTA {label} line: {line.strip()}")
                times.setdefault(f"{name} delay", []).append(numbers[0])
            times.setdefault(f"summary {name}" if part == "summary" else name, []).append(numbers[-1])
            continue
        raise SeqmapError(f"cannot read OpenSTA {label} line: {line.strip()}")
    if closed != 2:
        raise SeqmapError(f"OpenSTA {label} path has {closed} rules below its table, expected 2")

    # Check that the rows agree with each other
    def one(key: str) -> float:
        found = times.get(key, [])
        if len(found) != 1:
            raise SeqmapError(f"OpenSTA {label} path has {len(found)} '{key.replace('summary ', '')}' lines")
        return found[0]

    slacks = [key for key in times if key.startswith("summary slack")]
    if len(slacks) != 1:
        raise SeqmapError(f"OpenSTA {label} path has {len(slacks)} kinds of slack line")
    arrival, required, slack = one("data arrival time"), one("data required time"), one(slacks[0])
    if not launch or launch[0].pin != f"{start}/CLK" or launch[0].cell != FLIP_FLOP:
        raise SeqmapError(f"OpenSTA {label} path does not start at {start}/CLK of a {FLIP_FLOP}")
    if kind == "reg2reg":
        if launch[-1].pin != f"{end_point}/D" or launch[-1].cell != FLIP_FLOP:
            raise SeqmapError(f"OpenSTA {label} path does not end at {end_point}/D of a {FLIP_FLOP}")
        if "library setup time" not in times:
            raise SeqmapError(f"OpenSTA {label} path to {end_point} has no library setup time")
        if [row.pin for row in capture] != [f"{end_point}/CLK"]:
            raise SeqmapError(f"OpenSTA {label} path is not captured at {end_point}/CLK")
    elif launch[-1].pin != end_point or launch[-1].cell != "out" or "output external delay" not in times:
        raise SeqmapError(f"OpenSTA {label} path does not end at output {end_point} with an external delay")
    for before, row in zip(launch, launch[1:]):
        if row.delay_ns is None:
            raise SeqmapError(f"OpenSTA {label} path gives no delay at {row.pin}")
        if abs(before.time_ns + row.delay_ns - row.time_ns) > 1.5e-5:
            raise SeqmapError(f"OpenSTA {label} path reaches {row.pin} at {row.time_ns:.5f} ns, not "
                              f"{before.time_ns:.5f} ns plus its delay {row.delay_ns:.5f} ns")
    summary = (one("summary data required time"), -one("summary data arrival time"))
    if not math.isclose(launch[-1].time_ns, arrival, abs_tol=1e-9) or summary != (required, arrival):
        raise SeqmapError(f"OpenSTA {label} path times disagree: last pin at {launch[-1].time_ns}, arrival "
                          f"{arrival}, summary {summary[0]} and {summary[1]}")
    if abs(required - arrival - slack) > 1.5e-5:
        raise SeqmapError(f"OpenSTA {label} slack {slack} is not required {required} less arrival {arrival}")
    for value in (arrival, required, slack):
        if not math.isfinite(value):
            raise SeqmapError(f"OpenSTA {label} path has a time that is not a number")
    if arrival <= 0:
        raise SeqmapError(f"OpenSTA {label} path arrives at {arrival} ns, not after the clock edge")
    if len(clock_slews["capture"]) != 1 or clock_slews["capture"][0] is None:
        raise SeqmapError(f"OpenSTA {label} path has no slew of its capturing clock edge")

    setup = -one("library setup time delay") * 1e-9 if kind == "reg2reg" else None
    output_delay = -one("output external delay delay") * 1e-9 if kind == "reg2out" else None
    return TimedPath(kind, start, end_point, fields["Path Group"][0], launch, arrival * 1e-9, required * 1e-9,
                     slack * 1e-9, setup, output_delay, clock_slews["capture"][0] * 1e-9)


def register_counts(text: str) -> dict[str, int]:
    match = re.search(r"^ugra_registers (\d+) clock_pins (\d+) data_pins (\d+)\s*$", text, re.M)
    if not match:
        raise SeqmapError("OpenSTA output has no register count line")
    return dict(zip(("registers", "clock_pins", "data_pins"), map(int, match.groups())))


def setup_on_d(library: Path) -> bool:
    """Whether the library's flip-flop has a setup_rising check on D against CLK."""
    try:
        cell = read_cell(library, FLIP_FLOP)
    except KeyError as error:
        raise SeqmapError(f"{library.name} holds no {FLIP_FLOP}") from error
    except (ValueError, OSError) as error:
        raise SeqmapError(f"cannot read {FLIP_FLOP} in {library.name}: {error}") from error
    checks = [arc for arc in cell.arcs if arc.pin == "D" and arc.timing_type == "setup_rising"]
    others = sorted({arc.related_pin for arc in checks} - {"CLK"})
    if others:
        raise SeqmapError(f"{FLIP_FLOP} in {library.name} has a setup check on D against {', '.join(others)}, "
                          f"not against CLK")
    return bool(checks)


def run_sta(library: Library, netlist_path: Path, workdir: Path, input_slew_s: float,
            output_load_f: float) -> tuple[dict[str, TimedPath], str]:
    """Time the mapped counter in OpenSTA."""
    require_tool("sta", SeqmapError)
    if not STA_SCRIPT.is_file():
        raise SeqmapError(f"missing {STA_SCRIPT}")
    script = workdir / "seqmap_run.tcl"
    script.write_text(
        f"set ugra_liberty {{{library.path.resolve()}}}\n"
        f"set ugra_netlist {{{netlist_path.resolve()}}}\n"
        f"set ugra_top {TOP}\n"
        f"set ugra_clock {CLOCK_PORT}\n"
        f"set ugra_input_slew_ns {input_slew_s * 1e9:.6g}\n"
        f"set ugra_output_load_pf {output_load_f * 1e12:.6g}\n"
        f"source {{{STA_SCRIPT}}}\n")
    run = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], workdir, STA_SEQMAP_LIMIT_S,
                   SeqmapError)
    text = run.stdout + run.stderr
    (workdir / "sta.log").write_text(text)
    return judge_sta(text, run.returncode), text


def judge_sta(text: str, returncode: int = 0) -> dict[str, TimedPath]:
    """Both paths of an OpenSTA run, or a failure that names what is wrong."""
    problems = tool_problems(text)
    if returncode != 0 or problems:
        raise SeqmapError(f"OpenSTA failed (exit {returncode}): {'; '.join(problems[:5]) or 'no message'}")
    counts = register_counts(text)
    if counts["registers"] != len(STATE) or counts["clock_pins"] != len(STATE):
        raise SeqmapError(f"OpenSTA finds {counts['registers']} registers with {counts['clock_pins']} clock pins, "
                          f"the counter has {len(STATE)}")
    if counts["data_pins"] != len(STATE):
        raise SeqmapError(f"OpenSTA finds {counts['data_pins']} register data pins among {counts['registers']} "
                          f"registers, though {FLIP_FLOP} has a setup check on D in the library")
    return {"reg2reg": parse_report(text, "reg2reg"), "reg2out": parse_report(text, "reg2out")}


# Setup time against the library

@dataclass
class SetupCheck:
    register: str
    edge: str
    clock_slew_s: float
    data_slew_s: float
    table_s: float
    reported_s: float
    allowed_s: float
    passed: bool

    def line(self) -> str:
        return (f"seqmap: setup time of {self.register} for a {self.edge} at D, OpenSTA {self.reported_s * 1e12:.2f} ps "
                f"against {self.table_s * 1e12:.2f} ps of the setup_rising {self.edge}_constraint table at CLK "
                f"{self.clock_slew_s * 1e12:.2f} ps and D {self.data_slew_s * 1e12:.2f} ps, allowed "
                f"{self.allowed_s * 1e12:.2f} ps")


def judge_setup(path: TimedPath, library: Path, relative: float = 0.005, absolute_s: float = 0.1e-12) -> SetupCheck:
    """OpenSTA's setup time of the register path against the library's table at the path's CLK and D slews."""
    data = path.launch[-1]
    if path.kind != "reg2reg" or path.setup_s is None:
        raise SeqmapError(f"the {KINDS[path.kind]} path has no library setup time to judge")
    if data.slew_ns is None or path.clock_slew_s is None:
        raise SeqmapError(f"OpenSTA {KINDS[path.kind]} path gives no slew at {data.pin} or its clock")
    edge = {"^": "rise", "v": "fall"}[data.edge]
    try:
        table = constraint_table(library, "setup_rising", edge)
        expected = table.at(path.clock_slew_s, data.slew_ns * 1e-9)
        _, allowed, passed = within_tolerance(path.setup_s, expected, relative, absolute_s)
    except PocvCheckError as error:
        raise SeqmapError(f"cannot judge the setup time of {path.end}: {error}") from error
    return SetupCheck(path.end, edge, path.clock_slew_s, data.slew_ns * 1e-9, expected, path.setup_s, allowed,
                      passed)


# Check

@dataclass
class SeqmapResult:
    library: Path
    mapper: str
    cells: dict[str, int]
    paths: dict[str, TimedPath]
    input_slew_s: float
    output_load_f: float
    setup: SetupCheck

    def lines(self) -> list[str]:
        return [path.line() for path in self.paths.values()] + [self.setup.line()]

    def summary(self) -> str:
        return (f"seqmap: PASS, {sum(self.cells.values())} cells, {KINDS['reg2reg']} and {KINDS['reg2out']} paths "
                f"timed, setup time as the library's table")


def check_seqmap(library: Path, workdir: Path, input_slew_s: float = 100e-12,
                 output_load_f: float = 5e-15) -> SeqmapResult:
    """Map the counter onto a written library with Yosys and time its register paths in OpenSTA."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lib = read_library(Path(library))
    if FLIP_FLOP not in lib.cells:
        print(f"seqmap: {lib.path.name} holds no {FLIP_FLOP}, dfflibmap will have no flip-flop", flush=True)

    print(f"seqmap: mapping {DESIGN.name} with {lib.path.name}", flush=True)
    netlist, netlist_path, mapper = map_counter(lib, workdir)
    cells: dict[str, int] = {}
    for instance in netlist.instances:
        cells[instance.cell] = cells.get(instance.cell, 0) + 1
    print(f"seqmap: {len(netlist.instances)} cells by dfflibmap and {mapper}: "
          + ", ".join(f"{count} {cell}" for cell, count in sorted(cells.items())), flush=True)

    # Refuse a register path that no setup check constrains
    if not setup_on_d(lib.path):
        raise SeqmapError(f"{FLIP_FLOP} in {lib.path.name} has no setup check on D, so the {KINDS['reg2reg']} "
                          "path cannot be timed")

    print(f"seqmap: timing in OpenSTA, slew {input_slew_s * 1e12:.1f} ps, output load "
          f"{output_load_f * 1e15:.2f} fF", flush=True)
    timed, _ = run_sta(lib, netlist_path, workdir, input_slew_s, output_load_f)
    setup = judge_setup(timed["reg2reg"], lib.path)
    print(setup.line(), flush=True)
    if not setup.passed:
        raise SeqmapError(f"OpenSTA's library setup time of {setup.register}, {setup.reported_s * 1e12:.2f} ps, "
                          f"differs from the setup_rising {setup.edge}_constraint table at the path's slews, "
                          f"{setup.table_s * 1e12:.2f} ps, by more than {setup.allowed_s * 1e12:.2f} ps")
    return SeqmapResult(lib.path, mapper, cells, timed, input_slew_s, output_load_f, setup)
