Bectil code steps: 31 to 32 settling and the glitch of the MSB and full-scale edges
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam lsb = {iref / 20}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* codes through 1 kOhm: 31, 32 at 5 us, 0 at 15 us, 63 at 25 us, 0 at 35 us
* Only the edges at 5, 25 and 35 us are measured. The 32 to 0 edge sets up
* the full-scale edges.
.param tr=1n
Vc0 c0 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Vc1 c1 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Vc2 c2 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Vc3 c3 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Vc4 c4 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Vc5 c5 0 pwl(0 0 5u 0 {5u+tr} {vdd} 15u {vdd} {15u+tr} 0 25u 0 {25u+tr} {vdd} 35u {vdd} {35u+tr} 0)
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
* Settling is sensed in the sensor's resistive part, so it includes the
* load's own 0.5 us time constant. Vglitch senses the whole current that
* leaves the macro, for the glitch charge.
Vglitch iout sensor 0
Cload sensor 0 5p
Vsense sensor load 0
Rload load 0 100k

.control
save i(vsense) i(vglitch)
tran 1n 45u 0 10n

* keep the first step for the datasheet
set wr_singlescale
set numdgt = 10
wrdata step.txt i(vsense)

* glitch charge of each edge against the step's final current
* The final current is the mean over the last 2 us before the next edge.
* The switching glitch is the charge from the edge to 60 ns after it, and the
* slow part from 60 ns to 5 us, where the macro's own output capacitance
* follows the load's pole.
let count = length(time)
let start = time[0,count - 2]
let width = time[1,count - 1] - start
let current = i(vglitch)[0,count - 2]
let count1 = count - 1
let failures = 0
let k = 0
while k < 3
  if k = 0
    let edge = 5u
    set glitch = glitch_31_32_fc
    set tail = slow_31_32_fc
  end
  if k = 1
    let edge = 25u
    set glitch = glitch_0_63_fc
    set tail = slow_0_63_fc
  end
  if k = 2
    let edge = 35u
    set glitch = glitch_63_0_fc
    set tail = slow_63_0_fc
  end
  let inside = (start ge edge + 8u) * (start lt edge + 10u)
  let final = mean(current * width * inside) / mean(width * inside)
  let excess = (current - final) * width
  let fast = (start ge edge) * (start lt edge + 60n)
  let slow = (start ge edge + 60n) * (start lt edge + 5u)
  if mean(inside) * count1 < 10
    echo "error: $glitch not measured, too few points before the next edge"
    let failures = failures + 1
  else
    let charge = mean(excess * fast) * count1 * 1e15
    let lag = mean(excess * slow) * count1 * 1e15
    echo "$glitch = $&charge"
    echo "$tail = $&lag"
    if k = 0
      let positive = mean(excess * fast * (excess gt 0)) * count1 * 1e15
      let negative = mean(excess * fast * (excess lt 0)) * count1 * 1e15
      echo "glitch_positive_fc = $&positive"
      echo "glitch_negative_fc = $&negative"
    end
  end
  let k = k + 1
end

* last excursion of the 31 to 32 step beyond 0.5 LSB
* The final value is only trusted after 5 us inside the band, so a crossing
* later than 5 us before the next edge is reported as unmeasured.
let edge = 5u
let next = 15u
let band = lsb / 2
let iout = i(vsense)
let index = vector(count)
let window = (time ge edge) * (time lt next)
let inside = (start ge next - 2u) * (start lt next)
let final = mean(iout[0,count - 2] * width * inside) / mean(width * inside)
let error = abs(iout - final)
let last = vecmax((error gt band) * window * index)
if last = 0
  echo "error: settle_us not measured, the output never left the band after the edge"
else
  if time[last] > next - 5u
    echo "error: settle_us not measured, the output left the band in the last 5 us before the next edge"
  else
    let t1 = time[last]
    let t2 = time[last + 1]
    let e1 = error[last]
    let e2 = error[last + 1]
    let crossing = t1 + (e1 - band) * (t2 - t1) / (e1 - e2)
    let settle = (crossing - edge) * 1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
