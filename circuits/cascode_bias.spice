* Bectil high-swing cascode bias

.subckt cascode_bias VDD VPB VPC

* cascode gate stack, 0.5 uA from the input mirror
* XMT runs in triode and drops the source VSD, 0.18 V at ss 0 C to 0.22 V
* at ss 70 C, 70 to 80 mV above the source's VDSsat. XMB has the cascode's
* length, body and current density (10 units), so VPC tracks
* VDD - VSD(source) - VSG(cascode) over process and temperature.
XMT nt VPC VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMB VPC VPC nt VDD sg13_lv_pmos w=15u l=1u ng=10

* replica of 20 unit cells, 1 uA, source gates from the cascode drain
XRS0 rc0 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC0 VPB VPC rc0 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS1 rc1 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC1 VPB VPC rc1 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS2 rc2 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC2 VPB VPC rc2 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS3 rc3 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC3 VPB VPC rc3 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS4 rc4 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC4 VPB VPC rc4 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS5 rc5 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC5 VPB VPC rc5 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS6 rc6 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC6 VPB VPC rc6 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS7 rc7 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC7 VPB VPC rc7 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS8 rc8 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC8 VPB VPC rc8 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS9 rc9 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC9 VPB VPC rc9 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS10 rc10 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC10 VPB VPC rc10 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS11 rc11 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC11 VPB VPC rc11 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS12 rc12 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC12 VPB VPC rc12 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS13 rc13 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC13 VPB VPC rc13 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS14 rc14 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC14 VPB VPC rc14 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS15 rc15 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC15 VPB VPC rc15 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS16 rc16 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC16 VPB VPC rc16 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS17 rc17 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC17 VPB VPC rc17 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS18 rc18 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC18 VPB VPC rc18 VDD sg13_lv_pmos w=1.5u l=1u ng=1
XRS19 rc19 VPB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XRC19 VPB VPC rc19 VDD sg13_lv_pmos w=1.5u l=1u ng=1

.ends cascode_bias
