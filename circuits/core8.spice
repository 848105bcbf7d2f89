* Bectil 8-bit drawn core

* The 8-bit source array and its steering switches with their drivers, drawn
* as one cell by layout/core8.py. The bias blocks and the dump stay outside.
* D0 to D3 switch the binary bits and T0 to T14 the segments, which the
* decoder turns on cumulatively from T0, so Tk is high from code 16(k + 1).
.include source_array8.spice
.include steering8.spice

.subckt core8 VDD VSS VPB VPC D0 D1 D2 D3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ IOUT DUMP
XARRAY VDD VPB VPC A0 A1 A2 A3 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 source_array8
XSTEER VDD VSS D0 D1 D2 D3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ A0 A1 A2 A3 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 IOUT DUMP steering8
.ends core8
