Bectil 8-bit segment decoder: every code of D4 to D7
* bectil/decoder8.py reads decoder8.raw and counts the wrong levels.

Vdd vdd 0 {vdd}

* codes through 1 kOhm, as the logic drives them
* Code 15 at the operating point, then 0 at 10 ns and one code up every
* 40 ns to 15 at 610 ns, each edge 1 ns. Every bit starts high and falls at
* 10 ns, and bit k then toggles every 2^k periods.
.param start=10n period=40n tr=1n
Vd4 c4 0 pulse({vdd} 0 {start} {tr} {tr} {period - tr} {2 * period})
Vd5 c5 0 pulse({vdd} 0 {start} {tr} {tr} {2 * period - tr} {4 * period})
Vd6 c6 0 pulse({vdd} 0 {start} {tr} {tr} {4 * period - tr} {8 * period})
Vd7 c7 0 pulse({vdd} 0 {start} {tr} {tr} {8 * period - tr} {16 * period})
Rd4 c4 d4 1k
Rd5 c5 d5 1k
Rd6 c6 d6 1k
Rd7 c7 d7 1k

XDUT d4 d5 d6 d7 t0 t1 t10 t11 t12 t13 t14 t2 t3 t4 t5 t6 t7 t8 t9 0 vdd decoder8

* segment line loads
* Each line drives one switch driver of the core (about 1.3 fF of gate) and
* its strap, 10 fF as the decoder's SDC takes it.
Ct0 t0 0 10f
Ct1 t1 0 10f
Ct2 t2 0 10f
Ct3 t3 0 10f
Ct4 t4 0 10f
Ct5 t5 0 10f
Ct6 t6 0 10f
Ct7 t7 0 10f
Ct8 t8 0 10f
Ct9 t9 0 10f
Ct10 t10 0 10f
Ct11 t11 0 10f
Ct12 t12 0 10f
Ct13 t13 0 10f
Ct14 t14 0 10f

.control
save v(d4) v(d5) v(d6) v(d7)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
tran 50p 650n 0 50p
set filetype=ascii
write decoder8.raw
.endc
.end
