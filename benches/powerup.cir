* Bectil power-up settling: sensor load, ramped transient and the last
* excursion of each signal beyond its band
* Included by benches/powerup.sp and powerup8.sp after the DAC and its codes,
* which set the bands vpb_band (VPB, VPC and IBIAS) and iout_band.

* sensor load
* The current is sensed in the sensor's resistive part, so the figure
* includes the load's own 0.5 us time constant.
Cload iout 0 5p
Vsense iout load 0
Rload load 0 100k

.control
* start every node from zero
save v(ibias) v(xdut.vpb) v(xdut.vpc) i(vsense)
tran 10n 40u 0 20n uic

* time base
let ramp = 10u
let hold = 5u
let points = length(time)
let index = vector(points)

* find the last excursion beyond each band
* IBIAS is printed beside the others and does not enter the row's figure.
* The final value is only trusted after 5 us inside the band, so a later
* crossing is reported as unmeasured. A signal already inside its band when
* the ramp ends counts as settled at 0 us.
let slowest = 0
let failures = 0
let k = 0
while k < 4
  if k = 0
    let signal = v(xdut.vpb)
    let band = vpb_band
    set figure = vpb_settle_us
  end
  if k = 1
    let signal = v(xdut.vpc)
    let band = vpb_band
    set figure = vpc_settle_us
  end
  if k = 2
    let signal = i(vsense)
    let band = iout_band
    set figure = iout_settle_us
  end
  if k = 3
    let signal = v(ibias)
    let band = vpb_band
    set figure = ibias_settle_us
  end
  let final = signal[points - 1]
  let error = abs(signal - final)
  let last = vecmax((error gt band) * index)
  if error[0] le band
    echo "error: $figure not measured, the signal starts inside its band"
    let failures = failures + 1
  else
    if time[last] > time[points - 1] - hold
      echo "error: $figure not measured, the signal left its band in the last 5 us"
      let failures = failures + 1
    else
      let t1 = time[last]
      let t2 = time[last + 1]
      let e1 = error[last]
      let e2 = error[last + 1]
      let crossing = t1 + (e1 - band) * (t2 - t1) / (e1 - e2)
      let settle = (crossing - ramp) * 1e6
      if settle < 0
        let settle = 0
      end
      echo "$figure = $&settle"
      if k < 3
        if settle > slowest
          let slowest = settle
        end
      end
    end
  end
  let k = k + 1
end

* report the slowest signal
if failures = 0
  echo "settle_us = $&slowest"
else
  echo "error: settle_us not measured, $&failures signals unmeasured"
end
.endc
