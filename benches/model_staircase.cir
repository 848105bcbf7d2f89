* Bectil model staircase, one mismatch seed
* Included after the corner header, the block netlists, the top level and a
* code stimulus that holds each of its steps codes for 1 us on sources Vc0 up
* to the top bit, with steps, bits and supply as csparams:
* benches/code_staircase.cir for the 6-bit version, or the one that
* bectil.model_bench writes for the 8-bit version.

* sensor resistor, with a source in series to force the output
* The load's 5 pF is left out, so the output settles within a code's hold.
Vsense iout load 0
Rload load force 100k
Vforce force 0 0

.control
option noopiter
save i(vsense) v(load)

* step through the codes, 1 us each
* A transient follows each code edge from the previous state, where a DC
* sweep falls back to gmin stepping at every code change.
let stop = steps * 1u
tran 10n $&stop 0 50n

* sample each code 10 ns before the next edge
linearize i(vsense)
let samples = length(i(vsense))
let expected = steps * 100 + 1
if samples = expected
  let index = vector(steps) * 100 + 99
  let current = vector(steps)
  let k = 0
  while k < steps
    let current[k] = i(vsense)[index[k]]
    let k = k + 1
  end
  let step = vector(steps)
  setscale step
  set numdgt = 10
  set appendwrite
  echo "# step current_a" > sweep.txt
  wrdata sweep.txt current
  echo "wrote sweep.txt, $&steps steps"
else
  echo "error: the staircase has $&samples of $&expected points"
end

* set full scale and force the output up by 0.3 V
let bit = 0
while bit < bits
  alter vc$&bit dc = $&supply
  let bit = bit + 1
end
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
