Bectil full-scale current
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

* sensor load
Vsense iout load 0
Rload load 0 100k
Cload load 0 5p

.control
op
let ifs = i(Vsense) * 1e6
echo "ifs_ua = $&ifs"

* balance the VPB sink against the replica cascodes
let sink = @n.xdut.xmirror.xmb1.nsg13_lv_nmos[ids] * 1e9
let replica = @n.xdut.xbias.xrc0.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc1.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc2.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc3.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc4.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc5.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc6.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc7.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc8.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc9.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc10.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc11.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc12.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc13.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc14.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc15.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc16.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc17.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc18.nsg13_lv_pmos[ids]
let replica = replica + @n.xdut.xbias.xrc19.nsg13_lv_pmos[ids]
let replica = replica * 1e9
let gate = sink - replica
echo "vpb_sink_na = $&sink"
echo "vpb_replica_na = $&replica"
echo "vpb_gate_na = $&gate"
.endc
.end
