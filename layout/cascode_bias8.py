# Bectil 8-bit cascode bias layout

from cascode_bias import build

# Draw the 80 replica units as the 8-bit array's unit, with its 0.5 um cascode
build("cascode_bias8", "circuits/cascode_bias8.spice", "build/layout/cascode_bias8.gds",
      columns=10, rows=8, cascode_width=0.5)
