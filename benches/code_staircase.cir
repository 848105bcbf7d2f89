* Bectil code staircase stimulus
* Supply, reference and six code bits that count the 64 codes up in a
* transient, 1 us a code, around the DAC.

* supply and reference
Vdd vdd 0 {vdd}
.param iref=1u
.csparam steps = 64
.csparam bits = 6
.csparam supply = {vdd}
Iref vdd ibias {iref}
Rref vdd ibias 1G

* code bits, bit k toggling every 2^k us with 1 ns edges, through 1 kOhm
* Every edge starts on a whole microsecond, so code k holds from k us to
* (k + 1) us.
Vc0 c0 0 dc 0 pulse(0 {vdd} 1u 1n 1n 0.999u 2u)
Vc1 c1 0 dc 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
Vc2 c2 0 dc 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u)
Vc3 c3 0 dc 0 pulse(0 {vdd} 8u 1n 1n 7.999u 16u)
Vc4 c4 0 dc 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u)
Vc5 c5 0 dc 0 pulse(0 {vdd} 32u 1n 1n 31.999u 64u)
Rd0 c0 d0 1k
Rd1 c1 d1 1k
Rd2 c2 d2 1k
Rd3 c3 d3 1k
Rd4 c4 d4 1k
Rd5 c5 d5 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 d5 iout dac6
