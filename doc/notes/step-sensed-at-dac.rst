Settling read in nanoseconds
============================

The first step bench sensed the current in series with the whole sensor load
(100 kOhm in parallel with 5 pF). The DAC output is a current source, so that
current jumps at the code edge, and ``signoff sim signoff/bectil.toml step
--corner tt`` on that first deck reported 7.6 ns of settling,
although the sensor takes about 0.37 us (100 kOhm times 5.3 pF times ln 2) to
see the new current within 0.5 LSB.

The fix senses the current in the sensor's resistive part, with the 5 pF
straight at IOUT. In the CI run of ``signoff run signoff/bectil.toml`` the
step bench reports 0.368 to 0.371 us over the three corners, and the ramp
bench samples the same branch.
