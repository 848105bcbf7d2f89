* Bectil 6-bit DAC top level

* The five leaf blocks come from their own files, which the sign-off
* tool or the bench supplies, so this file holds only the joining level.
.subckt dac6 VDD VSS IBIAS D0 D1 D2 D3 D4 D5 IOUT

XMIRROR IBIAS VPB VPC VSS input_mirror
XBIAS VDD VPB VPC cascode_bias
XARRAY VDD VPB VPC A0 A1 A2 A3 A4 A5 source_array
XSTEER VDD VSS D0 D1 D2 D3 D4 D5 A0 A1 A2 A3 A4 A5 IOUT DUMP steering
XDUMP DUMP VDD VSS dump

* estimated wire loads
* Bias lines cross the array (about 200 um of Metal2 each), the bit lines run
* from the array to their switches, IOUT and DUMP leave the core.
CVPB VPB VSS 40f
CVPC VPC VSS 40f
CA0 A0 VSS 5f
CA1 A1 VSS 6f
CA2 A2 VSS 8f
CA3 A3 VSS 12f
CA4 A4 VSS 20f
CA5 A5 VSS 35f
CIOUT IOUT VSS 30f
CDUMP DUMP VSS 30f

.ends dac6
