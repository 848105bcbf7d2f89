Glitch at the MSB edge
======================

At the 31 to 32 step the current into IOUT swings to +23 uA and -18 uA for
about 1.5 ns. This was read from ``signoff sim signoff/bectil.toml step
--corner tt`` on the first step deck, which sensed the current in series with
the whole load. That deck is not kept, and the present one senses only the
resistive branch, so it no longer shows the glitch. The 1 ns gate swing of
the 32-finger output switch couples through its gate-drain overlap. The charge
is a few tens of fC, which the 5 pF of the sensor turns into a few mV, about
one LSB of output voltage, gone within the load's own time constant.

The step deck now senses the whole output current as well (``Vglitch``, in
series with the sensor) and prints the charge of each lobe over the 50 ns
after the edge, less the code step itself (``glitch_positive_fc``,
``glitch_negative_fc``). ``signoff sim signoff/bectil.toml step --corner C``
gave +7.8 and -10.4 fC at tt, +7.3 and -10.4 fC at ss_cold, and +8.7 and
-11.0 fC at ff_hot. Into the sensor's 5 pF, 10 fC is 2 mV, 0.4 LSB of output
voltage.

No row of the specification judges glitch energy, so nothing was changed. If a
sensor needs it, slower driver edges or a smaller switch overlap would be the
first steps.
