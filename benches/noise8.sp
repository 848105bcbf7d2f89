Bectil 8-bit full-scale output noise
.include circuits/dac8_analog.spice

* supply and reference, the reference also serving as the noise input
Vdd vdd 0 {vdd}
.param iref=1u
Iref vdd ibias dc {iref} ac 1
Rref vdd ibias 1G

* code 255 through 1 kOhm, as the logic drives it
Vhi dhi 0 {vdd}
Rd0 dhi d0 1k
Rd1 dhi d1 1k
Rd2 dhi d2 1k
Rd3 dhi d3 1k
Rd4 dhi d4 1k
Rt0 dhi t0 1k
Rt1 dhi t1 1k
Rt2 dhi t2 1k
Rt3 dhi t3 1k
Rt4 dhi t4 1k
Rt5 dhi t5 1k
Rt6 dhi t6 1k

XDUT vdd 0 ibias d0 d1 d2 d3 d4 t0 t1 t2 t3 t4 t5 t6 iout dac8_analog

* sensor load, noiseless
Vsense iout load 0
Rload load 0 100k noisy=0
Cload load 0 5p

.control
* estimate the output current noise from .noise
* The load resistor is noiseless, so the output voltage noise over the
* load impedance is the DAC's own current noise.
noise v(load) iref dec 10 100 10k
setplot noise1

* pick the point at 1 kHz
let points = length(frequency)
let index = vector(points)
let distance = abs(frequency - 1k)
let at = vecmax((distance eq vecmin(distance)) * index)
let hertz = real(frequency[at])
let impedance = 100k / sqrt(1 + (2 * pi * hertz * 100k * 5p)^2)
let density = real(onoise_spectrum[at]) / impedance * 1e12
echo "noise evaluated at $&hertz Hz"
echo "in_1k_pa = $&density"
.endc
.end
