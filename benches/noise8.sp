Bectil 8-bit full-scale output noise
.include circuits/dac8_analog.spice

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
Rt0 dhi t0 1k
Rt1 dhi t1 1k
Rt2 dhi t2 1k
Rt3 dhi t3 1k
Rt4 dhi t4 1k
Rt5 dhi t5 1k
Rt6 dhi t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog

.include benches/noise.cir
.end
