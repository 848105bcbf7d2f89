* Bectil full-scale output noise: noiseless sensor load and .noise at 1 kHz
* Included by benches/noise.sp and noise8.sp after the DAC and its codes.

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

* keep the spectrum for the datasheet
set wr_singlescale
wrdata spectrum.txt onoise_spectrum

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
