Bectil 8-bit output compliance
.include circuits/dac8.spice

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam lsb = {iref / 80}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code 255 through 1 kOhm, as the logic drives it
Vhi dhi 0 {vdd}
Rd0 dhi d0 1k
Rd1 dhi d1 1k
Rd2 dhi d2 1k
Rd3 dhi d3 1k
Rd4 dhi d4 1k
Rd5 dhi d5 1k
Rd6 dhi d6 1k
Rd7 dhi d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8

* forced output
Vforce iout 0 0

.control
* sweep the output from 0 to 0.6 V
dc vforce 0 0.6 0.01
let ifs = i(vforce)
let shift = (vecmax(ifs) - vecmin(ifs)) / lsb
echo "ifs_shift_lsb = $&shift"

* keep the curve for the datasheet
set wr_singlescale
set numdgt = 10
wrdata curve.txt ifs

* estimate the unit output resistance from the end points
let points = length(ifs)
let drop = abs(ifs[0] - ifs[points - 1])
if drop = 0
  echo "error: rout_unit_gohm not measured, the current did not move"
else
  let rout = 0.6 / drop * 255 / 1e9
  echo "rout_unit_gohm = $&rout"
end

* record a unit's node voltages at the top of the range
* Only nets are read, because the extracted core renumbers its devices and
* flattens its net names. Bit 0's middle node keeps its name
* (xcore.xarray_mb0_0), so this deck needs the extracted core. Every unit
* sits at the same node voltages, since every switch runs at one current
* density.
alter vforce dc = 0.6
op
let supply = v(vdd)
let source = v(vdd) - v(xdut.xcore.xarray_mb0_0)
let cascode = v(xdut.xcore.xarray_mb0_0) - v(xdut.xcore.a0)
let switch = v(xdut.xcore.a0) - v(iout)
let unit = i(vforce) / 255
echo "vdd_v $&supply" > headroom.txt
echo "source_vsd_v $&source" >> headroom.txt
echo "cascode_vsd_v $&cascode" >> headroom.txt
echo "switch_vsd_v $&switch" >> headroom.txt
echo "unit_current_a $&unit" >> headroom.txt
echo "wrote headroom.txt"

* extend the sweep to the supply for the datasheet curve
* The reach is the highest output voltage below which full scale stays
* within 0.1 LSB of its value at 0 V.
dc vforce 0 $&supply 0.005
let full = i(vforce)
let points = length(full)
let index = vector(points)
let outside = abs(full - full[0]) gt 0.1 * lsb
let first = vecmin(outside * index + (1 - outside) * points)
if first = points
  let reach = supply
else
  let reach = (first - 1) * 0.005
end
echo "reach_v = $&reach"
wrdata curve_vdd.txt full
.endc
.end
