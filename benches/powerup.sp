Bectil power-up settling
.include circuits/dac6.spice

* supply and reference, ramped together over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
.param iref=1u
Iref vdd ibias pwl(0 0 10u {iref})
Rref vdd ibias 1G

* code 63 through 1 kOhm from the ramped supply
Rd0 vdd d0 1k
Rd1 vdd d1 1k
Rd2 vdd d2 1k
Rd3 vdd d3 1k
Rd4 vdd d4 1k
Rd5 vdd d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6

* settling bands
* 0.5 LSB is 25 nA, 0.79 % of full scale. The unit source has gm/ID of at
* most 20.4 /V over the corners (ff, 0 C), so 0.38 mV on VPB moves full scale
* by less than 0.5 LSB. VPC reaches the current only through the sources'
* output conductance (gm/gds near 1200), so the VPB band is a conservative
* bound for it too.
.csparam vpb_band = 0.38m
.csparam iout_band = 25n

.include benches/powerup.cir
.end
