* Bectil input mirror

* Each leg is four 10 um segments in series, 80 um2 of gate, so the
* pair's VT mismatch stays near 0.5 % of full scale at gm/ID about 8.
.subckt input_mirror IBIAS VPB VPC VSS

* reference diode, 1 uA
XMD1 IBIAS IBIAS nd1 VSS sg13_lv_nmos w=2u l=10u ng=1
XMD2 nd1 IBIAS nd2 VSS sg13_lv_nmos w=2u l=10u ng=1
XMD3 nd2 IBIAS nd3 VSS sg13_lv_nmos w=2u l=10u ng=1
XMD4 nd3 IBIAS VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* replica sink, 1 uA into VPB
XMB1 VPB IBIAS nb1 VSS sg13_lv_nmos w=2u l=10u ng=1
XMB2 nb1 IBIAS nb2 VSS sg13_lv_nmos w=2u l=10u ng=1
XMB3 nb2 IBIAS nb3 VSS sg13_lv_nmos w=2u l=10u ng=1
XMB4 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* cascode gate sink, 0.5 uA into VPC (half width, same length)
XMC1 VPC IBIAS nc1 VSS sg13_lv_nmos w=1u l=10u ng=1
XMC2 nc1 IBIAS nc2 VSS sg13_lv_nmos w=1u l=10u ng=1
XMC3 nc2 IBIAS nc3 VSS sg13_lv_nmos w=1u l=10u ng=1
XMC4 nc3 IBIAS VSS VSS sg13_lv_nmos w=1u l=10u ng=1

.ends input_mirror
