Kit LVS drops the dummy cells
=============================

The first run of ``make kit-lvs`` (the kit's own KLayout LVS deck on the
core) reported that the netlists do not match. The schematic side kept the
37 dummy cells, merged into one source and one cascode device, while the
layout side had none of them.

The kit's extractor drops a device whose terminals are all on one net, and
every terminal of a dummy cell is at VDD. The dummies are drawn, and in their
cells the kit's deck finds 338 PMOS gate regions, as many as the schematic
has PMOS devices, so nothing is missing from the layout.

The fix is in ``layout/cdl.py``, which writes the flat CDL for that deck. It
leaves out a device whose terminals are all on one net, as the extractor
does. The LVS of ``signoff run`` is unchanged, since netgen drops shorted
dummies on both sides.
