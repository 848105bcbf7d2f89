Bectil static linearity
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 1G

* code bits from one swept code voltage, through 1 kOhm
* The 0.5 V offset puts every bit edge half-way between two codes, so no
* sweep point sits on a step of floor().
Vcode code 0 0
B0 c0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
B1 c1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2 c2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3 c3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4 c4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B5 c5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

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
