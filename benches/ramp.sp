Bectil code ramp
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias {iref}
Rref vdd ibias 1G

* binary count, 6 us a code, 1 ns edges, through 1 kOhm
* Bit k toggles every 2^k codes, every edge starting on a code boundary.
Vc0 c0 0 pulse(0 {vdd} 6u 1n 1n {6u - 1n} 12u)
Vc1 c1 0 pulse(0 {vdd} 12u 1n 1n {12u - 1n} 24u)
Vc2 c2 0 pulse(0 {vdd} 24u 1n 1n {24u - 1n} 48u)
Vc3 c3 0 pulse(0 {vdd} 48u 1n 1n {48u - 1n} 96u)
Vc4 c4 0 pulse(0 {vdd} 96u 1n 1n {96u - 1n} 192u)
Vc5 c5 0 pulse(0 {vdd} 192u 1n 1n {192u - 1n} 384u)
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
* The current is sensed in the sensor's resistive part, so the figure
* includes the load's own 0.5 us time constant.
Cload iout 0 5p
Vsense iout load 0
Rload load 0 100k

.control
let code = vector(64)
let current = vector(64)
save i(vsense)
tran 10n 384u 0 100n

* sample every code 10 ns before its hold ends
* A failed measure keeps the sentinel of 1 A, far above full scale. The
* measure's own line is discarded, as it would be judged.
let failures = 0
let k = 0
while k < 64
  let at = 6u * (k + 1) - 10n
  let sample = 1
  meas tran sample find i(vsense) at=$&at > /dev/null
  if sample > 0.5
    echo "error: code $&k not sampled at $&at s"
    let failures = failures + 1
  end
  let current[k] = sample
  let k = k + 1
end

* write the sweep with full precision
* Write it with wrdata, because echo rounds to six digits.
if failures = 0
  setplot const
  setscale code
  set numdgt = 10
  set appendwrite
  echo "# code current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, 64 codes"
else
  echo "error: $&failures codes not sampled, sweep.txt not written"
end
.endc
.end
