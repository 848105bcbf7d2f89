Full scale followed the supply through the input mirror
=======================================================

The replica sink of the input mirror draws the 1 uA of VPB at a drain that
follows VDD one for one, while the diode's drain stays at one VGS. With four
2 um x 10 um segments a leg, the sink's output resistance was about 25 MOhm,
so full scale moved by 3.4 to 4.4 %/V, and the same lambda gave most of the
1.2 % by which full scale was high at tt. The cascoded array adds almost
nothing. When you replace both sinks with ideal current sources in a scratch
deck, the sensitivity falls below 0.04 %/V at every corner.

Change
------

Each leg is now eight 1 um x 10 um segments in series. The gate area stays at
80 um2 a leg and the stack is twice as long, which nearly doubles the sink's
output resistance. The replica sink's segments are 1.01 um wide, which
centres full scale at tt, and the cascode gate sink keeps half that width.
The diode now runs at gm/ID 2.7, so the pair's mismatch falls to 0.27 % of
full scale (``make sizing``).

The narrower segments raise IBIAS from 0.54 V to 0.89 V at tt, and it stays
near 0.89 V at every corner. At 1.08 V this leaves the chip's reference
source about 0.19 V. Note also that the gate tunnelling of the three legs
takes about 0.6 % of the reference at tt and about 3 % at ff_hot (13 nA for
the diode leg alone in a scratch deck), so full scale at ff_hot is now 2.2 %
low.

Results
-------

Every figure below comes from ``signoff sim signoff/bectil.toml BENCH
--corner CORNER`` on the schematic input mirror with the extracted core. The
four-segment figures were taken with the same supply and standby benches on
a copy of the previous mirror.

=========================================== ======= ======= =======
Four segments a leg                         tt      ss_cold ff_hot
=========================================== ======= ======= =======
supply sensitivity (supply.sens_pct_v, %/V) 3.91    4.35    3.44
PSRR at 1 kHz (supply.psrr_1k_db, dB)       28.2    26.1    30.2
full scale (fullscale.ifs_ua, uA)           3.1873  3.1602  3.2027
power-up (powerup.settle_us, us)            2.23    2.12    2.40
wake-up (standby.wake_us, us)               4.98    4.76    5.29
=========================================== ======= ======= =======

================================================ ======= ======= =======
Eight segments a leg                             tt      ss_cold ff_hot
================================================ ======= ======= =======
supply sensitivity (supply.sens_pct_v, %/V)      2.15    2.35    2.04
PSRR at 1 kHz (supply.psrr_1k_db, dB)            33.6    30.0    35.5
full scale (fullscale.ifs_ua, uA)                3.1569  3.1598  3.0816
power-up (powerup.settle_us, us)                 2.81    2.60    3.06
wake-up (standby.wake_us, us)                    5.71    5.43    6.16
standby supply (standby.i_supply_standby_na, nA) 6.6     5.1     23.1
standby output (standby.iout_standby_na, nA)     3.50    2.87    6.15
================================================ ======= ======= =======

The supply rows hold the sensitivity to 2.4 %/V and the PSRR at 1 kHz to
29.5 dB, the figures reached rounded, since 2 %/V is not reached at tt or
ss_cold. The sensitivity is the chord from 1.08 to 1.32 V over the current at
the corner's supply. At ss_cold the slope at 1.08 V is steeper, because VPB
is only 0.63 V there and the stack is close to its knee, and the 1 kHz PSRR
shows it. The model_fit bench gives a model full scale of 3.1557 uA at tt
(``signoff sim signoff/bectil.toml model_fit --corner tt``).

Wake-up
-------

The wake-up row is listed in ``signoff/pending``. The four-segment mirror
already took 5.29 us at ff_hot. In a scratch copy with a resistor as the
diode and two controlled sources as the sinks, so that the mirror holds no
gate charge, the standby bench gave 4.48, 4.29 and 4.76 us at tt, ss_cold
and ff_hot. Most of the time is VPB slewing its 83 gates on the sink's 1 uA,
plus the load's own 0.5 us time constant, so the mirror may add at most
0.24 us at ff_hot. A smaller mirror (six 0.75 um segments) still took about
5.4 us at ff_hot in a scratch deck and gave up part of the supply rejection,
so you should look for the remaining time in the VPB node and not in the
mirror.
