Bectil 8-bit code steps: the major transition and a segment edge
.include circuits/dac8_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam lsb = {iref / 80}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* codes through 1 kOhm, as the logic drives them
* 127 to 128 at 5 us, 159 at 15 us and 160 at 25 us. The binary lines all
* move together, segment 3 turns on at 5 us and segment 4 at 25 us.
.param tr=1n
Vbin bin 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 15u 0 {15u+tr} {vdd} 25u {vdd} {25u+tr} 0)
Vseg3 seg3 0 pwl(0 0 5u 0 {5u+tr} {vdd})
Vseg4 seg4 0 pwl(0 0 25u 0 {25u+tr} {vdd})
Vhi dhi 0 {vdd}
Vlo dlo 0 0
Rd0 bin d0 1k
Rd1 bin d1 1k
Rd2 bin d2 1k
Rd3 bin d3 1k
Rd4 bin d4 1k
Rt0 dhi t0 1k
Rt1 dhi t1 1k
Rt2 dhi t2 1k
Rt3 seg3 t3 1k
Rt4 seg4 t4 1k
Rt5 dlo t5 1k
Rt6 dlo t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog

* sensor load
* Settling is sensed in the sensor's resistive part, so it includes the
* load's own 0.5 us time constant. Vglitch senses the whole current that
* leaves the DAC, for the glitch charge.
Vglitch iout sensor 0
Cload sensor 0 5p
Vsense sensor load 0
Rload load 0 100k

.control
save i(vsense) i(vglitch)
tran 1n 35u 0 10n

* keep the steps for the datasheet
set wr_singlescale
set numdgt = 10
wrdata step.txt i(vsense)

* settle and glitch of each measured edge
* The final current is the mean over the last 2 us before the next edge, and
* it is only trusted after 5 us inside the band, so a later crossing is
* reported as unmeasured. The glitch is the charge from the edge to 60 ns.
let count = length(time)
let count1 = count - 1
let start = time[0,count - 2]
let width = time[1,count - 1] - start
let band = lsb / 2
let index = vector(count)
let k = 0
while k < 2
  if k = 0
    let edge = 5u
    let next = 15u
    set settle = settle_127_128_us
    set glitch = glitch_127_128_fc
  end
  if k = 1
    let edge = 25u
    let next = 35u
    set settle = settle_159_160_us
    set glitch = glitch_159_160_fc
  end
  let inside = (start ge next - 2u) * (start lt next)
  let final = mean(i(vsense)[0,count - 2] * width * inside) / mean(width * inside)
  let whole = mean(i(vglitch)[0,count - 2] * width * inside) / mean(width * inside)
  let fast = (start ge edge) * (start lt edge + 60n)
  let charge = mean((i(vglitch)[0,count - 2] - whole) * width * fast) * count1 * 1e15
  echo "$glitch = $&charge"
  let error = abs(i(vsense) - final)
  let window = (time ge edge) * (time lt next)
  let last = vecmax((error gt band) * window * index)
  if last = 0
    echo "error: $settle not measured, the output never left the band after the edge"
  else
    if time[last] > next - 5u
      echo "error: $settle not measured, the output left the band in the last 5 us before the next edge"
    else
      let t1 = time[last]
      let t2 = time[last + 1]
      let e1 = error[last]
      let e2 = error[last + 1]
      let crossing = t1 + (e1 - band) * (t2 - t1) / (e1 - e2)
      let time_us = (crossing - edge) * 1e6
      echo "$settle = $&time_us"
    end
  end
  let k = k + 1
end
.endc
.end
