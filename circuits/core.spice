* Bectil drawn core

* The source array and its steering switches with their drivers, drawn as
* one cell by layout/core.py. The bias blocks and the dump stay outside.
.include source_array.spice
.include steering.spice

.subckt core VDD VSS VPB VPC D0 D1 D2 D3 D4 D5 IOUT DUMP
XARRAY VDD VPB VPC A0 A1 A2 A3 A4 A5 source_array
XSTEER VDD VSS D0 D1 D2 D3 D4 D5 A0 A1 A2 A3 A4 A5 IOUT DUMP steering
.ends core
