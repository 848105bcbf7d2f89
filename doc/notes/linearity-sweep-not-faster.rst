Linearity sweep no faster than separate points
==============================================

The linearity deck was turned into one DC sweep of a code voltage, so that
each code would start from the solution of the one before. The figures agree
with the earlier deck of 64 separate operating points within 2.5e-5 LSB, but
a seed takes as long (see ``doc/cpu_time.rst``).

Newton from the previous code fails at 59 to 64 of the 64 points, and ngspice
then restarts that point with dynamic gmin stepping from zero. A code change
flips the drivers of at least one bit, so the gates of its switch pair swing
rail to rail between two points. A single unit with its switch pair and
drivers converged across a bit edge, and failed again once the dump strap
carried the other bits' 3.1 uA, but the cause inside the models was not
found. These were tried on copies of seed 1's run folder (``ngspice -b
run.sp``), on copies of the project
(``signoff sim signoff/bectil.toml linearity --corner tt --samples 2``) and on
scratch decks, and none made Newton converge or the seed faster: a larger
``itl2`` (2000), the KLU solver, other ``gmin``, ``pivrel`` and tolerance
settings, shunt resistors on every node
(``rshunt``), a ``gminfactor`` of 100 and 1000, source stepping in place of
gmin stepping (``gminsteps=0``, 164 s a seed), and a transient ramp for each
point (``optran``, 135 s a seed). Newton crossed a bit edge only when the
driver input moved in steps of about 2.4 mV, which would take thousands of
sweep points.

The sweep is kept, because its figures are those of the earlier deck and it
costs only 1 to 2 s more a seed. The linearity run remains the longest chain
of CI, at about 40 s a seed.

The fix came from a transient staircase that counts the codes up, 1 us a
code, into the sensor's resistor without its 5 pF, sampled 10 ns before each
edge. The transient follows every code edge from the state before it, so no
point restarts from zero. In the ``model`` bench it took up to 17.5 s a seed
against 43 s for the DC sweep, and its codes matched the DC sweep's within
0.00044 LSB on all 30 seeds, so the linearity rows now read it and the DC
deck runs outside CI (CPU time, section The linearity rows on the model
bench's staircase).
