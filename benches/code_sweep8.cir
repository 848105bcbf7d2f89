* Bectil 8-bit code sweep stimulus
* Supply, reference and the binary and thermometer lines of a swept code
* voltage around the 8-bit analog blocks.

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam codes = 256
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code lines from one swept code voltage, through 1 kOhm
* The 0.5 V offset puts every edge half-way between two codes, so no sweep
* point sits on a step of floor(). Segment s is on from code 32 (s + 1).
Vcode code 0 0
B0 c0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
B1 c1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2 c2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3 c3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4 c4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT0 s0 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 0, 0), 1)
BT1 s1 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 1, 0), 1)
BT2 s2 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 2, 0), 1)
BT3 s3 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 3, 0), 1)
BT4 s4 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 4, 0), 1)
BT5 s5 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 5, 0), 1)
BT6 s6 0 v = v(vdd) * min(max(floor((v(code) + 0.5) / 32) - 6, 0), 1)
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rt0 s0 t0 1k
Rt1 s1 t1 1k
Rt2 s2 t2 1k
Rt3 s3 t3 1k
Rt4 s4 t4 1k
Rt5 s5 t5 1k
Rt6 s6 t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog
