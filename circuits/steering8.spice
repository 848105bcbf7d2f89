* Bectil 8-bit steering switches

* Unit switch W/L 0.5u/1u per 12.5 nA, the unit cascode's geometry (gm/ID
* 28), so every pair runs at one current density and a line's common node
* sits at one VSG in both states. Bit k uses 2^k fingers and a segment 16.
* The first inverter drives the output switch (on while its input is high)
* and the second the dump switch. Drivers are minimum length with the PMOS
* at twice the NMOS width. A segment's 8 um2 of gate switches in well under
* 1 ns at ss 0 C, far inside the load's 0.53 us. Segment k is on while Tk
* is high, and the decoder turns the segments on cumulatively from T0.
.subckt steering8 VDD VSS D0 D1 D2 D3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ A0 A1 A2 A3 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 IOUT DUMP

* bit 0
XI0N1 DB0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P1 DB0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI0N2 DD0 DB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P2 DD0 DB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XSD0 DUMP DD0 A0 VDD sg13_lv_pmos w=0.5u l=1u ng=1

* bit 1
XI1N1 DB1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P1 DB1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N2 DD1 DB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P2 DD1 DB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO1 IOUT DB1 A1 VDD sg13_lv_pmos w=1u l=1u ng=2
XSD1 DUMP DD1 A1 VDD sg13_lv_pmos w=1u l=1u ng=2

* bit 2
XI2N1 DB2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P1 DB2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N2 DD2 DB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P2 DD2 DB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO2 IOUT DB2 A2 VDD sg13_lv_pmos w=2u l=1u ng=4
XSD2 DUMP DD2 A2 VDD sg13_lv_pmos w=2u l=1u ng=4

* bit 3
XI3N1 DB3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P1 DB3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N2 DD3 DB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P2 DD3 DB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO3 IOUT DB3 A3 VDD sg13_lv_pmos w=4u l=1u ng=8
XSD3 DUMP DD3 A3 VDD sg13_lv_pmos w=4u l=1u ng=8

* segment 0
XT0N1 TB0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0P1 TB0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT0N2 TD0 TB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0P2 TD0 TB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO0 IOUT TB0 S0 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD0 DUMP TD0 S0 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 1
XT1N1 TB1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P1 TB1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1N2 TD1 TB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P2 TD1 TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO1 IOUT TB1 S1 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD1 DUMP TD1 S1 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 2
XT2N1 TB2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P1 TB2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2N2 TD2 TB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P2 TD2 TB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO2 IOUT TB2 S2 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD2 DUMP TD2 S2 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 3
XT3N1 TB3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P1 TB3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT3N2 TD3 TB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P2 TD3 TB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO3 IOUT TB3 S3 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD3 DUMP TD3 S3 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 4
XT4N1 TB4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P1 TB4 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT4N2 TD4 TB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P2 TD4 TB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO4 IOUT TB4 S4 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD4 DUMP TD4 S4 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 5
XT5N1 TB5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT5P1 TB5 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT5N2 TD5 TB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT5P2 TD5 TB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD5 DUMP TD5 S5 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 6
XT6N1 TB6 T6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT6P1 TB6 T6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT6N2 TD6 TB6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT6P2 TD6 TB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO6 IOUT TB6 S6 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD6 DUMP TD6 S6 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 7
XT7N1 TB7 T7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT7P1 TB7 T7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT7N2 TD7 TB7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT7P2 TD7 TB7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO7 IOUT TB7 S7 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD7 DUMP TD7 S7 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 8
XT8N1 TB8 T8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT8P1 TB8 T8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT8N2 TD8 TB8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT8P2 TD8 TB8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO8 IOUT TB8 S8 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD8 DUMP TD8 S8 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 9
XT9N1 TB9 T9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT9P1 TB9 T9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT9N2 TD9 TB9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT9P2 TD9 TB9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO9 IOUT TB9 S9 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD9 DUMP TD9 S9 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 10
XT10N1 TB10 T10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT10P1 TB10 T10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT10N2 TD10 TB10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT10P2 TD10 TB10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO10 IOUT TB10 S10 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD10 DUMP TD10 S10 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 11
XT11N1 TB11 T11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT11P1 TB11 T11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT11N2 TD11 TB11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT11P2 TD11 TB11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO11 IOUT TB11 S11 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD11 DUMP TD11 S11 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 12
XT12N1 TB12 T12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT12P1 TB12 T12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT12N2 TD12 TB12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT12P2 TD12 TB12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO12 IOUT TB12 S12 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD12 DUMP TD12 S12 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 13
XT13N1 TB13 T13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT13P1 TB13 T13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT13N2 TD13 TB13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT13P2 TD13 TB13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO13 IOUT TB13 S13 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD13 DUMP TD13 S13 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 14
XT14N1 TB14 T14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT14P1 TB14 T14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT14N2 TD14 TB14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT14P2 TD14 TB14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO14 IOUT TB14 S14 VDD sg13_lv_pmos w=8u l=1u ng=16
XTD14 DUMP TD14 S14 VDD sg13_lv_pmos w=8u l=1u ng=16

.ends steering8
