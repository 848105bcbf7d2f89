CPU time
========

The plan's CPU estimates are set beside the measured run times below. The
measured times are from ``python3 scripts/runtimes.py`` after the whole
``signoff run`` of both configurations in the ``.ci/run`` of a clean clone of
the commit that recorded the core's figures (26c59f6), on an 8-core machine. A run's time
is taken from its deck and log files, so it counts ngspice and the post
script. The faults and the drawn-core checks are timed by signoff's own
report (``build/signoff/*/report.json``).

========================================== ============ ==================================
Run                                        Estimate     Measured
========================================== ============ ==================================
linearity, 64 codes, extracted core        5 min        25 min 54 s (46 to 56 s a seed,
                                                        30 seeds, 8 at a time)
model, probes and sweep                    6 min        not built
ramp transient, 3 corners                  3 min with   33.2 s, 30.3 s, 30.8 s
                                           step         (tt, ss_cold, ff_hot)
step transient, 3 corners                               12.5 s, 12.5 s, 12.3 s
powerup transient, 3 corners               2 min for    7.7 s, 8.0 s, 7.4 s
fullscale, 3 corners                       the other    1.1 to 1.7 s each
compliance, 3 corners                      decks and    1.7 to 2.0 s each
leakage, ff_hot                            core.toml    1.0 s
power, tt                                               2.8 s
noise, 3 corners                                        1.4 to 1.7 s each
core.toml, fullscale at 3 corners                       0.9 to 1.0 s each
circuit fault on the headroom_cascode row  1 min        3 s
circuit fault on a model row               1 min        not built
layout fault (LVS of the core)             2 min        1 s
logic fault (RTL bench)                    1 min        not built
drawn core, DRC, LVS and extraction, kit   5 min        DRC 5 s, LVS and extraction 1 s
KLayout LVS                                             each, kit LVS about 5 s
OpenROAD flow of the serial load register  5 min        not built
8-bit mixed-signal load bench              6 min        not built
========================================== ============ ==================================

The linearity run is the longest chain in CI, at 56 s for its slowest seed
while eight seeds share the cores. Its sweep did not become faster, as the
section below explains, so it costs about five times its estimate.

The whole ``.ci/run`` on a clean clone with an empty HOME took 4 min 13 s of
wall time and 29 min 11 s of CPU time, against the 30-minute aim. An
earlier run of the same checks, one commit before, took 4 min 16 s and gave
the same figures.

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
