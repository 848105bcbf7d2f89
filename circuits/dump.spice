* Bectil dump path

.subckt dump DUMP VDD VSS

* always-on strap, about 0.9 kOhm at ss and 1.08 V, so 2.8 mV at 3.15 uA (5 mV budget)
XMN DUMP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends dump
