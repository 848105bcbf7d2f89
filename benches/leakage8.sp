Bectil 8-bit code-0 leakage
.include circuits/dac8.spice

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
Rd5 dlo d5 1k
Rd6 dlo d6 1k
Rd7 dlo d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8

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
