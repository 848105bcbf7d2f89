An edge-keyed boost on VPB leaked through standby
=================================================

The wake-up attempts tried a boost that pulls VPB down when the reference
returns: an NMOS from VPB to VSS whose gate is lifted by the rising IBIAS
node through an NMOS capacitor and pulled back to VSS by a long NMOS gated by
IBIAS. In standby its gate sat within 1 mV of VSS, yet a boost sized for
about 1 uA drew 6.1 nA at tt and 121 nA at ff_hot, and one sized for the
44 pA that standby_output leaves at ff_hot still drew 203 pA there while
peaking at only 8 nA after the return (``doc/notes/wake-up-attempt-2.rst``
and ``doc/notes/wake-up-attempt-3.rst``). A first version with a
diode-connected pull-down, whose current the boost mirrors ten times, failed
the same way at tt: it drew 2 nA from VPB in standby, and once awake the
capacitor's gate current at IBIAS's operating point (1.2 nA for 36 um2 at tt
in a device deck), mirrored into VPB, raised full scale by 2.5 %.

Cause
-----

sg13_lv_nmos has a low threshold at ff and 70 C. In a scratch deck with one
2 um x 5 um device and its drain at the corner's supply, it leaked 5.5 nA at
VGS = 0 at ff_hot, 0.36 nA at tt and 26 pA at ss_cold, and carried 11.9 uA at
VGS = 0.6 V at ff_hot. That is a ratio of about 2000 between on and off,
while a boost that gives 1 uA and stays under 44 pA in standby needs about
25000 within IBIAS's swing of 0.6 to 0.7 V. The same leakage stays on once
the DAC is awake, and raised full scale at ff_hot by 15 % with the larger
boost. A MIM capacitor would not change this, since the leakage is the
boost's own.

The coupling also costs the node it is taken from. An NMOS capacitor from
IBIAS is in depletion at IBIAS's standby level (0.07 to 0.19 V), so it
lifted the boost gate by only 0.2 V, and its gate and the pull-down's added
13 to 41 um2 to IBIAS, whose own settling sets the tail of the wake-up. IBIAS
then settled 1.0 to 1.4 us later, more than the boost gained on VPB.

Fix
---

No boost is kept on VPB. A boost into IBIAS would need VDD, which the input
mirror does not have, and a new port on it was not taken. The wake-up row
is marked out of reach in ``signoff/bectil.toml`` with the three attempts'
records, and the shorter cascode gate sink of attempt 3 is kept.
