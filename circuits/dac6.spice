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

* estimated wire loads
* Bias lines cross the array (about 200 um of Metal2 each), the bit lines run
* from the array to their switches, IOUT and DUMP leave the core.
CVPB VPB VSS 40f
CVPC VPC VSS 40f
CIOUT IOUT VSS 30f
CDUMP DUMP VSS 30f

.ends dac6
