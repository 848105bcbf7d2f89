Gate-level bench could not take the routed delays
=================================================

The logic bench was first run on the routed netlist with delays from the
flow. OpenSTA wrote an SDF file of the final layout at the slow corner, and
Icarus compiled the netlist with ``-gspecify`` and read the file through
``$sdf_annotate``. Icarus rejected the file. Its SDF reader splits instance
names at the hierarchy divider, and the flow keeps the RTL's names as
escaped identifiers (``load\.code\[2\]\$_DFFE_PN0P_``), so every register
and most interconnect entries failed with "Submodule load in port path not
found" and the reader stopped on a syntax error. The same happened with the
divider set to a dot. That first run was a scratch run and is not kept.

The gate-level bench therefore runs with the kit's own cell models, whose
delays and timing checks are all zero, and checks the function of the routed
netlist. Timing stays with the flow's analysis, which times every port
window of the datasheet at both Liberty corners. The zero-delay run passed
its 673 checks in the flow bench at dc2d638, and a netlist with one
``sg13g2_a21oi_1`` swapped for an ``sg13g2_o21ai_1`` gave 600 failures.
