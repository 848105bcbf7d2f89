Bectil output compliance
.include circuits/dac6.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 1G

* code 63 through 1 kOhm
Vhi dhi 0 {vdd}
Rd0 dhi d0 1k
Rd1 dhi d1 1k
Rd2 dhi d2 1k
Rd3 dhi d3 1k
Rd4 dhi d4 1k
Rd5 dhi d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* forced output
Vforce iout 0 0

.control
* sweep the output from 0 to 0.6 V
dc vforce 0 0.6 0.01
let ifs = i(vforce)
let shift = (vecmax(ifs) - vecmin(ifs)) / 50n
echo "ifs_shift_lsb = $&shift"

* estimate the unit output resistance from the end points
let points = length(ifs)
let drop = abs(ifs[0] - ifs[points - 1])
if drop = 0
  echo "error: rout_unit_gohm not measured, the current did not move"
else
  let rout = 0.6 / drop * 63 / 1e9
  echo "rout_unit_gohm = $&rout"
end

* check the MSB headroom at the top of the range
alter vforce dc = 0.6
op
let source = (@n.xdut.xarray.xs5_0.nsg13_lv_pmos[vds] - @n.xdut.xarray.xs5_0.nsg13_lv_pmos[vdss]) * 1e3
let cascode = (@n.xdut.xarray.xc5_0.nsg13_lv_pmos[vds] - @n.xdut.xarray.xc5_0.nsg13_lv_pmos[vdss]) * 1e3
let switch = (@n.xdut.xsteer.xso5.nsg13_lv_pmos[vds] - @n.xdut.xsteer.xso5.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_source_mv = $&source"
echo "margin_cascode_mv = $&cascode"
echo "margin_switch_mv = $&switch"
.endc
.end
