Bectil 6-bit micropower current-steering DAC
============================================

Bectil is a current-output DAC for the excitation of resistive and photodiode
sensors. It sources 0 to 3.15 uA in 50 nA steps into a grounded sensor, from
a single 1.08 to 1.32 V supply over 0 to 70 C, in IHP SG13G2 sg13_lv MOS. A
1 uA reference sets the scale, and the code is applied on six static pins.
Each of the 63 unit sources is a PMOS cascode held just inside saturation by
a high-swing cascode bias, so the output stays linear up to 0.6 V at the
lowest supply. An 8-bit segmented version keeps the same range at 12.5 nA a
step and takes its code through a serial load register.

Features
--------

- 0 to 3.15 uA in 63 steps of 50 nA, or 0 to 3.19 uA in 255 steps of 12.5 nA
  (8-bit version)
- DNL 0.15 LSB and INL 0.10 LSB, worst of 30 mismatch seeds, untrimmed
- Output compliance 0 to 0.6 V at 1.08 V, full-scale shift 0.015 LSB at most
- Full scale within 2 % of nominal over process, supply and temperature
- 6.8 uW at full scale and 1.2 V, reference included
- Settles to 0.5 LSB in 0.39 us into 100 kOhm and 5 pF
- Output noise 4.1 pA/rtHz at 1 kHz
- No clock and no logic in the 6-bit version. A 4-wire serial port
  (SCLK, SDI, CSN, RSTN) in the 8-bit version
- Drawn core, 44.7 um by 150.3 um, with common-centroid units inside a dummy ring

Each figure in this list comes from the tables below, which name its run.
The core's size is the bounding box that ``python3 layout/core.py`` prints.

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
     - 1 uA reference current into the pin, which sits one NMOS VGS above
       VSS (0.54 V at tt, 27 C, in the model_fit bench of the CI run)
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

- **E**: the CI run, ``.ci/run`` on a clean clone of commit fdb3d89, with the
  core extracted from its layout (capacitance only) and the bias blocks and
  dump as schematics with estimated wire loads.
- **D**: ``make datasheet-runs`` at commit fdb3d89, the same netlists as E, at
  8 temperatures from 0 to 70 C and 5 supplies from 1.08 to 1.32 V at each
  process corner.
- **S**: the CI run, all blocks as schematics with estimated wire loads.
- **M**: the model (``bectil/model.py``), fitted in the CI run (``model_fit``)
  or by ``make model-records`` at commit fdb3d89.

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
     - 3.160
     - 3.187
     - 3.203
     - uA
     - E
   * - Full-scale current
     - code 63, 0 to 70 C, 1.08 to 1.32 V, each corner
     - 3.160
     -
     - 3.212
     - uA
     - D
   * - Full-scale current
     - code 63, 30 mismatch seeds, tt
     - 3.160
     - 3.188
     - 3.220
     - uA
     - E
   * - Full-scale supply sensitivity
     - tt, 1.08 to 1.32 V
     -
     - 0.12
     -
     - uA/V
     - D
   * - DNL
     - worst code of each of 30 seeds, tt
     - 0.024
     - 0.069
     - 0.150
     - LSB
     - E
   * - Endpoint INL
     - worst code of each of 30 seeds, tt
     - 0.019
     - 0.053
     - 0.099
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
     - tt / ff, 1.32 V, 70 C
     -
     - 0.043
     - 0.44
     - nA
     - E
   * - Full-scale shift
     - IOUT forced 0 to 0.6 V, three corners
     - 0.0020
     - 0.0037
     - 0.0154
     - LSB
     - E
   * - Unit output resistance
     - from the same sweep, three corners
     - 49
     - 206
     -
     - GOhm
     - E
   * - Source VSD above VDSsat
     - code 63, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 68
     -
     -
     - mV
     - E
   * - Cascode VSD above VDSsat
     - code 63, IOUT at 0.6 V, ss, 1.08 V, 0 C
     - 196
     -
     -
     - mV
     - E
   * - Settling time
     - code 31 to 32, to 0.5 LSB, three corners
     - 0.385
     - 0.386
     - 0.390
     - us
     - E
   * - Glitch charge
     - code 31 to 32, positive and negative lobes, three corners
     - -11.0
     - +7.8 / -10.4
     - +8.7
     - fC
     - E
   * - Power-up time
     - supply and reference ramped in 10 us, to 0.5 LSB
     - 2.12
     - 2.22
     - 2.40
     - us
     - E
   * - Output noise
     - 1 kHz, code 63, from .noise, three corners
     - 3.96
     - 4.05
     - 4.12
     - pA/rtHz
     - E
   * - Supply power
     - code 63, reference included, tt
     - 6.12
     - 6.83
     - 7.54
     - uW
     - E, D (1.08 and 1.32 V)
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

Every row of the specification holds in the CI run, which ends SIGNOFF PASS
for both configurations (``signoff run signoff/bectil.toml`` and
``signoff run signoff/core.toml``). The glitch lobes are charges into IOUT
over the 50 ns after the code edge, less the code step itself. Into the
sensor's 5 pF, 10 fC is 2 mV, so the glitch is gone well within the load's
own 0.53 us time constant. No specification row judges it.

Typical performance curves
--------------------------

.. figure:: figures/linearity.png

   DNL and INL against code for the 30 mismatch seeds at tt, extracted core
   (E, ``linearity`` bench).

.. figure:: figures/compliance.png

   Full-scale current against output voltage at the three corners, extracted
   core (E, ``compliance`` bench).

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
     - 3.187
     - 3.159
     - 3.201
     - M (CI run)
   * - Full scale of the transistors, uA
     - 3.187
     - 3.160
     - 3.203
     - E
   * - Model noise at 1 kHz, pA/rtHz
     - 4.05
     - 4.12
     - 3.96
     - M (CI run)
   * - Unit output resistance, formula over sweep
     - 0.97
     - 1.00
     - 0.99
     - M, S (CI run)
   * - Unit sigma sigma_u, %
     - 0.94
     - 1.00
     - 0.87
     - M (CI run)

The model's INL differs from the transistors' by 0.0017 LSB at most over the
30 seeds (limit 0.15 LSB). Over the same seeds the bit currents' deviation
from their binary weights gives an RMS unit sigma of 0.91 %, against the
model's 0.94 %.

Over 10,000 model seeds (M, ``make model-records``), every seed of the 6-bit
version meets DNL 0.5 LSB, the DNL stretch of 0.3 LSB and INL 0.75 LSB. The
99 % points are 0.189 LSB of DNL and 0.113 LSB of INL, and the worst seeds
0.289 and 0.170 LSB.

8-bit segmented version
-----------------------

The 8-bit version uses a 12.5 nA unit (W/L 2 um/10 um source under a
0.5 um/1 um cascode). The 5 LSBs are binary and the 3 MSBs drive 7
thermometer segments of 32 units, so full scale is 3.1875 uA into the same
sensor. The replica keeps 1 uA with 80 units, and the input mirror and dump
are those of the 6-bit version. The 8-bit array is not drawn, so its figures
are from schematics with estimated wire loads.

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
     - asynchronous reset, low clears the shift and code registers to code 0

A frame is CSN low, 8 SCLK rising edges with the code MSB first on SDI, and
CSN high. CSN must fall at least 25 ns before the first SCLK rising edge and
rise at least 25 ns after the last, which is the timing that the OpenROAD
flow closes. A frame of more than 8 clocks loads the last 8 bits. A frame of
fewer than 8 clocks, 0 included, is ignored and the output keeps its code.
The output starts to move when CSN rises and settles with the sensor's time
constant.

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
     - 3.206
     - 3.232
     - 3.247
     - uA
     - S
   * - Error of the loaded codes
     - 0, 1, powers of 2, 31, 127, 255, against the line through codes 0
       and 255, three corners
     - 0.0003
     - 0.0014
     - 0.016
     - LSB
     - S
   * - Gate current on VPB
     - sink less replica, three corners
     - 0.34
     - 0.63
     - 1.41
     - nA
     - S
   * - DNL, 10,000 seeds
     - 99 % point / worst seed
     -
     - 0.322
     - 0.424
     - LSB
     - M
   * - INL, 10,000 seeds
     - 99 % point / worst seed
     -
     - 0.340
     - 0.502
     - LSB
     - M
   * - Setup slack
     - 50 ns SCLK, slow Liberty corner, 5 % derate
     - 14.28
     -
     -
     - ns
     - flow bench, CI run
   * - Hold slack
     - fast Liberty corner, 5 % derate
     - 0.197
     -
     -
     - ns
     - flow bench, CI run

The 8-bit model records (M, ``make model-records``) use the unit's gm/ID
from the kit's tables at 12.5 nA (sigma_u 1.30 %) and leave out the
output-resistance bow. All 10,000 seeds meet DNL 0.5 LSB and INL 0.75 LSB,
and 98.2 % meet the 0.3 LSB DNL stretch. In the CI run the serial load
register passes its register-transfer bench (673 checks over directed and
600 random frames, no failure) and its reset test (no unknown output), and
the kit's stock OpenROAD flow routes it with no route violation.

.. figure:: figures/load8.png

   8-bit codes loaded through SCLK, SDI and CSN, with the logic in Icarus
   through d_cosim and every analog block as transistors, and their error
   from the line through codes 0 and 255 (S, ``load8`` bench).

Layout
------

.. figure:: core_layout.png

   The drawn core: 63 units and one dummy in an 8 by 8 common-centroid grid
   inside a ring of 36 dummies, with the switch pairs and drivers below.

Each bit's units are placed point-symmetric about the grid's centre, so a
linear gradient moves every bit by the same share. The core is clean in the
kit's KLayout DRC deck and matches its schematic in the LVS of
``signoff run signoff/core.toml`` and in the kit's own KLayout LVS deck.

Limitations
-----------

The error figures are untrimmed. The noise figures come from .noise at code
63. ngspice has no periodic noise analysis, and no switching noise is
included. The 8-bit array, its bias and its switches are not drawn, and the
8-bit version has no compliance, power-up or noise bench of its own.
