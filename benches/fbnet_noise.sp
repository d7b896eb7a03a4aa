* fbnet_noise: the feedback resistor's thermal noise survives in .noise
* ------------------------------------------------------------------
* fbnet_noise.sp
* Noise of one feedback network against 4kT/R
* ------------------------------------------------------------------

xfb  a 0 0 0 tia_fbnet
iin  0 a dc 0 ac 1

.control
set num_threads=1
op

* impedance and current noise at 1 kHz, where 10 pF is 400 times the resistor
ac lin 1 1k 1k
let rfb = abs(v(a))
echo "rfb_ohm = $&rfb"
set rvalue = "$&rfb"
noise v(a) iin lin 1 1k 1k
setplot noise1
let kelvin = 273.15 + 27
let expected = sqrt(4 * 1.380649e-23 * kelvin / $rvalue)
let ratio = inoise_spectrum / expected
echo "fbnet_noise_ratio = $&ratio"
.endc
.end
