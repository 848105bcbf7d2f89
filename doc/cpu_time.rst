CPU time
========

The plan's CPU estimates are set beside the measured run times below. The
measured times are from ``python3 scripts/runtimes.py`` after the whole
``signoff run`` of both configurations in the ``.ci/run`` of a clean clone of
commit fdb3d89, on an 8-core machine. A run's time is taken from its deck (or
a command bench's command line file) and its log, so it counts ngspice, the
post script and a command bench's own work. Every run is single-threaded, so
these are CPU times. The faults and the drawn-core checks are timed by
signoff's own report (``build/signoff/*/report.json``).

========================================== ============ ==================================
Run                                        Estimate     Measured
========================================== ============ ==================================
linearity, 64 codes, extracted core        5 min        28 min 4 s (46 to 72 s a seed,
                                                        30 seeds, sharing the cores with
                                                        the model run)
model, one sweep a seed, extracted core    6 min        24 min 36 s (44 to 55 s a seed,
                                                        30 seeds)
ramp transient, 3 corners                  3 min with   35.1 s, 33.4 s, 34.3 s
                                           step         (tt, ss_cold, ff_hot)
step transient, 3 corners                               10.6 s, 11.3 s, 12.1 s
powerup transient, 3 corners               2 min for    7.9 s, 7.0 s, 7.1 s
fullscale, 3 corners                       the other    1.0 to 1.4 s each
compliance, 3 corners                      decks,       1.5 to 1.9 s each
leakage, ff_hot                            core.toml    1.1 s
power, tt                                  and          2.9 s
noise, 3 corners                           model_fit    1.3 to 1.5 s each
model_fit, 3 corners                                    0.7 s each
core.toml, fullscale at 3 corners                       1.0 to 1.3 s each
circuit faults (headroom_cascode row at    1 min        3 s for the three faults of
ss_cold, model_full_scale row at 3                      signoff/bectil.toml
corners) and the logic fault
layout fault (LVS of the core)             2 min        1 s
drawn core, DRC, LVS and extraction, kit   5 min        DRC 4 s, LVS and extraction 1 s
KLayout LVS                                             each, kit LVS about 5 s
OpenROAD flow of the serial load register  5 min        43.8 s (2 cores)
logic bench and reset test                 in the       0.1 s and under 0.1 s
                                           logic fault
8-bit serial-load bench, 3 corners         6 min        48.8 s, 46.0 s, 47.8 s
========================================== ============ ==================================

The bench runs add up to 58 min 45 s. The linearity and model runs are the
longest chains in CI, at 72 s and 55 s for their slowest seeds while they
share the cores. Their sweeps did not become faster, as the section below
explains, so each costs about five times its estimate.

The whole ``.ci/run`` on a clean clone with an empty HOME took 8 min 8 s of
wall time, against the 30-minute aim. The run of the commit before it, with
the same benches but for the glitch lines of the step deck, took 7 min 36 s.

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
