* ------------------------------------------------------------------
* wake_control.spice
* Wake-up transient and the data for settle.py
* ------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(ready) v(enable)
*@ save id(xmac.xtia.xcore.xfc.xmt) id(xmac.xtia.xcore.xfc.xmp1) id(xmac.xtia.xcore.xcm.xmt) id(xmac.xtia.xcore.xabp.xpt)
tran 10n 28u
let vod = v(outp) - v(outn)
let ready = v(ready)
let enable = v(enable)
*@ let itail = id(xmac.xtia.xcore.xfc.xmt)
*@ let iload = id(xmac.xtia.xcore.xfc.xmp1)
*@ let icmfb = id(xmac.xtia.xcore.xcm.xmt)
*@ let iea = id(xmac.xtia.xcore.xabp.xpt)
wrdata wake.dat vod ready enable itail iload icmfb iea
.endc
