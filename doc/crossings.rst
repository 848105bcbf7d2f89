Corner crossings
================

The CI corners pair the slow process with the low supply and the cold end
(``ss_cold``: ss, 1.08 V, 0 C) and the fast process with the high supply and
the hot end (``ff_hot``: ff, 1.32 V, 70 C), with ``tt`` at 1.2 V and 27 C
between them. These pairings bound headroom and leakage, but a figure that
moves with temperature or supply in another direction than with process can
reach its worst value where the ranges cross. The four crossings below are
held by no CI corner. Before the corners count as closed, the shortest
benches of every block are run once at each of them, outside CI.

========= ======= ====== ===== =====================================
Crossing  Process Supply Temp  signoff options
========= ======= ====== ===== =====================================
ss, hot   ss      1.08 V 70 C  ``--corner ss_cold --at temp=70``
ff, low   ff      1.08 V 70 C  ``--corner ff_hot --at vdd=1.08``
ff, cold  ff      1.32 V 0 C   ``--corner ff_hot --at temp=0``
ss, high  ss      1.32 V 0 C   ``--corner ss_cold --at vdd=1.32``
========= ======= ====== ===== =====================================

Each crossing keeps the resistor, capacitor and HBT corners of the corner it
starts from (wcs with ss, bcs with ff).

Benches
-------

============ ===============================================================
Bench        Blocks and figures
============ ===============================================================
fullscale    input mirror, cascode bias, array and dump: full scale
compliance   headroom of the array and the bias: full-scale shift, unit
             output resistance, headroom margins
leakage      steering switches in the off state and the dump: code-0
             current and the DUMP node
step         steering switches and drivers: code 31 to 32 settling
powerup      whole DAC from a supply and reference ramp: bias and output
             settling
model_fit    input mirror, cascode bias and one unit cell: the model's full
             scale and the unit output resistance, formula over sweep
load8        8-bit version with its serial load register: loaded codes
             against their line and full scale
powerup8     8-bit analog blocks from a supply and reference ramp: bias and
             output settling
compliance8  headroom of the 8-bit array and bias: full-scale shift, unit
             output resistance, headroom margins
============ ===============================================================

Running the crossings
---------------------

Run ``make crossings``, or each crossing on its own::

    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 powerup8 compliance8 --corner ss_cold --at temp=70 --out build/signoff/crossing-ss-70c-1v08 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 powerup8 compliance8 --corner ff_hot --at vdd=1.08 --out build/signoff/crossing-ff-70c-1v08 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 powerup8 compliance8 --corner ff_hot --at temp=0 --out build/signoff/crossing-ff-0c-1v32 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 powerup8 compliance8 --corner ss_cold --at vdd=1.32 --out build/signoff/crossing-ss-0c-1v32 -j 3

``signoff sim`` exits with 1 when a row is missed, and ``make crossings``
runs every crossing before it fails. Check that each run is at the crossing
you meant: the first line of every deck
(``build/signoff/crossing-*/spec/BENCH/*/run.sp``) names process, supply,
temperature and the other corners, for example
``* run at ss, 1.08 V, 70 C, res wcs, cap wcs, hbt wcs``, and its
``run.log`` reads ``Doing analysis at TEMP = 70.000000``.

Results
-------

The figures below come from ``make crossings`` on a clean clone of commit
ffb1794, in the column of each command. The 6-bit benches simulate the whole
macro extracted from its layout (``parasitics = "c"``), and model_fit and
load8 run on schematics. Every figure with a row meets it at every crossing.

============================ ================= ========= ========= ========= ========= =======
Figure                       Limit             ss, hot   ff, low   ff, cold  ss, high  Verdict
============================ ================= ========= ========= ========= ========= =======
fullscale.ifs_ua             3.024 to 3.276 uA 3.1419    3.1031    3.1558    3.1661    met
compliance.ifs_shift_lsb     at most 0.5 LSB   0.0042    0.0170    0.0080    0.0012    met
compliance.rout_unit_gohm    at least 1.5 GOhm 179.6     44.5      96.0      643.8     met
compliance.margin_source_mv  at least 50 mV    80.5      85.4      77.2      71.7      met
compliance.margin_cascode_mv at least 30 mV    136.1     133.6     428.7     431.4     met
compliance.margin_switch_mv  no row            -120.2    -123.1    -99.1     -95.1
compliance.reach_v           no row            0.850     0.830     1.070     1.120
leakage.i_code0_lsb          at most 0.25 LSB  0.0021    0.0050    0.0030    0.0004    met
leakage.v_dump_mv            no row here       3.05      2.63      1.85      1.92
step.settle_us               at most 5 us      0.370     0.360     0.364     0.367     met
powerup.settle_us            at most 5 us      3.099     3.130     2.688     2.650     met
powerup.vpb_settle_us        no row            2.445     2.466     1.870     1.830
powerup.vpc_settle_us        no row            1.928     2.011     1.446     1.425
powerup.iout_settle_us       no row            3.099     3.130     2.688     2.650
model_fit.model_ifs_ua       3.024 to 3.276 uA 3.1360    3.1014    3.1552    3.1657    met
model_fit.rout_ratio         0.9 to 1.1        0.995     0.984     0.984     0.971     met
load8.code_error_lsb         at most 0.5 LSB   0.0010    0.0012    0.0054    0.0020    met
load8.ifs_ua                 3.06 to 3.315 uA  3.1847    3.1443    3.1951    3.2069    met
============================ ================= ========= ========= ========= ========= =======

``signoff sim`` also reports the project row ``full_scale_centred`` as
missed at ff, low (3.1031 uA) and ss, high (3.1661 uA). That row centres full
scale at the typical corner alone and is not judged elsewhere, so it does not
count here, and ``make crossings`` exits with 1 for it. The DUMP node stays
within the 5 mV of the dump's own row at every crossing. The compliance bench
also prints the VDSsat behind each margin, in each run's ``run.log`` and
``post.log``. The supply and standby benches were not run at the crossings.

The widest full-scale shift and the lowest output range of any corner or
crossing are those of ff, low: 0.0170 LSB, and full scale within 0.1 LSB of
its value at 0 V up to 0.83 V. ``make crossings`` took 5 min 3 s of wall
time.

8-bit benches
-------------

``powerup8`` and ``compliance8`` joined ``make crossings`` after the record
above, and the 8-bit core has since become 4 binary bits and 15 segments of
16 units behind a hardened decoder. The figures below come from ``make
crossings`` in a checkout of commit 25fa3a3 (run X2), with the 8-bit core,
cascode bias and decoder extracted from their layouts and the input mirror
and dump as schematics. Its 6-bit figures are the same as in the table
above, to the digits shown. Every 8-bit row is met at every crossing.

============================= ================ ======== ======== ======== ========
Figure                        Limit            ss, hot  ff, low  ff, cold ss, high
============================= ================ ======== ======== ======== ========
load8.code_error_lsb          at most 0.5 LSB  0.0001   0.0007   0.0033   0.0004
load8.ifs_ua                  3.06 to 3.315 uA 3.1853   3.1467   3.1970   3.2075
compliance8.ifs_shift_lsb     at most 0.5 LSB  0.031    0.185    0.094    0.009
compliance8.reach_v           no row           0.79     0.51     0.61     0.95
compliance8.rout_unit_gohm    no row           399.6    66.4     133.9    1313.3
compliance8.margin_source_mv  at least 50 mV   73.3     85.2     78.4     65.2
compliance8.margin_cascode_mv at least 30 mV   161.6    150.6    444.0    455.9
powerup8.settle_us            at most 5 us     4.755    4.654    3.957    4.226
powerup8.vpb_settle_us        no row           3.994    3.858    2.996    3.208
powerup8.vpc_settle_us        no row           3.018    3.184    2.278    2.300
powerup8.ibias_settle_us      no row           3.385    3.371    2.510    2.468
============================= ================ ======== ======== ======== ========

The 8-bit full-scale shift is widest at ff, low: 0.185 LSB over 0 to 0.6 V,
where the unit output resistance falls to 66 GOhm and full scale leaves its
0.1 LSB band at 0.51 V. Power-up keeps the least margin, 0.245 us at ss,
hot.
