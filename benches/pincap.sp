Bectil code input capacitance
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam swing = {vdd}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* each code input in turn rises at 20 ns + k * 60 ns and falls 30 ns later
* The others stay at 0, so a rise takes code 0 to 2^k and back. Each source
* drives its pin directly, so all of its charge goes into the pin.
Vd0 d0 0 pwl(0 0 20n 0 20.5n {vdd} 50n {vdd} 50.5n 0)
Vd1 d1 0 pwl(0 0 80n 0 80.5n {vdd} 110n {vdd} 110.5n 0)
Vd2 d2 0 pwl(0 0 140n 0 140.5n {vdd} 170n {vdd} 170.5n 0)
Vd3 d3 0 pwl(0 0 200n 0 200.5n {vdd} 230n {vdd} 230.5n 0)
Vd4 d4 0 pwl(0 0 260n 0 260.5n {vdd} 290n {vdd} 290.5n 0)
Vd5 d5 0 pwl(0 0 320n 0 320.5n {vdd} 350n {vdd} 350.5n 0)

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* sensor load
Cload iout 0 5p
Rload iout 0 100k

.control
save i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5)
tran 0.05n 380n 0 0.05n

* charge over swing of each edge, 29.5 ns from its start
* The larger of the rising and falling figures is kept, since the chip's
* buffer must drive the worse of the two. A failed measure keeps its
* sentinel of 1 C, and its pin prints an error in place of a figure.
let cin = vector(6)
let failures = 0
let k = 0
while k < 6
  let start = 20n + 60n * k
  let rise_end = start + 29.5n
  let fall_start = start + 30n
  let fall_end = start + 59.5n
  let rise = 1
  let fall = 1
  meas tran rise integ i(vd$&k) from=$&start to=$&rise_end > /dev/null
  meas tran fall integ i(vd$&k) from=$&fall_start to=$&fall_end > /dev/null
  if rise = 1 or fall = 1
    echo "error: charge of D$&k not measured"
    let cin[k] = -1
    let failures = failures + 1
  else
    let rise_ff = -rise / swing * 1e15
    let fall_ff = fall / swing * 1e15
    echo "D$&k: rising $&rise_ff fF, falling $&fall_ff fF"
    let cin[k] = rise_ff
    if fall_ff > rise_ff
      let cin[k] = fall_ff
    end
  end
  let k = k + 1
end

* print the measured pins
* echo takes a scalar only, so each pin is copied out first.
let c = cin[0]
if c >= 0
  echo "cin_d0_ff = $&c"
end
let c = cin[1]
if c >= 0
  echo "cin_d1_ff = $&c"
end
let c = cin[2]
if c >= 0
  echo "cin_d2_ff = $&c"
end
let c = cin[3]
if c >= 0
  echo "cin_d3_ff = $&c"
end
let c = cin[4]
if c >= 0
  echo "cin_d4_ff = $&c"
end
let c = cin[5]
if c >= 0
  echo "cin_d5_ff = $&c"
end
if failures > 0
  echo "error: $&failures code inputs not measured"
end
.endc
.end
