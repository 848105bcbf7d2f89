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
