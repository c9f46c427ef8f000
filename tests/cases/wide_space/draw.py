"""Lines beside wide lines, for scripts/wide_metal_space.py: klayout -b -rd out=OUT.gds -r draw.py

Each group sits 40 um from the last on its own layer. Reported: the Metal3 gap of 0.21 um
between 2.25 um bars over 18 um (M3.e), the Metal1 gap of 0.21 um beside a 0.35 um line
(M1.e), and the Metal2 gap of 0.5 um between 12 um plates over 15 um (M2.f). Not reported:
0.24 um between the same Metal3 bars, 0.21 um between two 0.3 um Metal3 lines, and
0.21 um between Metal3 bars that run side by side for only 0.9 um.
"""

import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cases")
METAL1, METAL2, METAL3 = (layout.layer(number, 0) for number in (8, 10, 30))


def box(layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


# M3.e: 0.21 um between wide bars (reported), then 0.24 um (clean)
box(METAL3, 0, 0, 18, 2.25)
box(METAL3, 0, 2.46, 18, 4.71)
box(METAL3, 0, 10, 18, 12.25)
box(METAL3, 0, 12.49, 18, 14.74)
# two 0.3 um lines 0.21 um apart: neither is wide (clean)
box(METAL3, 40, 0, 58, 0.3)
box(METAL3, 40, 0.51, 58, 0.81)
# wide bars 0.21 um apart over a run of 0.9 um (clean)
box(METAL3, 80, 0, 82, 2.25)
box(METAL3, 81.1, 2.46, 83.1, 4.71)
# M1.e: a 0.35 um line beside a 0.2 um line, 0.21 um apart over 10 um (reported)
box(METAL1, 120, 0, 130, 0.35)
box(METAL1, 120, 0.56, 130, 0.76)
# M2.f: 12 um plates 0.5 um apart over 15 um (reported)
box(METAL2, 160, 0, 175, 12)
box(METAL2, 160, 12.5, 175, 24.5)
layout.write(out)
