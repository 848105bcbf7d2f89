Model records
=============

The 30-seed linearity run of CI shows one sample of the linearity
distribution. The yield over many more seeds comes from the model, which draws
every unit on its own with the unit sigma of the fitted operating point and
builds each code from the binary bits and thermometer segments it turns on.
The records below were made on a clean clone of commit ffb1794 with::

    make model-records

which runs ``signoff sim signoff/bectil.toml model_fit --corner tt`` for the
model's parameters and then ``python3 -m bectil.model`` with 10,000 seeds
(random seed 1) for each version. It took 1 min 28 s of wall time, most of it
in the rebuild of the macro's views that make ran first.

The 6-bit version takes gm/ID of the unit source from the fitted operating
point (18.72 at 50 nA, sigma_u 0.95 %) and bows each code by the fitted unit
output resistance (229 GOhm). The 8-bit version takes gm/ID from the kit's
tables at 12.5 nA for its W/L 2 um/10 um unit (25.97, sigma_u 1.30 %) and
leaves out the bow, because its unit output resistance is not fitted.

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
     - 100 % (no seed fails)
   * - DNL at most 0.3 LSB
     - 100 % (no seed fails)
     - 98.15 % (185 seeds fail)
   * - INL at most 0.75 LSB
     - 100 % (no seed fails)
     - 100 % (no seed fails)
   * - worst DNL, median / 99 % point / worst seed (LSB)
     - 0.070 / 0.190 / 0.290
     - 0.158 / 0.322 / 0.424
   * - worst INL, median / 99 % point / worst seed (LSB)
     - 0.052 / 0.114 / 0.170
     - 0.180 / 0.340 / 0.502

The model draws unit mismatch only. Gradients across the array are left out,
since the common-centroid placement cancels a linear one, and so are the
ratio errors between bits, which the CI run's ``model`` bench bounds on each
seed (its INL differs from the transistors' by 0.0016 LSB at most).

In run E, the ``.ci/run`` of the same commit, the 30 seeds of the 6-bit
version gave a worst DNL of 0.195 LSB and a worst INL of 0.141 LSB with the
whole macro extracted. The model puts a single seed's worst DNL at 0.190 LSB
or more once in a hundred, so the worst of 30 seeds reaches it about one time
in four.
