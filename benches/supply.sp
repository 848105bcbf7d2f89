Bectil supply rejection
.include circuits/dac6.spice

* supply with its ripple, reference fed from it
Vdd vdd 0 dc {vdd} ac 1
.param iref=1u
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code 63 through 1 kOhm from the supply
Rd0 vdd d0 1k
Rd1 vdd d1 1k
Rd2 vdd d2 1k
Rd3 vdd d3 1k
Rd4 vdd d4 1k
Rd5 vdd d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
Vsense iout load 0
Rload load 0 100k
Cload load 0 5p

.control
* full scale at the corner's supply
op
let ifs = i(vsense)
set full = $&ifs
let ifs_ua = ifs * 1e6
echo "ifs_ua = $&ifs_ua"

* sensitivity over the supply range
* The chord from 1.08 to 1.32 V is taken rather than the slope at the
* corner's supply, because it is the change that the sensor sees across
* the whole range. At ss_cold the slope at 1.08 V is the steeper end, and
* the 1 kHz PSRR below reports it.
dc vdd 1.08 1.32 0.24
if length(i(vsense)) = 2
  let low = i(vsense)[0]
  let high = i(vsense)[1]
  let sens = abs(high - low) / 0.24 / $full * 100
  let low_ua = low * 1e6
  let high_ua = high * 1e6
  echo "ifs_1v08_ua = $&low_ua"
  echo "ifs_1v32_ua = $&high_ua"
  echo "sens_pct_v = $&sens"
else
  echo "error: the supply sweep did not reach both ends"
end

* ripple on the supply at 1 kHz and 100 kHz
ac dec 1 1k 100k
if length(frequency) = 3
  let ripple = mag(i(vsense)) / $full
  let psrr_1k = -20 * log10(ripple[0])
  let psrr_100k = -20 * log10(ripple[2])
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "error: the ac run did not give 1, 10 and 100 kHz"
end
.endc
.end
