* Bectil 8-bit segmented DAC: the join of its leaves, with the code on D0 to D7

* A configuration that lists a block as a cell drops its include here and
* supplies the block itself, schematic or extracted. The decoder has no
* hand-written schematic: its netlist is the OpenROAD flow's gate netlist
* (write_cdl) joined with the kit's standard-cell netlists, written by
* make decoder8, and signoff/bectil.toml names it as the cell's schematic.
.include input_mirror.spice
.include cascode_bias8.spice
.include core8.spice
.include dump.spice

.subckt dac8 VDD VSS IBIAS D0 D1 D2 D3 D4 D5 D6 D7 IOUT

XMIRROR IBIAS VPB VPC VSS input_mirror
XBIAS VDD VPB VPC cascode_bias8
* D0 to D3 drive the four binary bits, D4 to D7 the decoder of the 15 segments.
* The decoder's ports are in write_cdl's order, names sorted with the supplies last.
XDEC D4 D5 D6 D7 T0 T1 T10 T11 T12 T13 T14 T2 T3 T4 T5 T6 T7 T8 T9 VSS VDD decoder8
XCORE VDD VSS VPB VPC D0 D1 D2 D3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 IOUT DUMP core8
XDUMP DUMP VDD VSS dump

* wire loads between the blocks
* The core, the cascode bias and the decoder are drawn and extracted, and the
* wires that join the blocks are not. VPB and VPC are taken as 100 um straps
* from the bias to the core, IOUT as 100 um from the switch row to the pin,
* DUMP as 50 um to the dump strap and each segment line as 50 um from the
* decoder's top edge to its driver pin on the core's bottom edge, Metal2 and
* Metal3 at about 0.1 fF/um.
CVPB VPB VSS 10f
CVPC VPC VSS 10f
CIOUT IOUT VSS 10f
CDUMP DUMP VSS 5f
CT0 T0 VSS 5f
CT1 T1 VSS 5f
CT2 T2 VSS 5f
CT3 T3 VSS 5f
CT4 T4 VSS 5f
CT5 T5 VSS 5f
CT6 T6 VSS 5f
CT7 T7 VSS 5f
CT8 T8 VSS 5f
CT9 T9 VSS 5f
CT10 T10 VSS 5f
CT11 T11 VSS 5f
CT12 T12 VSS 5f
CT13 T13 VSS 5f
CT14 T14 VSS 5f

* antenna diodes on the code inputs
* D0 to D7 reach only gates (the binary drivers and the decoder's cells), so
* each carries a kit antenna diode at its default size inside the macro,
* whatever the chip's routing to it. The P+ diode to VDD, as in the 6-bit
* macro, because the N+ one stalls the transient at a 1 ns code edge.
XANT0 D0 VDD dpantenna w=0.78u l=0.78u
XANT1 D1 VDD dpantenna w=0.78u l=0.78u
XANT2 D2 VDD dpantenna w=0.78u l=0.78u
XANT3 D3 VDD dpantenna w=0.78u l=0.78u
XANT4 D4 VDD dpantenna w=0.78u l=0.78u
XANT5 D5 VDD dpantenna w=0.78u l=0.78u
XANT6 D6 VDD dpantenna w=0.78u l=0.78u
XANT7 D7 VDD dpantenna w=0.78u l=0.78u

.ends dac8
