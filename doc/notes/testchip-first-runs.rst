Test chip stopped before its figures
====================================

The first runs of ``flow/testchip/run.sh`` on the macro as built today
stopped in the flow instead of printing figures, and two later runs printed
wrong ones. Each cause and its fix are given below.

The macro's LEF carries obstructions on TopMetal1 and TopMetal2 over its VDD
pin, so pdngen refused the macro grid with PDN-0006 and the flow stopped at
its power grid stage. ``flow/testchip/pdn.tcl`` now tries the grids with
``pdngen -check_only`` first and, where that fails, defines the core grid
alone, so the run goes on and reports the macro's supplies as unconnected.
A trial with a plain ``pdngen`` built the core grid twice once the flow ran
its own ``pdngen``, and channel repair then failed (PDN-0179).

With the core grid alone, the flow's final IR-drop analysis stopped on the
unconnected macro (PSM-0069) before the GDS merge. The test chip's
configuration leaves PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty, and
``flow/testchip/report.tcl`` runs ``check_power_grid`` on the final database
instead. The run fails if a supply check fails without naming the macro's
pin.

The code buffers were first marked dont-touch together with the IBIAS and
IOUT nets. ``global_connect`` skips dont-touch instances (ODB-0383), so the
buffers had no supply. Only the two analog nets are marked now.

Under ``signoff run`` the warning count read 7 on a clean run, because the
run folder ``build/signoff/dac6/`` put the name into every path that the
flow's picture step printed (GUI-0010). A warning now counts only where it
names the cell or one of its files, not a folder.
