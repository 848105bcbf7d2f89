* Bectil model sweep, one mismatch seed
* Included after the corner header, the block netlists and the top level by
* bectil.model_bench.

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 1G

* code bits from one swept code voltage, through 1 kOhm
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

* sensor load, with a source in series to force the output
Vsense iout load 0
Rload load force 100k
Vforce force 0 0
Cload load 0 5p

.control
option noopiter
save i(vsense) v(code) v(load)

* sweep every code
dc vcode 0 63 1
let points = length(v(code))
if points = 64
  let current = i(vsense)
  let code = vector(64)
  setscale code
  set numdgt = 10
  set appendwrite
  echo "# code current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, 64 codes"
else
  echo "error: the sweep reached $&points of 64 codes"
end

* force the output up by 0.3 V at code 63
alter vcode dc = 63
dc vforce 0 0.3 0.3
let points = length(v(load))
if points = 2
  let output = v(load)
  let current = i(vsense)
  set numdgt = 10
  set wr_singlescale
  wrdata forced.txt output current
  echo "wrote forced.txt"
else
  echo "error: the forced sweep has $&points points"
end
.endc
