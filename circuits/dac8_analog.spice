* Bectil 8-bit analog blocks

* A configuration that lists a block as a cell drops its include here and
* supplies the block itself.
.include input_mirror.spice
.include cascode_bias8.spice
.include core8.spice
.include dump.spice

.subckt dac8_analog VDD VSS IBIAS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6 IOUT
XMIRROR IBIAS VPB VPC VSS input_mirror
XBIAS VDD VPB VPC cascode_bias8
XCORE VDD VSS VPB VPC D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6 IOUT DUMP core8
XDUMP DUMP VDD VSS dump

* wire loads between the blocks
* The core and the cascode bias are drawn and extracted, and the wires that
* join the blocks are not. VPB and VPC are taken as 100 um straps from the
* bias to the core, IOUT as 100 um from the switch row to the pin and DUMP as
* 50 um to the dump strap, Metal3 at about 0.1 fF/um.
CVPB VPB VSS 10f
CVPC VPC VSS 10f
CIOUT IOUT VSS 10f
CDUMP DUMP VSS 5f
.ends dac8_analog
