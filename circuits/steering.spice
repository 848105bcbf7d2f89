* Bectil steering switches

* Unit switch W/L 1u/0.5u per 50 nA (gm/ID 28), so every pair runs at the same
* current density and the cascode drain sits at one VSG in both states.
* Bit k uses 2^k fingers. The first inverter drives the output switch
* (on while Dk is high) and the second the dump switch. Drivers are minimum
* length with the PMOS at twice the NMOS width, since they only swing gates.
.subckt steering VDD VSS D0 D1 D2 D3 D4 D5 A0 A1 A2 A3 A4 A5 IOUT DUMP

* bit 0
XI0N1 DB0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P1 DB0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI0N2 DD0 DB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P2 DD0 DB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=1u l=0.5u ng=1
XSD0 DUMP DD0 A0 VDD sg13_lv_pmos w=1u l=0.5u ng=1

* bit 1
XI1N1 DB1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P1 DB1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N2 DD1 DB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P2 DD1 DB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO1 IOUT DB1 A1 VDD sg13_lv_pmos w=2u l=0.5u ng=2
XSD1 DUMP DD1 A1 VDD sg13_lv_pmos w=2u l=0.5u ng=2

* bit 2
XI2N1 DB2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P1 DB2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N2 DD2 DB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P2 DD2 DB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO2 IOUT DB2 A2 VDD sg13_lv_pmos w=4u l=0.5u ng=4
XSD2 DUMP DD2 A2 VDD sg13_lv_pmos w=4u l=0.5u ng=4

* bit 3
XI3N1 DB3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P1 DB3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N2 DD3 DB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P2 DD3 DB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO3 IOUT DB3 A3 VDD sg13_lv_pmos w=8u l=0.5u ng=8
XSD3 DUMP DD3 A3 VDD sg13_lv_pmos w=8u l=0.5u ng=8

* bit 4
XI4N1 DB4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P1 DB4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI4N2 DD4 DB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P2 DD4 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO4 IOUT DB4 A4 VDD sg13_lv_pmos w=16u l=0.5u ng=16
XSD4 DUMP DD4 A4 VDD sg13_lv_pmos w=16u l=0.5u ng=16

* bit 5
XI5N1 DB5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P1 DB5 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI5N2 DD5 DB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P2 DD5 DB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSO5 IOUT DB5 A5 VDD sg13_lv_pmos w=32u l=0.5u ng=32
XSD5 DUMP DD5 A5 VDD sg13_lv_pmos w=32u l=0.5u ng=32

.ends steering
