CPU time
========

The plan's CPU estimates are set beside the measured run times below. The
measured times are from ``python3 scripts/runtimes.py``, which ``.ci/run``
calls after ``signoff run`` of every configuration. They come from run E,
the ``.ci/run`` of commit ffb1794 on a clean clone with an empty HOME, on an
8-core machine. In ``signoff/bectil.toml`` every 6-bit deck simulates the
whole macro extracted flat. A run's time is taken from its deck (or a command
bench's command line file) and its log, so it counts ngspice, the post script
and a command bench's own work. Every run is single-threaded, so these are
CPU times. The faults and the layout checks are timed by signoff's own report
(``build/signoff/*/report.json``).

========================================== ============ ==================================
Run                                        Estimate     Measured
========================================== ============ ==================================
linearity, 64 codes, whole macro           5 min        30 min 24 s (up to 71 s a seed,
extracted                                               30 seeds, sharing the cores with
                                                        the model run)
model, one sweep a seed, whole macro       6 min        29 min 54 s (up to 69 s a seed,
extracted                                               30 seeds)
ramp transient, 3 corners                  3 min with   39.0 s, 35.4 s, 37.8 s
                                           step         (tt, ss_cold, ff_hot)
step transient, three edges, 3 corners                  24.7 s, 26.9 s, 22.0 s
powerup transient, 3 corners               2 min for    10.7 s, 10.1 s, 9.5 s
standby transient, 3 corners               the other    17.4 s, 19.5 s, 24.6 s
supply, 3 corners                          decks        2.8 s, 4.2 s, 2.4 s
fullscale, compliance, noise, 3 corners                 1.4 to 4.2 s each
leakage, ff_hot, and power, tt                          1.6 s and 3.0 s
model_fit, 3 corners                                    0.9 to 1.2 s each
input capacitance (pincap), 3 corners      2 min        33.9 s, 36.5 s, 33.8 s, and the
                                                        same again in ``make views``
one block drawn alone (core, cascode_bias,              0.9 to 2.0 s a run, 3 corners
input_mirror, dump)                                     each
macro ramp, signoff/dac6.toml, 3 corners                35.6 s, 34.4 s, 38.5 s
test chip: place, power grid, route,       1 min        40.7 s
antenna check and GDS merge
circuit faults (headroom_cascode row at    1 min        7 s for the three faults of
ss_cold, model_full_scale row at 3                      signoff/bectil.toml, with the
corners) and the logic fault                            redraw of a block and the macro
layout faults: LVS of the core and of the  2 min        1 s for the core; 42 s for the two
macro, and the macro off its origin                     of the macro, most of it the test
caught by the test chip                                 chip; 3 s for the mirror fault of
                                                        input_mirror.toml
DRC, LVS and extraction of each drawn      5 min        DRC 5 to 6 s, LVS and extraction
block and of the macro                                  1 s or less each
kit LVS, kit rules and kit antenna rules                18 s, 1.7 s and 3.1 s (wall
(make kit-lvs, kit-rules, kit-antenna)                  time, all five layouts)
OpenROAD flow of the serial load register  5 min        51.0 s (2 cores)
logic bench and reset test                 in the       0.1 s and under 0.1 s
                                           logic fault
8-bit serial-load bench, 3 corners         6 min        52.4 s, 51.3 s, 51.6 s
========================================== ============ ==================================

The three kit targets were timed on their own with ``/usr/bin/time make
TARGET`` on the layouts of commit ffb1794 after run E. The bench runs of
``signoff/bectil.toml`` add up to 70 min 45 s, and those of the other five
configurations to 2 min 45 s. The linearity and model runs are the longest
chains, at 71 s and 69 s for their slowest seeds while they share the cores.
The specification rows of ``signoff/bectil.toml`` took 9 min 11 s of wall
time, and the whole ``.ci/run`` 12 min 57 s against the 30-minute aim.

The 8-bit blocks drawn
----------------------

Run F, the ``.ci/run`` of commit 9560543 on a clean clone with an empty
HOME, added the drawn 8-bit core and cascode bias with their own
configurations and the 8-bit benches of ``signoff/bectil.toml``. Three
ngspice runs of ``make linearity8`` shared the 8 cores with it for its
whole length, so its times are longer than on a quiet machine: the 6-bit
linearity and model runs, whose decks did not change, took up to 110 s and
139 s a seed against 71 s and 69 s in run E.

========================================== ============ ==================================
Run in run F                               Estimate     Measured
========================================== ============ ==================================
8-bit serial-load bench, 3 corners, core8  6 min        151.3 s, 141.1 s, 152.1 s
and cascode_bias8 extracted                             (tt, ss_cold, ff_hot)
core8 and cascode_bias8 drawn alone: DRC,  8 min        load8 71.0 to 78.9 s (cascode_bias8)
LVS, extraction and load8, 3 corners each               and 95.1 to 101.4 s (core8) a run
8-bit benches: step8, powerup8 and noise8  5 min        step8 87.1 to 118.1 s, powerup8
at 3 corners, compliance8 at ss_cold,                   48.6 to 80.1 s, noise8 6.5 to
leakage8 at ff_hot, power8 at tt                        11.8 s, compliance8 21.9 s,
                                                        leakage8 9.5 s, power8 15.0 s
OpenROAD flow with the gate-level bench    5 min        99.7 s (2 cores)
========================================== ============ ==================================

The bench runs of ``signoff/bectil.toml`` added up to 124 min 18 s, and the
whole ``.ci/run`` took 1381 s (23 min) against the 30-minute aim.
``make linearity8`` is not part of CI. Each of its seeds is one DC sweep of
the 256 codes on the extracted 8-bit blocks, and the five seeds took up to 24 min each
and 99.6 min in all (``doc/model_records.rst``).

Linearity as one DC sweep
-------------------------

The linearity deck now runs one DC sweep of a code voltage (``Vcode``, 0 to
63 in steps of 1), from which six behavioural sources in the testbench derive
the code bits at 0 V and VDD, each driven through 1 kOhm. It was compared with
the earlier deck of 64 separate operating points on the same three mismatch
seeds at tt, with the drawn core extracted (``parasitics = "c"``) in both
runs. The earlier deck ran from a configuration under ``build/`` that includes
``signoff/bectil.limits.toml`` and copies the library, cell, spice and
linearity entries of ``signoff/bectil.toml``, with its deck pointing at the
earlier ``benches/linearity.sp``::

    signoff sim signoff/bectil.toml linearity --corner tt --samples 3 --out build/signoff/sweep-new -j 2
    signoff sim build/sweep-old/old.toml linearity --corner tt --samples 3 --out build/signoff/sweep-old -j 2
    python3 scripts/runtimes.py build/signoff/sweep-new
    python3 scripts/runtimes.py build/signoff/sweep-old

Both runs used seeds 1, 2 and 3 (the ``.option seed`` line of each run's
deck), and their decks differ only in the code sources. The endpoint DNL
and INL of every code were taken from each run's ``sweep.txt`` with
``bectil.linearity``. The figures agree within 0.01 LSB, and the largest
difference of any code is 2.5e-5 LSB.

===== ============ ============ =========== =========== =========== ===========
Seed  Largest DNL  Largest INL  dnl_max_lsb dnl_max_lsb inl_max_lsb inl_max_lsb
      difference   difference   sweep       earlier     sweep       earlier
===== ============ ============ =========== =========== =========== ===========
1     1.6e-5 LSB   2.0e-5 LSB   0.03356     0.03357     0.03120     0.03119
2     1.5e-5 LSB   2.5e-5 LSB   0.06904     0.06904     0.06664     0.06664
3     0.9e-5 LSB   1.0e-5 LSB   0.03877     0.03877     0.02111     0.02111
===== ============ ============ =========== =========== =========== ===========

The sweep is not faster. A seed took 38.6 to 41.8 s with the sweep, against
37.1 to 39.5 s with the separate operating points (deck to log times, two
seeds at a time). Newton from the previous code does not converge at a code
change, so ngspice falls back to dynamic gmin stepping, which restarts from
zero. Between 59 and 64 of the 64 points of a seed ended in gmin stepping
(counted in each ``run.log``). The sweep then costs what an operating point
costs, plus the failed Newton attempt before each fallback. The deck skips
only the second attempt (``option noopiter``).

Scratch decks with the schematic core were used to look for a cause. Raising
``itl2`` to 2000, the KLU solver, other ``gmin``, ``pivrel`` and tolerance
settings did not make Newton converge across a code change. Across the bit-0
edge it converged only when the driver input moved in steps of 2.4 mV,
which would need thousands of sweep points. A single unit with its switch
pair and drivers converged across the edge, and failed again once the dump
strap carried the 3.1 uA of the other bits. This points at the switch pair
and the dump node rather than at the sweep, but the cause inside the models
was not found.

The linearity rows on the model bench's staircase
-------------------------------------------------

The linearity rows (``dnl``, ``dnl_stretch``, ``inl`` and
``full_scale_mismatch``) read the ``model`` bench's own transistor sweep, as
``sweep_dnl_max_lsb``, ``sweep_inl_max_lsb`` and ``sweep_ifs_ua``. That sweep
is a transient staircase on the whole macro extracted: six pulse sources count
the 64 codes up, 1 us a code with 1 ns edges through 1 kOhm, the output drives
the sensor's 100 kOhm without its 5 pF (``tran 10n 64u 0 50n``), and each code
is sampled 10 ns before the next edge. The transient follows each code edge
from the state before it, where the DC sweep falls back to gmin stepping at
every code change. The linearity deck keeps its DC sweep and has left
``signoff/bectil.toml``: ``make linearity`` runs it on the same 30 seeds from
``build/outside/bectil.toml``, which ``scripts/outside_config.py`` writes from
the cells of ``signoff/bectil.toml`` and the benches of
``benches/outside_ci.toml``.

The staircase was set beside the DC sweep on commit 6117b1c, from a clean
export of that commit with the layouts of ``make all``, with::

    signoff sim signoff/bectil.toml model --corner tt --samples 30 -j 3 --out build/signoff/sweep-model
    signoff sim signoff/bectil.toml linearity --corner tt --samples 30 -j 3 --out build/signoff/linearity
    python3 scripts/sweep_agreement.py build/signoff/sweep-model build/signoff/linearity
    python3 scripts/runtimes.py build/signoff/sweep-model
    python3 scripts/runtimes.py build/signoff/linearity

``make sweep-agreement`` runs the same commands. The script pairs the runs by
the seed in each run's deck, takes the endpoint DNL and INL of every code from
each ``sweep.txt`` with ``bectil.linearity``, and fails if any code differs by
more than 0.001 LSB. Both runs used seeds 1 to 30, and every code of every
seed agreed within 0.00044 LSB.

========================================= ============ ====
Largest difference, staircase against DC  LSB          Seed
========================================= ============ ====
DNL of any code                           4.4e-4       13
INL of any code                           4.4e-4       13
code-63 current (in 50 nA)                1.6e-4       10
``dnl_max_lsb``                           6.6e-5       12
``inl_max_lsb``                           5.9e-5       13
========================================= ============ ====

Seed 13 stands apart, with five codes 10 to 17 pA apart. On every other
seed each code agreed within 9.1e-5 LSB. Both differences lie far inside the
simulator's relative tolerance of 1e-4 (about 6e-3 LSB at full scale). The
worst seeds give the same rows either way: DNL 0.19508 against 0.19506 LSB
(seed 29), INL 0.14097 against 0.14098 LSB (seed 17), and full scale 3.1363
to 3.1747 uA in both runs.

The staircase took 510.3 s of CPU for the 30 seeds (up to 17.5 s a seed),
against 1100.5 s (up to 42.9 s) for the linearity deck's DC sweep. The
``model`` bench of the parent commit 23b0357, whose DC sweep gave the same
currents as the linearity deck's on all 30 seeds, took 1116.2 s (up to
43.6 s), from the same commands on a clean export of that commit. CI ran
both DC sweeps, 2216.7 s, and now runs the staircase alone, so it saves
1706.4 s (28.4 min) of CPU. All three runs took 3 seeds at a time while
other jobs shared the 8 cores.

The 8-bit model bench and the 8-bit staircase
---------------------------------------------

The ``dac8_dnl`` and ``dac8_inl`` rows read the ``model8`` bench. On each
seed it runs one ngspice deck on ``circuits/dac8.spice`` with the code on D0
to D7 through 1 kOhm: a transient staircase through codes 0, 1, 2, 4, 8 and
16k (k from 1 to 15), 1 us a code with 1 ns edges into the sensor's
100 kOhm without its 5 pF, each code sampled 10 ns before the next edge,
and then code 255 as a DC sweep of the output forced to 0 and 0.3 V. Segment
k - 1 is the step from code 16(k - 1) to code 16k. ``linearity8`` runs the
same deck through all 256 codes.

The comparisons below were made before the hardened decoder was part of
the project. They used a configuration under ``build/`` that copies
``signoff/bectil.toml`` and adds ``decoder8`` as a cell whose schematic is
15 behavioural sources (output k at VDD when the code of D4 to D7 exceeds
k, else at 0 V), listed in the cells of ``model8`` and ``linearity8``. The
core and the cascode bias were extracted, and the input mirror and dump
were schematics. The figures and times with the extracted decoder are
those of run G below.

You can set the 21 operating points of ``model8`` either as the staircase
or as separate operating points (``alter`` of the code sources, then
``op``). On seed 1 at tt, both were run with ``ngspice -b`` from a copy of
the ``model8`` run folder of commit 1f62c70. The staircase, with the forced
code 255, took 55.8 s, and the separate operating points took 68.5 s. Their
currents differed by at most 6.1e-4 LSB (7.7 pA, at code 208), the model's
code INL by at most 2.4e-4 LSB, and ``dnl_max_lsb`` and ``inl_max_lsb`` by
1e-5 LSB. The bench therefore uses the staircase.

The ``linearity8`` staircase was set beside the DC sweep of the 256 codes
that it replaced (the bench of commit 87978e5), with the same
configuration::

    signoff sim CONFIG linearity8 --corner tt --samples 2 -j 2 --out build/signoff/model8-lin8-dc
    signoff sim CONFIG linearity8 --corner tt --samples 2 -j 1 --out build/signoff/model8-lin8-stair

``--samples`` takes 0 or 2 and more, so both ran seeds 1 and 2.

Each figure is the largest difference of any code, staircase against DC
sweep, in the 8-bit LSB of 12.5 nA. The largest current differences were
13.4 pA at code 217 (seed 1) and 33.3 pA at code 255 (seed 2).

==== ======= ======= ======= ================= ================= ============
Seed Code    Code    Code    ``dnl_max_lsb``   ``inl_max_lsb``   CPU a seed
     current DNL     INL     staircase / DC    staircase / DC    staircase /
                                                                 DC
==== ======= ======= ======= ================= ================= ============
1    1.06e-3 9.3e-4  1.06e-3 0.12240 / 0.12224 0.15928 / 0.15985 429 / 851 s
2    2.64e-3 1.10e-3 1.04e-3 0.12253 / 0.12256 0.26859 / 0.26881 401 / 1218 s
==== ======= ======= ======= ================= ================= ============

The DC sweep's own points scatter as widely. At code 255 of seed 2, the
operating point from which each run forces the output gave 3.219437 uA in
the staircase run and 3.219436 uA in the DC run, within 1.2 pA of the
staircase's sample, while the DC sweep's point read 33 pA higher. On seed 1
the separate operating points of the ``model8`` codes differed from the DC
sweep by up to 1.5e-3 LSB. Every difference lies far inside the simulator's
relative tolerance of 1e-4 (0.026 LSB at full scale), so ``linearity8`` now
runs the staircase. The DC times come from two seeds run at once, and the
staircase's from one seed at a time.

``model8`` at tt on 10 seeds took 542 s of CPU, 51.5 to 58.0 s a seed,
two seeds at a time::

    signoff sim CONFIG model8 --corner tt --samples 10 -j 2 --out build/signoff/model8-tt10

On seeds 1 and 2 its per-code INL differed from the ``linearity8``
staircase's by at most 0.0054 LSB, both times at code 240
(``scripts/inl_agreement8.py``). ``make inl-agreement8`` sets the two
benches side by side on five seeds.

Run G
-----

Run G, the ``.ci/run`` of commit b2e3e84 on a clean clone with an empty
HOME, on an 8-core machine that two short ``compliance8`` runs (source C
of the datasheet) shared for about a minute, took 1192 s (19 min 52 s) against the
30-minute aim, and 88 min 33 s of user CPU in all. The 6-bit linearity rows
read the ``model`` bench's staircase, the DC sweep has left CI, and
``model8`` runs 10 seeds with the 8-bit core, cascode bias and decoder
extracted. The times come from ``python3 scripts/runtimes.py``, which
``.ci/run`` calls, and from signoff's report.

========================================== ==================================
Run in run G                               Measured
========================================== ==================================
model, 30 seeds, whole macro extracted     903.8 s (up to 36.0 s a seed)
model8, 10 seeds, 8-bit blocks extracted   956.4 s (up to 101.9 s a seed)
load8, 3 corners                           204.2 s, 193.1 s, 200.9 s
                                           (tt, ss_cold, ff_hot)
step8, 3 corners                           115.7 s, 113.1 s, 112.5 s
powerup8, 3 corners                        58.6 s, 61.2 s, 59.9 s
noise8, 3 corners                          9.9 s, 10.3 s, 7.5 s
compliance8 at ss_cold, leakage8 at        28.0 s, 6.3 s and 16.9 s
ff_hot, power8 at tt
OpenROAD flow of the serial load register  159.4 s (2 cores)
with the gate-level bench
decoder8: decoder bench, 3 corners         35.8 s, 34.3 s, 36.1 s, and 80 s
extracted, and its planted fault           for the fault, with the flow run
                                           again
core8 and cascode_bias8 drawn alone:       load8 150.6 to 154.7 s (core8)
load8, 3 corners each                      and 109.7 to 112.6 s
                                           (cascode_bias8) a run
========================================== ==================================

The bench runs of ``signoff/bectil.toml`` added up to 3691.0 s (61 min
31 s), against 124 min 18 s in run F, and its specification rows took 477 s
of wall time.

