* Bectil 6-bit DAC top level

* A configuration that lists a block as a cell drops its include here and
* supplies the block itself, schematic or extracted.
.include input_mirror.spice
.include cascode_bias.spice
.include core.spice
.include dump.spice

.subckt dac6 VDD VSS IBIAS D0 D1 D2 D3 D4 D5 IOUT

XMIRROR IBIAS VPB VPC VSS input_mirror
XBIAS VDD VPB VPC cascode_bias
XCORE VDD VSS VPB VPC D0 D1 D2 D3 D4 D5 IOUT DUMP core
XDUMP DUMP VDD VSS dump

* estimated wire loads outside the core
* The extracted core carries its own wiring. VPB, VPC and DUMP run about
* 20 um of Metal2 from the bias blocks and the dump to the core's edge, and
* IOUT leaves for the sensor pin.
CVPB VPB VSS 5f
CVPC VPC VSS 5f
CIOUT IOUT VSS 30f
CDUMP DUMP VSS 5f

.ends dac6
