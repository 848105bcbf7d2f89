8-bit power-up and the unit's gate area
=======================================

The first 8-bit power-up bench missed its 5 us row at every corner. The
8-bit unit then had the 6-bit unit's source, 2 um x 10 um, so VPB carried
335 gates of 20 um2 on the replica's 1 uA. With the schematic blocks
(``signoff sim signoff/bectil.toml powerup8 --corner ...`` on the sources
of commit 5398875 and the deck later committed in 91d5bba), the output
settled within 0.5 LSB in 8.09 us at tt, 8.43 us at ss_cold and 7.94 us at
ff_hot, and VPB itself took 7.4 to 7.7 us.

Cause
-----

VPB lagged its final value by 70 mV when the 10 us ramp ended and then
settled with a time constant of about 1 us, its gate capacitance over the
replica's gm of about 26 uS. The 8-bit LSB is a quarter of the 6-bit one,
so VPB's band shrinks from 0.38 mV to 0.069 mV and needs about 1.4 time
constants more than the 6-bit version, on four times the gate area.

Trials
------

Each trial edited a copy of the run folder's netlists and reran the deck.

.. list-table::
   :header-rows: 1

   * - Change
     - Power-up, us
     - Model DNL yield at 0.5 LSB
   * - none (2 um x 10 um unit)
     - 8.09 tt, 8.43 ss_cold, 7.94 ff_hot
     - 100 %
   * - replica at 2 uA (160 units, replica sink twice as wide)
     - 5.18 tt, IBIAS then settles last
     - 100 %
   * - unit 1.4 um x 7 um
     - 3.78 tt, 3.60 ss_cold, 4.15 ff_hot
     - 99.4 %
   * - unit 1.6 um x 8 um
     - 4.63 ss_cold, 4.89 ff_hot
     - 99.9 %
   * - unit 1.5 um x 7.5 um
     - 4.11 tt, 4.02 ss_cold, 4.47 ff_hot
     - 99.92 %

The yields come from ``python3 -m bectil.model`` on the tt model fit with the
kit's gm/ID tables (10,000 seeds for 1.5 um x 7.5 um, 2,000 for the others).

Fix
---

The 8-bit unit source is now 1.5 um x 7.5 um (11.25 um2) at the same W/L,
so the array and replica keep their ratio and full scale is unchanged. Its
sigma_u rises from 1.30 % to 1.72 %, and the 127 to 128 step of 63 units
has a sigma of about 0.14 LSB. The unit cell takes the source size as a
parameter, and the 8-bit grids are drawn at a 10.5 um row pitch. The
doubled replica was not kept, because it needs its own input mirror and
still missed at tt.
