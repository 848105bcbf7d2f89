Glitch at the MSB edge
======================

The first step deck sensed the current in series with the whole sensor load
and showed a spike of a few uA for about a nanosecond at the 31 to 32 edge.
That deck is not kept, so its peak is not quoted here. The 1 ns gate swing of
the steering switches couples into IOUT through their gate-drain overlap.

The step deck now senses the whole current that leaves IOUT (``Vglitch``, in
series with the sensor) beside the resistive branch that it times. A first
version referred the charge to the current 60 ns after the edge, which on a
full-scale edge is still tens of nA from its final value, and it left out
the slow part that follows. The deck now integrates against the step's final
current, the mean over the last 2 us before the next edge, and prints the
charge from the edge to 60 ns (the switching glitch) and from 60 ns to 5 us
(the macro's own output capacitance following the load's pole) for the
31 to 32, 0 to 63 and 63 to 0 edges.

In run E (the ``.ci/run`` of commit ffb1794) the 31 to 32 lobes were +8.3 to
+9.3 fC and -10.5 to -11.1 fC over the three corners, with a net charge of
-1.8 to -2.4 fC, since the gates of bits 0 to 4 and of bit 5 swing in
opposite directions. On the full-scale edges every output switch's gate
swings the same way, and the switching glitch was -30.9 to -35.9 fC (0 to 63)
and +29.3 to +34.6 fC (63 to 0). The slow part was -11.9 to -12.7 fC and
+14.4 to +15.2 fC. Into the sensor's 5 pF, 10 fC is 2 mV, 0.4 LSB of output
voltage.

No row of the specification judges glitch charge, so nothing in the circuit
was changed. If a sensor needs less, slower driver edges or a smaller switch
overlap would be the first steps.
