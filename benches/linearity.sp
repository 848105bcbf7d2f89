Bectil static linearity
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 1G

* code bits through 1 kOhm, set by the sweep below
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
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
* Skip the plain Newton start, which never converges from zero here and
* costs a third of every operating point.
option noopiter
let high = @vdd[dc]
let code = vector(64)
let current = vector(64)

* step through every code
let k = 0
while k < 64
  let level0 = high * (floor(k / 1) % 2)
  let level1 = high * (floor(k / 2) % 2)
  let level2 = high * (floor(k / 4) % 2)
  let level3 = high * (floor(k / 8) % 2)
  let level4 = high * (floor(k / 16) % 2)
  let level5 = high * (floor(k / 32) % 2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  let current[k] = i(vsense)
  destroy
  let k = k + 1
end

* write the sweep with full precision
* Write it with wrdata, because echo rounds to six digits.
setplot const
setscale code
set numdgt = 10
set appendwrite
echo "# code current_a" > sweep.txt
wrdata sweep.txt current
echo "wrote sweep.txt, 64 codes"
.endc
.end
