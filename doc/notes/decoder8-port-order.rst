8-bit decoder, port order of its gate netlist
=============================================

The decoder's schematic is the gate netlist that OpenROAD's ``write_cdl``
writes from the routed block. Its subcircuit lists the ports sorted by name
with the supplies last (``D4 D5 D6 D7 T0 T1 T10 ... T9 VSS VDD``), not in the
order of ``rtl/thermometer.sv`` nor in the order that ``circuits/dac8.spice``
first connected (``VDD VSS D4 ... T14``). SPICE connects by position, so
that instance would have put VDD on D4 and the segment lines out of order.

The instance in ``circuits/dac8.spice`` now follows the netlist's order, and
``flow/decoder8/netlist.py`` stops the build when the two orders differ.
