Antenna diodes stall the transient at a code edge
=================================================

The first cut of the macro gave each code input the kit's N+ antenna diode
(dantenna, 0.78 by 0.78 um, anode on the substrate). The step deck then
stopped 1.2 ns after its code edge with "Timestep too small ... trouble with
node d.xdut.xant1.d1#internal" (``signoff sim signoff/bectil.toml step
--corner tt``), and the macro's ramp stopped the same way at ff_hot
(``signoff run signoff/dac6.toml``).

The diode's area model (``darea`` in the kit's diodes.lib) has a transit time
of 0.7 us. The input never forward-biases the diode (its lowest voltage in the
step run is -45 nV), yet Newton fails on the diode's internal node at a 1 ns
edge through 1 kOhm. A five-line deck with one diode, 5 fF and that edge
fails alike, passes with a 10 ns edge, and passes with a copy of the model
that has no transit time. A charge tolerance of 1e-13 carried the step deck
at tt but not the ramp at ff_hot, and 1e-12 moved the glitch lobes by 2 fC
and still failed there. reltol, abstol, vntol, maxord, trtol, itl4, rshunt,
gmin and the trapezoidal method did not help.

The macro now uses the kit's P+ antenna diode (dpantenna) instead: each input
has a 0.78 by 0.78 um P+ diffusion in one small NWell on VDD below the core,
with its well tie. The kit's antenna rule counts either diode type as
protection. Its model has a 1 ps transit time, the one-diode deck runs
through with the 1 ns edge, and at 1.32 V reverse it leaks far less than the
N+ diode's 94 pA, whose breakdown term sets that figure.
