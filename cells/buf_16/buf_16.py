"""cideq_buf_16: non-inverting clock buffer A -> Y with a 16x output stage (tapless).

  stage 1   MN0 A X-VSS, MP0 A X-VDD     4 fingers: 2.80 / 4.00 µm
  stage 2   MN1 X Y-VSS, MP1 X Y-VDD     16 fingers: 11.20 / 16.00 µm (16x cideq_inv_1)

The block's output driver: the div16 spec puts 50 fF on clk_div2 and 70 fF on clk_div16 with
a 75 ps max_transition, which cideq_buf_4 cannot reach at ss 1.08 V 125 °C (134 ps into
70 fF; with three stage-1 fingers eight output fingers gave 77 ps and ten 67 ps).  Sixteen
output fingers keep the margin for the route's own capacitance; four stage-1 fingers make
stage 1 an FO4 into the output stage (A = four cideq_inv_1 inputs, as cideq_buf_4's output
stage drives).  Every finger is the template's band width (tall.nmos_w, tall.pmos_w); the
drive comes from parallel fingers on shared diffusion, as in cideq_buf_4.
Columns: stage 1 then stage 2, each cideq.cell.inverter_stage (supply | gate | drain | gate |
supply ...); pads, the X wire and the pin bars on Metal1 track 5, in the gap between the bands.
"""
from cideq.cell import buffer_cell

CELL = "cideq_buf_16"
PINS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
SITES = 24
FINGERS = (4, 16)           # stage 1, stage 2


def draw(t):
    return buffer_cell(t, CELL, SITES, FINGERS)
