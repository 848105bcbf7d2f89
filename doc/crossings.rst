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
fullscale    input mirror, cascode bias, array and dump: full scale and the
             VPB balance
compliance   headroom of the array and the bias: full-scale shift, unit
             output resistance, headroom margins
leakage      steering switches in the off state: code-0 current
step         steering switches and drivers: code 31 to 32 settling
powerup      whole DAC from a supply and reference ramp: bias and output
             settling
model_fit    input mirror, cascode bias and one unit cell: the model's full
             scale and the unit output resistance, formula over sweep
load8        8-bit version with its serial load register: loaded codes
             against their line, full scale and the VPB balance
============ ===============================================================

Running the crossings
---------------------

Run ``make crossings``, or each crossing on its own::

    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 --corner ss_cold --at temp=70 --out build/signoff/crossing-ss-70c-1v08 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 --corner ff_hot --at vdd=1.08 --out build/signoff/crossing-ff-70c-1v08 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 --corner ff_hot --at temp=0 --out build/signoff/crossing-ff-0c-1v32 -j 3
    signoff sim signoff/bectil.toml fullscale compliance leakage step powerup model_fit load8 --corner ss_cold --at vdd=1.32 --out build/signoff/crossing-ss-0c-1v32 -j 3

``signoff sim`` exits with 1 when a row is missed, and ``make crossings``
runs every crossing before it fails. Check that each run is at the crossing
you meant: the first line of every deck
(``build/signoff/crossing-*/spec/BENCH/*/run.sp``) names process, supply,
temperature and the other corners, for example
``* run at ss, 1.08 V, 70 C, res wcs, cap wcs, hbt wcs``, and its
``run.log`` reads ``Doing analysis at TEMP = 70.000000``.

Results
-------

The figures below come from ``make crossings`` at commit fdb3d89, with the
Makefile's bench list extended by model_fit and load8 as it is committed
after it, in the column of each command. The core is extracted from its
layout (``parasitics = "c"``), and the other blocks, the 8-bit ones among
them, are schematics. The 6-bit figures are the same as those of the
crossing run before the model and the 8-bit version existed. Every figure
with a row meets it at every crossing.

============================ ================= ========= ========= ========= ========= =======
Figure                       Limit             ss, hot   ff, low   ff, cold  ss, high  Verdict
============================ ================= ========= ========= ========= ========= =======
fullscale.ifs_ua             3.024 to 3.276 uA 3.1608    3.1763    3.2123    3.1932    met
fullscale.vpb_gate_na        no row            0.217     0.917     0.731     0.204
compliance.ifs_shift_lsb     at most 0.5 LSB   0.0042    0.0172    0.0081    0.0013    met
compliance.rout_unit_gohm    at least 1.5 GOhm 179.6     43.9      93.9      591.1     met
compliance.margin_source_mv  at least 50 mV    78.2      77.2      69.6      69.3      met
compliance.margin_cascode_mv at least 30 mV    138.3     141.3     435.7     433.6     met
compliance.margin_switch_mv  no row            -120.2    -123.1    -99.2     -95.1
leakage.i_code0_lsb          at most 0.25 LSB  0.0021    0.0050    0.0030    0.0004    met
step.settle_us               at most 5 us      0.390     0.386     0.386     0.387     met
powerup.settle_us            at most 5 us      2.374     2.422     2.136     2.106     met
powerup.vpb_settle_us        no row            1.617     1.642     1.246     1.221
powerup.vpc_settle_us        no row            0.868     0.940     0.627     0.615
powerup.iout_settle_us       no row            2.374     2.422     2.136     2.106
model_fit.model_ifs_ua       3.024 to 3.276 uA 3.1595    3.1746    3.2115    3.1926    met
model_fit.rout_ratio         0.9 to 1.1        0.995     0.983     0.984     0.971     met
load8.code_error_lsb         at most 0.5 LSB   0.0006    0.0010    0.0041    0.0015    met
load8.ifs_ua                 3.06 to 3.315 uA  3.2075    3.2216    3.2552    3.2376    met
load8.vpb_gate_na            no row            0.303     1.390     1.190     0.311
============================ ================= ========= ========= ========= ========= =======

The compliance bench also prints the VDSsat behind each margin, and the
fullscale bench the sink and replica currents behind the VPB balance. You
find them in each run's folder, in ``run.log`` and ``post.log``.
