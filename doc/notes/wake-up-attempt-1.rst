Wake-up attempt 1: a shorter cascode gate sink
==============================================

Wake-up after the reference returns is set by two causes in series. The
IBIAS node holds the gates of all three mirror legs on the diode's gm of
about 4 uS, and VPB only starts to fall once IBIAS passes the sinks'
threshold, then slews its 83 gates. The diode and the replica sink must keep
their 1.5 um segments, so this attempt takes gate charge off IBIAS through
the one leg that may give it up, the cascode gate sink.

Change
------

The cascode gate sink went from eight 0.75 um x 10 um segments to five
0.48 um x 10 um segments, which cuts the gate area on IBIAS from 300 to
264 um2. The narrower segments carry less current per square, so W/L is 2 %
above the old one. In a DC deck of the diode and the sink at 1 uA, with the
sink's drain at VPC's operating point, the sink carried 0.480 uA at ss_cold
against 0.479 uA before (0.505 and 0.521 uA at tt and ff_hot, against 0.492
and 0.495 uA), so XMT's drop at ss_cold stays where it was. The layout
script drew the new leg from the netlist, and the macro was redrawn.

Results
-------

Both tables come from ``signoff sim signoff/bectil.toml standby --corner
tt,ss_cold,ff_hot -j 3`` on the macro extracted from build/layout, the first
with the mirror as it was, the second after the redraw. The settling times
are in us after the reference returns, the standby currents in nA.

======================================== ======= ======= =======
Eight 0.75 um segments (before)          tt      ss_cold ff_hot
======================================== ======= ======= =======
wake-up (``wake_us``, the output)        6.08    5.74    6.62
VPB (``vpb_wake_us``)                    5.21    4.79    5.87
VPC (``vpc_wake_us``)                    4.70    4.27    5.37
IBIAS (``ibias_wake_us``)                4.99    4.51    5.74
standby supply (``i_supply_standby_na``) 6.65    5.13    23.26
standby output (``iout_standby_na``)     3.55    2.91    6.34
======================================== ======= ======= =======

======================================== ======= ======= =======
Five 0.48 um segments                    tt      ss_cold ff_hot
======================================== ======= ======= =======
wake-up (``wake_us``, the output)        5.81    5.50    6.29
VPB (``vpb_wake_us``)                    4.89    4.50    5.49
VPC (``vpc_wake_us``)                    4.09    3.72    4.67
IBIAS (``ibias_wake_us``)                4.32    3.89    4.97
standby supply (``i_supply_standby_na``) 6.73    5.12    23.49
standby output (``iout_standby_na``)     3.55    2.91    6.34
======================================== ======= ======= =======

IBIAS settles 0.6 to 0.8 us sooner and the output 0.25 to 0.33 us sooner,
so the row is still missed by 0.5 to 1.3 us. The standby rows held.

The tail of the waveforms shows why IBIAS matters. In the scratch deck of
attempt 2, run on this macro at tt with nothing added, the errors of IBIAS
and VPB both fell sixfold for each microsecond from 3 to 5 us after the
return, a time constant of 0.56 us, so VPB settles no faster than the
IBIAS node that drives its sink.

Other rows
----------

At ss_cold the compliance bench gave 70.3 mV of source headroom and 194 mV
of cascode headroom, and the supply bench 2.44 %/V and 30.9 dB, all met.
With ``tests/faults/vpc_stack_starved.patch`` applied and the cascode bias
and macro redrawn, the cascode kept 20.7 mV against the row's 30 mV, so the
fault is still caught. The input mirror's configuration passed DRC, LVS and
extraction (``signoff run signoff/input_mirror.toml --only drc,lvs,pex``).
The full-scale, power-up, step and leakage benches were not run on this
version, since attempt 3 replaced it.
