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


def read_rows(path: Path) -> list[dict]:
    """Rows of netlist, start port, end pin and net, the port's edge, the output load and a listed miss."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = []
    for number, row in enumerate(csv.DictReader(lines), start=2):
        if set(row) != {"netlist", "from", "pin", "net", "edge", "output_load_ff", "miss"} or None in row.values():
            raise ValueError(f"{path.name} row {number}: expected netlist, from, pin, net, edge, output_load_ff, miss")
        if row["edge"] not in ("rise", "fall"):
            raise ValueError(f"{path.name} row {number}: edge {row['edge']!r} is neither rise nor fall")
        try:
            load = float(row["output_load_ff"]) * 1e-15
        except ValueError as error:
            raise ValueError(f"{path.name} row {number}: {error}") from error
        if not load >= 0 or not (CASES / "paths" / row["netlist"]).is_file():
            raise ValueError(f"{path.name} row {number}: no netlist {row['netlist']} or a negative load")
        rows.append({**row, "output_load_f": load, "miss": row["miss"].strip()})
    if not rows:
        raise ValueError(f"{path.name} holds no path")
    return rows


def sta_arrivals(library: Path, netlist: Path, top: str, start: str, pin: str, load_f: float,
                 workdir: Path) -> dict[str, tuple[float, str]]:
    """OpenSTA's data arrival time at the pin, and the pin's edge, for each edge of the start port."""
    text = sta_output(SCRIPT, {
        "liberty": f"{{{library.resolve()}}}",
        "netlist": f"{{{netlist.resolve()}}}",
        "top": top,
        "input_slew_ns": f"{INPUT_SLEW_S * 1e9:.6g}",
        "output_load_pf": f"{load_f * 1e12:.6g}",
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
        sta = sta_arrivals(ROOT / LIBRARIES[0], CASES / "paths" / row["netlist"], netlist.module, row["from"],
                           row["pin"], row["output_load_f"], workdir)
        arrival, end_edge = sta[row["edge"]]
        path = StaPath(row["from"], row["edge"], row["net"], end_edge, [], arrival)
        side = {bit: False for bit in netlist.inputs if bit != row["from"]}
        deck = workdir / "path.sp"
        settings = write_deck(netlist, library, path, side, CASES, INPUT_SLEW_S, row["output_load_f"], deck)
        print(f"{row_id(row)}: ngspice on {netlist.module}, {len(netlist.instances)} cells", flush=True)
        delays[row_id(row)] = run_spice(deck, end_edge, settings)[0]
    return delays


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("row", [marked(row) for row in PATH_ROWS])
def test_short_path_against_ngspice(spice_delays, library, row, tmp_path):
    spice = spice_delays[row_id(row)]
    sta = sta_arrivals(ROOT / library, CASES / "paths" / row["netlist"],
                       parse_netlist((CASES / "paths" / row["netlist"]).read_text()).module, row["from"], row["pin"],
                       row["output_load_f"], tmp_path)[row["edge"]][0]
    error = (sta - spice) / spice
    print(f"{library} {row_id(row)} to {row['pin']}: OpenSTA {sta * 1e12:.2f} ps, ngspice {spice * 1e12:.2f} ps, "
          f"error {error * 100:+.2f}% against {BOUND * 100:.0f}%")
    assert abs(error) <= BOUND


# The row file

@pytest.mark.parametrize("text, message", [
    ("short_d.v,IN,U11/D,n10,rise", "expected netlist"),
    ("short_d.v,IN,U11/D,n10,up,5,", "neither rise nor fall"),
    ("short_d.v,IN,U11/D,n10,rise,five,", "could not convert"),
    ("nonet.v,IN,U11/D,n10,rise,5,", "no netlist"),
])
def test_garbled_row_fails(tmp_path, text, message):
    path = tmp_path / "rows.csv"
    path.write_text(f"netlist,from,pin,net,edge,output_load_ff,miss\n{text}\n")
    with pytest.raises(ValueError, match=message):
        read_rows(path)


def test_rows_hold_both_edges_of_the_one_stage_path_and_the_chain():
    assert {row_id(row) for row in PATH_ROWS} >= {"short_d-IN-rise", "short_d-IN-fall", "chain_d-IN-rise",
                                                  "chain_d-IN-fall"}
