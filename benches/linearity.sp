Bectil static linearity
.include circuits/dac6.spice

.include benches/code_sweep.cir

* sensor load
Vsense iout load 0
Rload load 0 100k
Cload load 0 5p

.control
* Skip the plain Newton start of a failed point, which never converges
* here. Newton from the previous code fails at every code change, so
* ngspice restarts those points with gmin stepping.
option noopiter

* sweep every code
save i(vsense) v(code)
let points = 0
let lowest = -1
let highest = -1
dc vcode 0 63 1
let points = length(v(code))
let lowest = vecmin(v(code))
let highest = vecmax(v(code))

* write the sweep with full precision
* Write it with wrdata, because echo rounds to six digits. A sweep that
* stopped early leaves no file, so the post script fails.
if points = 64 & lowest = 0 & highest = 63
  let current = i(vsense)
  let code = vector(64)
  setscale code
  set numdgt = 10
  set appendwrite
  echo "# code current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, 64 codes"
else
  echo "error: the sweep reached $&points of 64 codes, sweep.txt not written"
end
.endc
.end
