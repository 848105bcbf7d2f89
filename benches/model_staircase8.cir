* Bectil 8-bit model staircase, one mismatch seed
* Included after the corner header, the block netlists, the top level and the
* code stimulus that bectil.model_bench writes. The stimulus holds each of its
* steps codes for 1 us on sources Vc0 to Vc7.

* sensor resistor, with a source in series to force the output
* The load's 5 pF is left out, so the output settles within a code's hold.
Vsense iout load 0
Rload load force 100k
Vforce force 0 0

.control
option noopiter
save i(vsense) v(load)

* step through the codes, 1 us each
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
  echo "# step current_a" > staircase.txt
  wrdata staircase.txt current
  echo "wrote staircase.txt, $&steps steps"
else
  echo "error: the staircase has $&samples of $&expected points"
end

* set code 255 and force the output up by 0.3 V
alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter vc3 dc = $&supply
alter vc4 dc = $&supply
alter vc5 dc = $&supply
alter vc6 dc = $&supply
alter vc7 dc = $&supply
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
