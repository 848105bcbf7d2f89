CPU time
========

The plan's CPU estimates are set beside the measured run times below. The
measured times are from ``python3 scripts/runtimes.py`` after ``make
signoff`` (``signoff run`` of every configuration, as ``.ci/run`` runs it) on
a clean clone of commit c7b546f, on an 8-core machine. In
``signoff/bectil.toml`` every 6-bit deck simulates the whole macro extracted
flat. A run's time is taken from its deck (or a command bench's command line
file) and its log, so it counts ngspice, the post script and a command
bench's own work. Every run is single-threaded, so these are CPU times. The
faults and the layout checks are timed by signoff's own report
(``build/signoff/*/report.json``).

========================================== ============ ==================================
Run                                        Estimate     Measured
========================================== ============ ==================================
linearity, 64 codes, whole macro           5 min        29 min 54 s (up to 66 s a seed,
extracted                                               30 seeds, sharing the cores with
                                                        the model run)
model, one sweep a seed, whole macro       6 min        35 min 17 s (up to 91 s a seed,
extracted                                               30 seeds)
ramp transient, 3 corners                  3 min with   37.3 s, 37.3 s, 40.7 s
                                           step         (tt, ss_cold, ff_hot)
step transient, 3 corners                               13.3 s, 13.5 s, 12.9 s
powerup transient, 3 corners               2 min for    11.3 s, 10.7 s, 12.3 s
standby transient, 3 corners               the other    43.8 s, 37.3 s, 18.1 s
supply, 3 corners                          decks        5.1 s, 5.5 s, 3.3 s
fullscale, compliance, noise, 3 corners                 1.4 to 6.5 s each
leakage, ff_hot, and power, tt                          1.4 s and 2.8 s
model_fit, 3 corners                                    1.0 to 1.3 s each
one block drawn alone (core, cascode_bias,              0.9 to 1.6 s a run, 3 corners
input_mirror, dump)                                     each
macro ramp, signoff/dac6.toml, 3 corners                35.0 s, 34.0 s, 36.7 s
circuit faults (headroom_cascode row at    1 min        6 s for the three faults of
ss_cold, model_full_scale row at 3                      signoff/bectil.toml, with the
corners) and the logic fault                            redraw of a block and the macro
layout faults (LVS of the core and of the  2 min        1 s each
macro), mirror fault of input_mirror.toml               2 s
DRC, LVS and extraction of each drawn      5 min        DRC 5 s, LVS and extraction
block and of the macro                                  1 s or less each
kit LVS, kit rules and kit antenna rules                16 s, 1.3 s and 2.6 s (wall
(make kit-lvs, kit-rules, kit-antenna)                  time, all five layouts)
OpenROAD flow of the serial load register  5 min        54.6 s (2 cores)
logic bench and reset test                 in the       0.1 s and under 0.1 s
                                           logic fault
8-bit serial-load bench, 3 corners         6 min        53.9 s, 51.1 s, 51.9 s
========================================== ============ ==================================

The three kit targets were timed on their own with ``time make TARGET``,
on the same layouts. The bench runs of ``signoff/bectil.toml`` add up to 74 min 17 s, and those
of the other five configurations to 2 min 0 s. The linearity and model runs
are the longest chains, at 66 s and 91 s for their slowest seeds while they
share the cores. With the whole macro extracted instead of the core alone,
the model run grew from 24 min 36 s (commit fdb3d89) to 35 min 17 s and the
linearity run from 28 min 4 s to 29 min 54 s. ``make signoff`` took 10 min 53 s
of wall time, of which the specification rows of ``signoff/bectil.toml``
took 9 min 41 s. The whole ``.ci/run`` of commit e0d146e on a clean clone
with an empty HOME took 12 min 10 s against the 30-minute aim, and its
``values.csv`` of every configuration holds the same figures as the run
above.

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
