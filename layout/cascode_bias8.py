# Bectil 8-bit cascode bias layout

from cascode_bias import build
from draw import UNIT8_CASCODE, UNIT8_SOURCE

# Draw the 80 replica units as the 8-bit array's unit, and the 40 dummies that the netlist lists
build("cascode_bias8", "circuits/cascode_bias8.spice", "build/layout/cascode_bias8.gds",
      columns=10, rows=8, cascode_width=UNIT8_CASCODE[0], source=UNIT8_SOURCE, dummies=True)
