Bectil full-scale power
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code 63 through 1 kOhm
Vhi dhi 0 {vdd}
Rd0 dhi d0 1k
Rd1 dhi d1 1k
Rd2 dhi d2 1k
Rd3 dhi d3 1k
Rd4 dhi d4 1k
Rd5 dhi d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
Vsense iout load 0
Rload load 0 100k
Cload load 0 5p

.control
save i(vdd)
tran 10n 30u 0 100n

* average the supply current once settled
* A failed measure keeps the positive sentinel, which a sourcing supply
* never reads. The measure's own line is discarded, as it would be judged.
let isupply = 1
meas tran isupply avg i(vdd) from=20u to=30u > /dev/null
if isupply > 0
  echo "error: p_fs_uw not measured, the supply average failed"
else
  let power = -isupply * @vdd[dc] * 1e6
  echo "p_fs_uw = $&power"
end
.endc
.end
