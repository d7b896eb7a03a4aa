* noise: input-referred differential current noise
* ------------------------------------------------------------------
* noise.sp
* Input-referred current noise and its largest contributors
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

* floating mixer current; 1 Gohm keeps the source's own noise out of the figure
iin  inn inp dc 0 ac 1
rsrc inp inn 1g

.control
set num_threads=1
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xdut.xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* 10 points a decade from 1 kHz puts 100 kHz at index 20
noise v(outp,outn) iin dec 10 1k 1meg 1
setplot noise1
let in100k = inoise_spectrum[20] * 1e12
let fnoise = frequency[20]
echo "noise_freq_hz = $&fnoise"
echo "in_100k_pa = $&in100k"
set filetype=ascii
write noise.raw
.endc
.end
