Bectil 8-bit serial load
* bectil/load8.py fills in the two signoff paths, writes dac8_serial.spice
* and dac8.spice without the blocks that the cell netlist holds, and writes
* the serial frames, the transient and the probes into stimulus.sp.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include dac8_serial.spice
.include stimulus.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Rref vdd ibias 1G

* serial port through 1 kOhm
Rsclk sclk_source sclk 1k
Rsdi sdi_source sdi 1k
Rcsn csn_source csn 1k
Rrstn rstn_source rstn 1k

XDUT vdd 0 ibias sclk sdi csn rstn iout dac8_serial

* sensor load
* The current is sensed in the sensor's resistive part, so each sample
* includes the load's own 0.53 us time constant.
Cload iout 0 5p
Vsense iout load 0
Rload load 0 100k

.control
run
set filetype=ascii
write load8.raw
.endc
.end
