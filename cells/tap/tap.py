"""cideq_tap: one site with a ptap under VSS and an ntap under VDD (the row's well ties)."""
from cideq.cell import CellDraw

CELL = "cideq_tap"
PINS = {"VDD": "inout", "VSS": "inout"}


def draw(t):
    c = CellDraw(CELL, 1, t)
    c.wells()
    c.ptap_strip()
    c.ntap_strip()
    c.rails()
    return c
