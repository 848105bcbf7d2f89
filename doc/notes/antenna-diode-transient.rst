Antenna diodes stall the transient at a code edge
=================================================

Once D0 to D5 carried the kit's antenna diode (dantenna, 0.78 by 0.78 um), the
step deck stopped 1.2 ns after its code edge with "Timestep too small ...
trouble with node d.xdut.xant1.d1#internal" (``signoff sim
signoff/bectil.toml step --corner tt``). The ramp deck, with its edge every
6 us, is exposed the same way.

The diode's area model (``darea`` in the kit's diodes.lib) has a transit
time of 0.7 us. The input never forward-biases the diode (its lowest voltage
in the step run is -45 nV), but the diffusion charge term still drives the
local truncation error of the internal node past the default charge tolerance
of 10 fC at each 1 ns edge. A copy of the model without the transit time ran
through, which places the cause. Neither reltol nor abstol, vntol, maxord,
trtol, rshunt, gmin or the trapezoidal method helped.

The configurations that simulate the diodes now set ``chgtol=1e-13``. With it
the step run gave 0.370 us of settling at tt, against 0.371 us with the
transit time removed and the default tolerance, and glitch lobes of +8.2 and
-10.9 fC against +8.5 and -10.5 fC. At 1e-12 the lobes moved by 2 fC, and at
3e-14 the run still stopped.
