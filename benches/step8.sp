Bectil 8-bit code steps: the major transition and a segment edge
.include circuits/dac8.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam lsb = {iref / 80}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* codes through 1 kOhm, as the logic drives them
* 127, 128 at 5 us, 143 at 15 us and 144 at 25 us. Both measured edges are
* segment edges: at 5 us segment 7 turns on as the 15 binary units and the
* decoder's inputs D4 to D6 fall, and at 25 us segment 8 turns on.
.param tr=1n
Vbin bin 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 15u 0 {15u+tr} {vdd} 25u {vdd} {25u+tr} 0)
Vd4 c4 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 25u 0 {25u+tr} {vdd})
Vmid cmid 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0)
Vd7 c7 0 pwl(0 0 5u 0 {5u+tr} {vdd})
Rd0 bin d0 1k
Rd1 bin d1 1k
Rd2 bin d2 1k
Rd3 bin d3 1k
Rd4 c4 d4 1k
Rd5 cmid d5 1k
Rd6 cmid d6 1k
Rd7 c7 d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8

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
* The glitch helps when its charge has the sign of the step, and the load's
* own settling of the step, tau ln(step / band), shows by how much. The
* settling after the glitch runs from the end of its 60 ns window.
let count = length(time)
let count1 = count - 1
let start = time[0,count - 2]
let width = time[1,count - 1] - start
let band = lsb / 2
let tau = 100k * 5p
let index = vector(count)
let k = 0
while k < 2
  if k = 0
    let edge = 5u
    let next = 15u
    set name = "127_128"
  end
  if k = 1
    let edge = 25u
    let next = 35u
    set name = "143_144"
  end
  set settle = settle_{$name}_us
  set glitch = glitch_{$name}_fc
  let inside = (start ge next - 2u) * (start lt next)
  let final = mean(i(vsense)[0,count - 2] * width * inside) / mean(width * inside)
  let whole = mean(i(vglitch)[0,count - 2] * width * inside) / mean(width * inside)
  let before = (start ge edge - 2u) * (start lt edge)
  let initial = mean(i(vsense)[0,count - 2] * width * before) / mean(width * before)
  let fast = (start ge edge) * (start lt edge + 60n)
  let charge = mean((i(vglitch)[0,count - 2] - whole) * width * fast) * count1 * 1e15
  echo "$glitch = $&charge"
  let delta = (final - initial) / lsb
  echo "step_{$name}_lsb = $&delta"
  let helps = (charge * delta) gt 0
  echo "glitch_helps_{$name} = $&helps"
  let own = tau * ln(abs(delta) / 0.5) * 1e6
  echo "load_settle_{$name}_us = $&own"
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
      let after = (crossing - edge - 60n) * 1e6
      if after < 0
        let after = 0
      end
      echo "settle_after_glitch_{$name}_us = $&after"
    end
  end
  let k = k + 1
end
.endc
.end
