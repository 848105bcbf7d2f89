Unit output resistance formula three times high when hot
========================================================

The first model_fit bench set R_unit = (gm_c + gmb_c) rds_c rds_s + rds_c +
rds_s, with the cascode's and the source's operating-point parameters, beside
the output resistance from a forced-voltage sweep (20 mV either side) of the
same unit cell. The two agreed within 7 % at tt and 3 % at ss_cold, but at
ff_hot the formula gave 381 GOhm against the sweep's 119 GOhm, a ratio of
3.2.

The cause is leakage at the cascode's drain. At 70 C and the fast corner the
drain junction to the NWell and the gate-to-drain tunnelling current change
with the drain voltage. A scratch copy of the model_fit deck at ff_hot (not
kept) printed the cascode's operating point: a drain junction current of
2.3 pA with a conductance of 2.4 pS, and a gate-to-drain current of 1.2 pA.
The difference between the sweep's and the formula's conductance is 5.8 pS,
more than the 2.6 pS that the channel formula gives. The formula does not see
it.

The fix is in the model, not the circuit. The model_fit bench now also holds
a copy of the unit cell with its source gate at VDD, swept with the same
drain step, whose current change is the drain node's leakage conductance
(g_leak). bectil/model.py puts 1/g_leak in parallel with the formula. The
ratio of the two resistances is then 0.97 at tt, 1.00 at ss_cold and 0.99 at
ff_hot (``signoff sim signoff/bectil.toml model_fit --corner CORNER``), and the
model_fit bench prints the formula alone as ``rout_cascode_gohm``.

The leakage resistance is 170 GOhm at ff_hot, so the unit output resistance
stays far above the 1.5 GOhm that the INL bow budget needs.
