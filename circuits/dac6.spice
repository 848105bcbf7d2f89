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
* D0 to D5 reach only gates, so each carries a kit antenna diode at its
* default size inside the macro, whatever the chip's routing to it. The P+
* diode to VDD is used because the N+ one (dantenna) stalls the transient at
* a 1 ns code edge, through its 0.7 us transit time.
XANT0 D0 VDD dpantenna w=0.78u l=0.78u
XANT1 D1 VDD dpantenna w=0.78u l=0.78u
XANT2 D2 VDD dpantenna w=0.78u l=0.78u
XANT3 D3 VDD dpantenna w=0.78u l=0.78u
XANT4 D4 VDD dpantenna w=0.78u l=0.78u
XANT5 D5 VDD dpantenna w=0.78u l=0.78u

.ends dac6
