Bectil 8-bit power-up settling
.include circuits/dac8.spice

* supply and reference, ramped together over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
.param iref=1u
Iref vdd ibias pwl(0 0 10u {iref})
Rref vdd ibias 1G

* code 255 through 1 kOhm from the ramped supply
Rd0 vdd d0 1k
Rd1 vdd d1 1k
Rd2 vdd d2 1k
Rd3 vdd d3 1k
Rd4 vdd d4 1k
Rd5 vdd d5 1k
Rd6 vdd d6 1k
Rd7 vdd d7 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 d6 d7 iout dac8

* settling bands
* 0.5 LSB is 6.25 nA, 0.196 % of full scale. The 12.5 nA unit source has
* gm/ID of at most 28.2 /V over the corners (ff, 0 C), so 0.069 mV on VPB
* moves full scale by less than 0.5 LSB. VPC reaches the current only
* through the sources' output conductance (gm/gds near 1200), so the VPB
* band is a conservative bound for it too.
.csparam vpb_band = 0.069m
.csparam iout_band = 6.25n

.include benches/powerup.cir
.end
