Kit LVS drops the dummy cells
=============================

The first run of ``make kit-lvs`` (the kit's own KLayout LVS deck on the
core) reported that the netlists do not match. The schematic side kept the
37 dummy cells, merged into one source and one cascode device, while the
layout side had none of them.

Every terminal of a dummy cell is at VDD, and the kit's extractor does not
report such a device: with ``--no_simplify`` its extracted netlist holds 276
devices, the 126 units' devices, the 126 switch fingers and the 24 driver
devices, and none of the dummies. The dummies are drawn. A count of GatPoly
over P+ Activ in the core's GDS with KLayout's Python module finds 338 PMOS
gate regions, as many as the schematic's PMOS devices and switch fingers.

The fix is in ``layout/cdl.py``, which writes the flat CDL for that deck. It
leaves out a device whose terminals are all on one net, as the extractor
does, and the deck then reports that the netlists match. The LVS of
``signoff run`` reads the full schematic, since netgen drops shorted dummies
on both sides.
