Bectil 6-bit micropower current-steering DAC
============================================

Bectil is a current-output DAC for the excitation of resistive and photodiode
sensors. It sources 0 to 3.15 uA in 50 nA steps into a grounded sensor, from
a single 1.08 to 1.32 V supply over 0 to 70 C, in IHP SG13G2 sg13_lv MOS. A
1 uA reference sets the scale, and the code is applied on six static pins.
Each of the 63 unit sources is a PMOS cascode held just inside saturation by
a high-swing cascode bias, so the output stays linear up to 0.6 V at the
lowest supply. The 6-bit DAC is delivered as one hard macro, dac6, with its
layout, LEF abstract and netlists. An 8-bit segmented version keeps the same
range at 12.5 nA a step and takes its code through a serial load register.

Features
--------

- 0 to 3.15 uA in 63 steps of 50 nA, or 0 to 3.19 uA in 255 steps of 12.5 nA
  (8-bit version)
- DNL 0.20 LSB and INL 0.14 LSB, worst of 30 mismatch seeds, untrimmed
- 8-bit version: DNL 0.23 LSB and INL 0.34 LSB, worst of 10 mismatch seeds,
  untrimmed, with 4 binary bits and 15 segments
- Output compliance 0 to 0.6 V at 1.08 V, full-scale shift 0.017 LSB at most,
  and within 0.1 LSB up to 0.83 V, over the corners and their crossings
- Full scale within 2 % of nominal over process, supply and temperature
- Full-scale supply sensitivity 2.4 %/V at most, PSRR 31 dB at 1 kHz
- 6.8 uW at full scale and 1.2 V, reference included
- Settles to 0.5 LSB in 0.37 us into 100 kOhm and 5 pF
- Output noise 3.8 pA/rtHz at 1 kHz
- Standby with the reference at zero, 6.8 nA of supply current at 1.2 V
- No clock and no logic in the 6-bit version. A 4-wire serial port
  (SCLK, SDI, CSN, RSTN) in the 8-bit version
- Hard macro of 81.6 um by 155.0 um on the standard-cell site grid, with
  LEF, Liberty, Verilog and CDL views, every block drawn, common-centroid
  units inside dummy rings, antenna diodes on the code inputs

Each figure in this list comes from the tables below, which name its run,
except the compliance figures, which are the worst of run E and of ``make
crossings`` at the same commit (``doc/crossings.rst``). The macro's size is
the bounding box that ``python3 layout/dac6.py`` prints.

Block diagram
-------------

::

    IBIAS --> input_mirror --VPB, VPC--> cascode_bias
                   |
                   +--VPB, VPC--> core: source_array --A0..A5--> steering --> IOUT
                                                                   ^   |
    D0..D5 --------------------------------------------------------+   +--DUMP--> dump --> VSS

The input mirror copies the reference into the replica of the cascode bias
(1 uA) and into the cascode gate stack (0.5 uA). The replica sets the source
gate voltage VPB for 20 unit cells, so every array unit carries 50 nA. Each
bit k steers 2^k units either to IOUT or to the grounded dump, through a
differential PMOS pair at one current density, so a unit's drain does not
move when it is switched.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - IBIAS
     - input
     - 1 uA reference current into the pin, which sits at 0.76 V at tt,
       27 C and 0.77 V at ss, 0 C (``standby`` bench of run E, once awake).
       The pin rises with temperature, so the reference source keeps 0.31 V
       at 1.08 V and 0 C and less when hot
   * - D0 to D5
     - input
     - code, static CMOS levels, D5 is the MSB
   * - IOUT
     - output
     - code times 50 nA, into 0 to 0.6 V

Electrical characteristics
--------------------------

Unless noted, VDD = 1.2 V, 27 C and the typical process give the typical
value. Minimum and maximum are taken over the three sign-off corners (tt,
1.2 V, 27 C; ss, 1.08 V, 0 C; ff, 1.32 V, 70 C), with nominal devices, and
over 30 fixed mismatch seeds at tt where the row says so. The reference is
1 uA in parallel with 1 GOhm, the codes switch with 1 ns edges through
1 kOhm, and IOUT drives 100 kOhm in parallel with 5 pF.

The Source column names the run and the netlist that gave each figure:

- **E**: ``.ci/run`` on a clean clone of commit ffb1794 with an empty HOME,
  which runs ``signoff run`` on every configuration in ``signoff/``. In
  ``signoff/bectil.toml`` every 6-bit deck simulates the whole macro
  extracted flat from its layout (capacitance only), the straps between the
  blocks included.
- **D**: ``make datasheet-runs`` on a clean clone of commit ffb1794, the same
  netlists as E, at 8 temperatures from 0 to 70 C and 5 supplies from 1.08
  to 1.32 V at each process corner.
- **R**: ``make reference-range`` on a clean clone of commit ffb1794, the
  same netlists as E, with references of 0.5 and 2 uA.
- **S**: run E, all blocks as schematics.
- **M**: the model (``bectil/model.py``), fitted in run E (``model_fit``)
  or by ``make model-records`` on a clean clone of commit ffb1794 (6-bit)
  or in a checkout of commit 5cd6c3a (8-bit, run M1 of
  ``doc/model_records.rst``).
- **G**: ``.ci/run`` on a clean clone of commit b2e3e84 with an empty HOME.
  Its 6-bit figures equal those of run E in every configuration. Its 8-bit
  decks simulate the drawn 8-bit core, cascode bias and decoder extracted
  from their layouts, and the input mirror and dump as schematics.
- **L**: ``make inl-agreement8`` in a checkout of commit 25fa3a3, whose
  8-bit netlists are those of G: ``make linearity8`` and ``model8`` on
  five mismatch seeds at tt.
- **C**: ``signoff sim signoff/bectil.toml compliance8`` with ``--corner
  tt`` and ``--corner ff_hot`` in a checkout of commit fe43460, the same
  netlists as G. G runs the compliance bench of the 8-bit version at ss,
  1.08 V, 0 C only, where its rows are set.

.. list-table:: 6-bit version
   :header-rows: 1
   :widths: 30 26 8 8 8 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 6
     -
     - bit
     -
   * - LSB
     - nominal
     -
     - 50
     -
     - nA
     -
   * - Full-scale current
     - code 63, three corners
     - 3.118
     - 3.153
     - 3.153
     - uA
     - E
   * - Full-scale current
     - code 63, 0 to 70 C, 1.08 to 1.32 V, each corner
     - 3.103
     -
     - 3.166
     - uA
     - D
   * - Full-scale current
     - code 63, 30 mismatch seeds, tt
     - 3.136
     - 3.149
     - 3.175
     - uA
     - E
   * - Full-scale supply sensitivity
     - code 63, 1.08 to 1.32 V, three corners
     - 2.03
     - 2.22
     - 2.43
     - %/V
     - E
   * - Supply rejection
     - code 63, ripple on VDD at 1 kHz, three corners
     - 30.9
     - 33.1
     - 35.0
     - dB
     - E
   * - Supply rejection
     - code 63, ripple on VDD at 100 kHz, three corners
     - 26.9
     - 28.3
     - 29.0
     - dB
     - E
   * - DNL
     - worst code of each of 30 seeds, tt
     - 0.033
     - 0.064
     - 0.195
     - LSB
     - E
   * - Endpoint INL
     - worst code of each of 30 seeds, tt
     - 0.028
     - 0.051
     - 0.141
     - LSB
     - E
   * - Monotonicity
     - 30 seeds, tt
     -
     - all monotonic
     -
     -
     - E
   * - Code-0 current
     - whole macro, ``ramp`` bench at tt / ``leakage`` bench at ff, 1.32 V,
       70 C
     -
     - 0.043
     - 0.44
     - nA
     - E
   * - Full-scale shift
     - IOUT forced 0 to 0.6 V, three corners
     - 0.0019
     - 0.0037
     - 0.0154
     - LSB
     - E
   * - Output voltage range
     - full scale within 0.1 LSB of its value at 0 V, three corners
     - 0.885
     - 0.985
     - 0.990
     - V
     - E
   * - Unit output resistance
     - from the 0 to 0.6 V sweep, three corners
     - 49
     - 206
     - 408
     - GOhm
     - E
   * - Source VSD above VDSsat
     - code 63, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 71
     -
     -
     - mV
     - E
   * - Cascode VSD above VDSsat
     - code 63, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 194
     -
     -
     - mV
     - E
   * - Settling time
     - code 31 to 32, to 0.5 LSB, three corners
     - 0.359
     - 0.366
     - 0.369
     - us
     - E
   * - Glitch charge
     - code 31 to 32, positive and negative lobes, edge to 60 ns, three
       corners
     - -11.1
     - +8.5 / -10.5
     - +9.3
     - fC
     - E
   * - Glitch charge
     - code 0 to 63 / 63 to 0, edge to 60 ns, three corners
     - -35.9
     - -33.5 / +32.1
     - +34.6
     - fC
     - E
   * - Slow charge after the glitch
     - code 0 to 63 / 63 to 0, 60 ns to 5 us, three corners
     - -12.7
     - -11.9 / +14.8
     - +15.2
     - fC
     - E
   * - Power-up time
     - supply and reference ramped in 10 us, to 0.5 LSB
     - 2.65
     - 2.84
     - 3.12
     - us
     - E
   * - Wake-up time
     - reference back from 0 to 1 uA, to 0.5 LSB, three corners
     - 5.45
     - 5.75
     - 6.23
     - us
     - E
   * - Standby supply current
     - reference at 0, code 63, shunt included, three corners
     - 5.1
     - 6.8
     - 23.7
     - nA
     - E
   * - Standby output current
     - reference at 0, code 63, three corners
     - 2.9
     - 3.6
     - 6.3
     - nA
     - E
   * - Output noise
     - 1 kHz, code 63, from .noise, three corners
     - 3.62
     - 3.72
     - 3.79
     - pA/rtHz
     - E
   * - Supply power
     - code 63, reference included, tt
     - 6.11
     - 6.81
     - 7.50
     - uW
     - E, D (1.08 and 1.32 V)
   * - Code input capacitance
     - D0 to D5, charge over swing, whole macro, three corners
     - 2.99
     - 3.03 to 4.23
     - 4.29
     - fF
     - E
   * - Supply voltage
     -
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     -
     - 0
     - 27
     - 70
     - C
     -

Every row of the specification holds in run E. Every configuration ends
SIGNOFF PASS there except ``signoff/bectil.toml``, which ends SIGNOFF OPEN:
its own wake-up row (5 us, the power-up time) is missed and stands in
``signoff/pending`` as out of reach (see Standby and wake-up).

The glitch charges are those of the current that leaves IOUT, integrated
against the step's final current, which is the mean over the last 2 us
before the next code edge. The switching glitch runs from the edge to 60 ns
after it. On the 31 to 32 step it is a pair of lobes from the 1 ns swing of
the switches' gates, whose net charge is only -1.8 to -2.4 fC, since the
gates of bits 0 to 4 and of bit 5 swing in opposite directions. On the
full-scale edges every output switch's gate swings the same way, so their
gate-drain charges add to about 30 to 36 fC instead of cancelling. The slow
charge, from 60 ns to 5 us, is the macro's own output capacitance
following the sensor's voltage with the load's 0.5 us pole, about 12 to
15 fC on a 0.315 V full-scale swing, and 0.2 fC on the 31 to 32 step. Into
the sensor's 5 pF, 10 fC is 2 mV of output voltage. No specification row
judges either charge.

Supply rejection
----------------

The replica sink of the input mirror draws VPB's 1 uA at a drain that
follows VDD, so its output resistance sets how full scale follows the supply.
The cascoded array adds almost nothing. The diode and the replica sink are
each eight 1.5 um by 10 um segments in series, which doubles that resistance
against the first design's four segments. A plain mirror cannot reach the 0.41 %/V of a
regulated reference at this current and area, so you should feed IBIAS from
a reference that already rejects the supply if your sensor needs better.

.. list-table:: Supply rejection at code 63 (run E, ``supply`` bench)
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 70 C
   * - Sensitivity, 1.08 to 1.32 V, %/V of full scale
     - 2.22
     - 2.43
     - 2.03
   * - PSRR at 1 kHz, dB
     - 33.1
     - 30.9
     - 35.0
   * - PSRR at 100 kHz, dB
     - 28.3
     - 26.9
     - 29.0

The sensitivity is the change of full scale from 1.08 to 1.32 V over the full
scale at the corner's supply. PSRR is -20 log10 of the output ripple, in
parts of full scale, for 1 V of ripple on VDD, so 40 dB is 1 %/V. The
reference is fed from the rippling supply through its 1 GOhm shunt, as in
every bench.

Standby and wake-up
-------------------

There is no standby pin. With the reference source at zero, only the
1 GOhm shunt of the bench's reference feeds the mirror, about 1.1 nA, and the
DAC runs at about 1/900 of its scale. Code 63 then sources 2.9 to 6.3 nA.

.. list-table:: Standby at code 63 (run E, ``standby`` bench)
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 70 C
   * - Supply current, reference at zero, nA
     - 6.8
     - 5.1
     - 23.7
   * - Output current, nA
     - 3.6
     - 2.9
     - 6.3
   * - Wake-up to 0.5 LSB after the reference returns, us
     - 5.75
     - 5.45
     - 6.23
   * - IBIAS within 0.38 mV, us
     - 4.17
     - 3.76
     - 4.81
   * - VPB within 0.38 mV, us
     - 4.82
     - 4.45
     - 5.41
   * - VPC within 0.38 mV, us
     - 3.96
     - 3.61
     - 4.51

Wake-up is timed as power-up is: until VPB and VPC stay within 0.38 mV and
the output current within 0.5 LSB. It misses the 5 us of a code step at
every corner, so wait 6.5 us after you restore the reference before you rely
on the output. Two causes act in series. The IBIAS node holds the gates of
all three mirror legs (about 2.8 pF) on the diode's gm of about 4 uS, and
VPB, VPC and the output inherit its settling. VPB starts to fall only once
IBIAS passes the sinks' threshold, and then slews the gates of 83 unit
sources on a net discharge current near 0.7 uA. The sensor's own 0.5 us pole
follows. The cascode gate sink was shortened to four 0.39 um by 10 um
segments to take gate area off IBIAS, which gained 0.3 to 0.4 us. A boost on
VPB keyed to the reference's return was tried and dropped, because an
sg13_lv_nmos strong enough to help leaks more than the standby rows allow at
ff, 70 C. The three attempts are recorded in ``doc/notes/wake-up-attempt-1.rst``
to ``-3.rst``, and the wake-up row stands in ``signoff/pending`` as out of
reach.

Reference range
---------------

The step scales with the reference, so 0.5 to 2 uA gives steps of 25 to
100 nA. The table's figures come from an ideal current source. At 2 uA the
pin sits close to the supply at 1.08 V, and at 70 C above it, so a source fed
from VDD cannot deliver 2 uA there and full scale falls short. The figures
below are run R (``make reference-range``), in LSB of the step that each
reference gives.

.. list-table:: Reference range
   :header-rows: 1

   * - Figure
     - Conditions
     - 0.5 uA
     - 2 uA
   * - Full-scale current, uA (nominal 1.575 and 6.3)
     - code 63, tt / ss, 1.08 V, 0 C / ff, 1.32 V, 70 C
     - 1.588 / 1.583 / 1.581
     - 6.252 / 6.197 / 6.084
   * - DNL, worst of 5 seeds, LSB
     - tt
     - 0.142
     - 0.105
   * - Endpoint INL, worst of 5 seeds, LSB
     - tt
     - 0.090
     - 0.063
   * - Full-scale shift, IOUT forced 0 to 0.6 V, LSB
     - ss, 1.08 V, 0 C
     - 0.0026
     - 0.0018
   * - Output voltage range to 0.1 LSB, V
     - ss, 1.08 V, 0 C
     - 0.91
     - 0.85
   * - Source and cascode VSD above VDSsat, mV
     - code 63, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 44.5 and 233
     - 94 and 148
   * - Settling time, code 31 to 32, to 0.5 LSB, us
     - three corners
     - 0.363 to 0.368
     - 0.351 to 0.365

Every code stays monotonic on the five seeds at either end. At 2 uA the
triode device of the cascode bias drops more, so the output range at ss,
1.08 V and 0 C shrinks to 0.85 V, still above the 0.63 V that full scale puts
across 100 kOhm. At 0.5 uA the source keeps 44.5 mV above its VDSsat, under
the 50 mV of the design margin, while the full-scale shift stays at
0.0026 LSB. Full scale at 2 uA and ff, 70 C is 3.4 % below nominal, against
1.0 % at 1 uA. Its cause was not looked into. ``make reference-range`` runs
its three ``signoff sim`` commands one after the other and goes on when one
reports the 1 uA rows as missed, so every figure above comes from one run.

Typical performance curves
--------------------------

.. figure:: figures/linearity.png

   DNL and INL against code for the 30 mismatch seeds at tt, whole macro
   extracted (G, the ``model`` bench's staircase of the 64 codes).

.. figure:: figures/compliance.png

   Full-scale current against output voltage up to VDD at the three corners,
   whole macro extracted, with the voltage up to which full scale stays
   within 0.1 LSB of its value at 0 V (E, ``compliance`` bench).

.. figure:: figures/step.png

   Code 31 to 32 step into 100 kOhm and 5 pF, current in the resistive part of
   the sensor (E, ``step`` bench).

.. figure:: figures/noise.png

   Output current noise at code 63 from .noise. The sensor resistor is taken
   as noiseless, so the curve is the DAC's own noise (E, ``noise`` bench).

.. figure:: figures/temperature.png

   Full-scale current at each process corner and full-scale power at tt
   against temperature (D).

.. figure:: figures/supply.png

   Full-scale current and power against supply (D).

Error and noise model
---------------------

``bectil/model.py`` predicts the DAC's static errors and noise from block
simulations. The ``model_fit`` bench fits the NMOS mirror's geometry ratio
and lambda, the replica and unit operating points, a unit cell's gm_c, gmb_c,
rds_c and rds_s, and the noise of the bias chain and of one unit, at each
corner. The ``model`` bench checks the model against the transistors on each
of the 30 seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 70 C
     - Source
   * - Model full scale, uA
     - 3.153
     - 3.147
     - 3.117
     - M (run E)
   * - Full scale of the transistors, uA
     - 3.153
     - 3.148
     - 3.118
     - E
   * - Model noise at 1 kHz, pA/rtHz
     - 3.72
     - 3.79
     - 3.62
     - M (run E)
   * - Unit output resistance, formula over sweep
     - 0.97
     - 1.00
     - 0.99
     - M, S (run E)
   * - Unit sigma sigma_u, %
     - 0.95
     - 1.00
     - 0.87
     - M (run E)

The model's INL differs from the transistors' by 0.0016 LSB at most over the
30 seeds (limit 0.15 LSB). Over the same seeds the bit currents' deviation
from their binary weights gives an RMS unit sigma of 0.97 %, against the
model's 0.95 %.

Over 10,000 model seeds (M, ``make model-records``), every seed of the 6-bit
version meets DNL 0.5 LSB, the DNL stretch of 0.3 LSB and INL 0.75 LSB. The
99 % points are 0.190 LSB of DNL and 0.114 LSB of INL, and the worst seeds
0.290 and 0.170 LSB.

8-bit segmented version
-----------------------

The 8-bit version uses a 12.5 nA unit (W/L 1.5 um/7.5 um source under a
0.5 um/1 um cascode). The 4 LSBs (D0 to D3) are binary, and the 4 MSBs (D4
to D7) drive 15 thermometer segments of 16 units through a 4-to-15 decoder,
so full scale is 3.1875 uA into the same sensor. A segment edge turns off
the 15 binary units as 16 segment units turn on, so its step has a sigma of
sqrt(31) times the unit's. The replica keeps 1 uA with 80 units, and the
input mirror and dump are those of the 6-bit version. The unit's gate area
is 11.25 um2, about half the 6-bit unit's, because VPB carries 335 source
gates and must settle within the 8-bit LSB after power-up.

The 8-bit core (the array with its switches and drivers), the 8-bit cascode
bias and the decoder are drawn, and every 8-bit figure below simulates all
three extracted from their layouts (capacitance only). The input mirror and
dump are simulated as schematics, and the wires between the 8-bit blocks
are estimates, since there is no 8-bit macro yet. The codes reach the
binary drivers and the decoder through 1 kOhm with 1 ns edges, as the logic
drives them, and only the ``load8`` bench runs the serial register itself.

.. list-table:: 8-bit drawn blocks
   :header-rows: 1

   * - Block
     - Size
     - Matching or build
   * - core8
     - 62.80 x 247.00 um (15,512 um2), as ``layout/core8.py`` prints it in G
     - 16 by 16 units inside a ring of 68 dummy cells, each segment on a
       point-symmetric half column pair, 19 switch strips in eight tiers
       and their drivers in one row below
   * - cascode_bias8
     - 46.00 x 105.60 um (4,858 um2), as ``layout/cascode_bias8.py`` prints it
       in G
     - 80 replica units as the array's unit cell in a 10 by 8 grid inside
       40 dummy cells, beside the VPC stack
   * - decoder8
     - 36.00 x 18.01 um (648 um2), as signoff measures it in run G
     - 38 standard cells through the kit's OpenROAD flow, D4 to D7 on the
       bottom edge and T0 to T14 on the top edge in the order of the
       core's driver inputs

Each segment takes half a column pair: 8 units in column c on one half of
the rows and their point mirrors in column 15 - c on the other half, so a
linear gradient in either direction moves every segment alike. A
bowl-shaped error still sets the outer pairs high and the inner ones low,
so the segments turn on in the column-pair order 4, 1, 6, 2, 6, 0, 5, 7, 0,
7, 2, 5, 1, 4, 3, which alternates the sign of their errors. For a bowl of
1 % from the centre to the corner, ``layout/core8.py`` prints in G a code error
of at most 0.026 LSB at the segment edges, against 0.184 LSB for the column
pairs in plain order. The binary bits take the lower half of column pair 3
and 12, the half pair whose bowl error is nearest the grid's mean, with bit
0 opposite the inner dummy.

.. figure:: core8_layout.png

   The 8-bit core from ``layout/core8.py``, array above and switch strips
   and drivers below.

The 8-bit DAC itself, ``dac8`` in ``circuits/dac8.spice``, takes its code
on eight static pins, D0 to D7 (D7 the MSB), as the 6-bit macro takes its
six. ``dac8_serial`` in ``circuits/dac8_serial.spice`` puts the serial load
register in front of it, and the ports below are that version's.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD, VSS, IBIAS, IOUT
     -
     - as in the 6-bit version, IOUT is code times 12.5 nA
   * - SCLK
     - input
     - serial clock, 50 ns period at least
   * - SDI
     - input
     - serial data, MSB first, taken on SCLK rising
   * - CSN
     - input
     - frame select, low during a frame. The code is loaded on its rising edge
   * - RSTN
     - input
     - asynchronous reset, low clears the shift and code registers to code 0.
       The registers have no power-on reset, so hold RSTN low until VDD is
       up, or pulse it low before the first frame. Otherwise the code is
       unknown and the first frame can be ignored.

A frame is CSN low, 8 SCLK rising edges with the code MSB first on SDI, and
CSN high. A frame of more than 8 clocks loads the last 8 bits. A frame of
fewer than 8 clocks, 0 included, is ignored and the output keeps its code.
RSTN low clears the code to 0 at once, and a frame that RSTN interrupts
counts only the clocks after its release. The output starts to move when
CSN rises and settles with the sensor's time constant.

The serial port must meet the timing below. Each minimum is a window that
``flow/constraint.sdc`` asks of the routed logic, and the slack is what the
routed layout leaves over it, so the pins themselves need only the minimum
less the slack. The figures come from the flow bench of run G
(``slack.log`` and ``port.rpt`` in ``build/signoff/bectil/spec/flow/tt``),
on the routed netlist with its parasitics. They hold for input edges from
0.1 to 2 ns and 20 fF on each code output (one code input of the DAC and up
to 100 um of wire), with the 5 % derate applied.
Minimum windows and setup-like checks are taken at the slow Liberty corner
(1.08 V, 125 C) and hold-like checks at the fast one (1.32 V, -40 C), which
cover the DAC's 0 to 70 C.

.. list-table:: Serial port timing
   :header-rows: 1
   :widths: 34 8 8 8 8 34

   * - Parameter
     - Min
     - Max
     - Slack
     - Corner
     - Checked path
   * - SCLK period
     - 50
     -
     -
     - slow
     - every SCLK check below
   * - SCLK high and low time
     - 25
     -
     - 24.67
     - slow
     - pulse width at the registers' clock pins (worst of all)
   * - SDI setup to SCLK rising
     - 10
     -
     - 9.53
     - slow
     - sdi to shift[0]
   * - SDI hold after SCLK rising
     - 5
     -
     - 4.79
     - fast
     - sdi to shift[0]
   * - CSN lead, CSN falling to the first SCLK rising
     - 15
     -
     - 13.79
     - slow
     - csn to count[2]
   * - CSN lag, the last SCLK rising to CSN rising
     - 10
     -
     - 7.85
     - slow
     - open to code[0], and 9.89 ns at the fast corner from csn to open
   * - CSN high time between frames
     - 25
     -
     - 37.94
     - slow
     - closed to count[0], timed over the high time and CSN lead (40 ns)
   * - RSTN low time
     - 10
     -
     -
     -
     - not timed by the flow, see below
   * - RSTN rising to SCLK rising (recovery)
     - 10
     -
     - 8.91
     - slow
     - rstn to count[3]
   * - SCLK rising to RSTN rising (removal)
     - 10
     -
     - 9.88
     - fast
     - rstn to shift[0]
   * - RSTN rising to CSN rising (recovery)
     - 10
     -
     - 9.00
     - slow
     - rstn to code[6]
   * - CSN rising to RSTN rising (removal)
     - 10
     -
     - 9.98
     - fast
     - rstn to code[5]
   * - CSN rising to settled code
     -
     - 1.36
     -
     - slow
     - code[7] register to the code[7] output, 20 fF

All times are in ns. CSN lead, lag and high time are written into the
SDC as one CSN waveform, so they must add up to one SCLK period, and the
margin over the high time is counted together with CSN lead. The RSTN pulse
is the one window that the flow does not time, because no register checks
the falling edge of RESET_B. The registers' Liberty minimum for a low pulse
on RESET_B is 0.85 ns at the slow corner for a 0.52 ns edge, the edge at the
registers is at most 0.27 ns, and on the worst paths that the flow reports
the reset buffers deliver the falling edge within 1.00 ns and the rising
edge within 1.09 ns. A 10 ns pulse therefore keeps about 8 ns over that
minimum.

A CSN pulse with fewer than 8 SCLK rising edges is not an error. The code
register keeps its code, the next frame starts afresh, and the pulse needs
only the CSN timing above. The logic bench shows this with frames of 0, 1, 3
and 7 clocks, between loaded codes and after longer frames.

.. list-table:: 8-bit version
   :header-rows: 1
   :widths: 30 26 8 8 8 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Full-scale current
     - code 255 loaded through the port, three corners
     - 3.161
     - 3.195
     - 3.195
     - uA
     - G
   * - Error of the loaded codes
     - 0, 1, 2, 4, 8, 15, 16, 32, 64, 127, 128 and 255, against the line
       through codes 0 and 255, three corners
     - 0.0004
     - 0.0014
     - 0.0086
     - LSB
     - G
   * - DNL, model8, 10 seeds
     - worst code of each seed, tt
     - 0.109
     - 0.161
     - 0.232
     - LSB
     - G
   * - Endpoint INL, model8, 10 seeds
     - worst code of each seed, tt
     - 0.150
     - 0.270
     - 0.338
     - LSB
     - G
   * - DNL, transistors, 5 seeds
     - worst code of each seed, tt
     - 0.137
     - 0.176
     - 0.201
     - LSB
     - L
   * - Endpoint INL, transistors, 5 seeds
     - worst code of each seed, tt
     - 0.189
     - 0.294
     - 0.301
     - LSB
     - L
   * - DNL, 10,000 model seeds
     - 99 % point / worst seed, worst of five generator seeds with the
       drawn bowl
     -
     - 0.336
     - 0.506
     - LSB
     - M
   * - INL, 10,000 model seeds
     - 99 % point / worst seed, worst of five generator seeds with the
       drawn bowl
     -
     - 0.464
     - 0.708
     - LSB
     - M
   * - Code-0 current
     - ff, 1.32 V, 70 C
     -
     -
     - 0.069
     - LSB
     - G
   * - Full-scale shift
     - IOUT forced 0 to 0.6 V, three corners
     - 0.013
     - 0.037
     - 0.171
     - LSB
     - G (ss), C
   * - Output voltage range
     - full scale within 0.1 LSB of its value at 0 V, three corners
     - 0.52
     - 0.73
     - 0.85
     - V
     - G (ss), C
   * - Unit output resistance
     - from the 0 to 0.6 V sweep, three corners
     - 73
     - 328
     - 959
     - GOhm
     - G (ss), C
   * - Source VSD above VDSsat
     - code 255, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 64.4
     -
     -
     - mV
     - G
   * - Cascode VSD above VDSsat
     - code 255, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 217.5
     -
     -
     - mV
     - G
   * - Settling time
     - code 127 to 128, to 0.5 LSB, three corners
     - 0.460
     - 0.468
     - 0.473
     - us
     - G
   * - Settling time
     - code 143 to 144, to 0.5 LSB, three corners
     - 0.482
     - 0.490
     - 0.496
     - us
     - G
   * - Settling after the glitch
     - code 143 to 144, from 60 ns after the edge, three corners
     - 0.422
     - 0.430
     - 0.436
     - us
     - G
   * - Glitch charge
     - code 127 to 128 / 143 to 144, edge to 60 ns, three corners
     - -2.67
     - -1.91 / -2.51
     - -1.84
     - fC
     - G
   * - Power-up time
     - supply and reference ramped in 10 us, to 0.5 LSB, three corners
     - 4.24
     - 4.27
     - 4.60
     - us
     - G
   * - Supply power
     - code 255, reference included, tt
     -
     - 6.86
     -
     - uW
     - G
   * - Output noise
     - 1 kHz, code 255, from .noise, three corners
     - 3.68
     - 3.81
     - 3.89
     - pA/rtHz
     - G
   * - Decoder levels
     - all 16 codes of D4 to D7, 1 ns edges, outputs 20 ns after each
       edge, three corners
     -
     -
     - 0
     - wrong
     - G
   * - Setup slack
     - 50 ns SCLK, slow Liberty corner, 5 % derate, open to code[0]
     - 7.85
     -
     -
     - ns
     - G
   * - Hold slack
     - fast Liberty corner, 5 % derate, shift[3] to shift[4]
     - 0.186
     -
     -
     - ns
     - G

The 8-bit rows are the project's own, with the specification's limits taken
over in the 8-bit LSB of 12.5 nA, and every one is met at its corners in G.
Both measured steps are segment edges, and the switching glitch does not
help either of them settle: its net charge is negative on both, against an
upward step, so the output dips by about a quarter of an LSB after the edge
before the load's own 0.5 us pole brings it in. Without the glitch the
load's pole alone would settle a 1 LSB step to 0.5 LSB in 0.35 us
(tau ln 2), and the glitch adds 0.11 to 0.15 us to that. After the glitch
has passed, 60 ns from the edge, the 143 to 144 step needs 0.422 to
0.436 us more. The full-scale shift grows at the fast, hot corner, where
the unit's output resistance falls to 73 GOhm. Over 0 to 0.6 V it stays
within 0.2 LSB, but full scale leaves its 0.1 LSB band at 0.52 V there,
against 0.85 V at the slow, cold corner that the compliance row names. At
ff, 70 C and 1.08 V, a crossing that no sign-off corner holds, the shift is
0.185 LSB and the band ends at 0.51 V (``make crossings`` of run X2,
``doc/crossings.rst``). Power-up has the least margin of the 8-bit rows,
and it took at most 4.76 us at the crossings of the ranges (ss, 1.08 V,
70 C, run X2).

The DNL and INL rows read ``model8``, which builds every seed's 256 codes
with the model from 21 transistor points on the extracted blocks: codes 0,
1, 2, 4 and 8, each code 16k, whose steps give the 15 segments since no pin
code turns one segment on alone, and code 255 with the output forced. The
transistor linearity (L) steps all 256 codes on the same blocks, one seed at
a time, and model8's INL came within 0.0055 LSB of it on every code of five
seeds (L). Every seed is monotonic, and the worst steps lie at segment edges.
Over 10,000 model seeds (M) at each of five generator seeds, with the bowl
of the drawn placement, at least 99.99 % meet DNL 0.5 LSB and all meet INL
0.75 LSB. The records and their commands are in ``doc/model_records.rst``.

The decoder passes all 16 codes of D4 to D7 extracted at every corner. It
takes 648 um2 of the kit's standard cells (38 cells, 36.00 um by 18.01 um),
and signoff's DRC, LVS and extraction pass on it in G.

In run G the serial load register passes its register-transfer bench (673
checks over directed and 600 random frames, no failure) and its reset test
(no unknown output), and the flow bench routes it with no violation in a
95.4 um square die, placed at 45 % so that the core holds the stock power
grid's TopMetal2 straps. The flow bench also runs the logic bench on the
routed netlist with the kit's standard-cell Verilog models and finds no
failure in its 673 checks. Those models carry no delays, so that run checks
the function of the netlist, and the timing comes from the flow's own
analysis above.

.. figure:: figures/linearity8.png

   8-bit DNL and INL against code, model8 on 10 mismatch seeds at tt, from
   the transistor currents of the extracted 8-bit blocks (G, ``model8``
   bench).

.. figure:: figures/step8.png

   8-bit code steps into 100 kOhm and 5 pF, as the error from the final
   current with the 0.5 LSB band shaded (G, ``step8`` bench).

.. figure:: figures/load8.png

   8-bit codes loaded through SCLK, SDI and CSN, with the logic in Icarus
   through d_cosim, the 8-bit core, bias and decoder extracted, and their
   error from the line through codes 0 and 255 (G, ``load8`` bench).

Macro
-----

.. figure:: dac6_layout.png

   The dac6 macro: the core (source array with its switches and drivers) on
   the right, the cascode bias with its replica grid at the top left, the
   input mirror turned a quarter under it, the dump beside the core's DUMP
   line, and the antenna diodes and code pins under the core.

The macro is 81.60 um wide and 154.98 um high (12,646 um2, 170 by 41 of the
kit's CoreSite), the bounding box that ``python3 layout/dac6.py`` prints at
commit ffb1794 and the SIZE of its LEF. Its lower-left corner is the origin of both the GDS and
the LEF (ORIGIN 0 0), and a prBoundary shape fixes the outline. Each block is
drawn by its own script in ``layout/`` and checked alone in its own
configuration, and ``layout/dac6.py`` places the four blocks and joins them.
VPB, VPC, DUMP, VDD and VSS run between the blocks on Metal4 up and down and
Metal5 across, and no block uses either layer. ``make lef`` writes the
abstract, ``build/layout/dac6.lef``, with Magic, and covers all other metal
as obstructions.

.. list-table:: Pins, from the lower left corner of the macro
   :header-rows: 1

   * - Pin
     - Side
     - Layer
     - Position (um)
     - LEF direction
     - Function
   * - VDD
     - left to right
     - Metal5
     - y 153.38 to 154.98
     - INOUT, POWER
     - supply, a 1.6 um rail along the top edge, a pin over its whole length
   * - VSS
     - left to right
     - Metal5
     - y 4.62 to 6.22
     - INOUT, GROUND
     - ground and substrate, a 1.6 um rail along the bottom of the core, a pin
       over its whole length
   * - IBIAS
     - left
     - Metal4
     - y 71.72 to 72.22
     - INPUT, ANALOG
     - 1 uA reference into the pin
   * - IOUT
     - right
     - Metal4
     - y 15.02 to 15.52
     - OUTPUT, ANALOG
     - output current
   * - D0 to D5
     - bottom
     - Metal2
     - centres at x 40.32 (D0), 43.68, 50.40, 60.48, 70.56, 73.92 (D5), 0.3 wide
     - INPUT
     - code, each with a P+ antenna diode to VDD inside the macro

The code pins sit on multiples of 3.36 um from the origin, on both the kit
LEF's 0.48 um and the flow's 0.42 um Metal2 track pitches. A chip's TopMetal1
power straps can land their vias anywhere along the VDD and VSS rails.

The matched areas (the core's array and its dummy ring, the replica grid, and
the mirror's interleaved segments) carry the kit's no-fill markers on Metal1
to Metal5, so the chip's metal fill stays off them. Diffusion and poly carry
none, since markers on those layers broke Magic's extraction of the core.
TopMetal1 and TopMetal2 carry none either, because Magic writes a marker as an
obstruction and the macro draws nothing on those layers, so the chip's grid
and routes cross it there.

In run E the macro is clean in the kit's KLayout DRC deck, matches its
schematic in signoff's LVS, and runs a code ramp through every code with
0.00013 LSB of step error at worst on the macro extracted. CI also runs the
kit's own KLayout LVS deck (``make kit-lvs``) and the project's LU.b and
wide-metal script (``make kit-rules``) on the macro and on each drawn block,
and the kit's antenna rules (``make kit-antenna``) on the macro alone. The
antenna diodes protect the code inputs whatever the chip's routing to them.
Each is a 0.78 by 0.78 um P+ diffusion in one NWell on VDD, the kit's
dpantenna, because the model of the N+ diode stalls the transient at a 1 ns
code edge.

Views
~~~~~

``make views`` writes every view that a chip's flow takes to
``build/views/``.

.. list-table::
   :header-rows: 1

   * - File
     - View
   * - ``dac6.gds``
     - layout, lower-left corner at the origin, every subcell named
       ``dac6_*``
   * - ``dac6.lef``
     - abstract from Magic: CLASS BLOCK, ORIGIN 0 0, SIZE 81.6 by 154.98,
       IBIAS and IOUT with USE ANALOG
   * - ``spice/dac6.spice`` and its block files
     - schematic netlist
   * - ``dac6.cdl``
     - flat CDL for the chip's LVS
   * - ``dac6.v``
     - Verilog black box with the ports and their directions
   * - ``dac6_tt.lib``, ``dac6_ss_cold.lib``, ``dac6_ff_hot.lib``
     - Liberty at each of the DAC's corners: area, pin directions, VDD and
       VSS as pg_pins, IBIAS and IOUT as analog pins, and the input
       capacitance of D0 to D5, with no timing arcs

The input capacitance comes from the ``pincap`` bench on the extracted macro
at each corner (charge over swing of a 0.5 ns ramp from 0 to VDD, the larger
of the rising and falling edge). In run E it was 2.99 to 3.09 fF on D0,
3.08 to 3.21 fF on D1, 3.06 to 3.20 fF on D2, 3.00 to 3.13 fF on D3, 4.18
to 4.29 fF on D4 and 4.08 to 4.20 fF on D5, whose lines are the longest.
signoff's own Liberty check does not run on these files, because the DAC's
configuration of kind models has no Liberty by its locked limits. That check
stands in ``signoff/pending`` as a tool item, and the test chip below reads
the files through the kit's flow instead.

Integrating the macro
~~~~~~~~~~~~~~~~~~~~~

Place dac6 from its LEF on the standard-cell site grid, so that D0 to D5 fall
on the Metal2 tracks. Mark the IBIAS and IOUT nets dont-touch before
placement, because the flow otherwise buffers every port net and would put a
digital buffer in series with the reference and the output. Give VDD and VSS
a macro grid of TopMetal1 straps across the Metal5 supply rails (in
OpenROAD, ``add_pdn_connect -layers {Metal5 TopMetal1}``), joined to the core
grid. Merge the macro's GDS at the placed instance point.

The DAC is specified from 0 to 70 C only, so its Liberty files are
characterised at its own corners. Read each beside the standard-cell corner
below. The files hold no arcs, and the input capacitance moves by about 4 %
between them, so using them at the standard cells' temperatures changes
nothing that timing sees.

.. list-table::
   :header-rows: 1

   * - Standard-cell Liberty
     - dac6 Liberty
     - DAC corner
   * - ``sg13g2_stdcell_slow_1p08V_125C``
     - ``dac6_ss_cold.lib``
     - ss, 1.08 V, 0 C
   * - ``sg13g2_stdcell_typ_1p20V_25C``
     - ``dac6_tt.lib``
     - tt, 1.2 V, 27 C
   * - ``sg13g2_stdcell_fast_1p32V_m40C``
     - ``dac6_ff_hot.lib``
     - ff, 1.32 V, 70 C

Test chip
~~~~~~~~~

``flow/testchip/run.sh`` repeats that integration on every CI run. It places
the macro in a 240 by 260 um die with one kit buffer on each code input,
builds the kit's power grid with the macro grid, routes, runs
check_antennas, and merges the macro's GDS as the flow's final stage does.
Each figure below is held at 0 by a row of ``signoff/dac6.toml``.

.. list-table:: Test chip (run E, ``testchip`` bench)
   :header-rows: 1

   * - Figure
     - Run E
   * - Route violations
     - 0
   * - Antenna violations after routing
     - 0
   * - Macro supply pins left off the power grid
     - 0
   * - Code and analog pins that no route meets in the merged GDS
     - 0
   * - Merged macro metal under the chip's own metal, um2
     - 0
   * - Standard cells on the IBIAS and IOUT nets
     - 0
   * - Warnings from reading the macro's Liberty and Verilog
     - 0

.. figure:: testchip_layout.png

   The test chip after the flow's GDS merge, with the macro near its centre
   and the TopMetal1 straps of the power grid crossing it.

Limitations
-----------

The error figures are untrimmed. The noise figures come from .noise at code
63. ngspice has no periodic noise analysis, and no switching noise is
included. Wake-up from standby takes up to 6.23 us, more than a code step's
5 us. The 8-bit version has no macro yet. Its core, cascode bias and
decoder are drawn and extracted, while its input mirror and dump are
simulated as schematics and the wires between its blocks are estimates.
Its DNL and INL rows judge the model built from each seed's transistor
currents at 21 codes, which came within 0.0055 LSB of a transistor sweep of
all codes on five seeds (L).
