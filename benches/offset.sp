* offset: untrimmed differential output offset and class-AB quiescent currents
* ------------------------------------------------------------------
* offset.sp
* Output offset and output-device Iq, one mismatch sample
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

rsrc   inp inn 100meg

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

save v(outp) v(outn)
*@ save id(xdut.xcore.xabp.xmp) id(xdut.xcore.xabp.xmn) id(xdut.xcore.xabn.xmp) id(xdut.xcore.xabn.xmn)
tran 10n 10u
let vodw = v(outp) - v(outn)
meas tran vod avg vodw from=9u to=10u
let vod_mv = vod * 1e3
echo "vod_mv = $&vod_mv"

* quiescent current of each output device at the end of the transient
let last = length(time) - 1
*@ let iq1 = abs(id(xdut.xcore.xabp.xmp))
*@ let iq2 = abs(id(xdut.xcore.xabp.xmn))
*@ let iq3 = abs(id(xdut.xcore.xabn.xmp))
*@ let iq4 = abs(id(xdut.xcore.xabn.xmn))
let iq_min_ua = 1e6 * min(min(iq1[last], iq2[last]), min(iq3[last], iq4[last]))
let iq_max_ua = 1e6 * max(max(iq1[last], iq2[last]), max(iq3[last], iq4[last]))
echo "iq_min_ua = $&iq_min_ua"
echo "iq_max_ua = $&iq_max_ua"
.endc
.end
