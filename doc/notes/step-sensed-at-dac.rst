Settling read in nanoseconds
============================

The first step bench sensed the current in series with the whole sensor load
(100 kOhm in parallel with 5 pF). The DAC output is a current source, so that
current jumps at the code edge, and the bench reported a settling time of a
few nanoseconds, although the sensor takes about 0.37 us (100 kOhm times
5.3 pF times ln 2) to see the new current within 0.5 LSB. That deck is not
kept, so its figure is not quoted here.

The fix senses the current in the sensor's resistive part (``Vsense``), with
the 5 pF straight at IOUT. The current that leaves the macro is still sensed
in series with the whole load (``Vglitch``), but only for the glitch charge.
The ramp bench samples the same resistive branch as the step bench. The
settling figures are in the datasheet, from the run that it names.
