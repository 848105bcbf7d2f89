* Bectil model staircase, one mismatch seed
* Included after the corner header, the block netlists, the top level and
* benches/code_staircase.cir by bectil.model_bench.

* sensor resistor, with a source in series to force the output
* The load's 5 pF is left out, so the output settles within a code's hold.
Vsense iout load 0
Rload load force 100k
Vforce force 0 0

.control
option noopiter
save i(vsense) v(load)

* count every code up, 1 us each
* A transient follows each code edge from the previous state, where a DC
* sweep falls back to gmin stepping at every code change.
let stop = codes * 1u
tran 10n $&stop 0 50n

* sample each code 10 ns before the next edge
linearize i(vsense)
let samples = length(i(vsense))
let expected = codes * 100 + 1
if samples = expected
  let index = vector(codes) * 100 + 99
  let current = vector(codes)
  let k = 0
  while k < codes
    let current[k] = i(vsense)[index[k]]
    let k = k + 1
  end
  let code = vector(codes)
  setscale code
  set numdgt = 10
  set appendwrite
  echo "# code current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, $&codes codes"
else
  echo "error: the staircase has $&samples of $&expected points"
end

* hold the last code and force the output up by 0.3 V
alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter vc3 dc = $&supply
alter vc4 dc = $&supply
alter vc5 dc = $&supply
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
