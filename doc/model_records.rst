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

The records below were made with ``make model-records`` in a checkout of
commit 5cd6c3a (run M1), with the 8-bit core of 4 binary bits and 15
segments of 16 units. The 6-bit figures are the same as those of the same
command at commits ffb1794 and 9560543.

The 6-bit version takes gm/ID of the unit source from the fitted operating
point (18.72 at 50 nA, sigma_u 0.95 %) and bows each code by the fitted unit
output resistance (229 GOhm). The 8-bit version takes gm/ID from the kit's
tables at 12.5 nA for its W/L 1.5 um/7.5 um unit (25.89, sigma_u 1.72 %)
and leaves out the bow, because its unit output resistance is not fitted.
A segment edge turns off the 15 binary units as a segment of 16 turns on,
so its sigma is sqrt(31) sigma_u, 0.096 LSB.

.. list-table:: 6-bit version, generator seed 1, 10,000 seeds (run M1)
   :header-rows: 1

   * - Figure
     - Value
   * - DNL at most 0.5 LSB
     - 100 % (no seed fails)
   * - DNL at most 0.3 LSB
     - 100 % (no seed fails)
   * - INL at most 0.75 LSB
     - 100 % (no seed fails)
   * - worst DNL, median / 99 % point / worst seed (LSB)
     - 0.070 / 0.190 / 0.290
   * - worst INL, median / 99 % point / worst seed (LSB)
     - 0.052 / 0.114 / 0.170

The 8-bit records below run 10,000 seeds at each generator seed, once
without a systematic error and once with the bowl of the drawn placement.
The bowl is 1 % from the grid's centre to its corners, summed over the cells
that ``layout/core8.py`` gives each bit and segment, and alone it gives a
DNL of 0.050 LSB and an INL of 0.027 LSB. A linear gradient is left out,
since the point-symmetric placement cancels it, and so are the ratio errors
between bits, which the CI run's ``model`` and ``model8`` benches take from
each seed's transistors.

.. list-table:: 8-bit version, 10,000 seeds at each generator seed (run M1)
   :header-rows: 1

   * - Generator seed
     - Bowl
     - DNL at most 0.5 LSB
     - DNL at most 0.3 LSB
     - INL at most 0.75 LSB
     - worst DNL, 99 % point / worst seed (LSB)
     - worst INL, 99 % point / worst seed (LSB)
     - worst DNL at a segment edge
   * - 1
     - none
     - 100 %
     - 97.89 %
     - 100 %
     - 0.321 / 0.451
     - 0.448 / 0.581
     - 97.0 % of seeds
   * - 2
     - none
     - 100 %
     - 97.93 %
     - 100 %
     - 0.325 / 0.409
     - 0.456 / 0.612
     - 97.2 % of seeds
   * - 3
     - none
     - 100 %
     - 97.77 %
     - 100 %
     - 0.325 / 0.487
     - 0.460 / 0.686
     - 96.8 % of seeds
   * - 4
     - none
     - 100 %
     - 97.98 %
     - 100 %
     - 0.323 / 0.402
     - 0.459 / 0.577
     - 96.9 % of seeds
   * - 5
     - none
     - 100 %
     - 97.89 %
     - 100 %
     - 0.325 / 0.452
     - 0.446 / 0.653
     - 96.9 % of seeds
   * - 1
     - 1 %
     - 100 %
     - 97.04 %
     - 100 %
     - 0.329 / 0.470
     - 0.454 / 0.601
     - 97.8 % of seeds
   * - 2
     - 1 %
     - 100 %
     - 97.18 %
     - 100 %
     - 0.334 / 0.444
     - 0.459 / 0.608
     - 97.8 % of seeds
   * - 3
     - 1 %
     - 99.99 %
     - 96.89 %
     - 100 %
     - 0.332 / 0.506
     - 0.464 / 0.708
     - 97.5 % of seeds
   * - 4
     - 1 %
     - 100 %
     - 97.16 %
     - 100 %
     - 0.336 / 0.430
     - 0.464 / 0.585
     - 97.7 % of seeds
   * - 5
     - 1 %
     - 100 %
     - 96.87 %
     - 100 %
     - 0.334 / 0.481
     - 0.451 / 0.646
     - 97.8 % of seeds

The worst of the five generator seeds with the bowl is 99.99 % at DNL
0.5 LSB (generator seed 3, where one seed of 10,000 reaches 0.506 LSB),
96.87 % at the 0.3 LSB stretch and 100 % at INL 0.75 LSB. Without the bowl
every seed of every generator seed meets DNL 0.5 LSB. In 97 to 98 % of the
seeds the worst step still lies at a segment edge. With the core of 5
binary bits and 7 segments of 32 units that this one replaced, the same
command at commit 9560543 gave 99.92 % at DNL 0.5 LSB on generator seed 1
without the bowl.

In run E, the ``.ci/run`` of commit ffb1794, the 30 seeds of the 6-bit
version gave a worst DNL of 0.195 LSB and a worst INL of 0.141 LSB with the
whole macro extracted. The model puts a single seed's worst DNL at 0.190 LSB
or more once in a hundred, so the worst of 30 seeds reaches it about one time
in four.

8-bit transistor linearity
--------------------------

The CI rows ``dac8_dnl`` and ``dac8_inl`` read the ``model8`` bench, which
builds each seed's 256 codes with the model from 21 transistor points: codes
0, 1, 2, 4 and 8, each code 16k (segment k - 1 is the step from code
16(k - 1) to 16k, since no pin code turns one segment on alone), and code
255 with the output forced for the unit output resistance. The transistor
sweep of all 256 codes is too slow for CI, so five fixed seeds run outside
it, and their per-code INL is set beside model8's on the same seeds. The
figures below were made in a checkout of commit 25fa3a3 (run L2) with::

    make inl-agreement8

which runs ``make linearity8`` (``signoff sim build/outside/bectil.toml
linearity8 --corner tt --samples 5 -j 3``), then ``signoff sim
signoff/bectil.toml model8 --corner tt --samples 5 -j 3`` and
``scripts/inl_agreement8.py`` on both runs. ``linearity8`` steps the 256
codes as a transient staircase on ``circuits/dac8.spice``, with the 8-bit
core, cascode bias and decoder extracted from their layouts and the input
mirror and dump as schematics. Each run folder's ``inl.txt`` holds the
transistors' and its own model's current and INL of every code. The five
seeds took 2743.8 s of CPU, up to 580.9 s a seed, and model8's five
446.8 s (``python3 scripts/runtimes.py``).

==== =========== =========== =========== =========== ============== =====
Seed DNL, worst  at code     INL, worst  model8 INL  model8 INL     at
     (LSB)                   (LSB)       (LSB)       error (LSB)    code
==== =========== =========== =========== =========== ============== =====
1    0.188       160         0.294       0.297       0.0055         240
2    0.176       160         0.294       0.293       0.0050         240
3    0.201       240         0.301       0.305       0.0053         240
4    0.137       96          0.189       0.191       0.0055         240
5    0.167       112         0.258       0.258       0.0051         240
==== =========== =========== =========== =========== ============== =====

Every seed is monotonic and meets DNL 0.5 LSB and INL 0.75 LSB, and every
worst step lies at a segment edge. model8's INL differs from the
transistors' by at most 0.0055 LSB on any code of the five seeds, always at
code 240, the last segment edge, so its DNL and INL hold the rows within a
few thousandths of an LSB. The model places a seed's worst DNL above
0.32 LSB about once in a hundred (the records above), and these five lie
between 0.137 and 0.201 LSB.

With the core of 5 binary bits and 7 segments of 32 units, ``make
linearity8`` at commit 9560543 gave a worst DNL of 0.407 LSB on seed 1, at
code 96, a segment edge of that core.
