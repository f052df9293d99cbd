# Writes a GDS of two TopMetal2 lines 100 um long, side by side, for the TM2.bR check.
#   klayout -b -r tests/cases/tm2_lines.py -rd out=FILE -rd left=WIDTH -rd right=WIDTH -rd gap=SPACE   (um)
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tm2_lines")
metal = layout.layer(134, 0)
a, b, s = float(left), float(right), float(gap)  # noqa: F821 (set by -rd)
top.shapes(metal).insert(pya.DBox(0, 0, a, 100))
top.shapes(metal).insert(pya.DBox(a + s, 0, a + s + b, 100))
layout.write(out)  # noqa: F821
