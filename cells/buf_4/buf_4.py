"""cideq_buf_4: non-inverting clock buffer A -> Y with a 4x output stage (tapless).

  stage 1   MN0 A X-VSS, MP0 A X-VDD     2 fingers: 1.40 / 2.00 µm
  stage 2   MN1 X Y-VSS, MP1 X Y-VDD     4 fingers: 2.80 / 4.00 µm (4x cideq_inv_1)

Every finger is the template's band width (tall.nmos_w 0.70, tall.pmos_w 1.00); the drive
comes from parallel fingers on shared diffusion.  The output stage is four cideq_inv_1 in
parallel: 4x drive of cideq_buf_1.  The first stage has two fingers: drawn with one, two
and three (this generator, FINGERS), Magic-extracted, A driven by one extracted cideq_inv_1
from a 20 ps edge, Y into 70 fF (tests/test_cells_buf_tie.py's bench), the delay from that
edge to Y was, Y rise/fall:
  tt 1.2 V 27 °C    one 145/142 ps   two 137/122 ps   three 143/123 ps
  ss 1.08 V 125 °C  one 228/224 ps   two 214/194 ps   three 223/197 ps
Two fingers make stage 1 an FO2 into the output stage and keep A at two inverter inputs.
The output's 20-80 % slew into 70 fF at ss 125 °C is 134 ps (rise), over the block's 75 ps
(tests/unmet.csv): the PMOS fingers set it; with three stage-1 fingers, eight output
fingers gave 77 ps and ten 67 ps.
Columns, left to right:
  stage 1:  VSS/VDD | A | X | A | VSS/VDD                (A's pad over the first supply column)
  stage 2:  VSS/VDD | X | Y | X | VSS/VDD | X | Y | X | VSS/VDD   (own Activ, X's pad likewise)
Each stage is cideq.cell.inverter_stage; pads, the X wire and the Y strap run on Metal1
track 5, in the gap between the bands.
"""
from cideq.cell import buffer_cell

CELL = "cideq_buf_4"
PINS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
SITES = 9
FINGERS = (2, 4)            # stage 1, stage 2


def draw(t):
    return buffer_cell(t, CELL, SITES, FINGERS)
