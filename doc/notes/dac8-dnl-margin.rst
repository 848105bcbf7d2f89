8-bit DNL margin at the segment edges
=====================================

With 5 binary bits and 7 segments of 32 units, a segment edge turns off the
31 binary units as 32 segment units turn on. With the 1.5 um by 7.5 um unit
(sigma_u 1.72 %), that step has a sigma of sqrt(63) sigma_u, 0.137 LSB, so
the 0.5 LSB limit sat only 3.7 sigma away. ``make model-records`` at commit
9560543 put 8 of 10,000 seeds above DNL 0.5 LSB on generator seed 1, and
``make linearity8`` found 0.407 LSB on seed 1, at a segment edge. The unit
could not grow, because VPB's power-up time grows with the gate area on it
(``powerup8-unit-gate-area.rst``).

The core now has 4 binary bits and 15 segments of 16 units on the same
unit, so a segment edge exchanges 15 units for 16 and its sigma is
sqrt(31) sigma_u, 0.096 LSB. Power-up keeps its figure, since the array
still holds 255 units. The decoder of D4 to D7 grew from 7 to 15 lines and
is hardened as its own leaf. ``make model-records`` in run M1 gives at
least 99.99 % at DNL 0.5 LSB over five generator seeds with the drawn bowl,
and the ``dac8_dnl`` row holds the margin in CI (``doc/model_records.rst``).
