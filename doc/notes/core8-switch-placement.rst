8-bit core, placement of the switch strips
==========================================

Five binary bits and 7 segments
-------------------------------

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

Four binary bits and 15 segments
--------------------------------

With 4 binary bits and 15 segments of 16 units the core has 19 switch pairs.
The placer above, given the four binary strips in one tier and the segments
two to a tier, drew a core 73.24 um wide. Each 22.42 um segment strip was
moved right until its driver cleared the others by 2.92 um, and the driver
inputs came out in no useful order (T0 T2 T4 D3 T12 D2 D1 D0 T6 T8 and so on),
which a decoder facing the core would have to cross.

The placer now works from the driver row. The inputs are set along the
bottom edge in a fixed order, T0 to T14 and then D3 to D0, at least 2.6 um
apart, and each driver takes the first point where its strip can land both
gate vias. A gate via may sit inside its strip, on the gate bar between two
contacts and 0.2 um clear of them, so the strips no longer move for their
drivers. The left segment strips stay at x = 0 and the right ones at
24.82 um, and only the binary strips, at the right end of the four upper
tiers, slide right to meet their drivers. The buses then drop to their
strips on free points chosen after every gate line is known.

``layout/core8.py`` at commit 26eb3a0 prints a core of 62.80 x 247.00 um
(15,512 um2), as wide as the array with its bias straps, with eight tiers
and the driver inputs at these x positions (um):

.. list-table::
   :header-rows: 1

   * - Input
     - T0
     - T1
     - T2
     - T3
     - T4
     - T5
     - T6
     - T7
     - T8
     - T9
   * - x
     - 0.14
     - 2.75
     - 5.34
     - 7.95
     - 10.54
     - 13.29
     - 16.05
     - 18.81
     - 24.67
     - 27.27

.. list-table::
   :header-rows: 1

   * - Input
     - T10
     - T11
     - T12
     - T13
     - T14
     - D3
     - D2
     - D1
     - D0
   * - x
     - 29.87
     - 32.59
     - 35.34
     - 38.11
     - 40.87
     - 43.47
     - 49.48
     - 52.09
     - 54.69

``signoff run signoff/core8.toml --only drc,lvs,pex`` passed at that commit
(762 devices and 25 ports matched), and so did the kit's KLayout LVS and the
project's own rule measurement (``make kit-lvs``, ``make kit-rules``).
