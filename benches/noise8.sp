Bectil 8-bit full-scale output noise
.include circuits/dac8.spice

* supply and reference, the reference also serving as the noise input
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias dc {iref} ac 1
Rref vdd ibias 1G

* code 255 through 1 kOhm, as the logic drives it
Vhi dhi 0 {vdd}
Rd0 dhi d0 1k
Rd1 dhi d1 1k
Rd2 dhi d2 1k
Rd3 dhi d3 1k
Rd4 dhi d4 1k
Rd5 dhi d5 1k
Rd6 dhi d6 1k
Rd7 dhi d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8

.include benches/noise.cir
.end
