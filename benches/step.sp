Bectil code 31 to 32 settling
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam lsb = {iref / 20}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code 31 to 32 at 5 us through 1 kOhm
Vc0 c0 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vc1 c1 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vc2 c2 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vc3 c3 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vc4 c4 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
Vc5 c5 0 pwl(0 0 5u 0 5.001u {vdd})
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
* The current is sensed in the sensor's resistive part, so the figure
* includes the load's own 0.5 us time constant. Vglitch senses the whole
* output current, for the glitch charge.
Vglitch iout sensor 0
Cload sensor 0 5p
Vsense sensor load 0
Rload load 0 100k

.control
save i(vsense) i(vglitch)
tran 1n 25u 0 10n

* glitch charge of the MSB edge, each lobe over 50 ns from the edge
* The excess is taken over the code 31 current before the edge and over the
* code 32 current, read 60 ns after it, from the edge on.
let after = 1
meas tran after find i(vglitch) at=5.06u > /dev/null
if after > 0.5
  echo "error: glitch not measured, no output current at 5.06 us"
else
  let count = length(time)
  let start = time[0,count - 2]
  let step = time[1,count - 1] - start
  let level = i(vglitch)[0] + (after - i(vglitch)[0]) * (start ge 5u)
  let excess = i(vglitch)[0,count - 2] - level
  let inside = (start ge 4.99u) * (start le 5.05u)
  let positive = excess * (excess gt 0) * inside * step
  let negative = excess * (excess lt 0) * inside * step
  let glitch_positive_fc = mean(positive) * length(positive) * 1e15
  let glitch_negative_fc = mean(negative) * length(negative) * 1e15
  echo "glitch_positive_fc = $&glitch_positive_fc"
  echo "glitch_negative_fc = $&glitch_negative_fc"
end

* keep the waveform for the datasheet
set wr_singlescale
set numdgt = 10
wrdata step.txt i(vsense)

* find the last excursion beyond 0.5 LSB after the edge
let edge = 5u
let band = lsb / 2
let iout = i(vsense)
let points = length(time)
let final = iout[points - 1]
let error = abs(iout - final)
let index = vector(points)
let outside = (error gt band) * (time ge edge)
let last = vecmax(outside * index)

* interpolate the band crossing
* The final value is only trusted after 5 us inside the band, so a later
* crossing is reported as unmeasured.
if last = 0
  echo "error: settle_us not measured, the output never left the band after the edge"
else
  if time[last] > time[points - 1] - 5u
    echo "error: settle_us not measured, the output left the band in the last 5 us"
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
