* Bectil 8-bit drawn core

* The 8-bit source array and its steering switches with their drivers, drawn
* as one cell by layout/core8.py. The bias blocks and the dump stay outside.
.include source_array8.spice
.include steering8.spice

.subckt core8 VDD VSS VPB VPC D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6 IOUT DUMP
XARRAY VDD VPB VPC A0 A1 A2 A3 A4 S0 S1 S2 S3 S4 S5 S6 source_array8
XSTEER VDD VSS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6
+ A0 A1 A2 A3 A4 S0 S1 S2 S3 S4 S5 S6 IOUT DUMP steering8
.ends core8
