Bectil 8-bit power-up settling
.include circuits/dac8_analog.spice

* supply and reference, ramped together over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
.param iref=1u
Iref vdd ibias pwl(0 0 10u {iref})
Rref vdd ibias 1G

* code 255 through 1 kOhm from the ramped supply
Rd0 vdd d0 1k
Rd1 vdd d1 1k
Rd2 vdd d2 1k
Rd3 vdd d3 1k
Rd4 vdd d4 1k
Rt0 vdd t0 1k
Rt1 vdd t1 1k
Rt2 vdd t2 1k
Rt3 vdd t3 1k
Rt4 vdd t4 1k
Rt5 vdd t5 1k
Rt6 vdd t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog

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

* time base and settling bands
* 0.5 LSB is 6.25 nA, 0.196 % of full scale. The 12.5 nA unit source has
* gm/ID of at most 28.2 /V over the corners (ff, 0 C), so 0.069 mV on VPB
* moves full scale by less than 0.5 LSB. VPC reaches the current only through the sources'
* output conductance (gm/gds near 1200), so the VPB band is a conservative
* bound for it too.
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
    let band = 0.069m
    set figure = vpb_settle_us
  end
  if k = 1
    let signal = v(xdut.vpc)
    let band = 0.069m
    set figure = vpc_settle_us
  end
  if k = 2
    let signal = i(vsense)
    let band = 6.25n
    set figure = iout_settle_us
  end
  if k = 3
    let signal = v(ibias)
    let band = 0.069m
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
.end
