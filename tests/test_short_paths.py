"""Short paths of the written libraries against ngspice"""

import csv
import re
from pathlib import Path

import pytest

from ugra.checks.paths import (PathCheckError, StaPath, parse_netlist, read_library, run_spice, sta_output,
                               write_deck)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ROWS = CASES / "short_paths.csv"
SCRIPT = ROOT / "sta" / "short_path.tcl"
LIBRARIES = ("lib/ugra_tt.lib", "lib/ugra_ci.lib")
INPUT_SLEW_S = 100e-12
BOUND = 0.10


COLUMNS = ("netlist", "from", "pin", "net", "edge", "output_load_ff", "high", "net_load_ff", "miss")


def read_net_loads(text: str, nets: set[str]) -> dict[str, float]:
    """Net and load in farads of each net:ff pair, the pairs separated by spaces."""
    loads = {}
    for pair in text.split():
        net, colon, value = pair.partition(":")
        if not colon or net not in nets or net in loads:
            raise ValueError(f"net load {pair!r} names no net of the netlist, or one already loaded")
        try:
            load = float(value) * 1e-15
        except ValueError as error:
            raise ValueError(f"net load {pair!r}: {error}") from error
        if not load > 0:
            raise ValueError(f"net load {pair!r} is not a positive capacitance")
        loads[net] = load
    return loads


def read_rows(path: Path) -> list[dict]:
    """Rows of netlist, start port, end pin and net, the port's edge, the output load, the inputs held high,
    the wire loads and a listed miss."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = []
    for number, row in enumerate(csv.DictReader(lines), start=2):
        if set(row) != set(COLUMNS) or None in row.values():
            raise ValueError(f"{path.name} row {number}: expected {', '.join(COLUMNS)}")
        if row["edge"] not in ("rise", "fall"):
            raise ValueError(f"{path.name} row {number}: edge {row['edge']!r} is neither rise nor fall")
        try:
            load = float(row["output_load_ff"]) * 1e-15
        except ValueError as error:
            raise ValueError(f"{path.name} row {number}: {error}") from error
        if not load >= 0 or not (CASES / "paths" / row["netlist"]).is_file():
            raise ValueError(f"{path.name} row {number}: no netlist {row['netlist']} or a negative load")

        # Check the held inputs and loaded nets against the netlist
        netlist = parse_netlist((CASES / "paths" / row["netlist"]).read_text())
        high = row["high"].split()
        if row["from"] not in netlist.inputs or len(set(high)) != len(high) \
                or not set(high) <= set(netlist.inputs) - {row["from"]}:
            raise ValueError(f"{path.name} row {number}: inputs held high {row['high']!r} are not side inputs "
                             f"of {netlist.module}")
        nets = {net for instance in netlist.instances for net in instance.pins.values()}
        try:
            net_loads = read_net_loads(row["net_load_ff"], nets)
        except ValueError as error:
            raise ValueError(f"{path.name} row {number}: {error}") from error
        rows.append({**row, "output_load_f": load, "high": high, "net_loads_f": net_loads,
                     "miss": row["miss"].strip()})
    if not rows:
        raise ValueError(f"{path.name} holds no path")
    return rows


def sta_arrivals(library: Path, row: dict, workdir: Path) -> dict[str, tuple[float, str]]:
    """OpenSTA's data arrival time at the row's pin, and the pin's edge, for each edge of its start port."""
    netlist = CASES / "paths" / row["netlist"]
    start, pin = row["from"], row["pin"]
    net_loads = " ".join(f"{net} {load_f * 1e12:.6g}" for net, load_f in row["net_loads_f"].items())
    text = sta_output(SCRIPT, {
        "liberty": f"{{{library.resolve()}}}",
        "netlist": f"{{{netlist.resolve()}}}",
        "top": parse_netlist(netlist.read_text()).module,
        "input_slew_ns": f"{INPUT_SLEW_S * 1e9:.6g}",
        "output_load_pf": f"{row['output_load_f'] * 1e12:.6g}",
        "high": f"{{{' '.join(row['high'])}}}",
        "net_loads": f"{{{net_loads}}}",
        "from": start,
        "to": pin,
    }, workdir)
    arrivals = {}
    for edge in ("rise", "fall"):
        section = re.search(rf"ugra_{edge}_begin\n(.*?)ugra_{edge}_end", text, re.S)
        found = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", section.group(1), re.M) if section else []
        ends = re.findall(rf"^\s*(?:-?\d+\.\d+\s+)+([\^v])\s+{re.escape(pin)}\s+\(", section.group(1),
                          re.M) if section else []
        if len(found) != 1 or len(ends) != 1 or f"{start} (in)" not in section.group(1):
            raise PathCheckError(f"OpenSTA reported no single {edge} path from {start} to {pin}")
        arrivals[edge] = (float(found[0]) * 1e-9, "rise" if ends[0] == "^" else "fall")
    return arrivals


def row_id(row: dict) -> str:
    return f"{Path(row['netlist']).stem}-{row['from']}-{row['edge']}"


def marked(row: dict):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {row['miss']}")] if row["miss"] else []
    return pytest.param(row, marks=marks, id=row_id(row))


PATH_ROWS = read_rows(ROWS)


@pytest.fixture(scope="module")
def spice_delays(tmp_path_factory):
    """Each row's delay from the port's 50% point to the net's in ngspice, on the plain netlists."""
    library = read_library(ROOT / LIBRARIES[0])
    delays = {}
    for row in PATH_ROWS:
        netlist = parse_netlist((CASES / "paths" / row["netlist"]).read_text())
        workdir = tmp_path_factory.mktemp(row_id(row))
        arrival, end_edge = sta_arrivals(ROOT / LIBRARIES[0], row, workdir)[row["edge"]]
        path = StaPath(row["from"], row["edge"], row["net"], end_edge, [], arrival)
        side = {bit: bit in row["high"] for bit in netlist.inputs if bit != row["from"]}
        deck = workdir / "path.sp"
        settings = write_deck(netlist, library, path, side, CASES, INPUT_SLEW_S, row["output_load_f"], deck,
                              row["net_loads_f"])
        print(f"{row_id(row)}: ngspice on {netlist.module}, {len(netlist.instances)} cells, held high "
              f"{' '.join(row['high']) or 'none'}, {len(row['net_loads_f'])} wire loads", flush=True)
        delays[row_id(row)] = run_spice(deck, end_edge, settings)[0]
    return delays


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("row", [marked(row) for row in PATH_ROWS])
def test_short_path_against_ngspice(spice_delays, library, row, tmp_path):
    spice = spice_delays[row_id(row)]
    sta = sta_arrivals(ROOT / library, row, tmp_path)[row["edge"]][0]
    error = (sta - spice) / spice
    print(f"{library} {row_id(row)} to {row['pin']}: OpenSTA {sta * 1e12:.2f} ps, ngspice {spice * 1e12:.2f} ps, "
          f"error {error * 100:+.2f}% against {BOUND * 100:.0f}%")
    assert abs(error) <= BOUND


# The row file

@pytest.mark.parametrize("text, message", [
    ("short_d.v,IN,U11/D,n10,rise,5,,", "expected netlist"),
    ("short_d.v,IN,U11/D,n10,up,5,,,", "neither rise nor fall"),
    ("short_d.v,IN,U11/D,n10,rise,five,,,", "could not convert"),
    ("nonet.v,IN,U11/D,n10,rise,5,,,", "no netlist"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,C,n1:15,", "not side inputs"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,IN,n1:15,", "not side inputs"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B B,n1:15,", "not side inputs"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B,n9:15,", "names no net"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B,n1=15,", "names no net"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B,n1:15 n1:15,", "already loaded"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B,n1:fifteen,", "could not convert"),
    ("nand_chain_d.v,IN,U9/D,n8,rise,5,B,n1:-15,", "not a positive capacitance"),
])
def test_garbled_row_fails(tmp_path, text, message):
    path = tmp_path / "rows.csv"
    path.write_text(f"{','.join(COLUMNS)}\n{text}\n")
    with pytest.raises(ValueError, match=message):
        read_rows(path)


def test_loaded_row_reads_its_held_inputs_and_wire_loads(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text(f"{','.join(COLUMNS)}\nnand_chain_d.v,IN,U9/D,n8,fall,5,B,n1:15 n3:15,\n")
    (row,) = read_rows(path)
    assert row["high"] == ["B"]
    assert row["net_loads_f"] == pytest.approx({"n1": 15e-15, "n3": 15e-15})


def test_rows_hold_both_edges_of_the_one_stage_path_the_chain_and_the_loaded_chain():
    assert {row_id(row) for row in PATH_ROWS} >= {"short_d-IN-rise", "short_d-IN-fall", "chain_d-IN-rise",
                                                  "chain_d-IN-fall", "nand_chain_d-IN-rise",
                                                  "nand_chain_d-IN-fall"}
