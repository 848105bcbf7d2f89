* Bectil 8-bit steering switches

* Unit switch W/L 0.5u/1u per 12.5 nA, the unit cascode's geometry (gm/ID
* 28), so every pair runs at one current density and a line's common node
* sits at one VSG in both states. Bit k uses 2^k fingers and a segment 32.
* The first inverter drives the output switch (on while its input is high)
* and the second the dump switch. Drivers are minimum length with the PMOS
* at twice the NMOS width. Even a segment's 16 um2 gates switch in about
* 1 ns at ss 0 C, far inside the load's 0.53 us.
.subckt steering8 VDD VSS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 T6 A0 A1 A2 A3 A4 S0 S1 S2 S3 S4 S5 S6 IOUT DUMP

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

* bit 4
XI4N1 DB4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P1 DB4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI4N2 DD4 DB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P2 DD4 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO4 IOUT DB4 A4 VDD sg13_lv_pmos w=8u l=1u ng=16
XSD4 DUMP DD4 A4 VDD sg13_lv_pmos w=8u l=1u ng=16

* segment 0
XT0N1 TB0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0P1 TB0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT0N2 TD0 TB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0P2 TD0 TB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO0 IOUT TB0 S0 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD0 DUMP TD0 S0 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 1
XT1N1 TB1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P1 TB1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1N2 TD1 TB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P2 TD1 TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO1 IOUT TB1 S1 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD1 DUMP TD1 S1 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 2
XT2N1 TB2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P1 TB2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2N2 TD2 TB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P2 TD2 TB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO2 IOUT TB2 S2 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD2 DUMP TD2 S2 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 3
XT3N1 TB3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P1 TB3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT3N2 TD3 TB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P2 TD3 TB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO3 IOUT TB3 S3 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD3 DUMP TD3 S3 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 4
XT4N1 TB4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P1 TB4 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT4N2 TD4 TB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P2 TD4 TB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO4 IOUT TB4 S4 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD4 DUMP TD4 S4 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 5
XT5N1 TB5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT5P1 TB5 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT5N2 TD5 TB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT5P2 TD5 TB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD5 DUMP TD5 S5 VDD sg13_lv_pmos w=16u l=1u ng=32

* segment 6
XT6N1 TB6 T6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT6P1 TB6 T6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT6N2 TD6 TB6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT6P2 TD6 TB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTO6 IOUT TB6 S6 VDD sg13_lv_pmos w=16u l=1u ng=32
XTD6 DUMP TD6 S6 VDD sg13_lv_pmos w=16u l=1u ng=32

.ends steering8
