* Bectil 8-bit code sweep stimulus
* Supply, reference and the eight code bits of a swept code voltage around
* the 8-bit macro's join of its leaves.

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam codes = 256
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code bits from one swept code voltage, through 1 kOhm
* The 0.5 V offset puts every edge half-way between two codes, so no sweep
* point sits on a step of floor().
Vcode code 0 0
B0 c0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
B1 c1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2 c2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3 c3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4 c4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B5 c5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
B6 c6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
B7 c7 0 v = v(vdd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k
Rd6 c6 d6 1k
Rd7 c7 d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8
