Serial load register flow stopped in the power grid
===================================================

The first run of ``flow/run.sh`` through the kit's stock OpenROAD flow
stopped in the power grid step with PDN-0185. The floorplan was sized from
the cell area alone (22 registers and their logic, about 2,100 um2), and the
core was then too narrow for the platform's TopMetal straps, whose pitch the
stock grid fixes.

The fix is a fixed floorplan in ``flow/config.mk``: a 140 um square die with
a 100 um square core. The cells fill about a fifth of it, and the rest is
filler. With it the flow routes with no violation and closes timing at both
Liberty corners (``signoff sim signoff/bectil.toml flow --corner tt``).
