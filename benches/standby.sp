Bectil standby and wake-up
.include circuits/dac6.spice

* supply, reference at zero until 10 us, then 1 uA
* In standby only the 1 GOhm shunt feeds the input mirror.
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias pwl(0 0 10u 0 10.01u {iref})
Rref vdd ibias 1G

* code 63 through 1 kOhm
Rd0 vdd d0 1k
Rd1 vdd d1 1k
Rd2 vdd d2 1k
Rd3 vdd d3 1k
Rd4 vdd d4 1k
Rd5 vdd d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
Cload iout 0 5p
Vsense iout load 0
Rload load 0 100k

.control
* start from the standby operating point
save v(ibias) v(xdut.vpb) v(xdut.vpc) i(vsense) i(vdd)
tran 10n 40u 0 20n

* standby currents over the last 2 us before the return
meas tran supply avg i(vdd) from=8u to=10u > /dev/null
meas tran output avg i(vsense) from=8u to=10u > /dev/null
let i_supply = abs(supply) * 1e9
let i_output = output * 1e9
echo "i_supply_standby_na = $&i_supply"
echo "iout_standby_na = $&i_output"

* reference pin voltage once awake, against the chip's reference headroom
meas tran pin avg v(ibias) from=38u to=40u > /dev/null
let v_pin = pin * 1e3
echo "v_ibias_mv = $&v_pin"

* time base and settling bands
* The bands are those of the power-up bench: 0.38 mV on VPB and VPC
* and 0.5 LSB (25 nA) on the output current.
let wake = 10u
let hold = 5u
let points = length(time)
let index = vector(points)

* find the last excursion beyond each band
* IBIAS is printed beside the others and does not enter the row's figure.
let slowest = 0
let failures = 0
let k = 0
while k < 4
  if k = 0
    let signal = v(xdut.vpb)
    let band = 0.38m
    set figure = vpb_wake_us
  end
  if k = 1
    let signal = v(xdut.vpc)
    let band = 0.38m
    set figure = vpc_wake_us
  end
  if k = 2
    let signal = i(vsense)
    let band = 25n
    set figure = iout_wake_us
  end
  if k = 3
    let signal = v(ibias)
    let band = 0.38m
    set figure = ibias_wake_us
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
      let settle = (crossing - wake) * 1e6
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
  echo "wake_us = $&slowest"
else
  echo "error: wake_us not measured, $&failures signals unmeasured"
end
.endc
.end
