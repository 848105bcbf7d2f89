* Bectil input mirror

* The diode and the replica sink are eight 1.5 um x 10 um segments each. The
* 80 um stack nearly doubles the replica sink's output resistance, which
* sets the supply sensitivity of full scale. At gm/ID 3.5 the pair's VT
* mismatch is 0.18 % of full scale and its whole sigma 0.23 %, since the W
* and L sigmas of the segments average over the eight. The 1.5 um width
* holds every leg's VDSsat to 0.42 V at ss 0 C, below VPC (0.48 V) there,
* and IBIAS near 0.76 V.
.subckt input_mirror IBIAS VPB VPC VSS

* reference diode, 1 uA, gm/ID 3.5 in the tt table at 5.3 uA/um a segment
* Its segments are 5 nm narrower than the sink's to centre full scale at tt.
XMD1 IBIAS IBIAS nd1 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD2 nd1 IBIAS nd2 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD3 nd2 IBIAS nd3 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD4 nd3 IBIAS nd4 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD5 nd4 IBIAS nd5 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD6 nd5 IBIAS nd6 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD7 nd6 IBIAS nd7 VSS sg13_lv_nmos w=1.495u l=10u ng=1
XMD8 nd7 IBIAS VSS VSS sg13_lv_nmos w=1.495u l=10u ng=1

* replica sink, 1 uA into VPB
XMB1 VPB IBIAS nb1 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB2 nb1 IBIAS nb2 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB3 nb2 IBIAS nb3 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB4 nb3 IBIAS nb4 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB5 nb4 IBIAS nb5 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB6 nb5 IBIAS nb6 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB7 nb6 IBIAS nb7 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XMB8 nb7 IBIAS VSS VSS sg13_lv_nmos w=1.5u l=10u ng=1

* cascode gate sink, 0.5 uA into VPC
* Four short segments hold its gate area on IBIAS to 16 um2, which shortens
* wake-up. At 0.39 um, the narrowest that the row draws, a segment carries
* less current per square, so W/L is 4 % above half the replica sink's. That
* keeps the current at ss 0 C, where it sets XMT's drop for the headroom.
XMC1 VPC IBIAS nc1 VSS sg13_lv_nmos w=0.39u l=10u ng=1
XMC2 nc1 IBIAS nc2 VSS sg13_lv_nmos w=0.39u l=10u ng=1
XMC3 nc2 IBIAS nc3 VSS sg13_lv_nmos w=0.39u l=10u ng=1
XMC4 nc3 IBIAS VSS VSS sg13_lv_nmos w=0.39u l=10u ng=1

.ends input_mirror
