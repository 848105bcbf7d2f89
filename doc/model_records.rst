Model records
=============

The 30-seed transistor sweep of CI (the ``model`` bench) shows one sample of
the linearity distribution. The yield over many more seeds comes from the model, which draws
every unit on its own with the unit sigma of the fitted operating point and
builds each code from the binary bits and thermometer segments it turns on.
``make model-records`` runs ``signoff sim signoff/bectil.toml model_fit
--corner tt`` for the model's parameters and then ``python3 -m bectil.model``
with 10,000 seeds: the 6-bit version on generator seed 1, and the 8-bit
version on generator seeds 1 to 5, each without and with the bowl of the
drawn placement, which it reads from ``layout/core8.py``. It ends with the
worst of the five generator seeds for each. ``make model-records-plain``
runs all but the bowl.

The records below were made on a clean clone of commit 9560543, when the
target ran generator seed 1 alone and the 8-bit core had 5 binary bits and 7
segments of 32 units. The 6-bit figures are the same as those of the same
command at commit ffb1794, before the 8-bit unit was resized.

The 6-bit version takes gm/ID of the unit source from the fitted operating
point (18.72 at 50 nA, sigma_u 0.95 %) and bows each code by the fitted unit
output resistance (229 GOhm). The 8-bit version takes gm/ID from the kit's
tables at 12.5 nA for its W/L 1.5 um/7.5 um unit (25.89, sigma_u 1.72 %)
and leaves out the bow, because its unit output resistance is not fitted.
At commit ffb1794 the 8-bit unit was 2 um/10 um (sigma_u 1.30 %), and all
10,000 seeds met DNL 0.5 LSB. The smaller unit lets VPB settle in power-up
(``doc/notes/powerup8-unit-gate-area.rst``) and costs 8 seeds in 10,000.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6-bit
     - 8-bit
   * - seeds
     - 10,000
     - 10,000
   * - DNL at most 0.5 LSB
     - 100 % (no seed fails)
     - 99.92 % (8 seeds fail)
   * - DNL at most 0.3 LSB
     - 100 % (no seed fails)
     - 84.97 % (1,503 seeds fail)
   * - INL at most 0.75 LSB
     - 100 % (no seed fails)
     - 100 % (no seed fails)
   * - worst DNL, median / 99 % point / worst seed (LSB)
     - 0.070 / 0.190 / 0.290
     - 0.210 / 0.428 / 0.564
   * - worst INL, median / 99 % point / worst seed (LSB)
     - 0.052 / 0.114 / 0.170
     - 0.239 / 0.452 / 0.667

The model draws unit mismatch, and for the 8-bit runs with the bowl a
systematic error of each bit and segment: a bowl of 1 % from the grid's centre
to its corners, summed over the cells that the placement gives each line. A
linear gradient is left out, since the point-symmetric placement cancels it,
and so are the ratio errors between bits, which the CI run's ``model`` bench
bounds on each seed (its INL differs from the transistors' by 0.0016 LSB at
most).

In run E, the ``.ci/run`` of the same commit, the 30 seeds of the 6-bit
version gave a worst DNL of 0.195 LSB and a worst INL of 0.141 LSB with the
whole macro extracted. The model puts a single seed's worst DNL at 0.190 LSB
or more once in a hundred, so the worst of 30 seeds reaches it about one time
in four.

8-bit transistor linearity
--------------------------

The 8-bit version's transistor linearity is too slow for CI, so five fixed
seeds run outside it, each beside the model built from its own major codes.
The figures below were made on a clean clone of commit 9560543 with::

    make linearity8

which runs ``signoff sim signoff/bectil.toml linearity8 --corner tt
--samples 5 -j 3`` and prints each seed's figures from its run folder
(``build/signoff/linearity8/spec/linearity8/tt_sample_N/command.log``). The
bench (``python3 -m bectil.model_bench agreement8``) sweeps the 256 codes as
one DC sweep of a code voltage, from which the binary and thermometer lines
are derived and fed through 1 kOhm, with the 8-bit core and cascode bias
extracted from their layouts and the input mirror and dump as schematics.
The model takes each seed's leakage from code 0, its binary bits from the
codes 2^k, its segments from the steps between the codes 32 s and
32 (s + 1) of that core (16 s and 16 (s + 1) since the core has 15
segments of 16 units), and the unit output resistance from forcing the
output at code 255, and rebuilds all 256 codes from its equations. No row reads the bench,
so ``signoff run`` leaves it out. The seeds took up to 24 min each and
99.6 min in all (``python3 scripts/runtimes.py build/signoff/linearity8``),
because Newton fails at most code changes and ngspice restarts the point
with gmin stepping, as in the 6-bit sweep. Run F shared the machine for the
first half of the run.

==== =========== =========== ================= ============= ===== =========
Seed DNL, worst  INL, worst  model INL, worst  model INL      at    monotonic
     (LSB)       (LSB)       (LSB)             error (LSB)   code
==== =========== =========== ================= ============= ===== =========
1    0.407       0.275       0.275             0.0101        224   yes
2    0.136       0.180       0.184             0.0121        224   yes
3    0.226       0.295       0.301             0.0103        224   yes
4    0.241       0.167       0.166             0.0102        224   yes
5    0.187       0.261       0.261             0.0095        224   yes
==== =========== =========== ================= ============= ===== =========

Every seed meets DNL 0.5 LSB and INL 0.75 LSB. The worst DNL of each seed
lies at a segment edge (code 96 in seeds 1 and 2, 64, 192 and 192 in the
others). The model's INL error is largest at code 224, the last segment
edge, in every seed, and stays near 0.01 LSB, so the model's segment and
bit currents rebuild the transistors' codes closely. Seed 1's DNL of
0.407 LSB is near the 99 % point of the model's 10,000 seeds above
(0.428 LSB).
