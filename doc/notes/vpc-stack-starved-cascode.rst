VPC stack dropped too much
==========================

The first cut of the cascode gate stack used a top device of W = 0.5 um and
L = 10 um. At 0.5 uA it ran deep in triode and dropped about 0.41 V, so every
source device sat at a VSD of 0.38 to 0.45 V. At ss, 70 C and 1.08 V with the
output at 0.6 V the cascode was left with 47 mV across it, below its VDSsat
of 0.12 V.

The fix is a shorter, wider top device (W = 1 um, L = 4 um). With the final
cascode (W = 1.5 um, L = 1 um) the source VSD is 0.18 V at ss and 0 C and
0.22 V at ss and 70 C, 70 to 80 mV above the source's VDSsat, and the cascode
keeps 0.25 V or more at 0.6 V output. These
numbers come from operating points of the bias blocks with one unit cell at
tt, ss_cold, ff_hot, ss 70 C, ff 0 C 1.08 V and ff 70 C 1.08 V, in a scratch
deck outside sign-off that is not kept. The compliance bench now prints the
same margins for the MSB at ss_cold in every CI run.
