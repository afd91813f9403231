"""Bench of a cell"""

from ugra.kit import libheader
from ugra.kit.kit import Kit
from ugra.measure.clock_to_output import clock_cell
from ugra.measure.combinational import combinational_cell
from ugra.spice.runs import CellSetup


def setup_cell(kit: Kit, cell_name: str) -> CellSetup:
    """The cell's arcs on the kit's grid, on the flip-flop bench when the cell has a rising_edge arc."""
    header = libheader.read_header(kit.tt_liberty)
    info = libheader.read_cell(kit.tt_liberty, cell_name)
    if any(arc.timing_type == "rising_edge" for arc in info.arcs):
        return clock_cell(kit, cell_name, header, info)
    return combinational_cell(kit, cell_name, header, info)
