Error budgets and sizing
========================

Every device size comes from ``make sizing`` (``bectil/sizing.py``), which
reads the gm/ID tables swept from the PDK's models and prints the tables
below. The figures on this page are from that run on tables of 2 um a finger.
Where a figure here differs from the plan, this page holds the corrected
number and its reason.

Device sizes
------------

=================== ====== ====== ======== ======= ===== ============================================
Device              W (um) L (um) Segments I (nA)  gm/ID Reason
=================== ====== ====== ======== ======= ===== ============================================
unit source         2      10     1        50      18.8  sigma_u at or below 1.0 %
unit cascode        1.5    1      1        50      28.3  weak inversion, VDSsat 0.11 V
unit switch         1      0.5    1        50      28.3  same density in every pair
input mirror leg    1.5    10     8        1000    3.5   pair sigma 0.23 %, VDSsat 0.42 V at ss 0 C
cascode gate sink   0.39   10     4        500     3.5   same density as the legs, 16 um2 on IBIAS
VPC stack bottom    15     1      1        500     28.3  cascode density, length and body
VPC stack top       1      4      1        500     8.2   triode drop, set from bias operating points
=================== ====== ====== ======== ======= ===== ============================================

The diode and the replica sink are eight devices in series, since the models
end at L = 10 um. The cascode gate sink has half their W/L (4 % more, because
its narrow segments carry less current per square) in four segments of
0.39 um, the narrowest that the mirror's row draws, to keep its gate area off
IBIAS for wake-up. The sizing script does not print that row. It was set in
the wake-up attempts (``doc/notes/wake-up-attempt-3.rst``), and its gm/ID is
that of the legs at the same current density. A stack of n equal devices is looked up as one segment of width W/n.
Its VT and beta sigmas follow the whole gate area, while each segment draws
its own W and L, so those two terms fall by the square root of n. The legs
share one gate, so every leg has the same VDSsat, and the width is chosen so
that the VPC sink stays saturated at ss and 0 C, where VPC is 0.48 V.

Unit matching
-------------

The unit sigma is
sigma_u^2 = (gm/ID sigma_VT)^2 + sigma_beta^2 + (sigma_W/W)^2 + (sigma_L/L)^2,
with the PDK's mismatch model (sg13_lv_pmos 2.2 mV um and 0.33 % um,
sg13_lv_nmos 3.9 mV um and 0.5 % um, 4 nm in W and 2 nm in L). At gm/ID 18.8
it gives sigma_u = 0.95 %. Over 63 codes and 30 seeds the worst DNL then has
a median of 0.18 LSB and a 90 % point of 0.24 LSB, and the worst endpoint INL
a median of 0.11 LSB and a 99 % point of 0.17 LSB.

Endpoint INL within 0.75 LSB
----------------------------

============================================== ========
Contribution                                   Budget
============================================== ========
unit mismatch, 99 % point of 30 seeds          0.17 LSB
bow from the finite output resistance          0.07 LSB
ratio error between bits                       0.10 LSB
code-dependent leakage of the off switches     0.05 LSB
margin                                         0.36 LSB
============================================== ========

The bow line is 31.5^2 R_L/R_unit with the 100 kOhm sensor and a unit output
resistance of 1.5 GOhm, the least that the ``unit_rout`` row allows. The
compliance bench measured at least 49 GOhm a unit in run E (the ``.ci/run``
of commit ffb1794), which leaves a bow of
0.002 LSB. The ratio line follows I2/I1 = (W2 L1/W1 L2)(1 + lambda VDS2)/(1 +
lambda VDS1) with equal VDS by construction, since every switch pair runs at
one current density.

Full scale within 4 %
---------------------

The plan had no line for mismatch of the NMOS input mirror. That mirror
carries the whole reference into the replica, and the NMOS VT coefficient is
almost twice the PMOS one, so it now has its own line at three sigma. The
lambda line is smaller than planned because each leg is 80 um long.

============================================== =======
Contribution                                   Budget
============================================== =======
NMOS mirror mismatch, 3 sigma                  0.69 %
NMOS mirror ratio, lambda times VDS spread     0.06 %
PMOS replica to array ratio, 3 sigma           0.73 %
gate tunnelling on VPB, ff and 70 C            0.25 %
1 GOhm shunt of the reference                  0.04 %
margin                                         2.22 %
============================================== =======

Headroom at ss, 0 C and 1.08 V
------------------------------

============================================== =======
Stack, output at 0.6 V                         Voltage
============================================== =======
source VSD, VDSsat 0.116 V and 50 mV margin    0.166 V
cascode VSD, VDSsat 0.097 V and 30 mV margin   0.127 V
switch VSD, triode                             0.050 V
output                                         0.600 V
spare                                          0.137 V
============================================== =======

The VPC stack sets the source VSD a little higher than this stack asks. In
run E (the ``.ci/run`` of commit ffb1794), with the whole macro extracted,
the compliance bench at ss_cold puts a unit's source 70.7 mV and its cascode
193.7 mV above VDSsat with the output at 0.6 V, from node voltages and the
VDSsat of the gm/ID tables. Rows ``headroom_source`` and
``headroom_cascode`` hold them to the 50 mV and 30 mV margins above. The top device of the stack is not derived by the
sizing script. It was chosen from operating points of the bias blocks with
one unit cell at six corners and crossings, in a scratch deck that is not
kept (see ``doc/notes/vpc-stack-starved-cascode.rst``).

Power
-----

Full-scale supply current is 3.15 uA in the array, 1 uA of reference, 1 uA in
the replica and 0.5 uA in the VPC stack, so 6.8 uW at 1.2 V against the
specification's 14 uW.
