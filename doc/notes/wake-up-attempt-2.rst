Wake-up attempt 2: a VPB boost keyed on the reference's return
===============================================================

This attempt aims at the second cause, VPB slewing its 83 gates on a net
discharge current that peaks near 0.7 uA. A boost on VPB cannot be keyed to
VPB's level, because VPB sits about 0.23 V above its operating point all
through standby. It must fire when the reference returns and end by itself,
and in standby it may draw only about 44 pA at ff_hot, since every nA taken
from VPB appears 3.15 times at IOUT and standby_output has 0.16 nA of margin
there.

Change
------

Three groups of sg13_lv_nmos were added to the input mirror of attempt 1,
where IBIAS, VPB and VSS all meet:

- a coupling capacitor, one 3 um x 3 um device with its gate on IBIAS and its
  source and drain on the boost gate node;
- a pull-down, eight 0.4 um x 10 um segments in series from the boost gate
  node to VSS with their gates on IBIAS, which hold the node at VSS once
  IBIAS is up and end the pulse;
- the boost, one 10 um x 0.5 um device from VPB to VSS with its gate on the
  boost gate node.

When the reference returns, IBIAS rises by 0.6 to 0.7 V, the capacitor lifts
the boost gate, and the boost pulls VPB down until the pull-down discharges
the gate. The sizes aim at about 1 uA of boost at tt.

Results
-------

The boost was not drawn. The figures come from a scratch deck: the standby
deck that ``signoff sim signoff/bectil.toml standby --corner C`` writes for
the macro of attempt 1 extracted from build/layout, with the three groups
added by hand inside the extracted dac6 subcircuit and a 0 V source in
series with the boost's drain, run through ngspice with the same models,
options and settling logic. On the unchanged netlist that deck repeats the
bench's figures exactly. The boost's current is the average through that
source from 8 to 10 us, in pA.

========================================= ======= ======= =======
Boost on VPB, five-segment sink           tt      ss_cold ff_hot
========================================= ======= ======= =======
wake-up (``wake_us``, the output)         5.95    5.93    7.05
VPB (``vpb_wake_us``)                     5.30    5.05    5.79
VPC (``vpc_wake_us``)                     5.18    4.72    4.94
IBIAS (``ibias_wake_us``)                 5.68    5.14    6.40
standby supply (``i_supply_standby_na``)  32.1    6.02    469
standby output (``iout_standby_na``)      22.8    3.59    330
boost in standby (``i_boost_standby_pa``) 6110    214     121000
boost peak after the return, uA           3.35    0.25    17.8
boost gate peak, V                        0.21    0.20    0.22
full scale 30 us after the return, uA     3.165   3.147   3.582
========================================= ======= ======= =======

The boost is 3.35 uA at its peak at tt but only 0.25 uA at ss_cold, because
the coupling capacitor sits in depletion at IBIAS's standby level (0.07 to
0.19 V) and lifts the boost gate by only 0.2 V. Wake-up got worse at every
corner. The capacitor and the pull-down add about 41 um2 of gate to IBIAS,
which slows IBIAS by 1.2 to 1.4 us, and IBIAS sets the tail that VPB and the
output follow. In standby the boost conducts 6.1 nA at tt and 121 nA at
ff_hot with its gate within 1 mV of VSS, because an sg13_lv_nmos at
VGS = 0 leaks about 0.3 nA per square at tt and 6 nA at ff_hot, and this one
is 20 squares (``doc/notes/wake-up-boost-leakage.rst``).
The same leakage stays on once the DAC is awake, so full scale at ff_hot
rises by 15 %.

Other rows
----------

The standby supply and standby output rows fail at tt and ff_hot, and the
full-scale row would fail at ff_hot. No other bench was run on this version,
and the design was not kept.
