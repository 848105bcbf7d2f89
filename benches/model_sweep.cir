* Bectil model sweep, one mismatch seed
* Included after the corner header, the block netlists, the top level and
* benches/code_sweep8.cir by bectil.model_bench for the 8-bit blocks. The
* stimulus sets codes, the number of codes.

* sensor load, with a source in series to force the output
Vsense iout load 0
Rload load force 100k
Vforce force 0 0
Cload load 0 5p

.control
option noopiter
save i(vsense) v(code) v(load)

* sweep every code
let last = codes - 1
dc vcode 0 $&last 1
let points = length(v(code))
if points = codes
  let current = i(vsense)
  let code = vector(codes)
  setscale code
  set numdgt = 10
  set appendwrite
  echo "# code current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, $&points codes"
else
  echo "error: the sweep reached $&points of $&codes codes"
end

* force the output up by 0.3 V at full scale
alter vcode dc = $&last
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
