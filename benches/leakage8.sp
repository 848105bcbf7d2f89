Bectil 8-bit code-0 leakage
.include circuits/dac8_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code 0 through 1 kOhm, as the logic drives it
Vlo dlo 0 0
Rd0 dlo d0 1k
Rd1 dlo d1 1k
Rd2 dlo d2 1k
Rd3 dlo d3 1k
Rd4 dlo d4 1k
Rt0 dlo t0 1k
Rt1 dlo t1 1k
Rt2 dlo t2 1k
Rt3 dlo t3 1k
Rt4 dlo t4 1k
Rt5 dlo t5 1k
Rt6 dlo t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog

* sensor load
Vsense iout load 0
Rload load 0 100k
Cload load 0 5p

.control
op
let leak = i(vsense) / 12.5n
echo "i_code0_lsb = $&leak"
let dump = v(xdut.dump) * 1e3
echo "v_dump_mv = $&dump"
.endc
.end
