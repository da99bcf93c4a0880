"""cideq_buf_1: non-inverting buffer A -> Y, two minimum inverters (tapless).

  stage 1   MN0 A X-VSS, MP0 A X-VDD     (0.70 / 1.00 µm, one finger each)
  stage 2   MN1 X Y-VSS, MP1 X Y-VDD     (0.70 / 1.00 µm, one finger each)

Both stages are the template's band widths (tall.nmos_w / tall.pmos_w), so A loads its driver
as cideq_inv_1 does and Y drives as cideq_inv_1 does.  Columns, left to right:
  stage 1:  VSS/VDD | A | X        (A's pad stubbed left over the supply column)
  stage 2:  VSS/VDD | X | Y        (X's pad likewise, on its own Activ; X reaches it in Metal1)
Each stage is cideq.cell.inverter_stage; the two pads and the X wire run on Metal1 track 5,
in the gap between the bands, where supply columns have stopped.
"""
from cideq.cell import buffer_cell

CELL = "cideq_buf_1"
PINS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
SITES = 5
FINGERS = (1, 1)            # stage 1, stage 2


def draw(t):
    return buffer_cell(t, CELL, SITES, FINGERS)
