CPU time
========

The plan's CPU estimates are set beside the measured run times below. The
measured times are from ``python3 scripts/runtimes.py`` after a whole
``signoff run signoff/bectil.toml`` on an 8-core machine, which ran in
2 min 54 s of wall time and 20 min 17 s of CPU time. A run's time is taken
from its deck and log files, so it counts ngspice and the post script.

========================================== ============ ==========================
Run                                        Estimate     Measured
========================================== ============ ==========================
linearity, 64 operating points, 30 seeds   8 min        17 min 43 s (31 to 47 s a seed)
model, block benches and full sweep        12 min       not built
ramp transient, 3 corners                  8 min with   34 s, 38 s, 34 s
                                           step         (tt, ss_cold, ff_hot)
step transient, 3 corners                               10 s, 12 s, 10 s
fullscale, 3 corners                       2 min for    1.7 to 1.9 s each
compliance, ss_cold                        the other    1.9 s
leakage, ff_hot                            decks        1.3 s
power, tt                                               2.9 s
noise, 3 corners                                        1.3 to 1.7 s each
circuit fault on the compliance row        1 min        not built
circuit fault on a model row               1 min        not built
layout fault (LVS of the core)             2 min        not built
logic fault (RTL bench)                    1 min        not built
drawn core, DRC, LVS and extraction        5 min        not built
OpenROAD flow of the serial load register  5 min        not built
========================================== ============ ==========================

Each linearity operating point takes about half a second, because the plain
Newton start does not converge from zero and every point ends in gmin
stepping. The deck skips the plain start (``option noopiter``), which saved
about a third. The linearity run is the longest chain in CI, at 47 s for its
slowest seed.

The whole ``.ci/run`` on a clean clone with an empty HOME took 3 min 7 s of
wall time (21 min 40 s of CPU time), against the 30-minute
aim.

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
