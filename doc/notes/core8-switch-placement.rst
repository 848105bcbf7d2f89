8-bit core, first placement of the switch strips
================================================

The first cut of ``layout/core8.py`` stopped before drawing with
``core8: error: no place in tier 0 for the strip of A2``. It placed the
switch strips as the 6-bit core does, each dropping its bus onto one of its
own column slots, and put the five binary strips side by side in one tier.
The binary lines run only in the two columns of their pair, 28.8 um apart,
so at most two of the five strips can reach a column slot of their own, and
the placer ran out of room on the third.

A drop may land anywhere under its strip, provided that its Metal3 run stays
0.5 um clear of every other net's run that it overlaps. The placer now takes
a drop on the line's own column slot where one is free, else the free point
nearest the strip's middle, and the script checks every pair of Metal3 runs
before it writes the GDS.

The next cut drew a core 71.95 um wide, because the seven 44.5 um segment
strips sit one to a tier and every driver must clear the others by 0.5 um,
which stepped the strips 2.95 um to the right from tier to tier. Two changes
brought the width down to that of the array with its bias straps
(62.80 um, 18,407 um2):

- The first strip of a tier may take its driver under its left end, which
  the gate bars of the shared strip primitive now allow.
- Bit 4 has a tier of its own, so that the drivers of bits 0 to 3 sit in the
  middle of the row, clear of the segments' drivers at both ends.

``signoff run signoff/core8.toml --only drc,lvs,pex`` passed on both cuts
(720 devices and 18 ports matched).

Those cuts drew the 2 um x 10 um unit. With the 1.5 um x 7.5 um unit
(``doc/notes/powerup8-unit-gate-area.rst``) the rows are 10.5 um apart, and
the core is 62.80 x 248.10 um (15,581 um2) with the same switch placement,
as ``layout/core8.py`` prints it at commit 9560543.
