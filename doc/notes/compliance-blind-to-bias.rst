Compliance row blind to a starved cascode
=========================================

The first planted circuit fault was meant to put back the first cut of the
VPC stack's top device (W = 0.5 um, L = 10 um) and be caught by the
compliance row at ss_cold. It is not caught there. With that device the MSB
cascode keeps only 3.4 mV above its VDSsat at code 63 with the output at
0.6 V, yet the full-scale shift from 0 to 0.6 V is 0.0024 LSB against the
row's 0.5 LSB.

The cause is the source device. Its 10 um channel has an output resistance of
several GOhm on its own, so the array's current barely moves even with the
cascode crushed. Five bias slips were run at ss_cold with
``signoff sim signoff/bectil.toml compliance --corner ss_cold`` on patched
copies of the project (scratch copies, not kept):

.. list-table::
   :header-rows: 1

   * - Slip in circuits/cascode_bias.spice
     - ifs_shift_lsb
     - cascode margin
   * - none (the design)
     - 0.0020
     - 196 mV
   * - top device W = 0.5 um, L = 10 um (first cut)
     - 0.0024
     - 3.4 mV
   * - top device with W and L swapped (W = 4 um, L = 1 um)
     - 0.10
     - 330 mV
   * - top device gate on its own drain (a diode)
     - 0.070
     - -89 mV
   * - top device as four L = 10 um segments in series
     - 0.032
     - -78 mV
   * - stack bottom's source on VDD, no top device
     - 0.26
     - 377 mV

None reaches 0.5 LSB, so no single slip in the cascode bias can fail the
compliance row. The last slip also pulls full scale down to 2.63 uA at
ss_cold and is caught by the full_scale row.

The fix is a pair of project rows on the compliance bench at ss_cold that hold
the headroom stack of the design, ``headroom_source`` (the MSB source at least
50 mV above VDSsat) and ``headroom_cascode`` (the cascode at least 30 mV
above). The planted fault ``vpc_stack_starved`` is aimed at
``headroom_cascode``, which the first-cut top device fails by 27 mV.
