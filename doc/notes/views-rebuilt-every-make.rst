Views rebuilt on every make call
================================

Two make targets started side by side on one clone (``make reference-range``
and ``make datasheet-runs`` at commit ffb1794) both rebuilt the macro's views,
and the second stopped with ``SIGNOFF ERROR: another run is using
build/views/pincap``. The views had not changed.

Cause
-----

``make all`` runs the array generators, which rewrote
``circuits/source_array.spice`` and ``source_array8.spice`` on every call.
The views list the schematic files among their inputs, so each new time
stamp made every target that depends on ``all`` rerun the three pincap
simulations, about 35 s each.

Fix
---

The generators now leave a netlist untouched when its text is unchanged
(``write`` in ``circuits/gen_source_array.py``), so a second ``make all``
rebuilds nothing. The record runs of ffb1794 were then run one after the
other, and ``make reference-range`` was run again on its own.
