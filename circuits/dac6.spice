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

* antenna diodes on the code inputs
* D0 to D5 reach only gates, so each carries the kit's antenna diode at its
* default size inside the macro, whatever the chip's routing to it. It leaks
* about 0.1 nA at 1.2 V, which the logic driving the input supplies.
XANT0 VSS D0 dantenna w=0.78u l=0.78u
XANT1 VSS D1 dantenna w=0.78u l=0.78u
XANT2 VSS D2 dantenna w=0.78u l=0.78u
XANT3 VSS D3 dantenna w=0.78u l=0.78u
XANT4 VSS D4 dantenna w=0.78u l=0.78u
XANT5 VSS D5 dantenna w=0.78u l=0.78u

.ends dac6
