* Bectil 8-bit high-swing cascode bias

.subckt cascode_bias8 VDD VPB VPC

* cascode gate stack, 0.5 uA from the input mirror
* XMT runs in triode and drops the source VSD, 0.16 V at ss 0 C and 0.20 V
* at ff 70 C, 60 to 80 mV above the 12.5 nA source's VDSsat. XMB is 40
* fingers of the unit cascode (0.5u/1u), so it runs at the cascode's
* density, length and body, and VPC tracks
* VDD - VSD(source) - VSG(cascode) over process and temperature.
XMT nt VPC VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1
XMB VPC VPC nt VDD sg13_lv_pmos w=20u l=1u ng=40

* replica of 80 unit cells, 1 uA, source gates from the cascode drain
* Each cell is the array's unit (1.5u/7.5u source, 0.5u/1u cascode), and 80 of
* them at 12.5 nA keep the replica at the input mirror's 1 uA.
XRS0 rc0 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC0 VPB VPC rc0 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS1 rc1 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC1 VPB VPC rc1 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS2 rc2 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC2 VPB VPC rc2 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS3 rc3 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC3 VPB VPC rc3 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS4 rc4 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC4 VPB VPC rc4 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS5 rc5 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC5 VPB VPC rc5 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS6 rc6 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC6 VPB VPC rc6 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS7 rc7 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC7 VPB VPC rc7 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS8 rc8 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC8 VPB VPC rc8 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS9 rc9 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC9 VPB VPC rc9 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS10 rc10 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC10 VPB VPC rc10 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS11 rc11 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC11 VPB VPC rc11 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS12 rc12 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC12 VPB VPC rc12 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS13 rc13 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC13 VPB VPC rc13 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS14 rc14 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC14 VPB VPC rc14 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS15 rc15 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC15 VPB VPC rc15 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS16 rc16 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC16 VPB VPC rc16 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS17 rc17 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC17 VPB VPC rc17 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS18 rc18 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC18 VPB VPC rc18 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS19 rc19 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC19 VPB VPC rc19 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS20 rc20 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC20 VPB VPC rc20 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS21 rc21 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC21 VPB VPC rc21 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS22 rc22 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC22 VPB VPC rc22 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS23 rc23 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC23 VPB VPC rc23 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS24 rc24 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC24 VPB VPC rc24 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS25 rc25 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC25 VPB VPC rc25 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS26 rc26 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC26 VPB VPC rc26 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS27 rc27 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC27 VPB VPC rc27 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS28 rc28 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC28 VPB VPC rc28 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS29 rc29 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC29 VPB VPC rc29 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS30 rc30 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC30 VPB VPC rc30 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS31 rc31 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC31 VPB VPC rc31 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS32 rc32 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC32 VPB VPC rc32 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS33 rc33 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC33 VPB VPC rc33 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS34 rc34 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC34 VPB VPC rc34 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS35 rc35 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC35 VPB VPC rc35 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS36 rc36 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC36 VPB VPC rc36 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS37 rc37 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC37 VPB VPC rc37 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS38 rc38 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC38 VPB VPC rc38 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS39 rc39 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC39 VPB VPC rc39 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS40 rc40 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC40 VPB VPC rc40 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS41 rc41 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC41 VPB VPC rc41 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS42 rc42 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC42 VPB VPC rc42 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS43 rc43 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC43 VPB VPC rc43 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS44 rc44 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC44 VPB VPC rc44 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS45 rc45 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC45 VPB VPC rc45 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS46 rc46 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC46 VPB VPC rc46 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS47 rc47 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC47 VPB VPC rc47 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS48 rc48 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC48 VPB VPC rc48 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS49 rc49 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC49 VPB VPC rc49 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS50 rc50 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC50 VPB VPC rc50 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS51 rc51 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC51 VPB VPC rc51 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS52 rc52 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC52 VPB VPC rc52 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS53 rc53 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC53 VPB VPC rc53 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS54 rc54 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC54 VPB VPC rc54 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS55 rc55 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC55 VPB VPC rc55 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS56 rc56 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC56 VPB VPC rc56 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS57 rc57 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC57 VPB VPC rc57 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS58 rc58 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC58 VPB VPC rc58 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS59 rc59 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC59 VPB VPC rc59 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS60 rc60 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC60 VPB VPC rc60 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS61 rc61 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC61 VPB VPC rc61 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS62 rc62 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC62 VPB VPC rc62 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS63 rc63 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC63 VPB VPC rc63 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS64 rc64 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC64 VPB VPC rc64 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS65 rc65 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC65 VPB VPC rc65 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS66 rc66 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC66 VPB VPC rc66 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS67 rc67 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC67 VPB VPC rc67 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS68 rc68 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC68 VPB VPC rc68 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS69 rc69 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC69 VPB VPC rc69 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS70 rc70 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC70 VPB VPC rc70 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS71 rc71 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC71 VPB VPC rc71 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS72 rc72 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC72 VPB VPC rc72 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS73 rc73 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC73 VPB VPC rc73 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS74 rc74 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC74 VPB VPC rc74 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS75 rc75 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC75 VPB VPC rc75 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS76 rc76 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC76 VPB VPC rc76 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS77 rc77 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC77 VPB VPC rc77 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS78 rc78 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC78 VPB VPC rc78 VDD sg13_lv_pmos w=0.5u l=1u ng=1
XRS79 rc79 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XRC79 VPB VPC rc79 VDD sg13_lv_pmos w=0.5u l=1u ng=1

* dummy ring of 40 unit cells, every terminal at VDD, as layout/cascode_bias8.py
* draws them around the replica grid
XDS0 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC0 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS1 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC1 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS2 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS3 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC3 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS4 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC4 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS5 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC5 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS6 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC6 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS7 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC7 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS8 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC8 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS9 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC9 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS10 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC10 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS11 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC11 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS12 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC12 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS13 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC13 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS14 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC14 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS15 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC15 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS16 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC16 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS17 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC17 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS18 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC18 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS19 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC19 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS20 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC20 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS21 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC21 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS22 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC22 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS23 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC23 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS24 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC24 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS25 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC25 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS26 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC26 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS27 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC27 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS28 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC28 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS29 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC29 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS30 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC30 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS31 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC31 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS32 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC32 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS33 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC33 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS34 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC34 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS35 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC35 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS36 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC36 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS37 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC37 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS38 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC38 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XDS39 VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1
XDC39 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1

.ends cascode_bias8
