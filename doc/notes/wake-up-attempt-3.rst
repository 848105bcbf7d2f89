Wake-up attempt 3: the shortest cascode gate sink, with and without a boost
============================================================================

Attempt 1 showed that IBIAS's own settling sets the tail that VPB and the
output follow, and attempt 2 that a boost on VPB costs IBIAS more than it
gains. This attempt therefore takes the cascode gate sink as short as the
mirror's row can draw it, and then adds the largest boost that the standby
budget allows at ff_hot.

Change
------

The cascode gate sink is four 0.39 um x 10 um segments, 16 um2 of gate
against 60 um2 in the eight-segment sink and 24 um2 in attempt 1, so IBIAS
carries 256 um2 in all. 0.39 um is the narrowest segment whose contact row
still holds the kit's 0.09 um2 of Metal1, and the layout script's floor was
lowered from 0.4 um to that. W/L is 4 % above half the replica sink's,
because the narrow segments carry less current per square. In the DC deck of
attempt 1 the sink carried 0.482 uA at ss_cold against 0.479 uA before
(0.515 and 0.538 uA at tt and ff_hot, against 0.492 and 0.495 uA), so XMT's
drop at ss_cold, which the headroom rows and the starved-stack fault depend
on, is kept. The layout script drew the new leg, and the macro was redrawn.

The boost is the circuit of attempt 2 sized to the standby budget: a 2 um x
2 um coupling capacitor, the same pull-down, and a boost of five 0.15 um x
10 um segments in series (W/L 0.003), which should leak about 40 pA at
VGS = 0 at ff_hot if the leakage per square of the wide devices in
``doc/notes/wake-up-boost-leakage.rst`` held for it.

Results
-------

The first table comes from ``signoff sim signoff/bectil.toml standby
--corner tt,ss_cold,ff_hot`` at commit 23b0357, which keeps the four-segment
sink, on the whole macro extracted from build/layout. The second comes from
the scratch deck of attempt 2, run on the macro extracted at commit f67d5aa
with the boost added by hand and the boost's current taken through a 0 V
source in series with its drain. That deck is not kept, so its table cannot
be run again.

======================================== ======= ======= =======
Four 0.39 um segments                    tt      ss_cold ff_hot
======================================== ======= ======= =======
wake-up (``wake_us``, the output)        5.75    5.45    6.23
VPB (``vpb_wake_us``)                    4.82    4.45    5.41
VPC (``vpc_wake_us``)                    3.96    3.61    4.51
IBIAS (``ibias_wake_us``)                4.17    3.76    4.81
standby supply (``i_supply_standby_na``) 6.80    5.13    23.69
standby output (``iout_standby_na``)     3.55    2.91    6.33
IBIAS once awake (``v_ibias_mv``)        757.8   772.6   757.9
======================================== ======= ======= =======

========================================= ======= ======= =======
Four 0.39 um segments and a small boost   tt      ss_cold ff_hot
========================================= ======= ======= =======
wake-up (``wake_us``, the output)         6.20    5.84    6.73
VPB (``vpb_wake_us``)                     5.35    4.91    6.01
VPC (``vpc_wake_us``)                     4.87    4.42    5.53
IBIAS (``ibias_wake_us``)                 5.30    4.78    6.05
standby supply (``i_supply_standby_na``)  6.83    5.12    24.47
standby output (``iout_standby_na``)      3.56    2.91    6.92
boost in standby (``i_boost_standby_pa``) 5.0     0.11    203
boost peak after the return, nA           1.26    0.005   7.9
========================================= ======= ======= =======

The shorter sink gains another 0.05 to 0.07 us over attempt 1 and 0.29 to
0.40 us over the eight-segment sink, and misses the row by 0.45 to 1.23 us.
The small boost peaks at only 8 nA at ff_hot and 5 pA at ss_cold, while its
capacitor and pull-down slow IBIAS by 1.0 to 1.3 us, so wake-up is worse at
every corner. In standby its gate stays within 1 mV of VSS, yet the boost
draws 203 pA at ff_hot, five times the estimate, which puts standby output at
6.92 nA against 6.5. The boost was therefore left out, and the shorter sink
alone is kept.

Other rows
----------

The rows below come from ``signoff sim signoff/bectil.toml fullscale
supply powerup step --corner tt,ss_cold,ff_hot`` in the same run at commit
23b0357, and every row is met at the corners that it names.

=================================================== ======= ======= =======
Other rows, four 0.39 um segments                   tt      ss_cold ff_hot
=================================================== ======= ======= =======
full scale (``fullscale.ifs_ua``, uA)               3.1534  3.1477  3.1183
supply sensitivity (``supply.sens_pct_v``, %/V)     2.22    2.43    2.03
PSRR at 1 kHz (``supply.psrr_1k_db``, dB)           33.1    30.9    35.0
power-up (``powerup.settle_us``, us)                2.84    2.65    3.12
IBIAS at power-up (``powerup.ibias_settle_us``, us) 1.96    1.68    2.38
31 to 32 settling (``step.settle_us``, us)          0.366   0.369   0.359
=================================================== ======= ======= =======

Full scale at tt, 3.1534 uA, is inside the centred row's 3.134 to
3.166 uA. The benches below were run the same way at commit 23b0357, each at
the corners of its rows. At ss_cold the compliance bench gave a 0.0019 LSB shift, 70.7 mV
of source headroom and 193.7 mV of cascode headroom, and IBIAS sits at
772.6 mV, which leaves the chip's reference 0.31 V at 1.08 V. The leakage
bench at ff_hot gave 0.0088 LSB and a DUMP node at 2.10 mV, the power bench
at tt 6.81 uW, and model_fit at tt a model full scale of 3.1528 uA and an
output resistance ratio of 0.97.

Both circuit faults are still caught. The figures below come from a scratch
checkout of commit 23b0357 with each patch applied in turn. With
``tests/faults/vpc_stack_starved.patch`` applied and the cascode bias and
macro redrawn, the compliance bench at ss_cold left the cascode 20.1 mV
against 30 mV. ``tests/faults/mirror_leg_seven_segments.patch`` was
regenerated for the new sink, and with it applied the model_fit bench at tt
gave a model full scale of 3.605 uA, and the drawn mirror's configuration
(``signoff sim signoff/input_mirror.toml fullscale --corner tt``) 3.606 uA,
both above 3.276 uA. The input mirror's configuration passed DRC, LVS and
extraction with the new leg.
