"""cideq_fill_1: one empty site that carries the rails, NWell and pSD band across a gap."""
from cideq.cell import CellDraw

CELL = "cideq_fill_1"
PINS = {"VDD": "inout", "VSS": "inout"}


def draw(t):
    c = CellDraw(CELL, 1, t)
    c.wells()
    c.rails()
    return c
