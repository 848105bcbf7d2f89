* Bectil full-scale power: sensor load and supply average
* Included by benches/power.sp and power8.sp after the DAC and its codes.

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
