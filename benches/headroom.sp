* headroom: smallest saturation margin of the devices that must saturate
* ------------------------------------------------------------------
* headroom.sp
* Smallest V_DS - V_DSAT at a transient operating point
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

* Core and bias devices that must saturate, read at the end of a 10 us
* transient. Left out: switches, the enable logic, the triode bottoms M33
* and M44 of the bias replicas, and the start-up helper, off once start-up ends.
*@ save margin(xdut.xcore.xfc.xmt)
*@ save margin(xdut.xcore.xfc.xm1)
*@ save margin(xdut.xcore.xfc.xm2)
*@ save margin(xdut.xcore.xfc.xmf1)
*@ save margin(xdut.xcore.xfc.xmf2)
*@ save margin(xdut.xcore.xfc.xmc1)
*@ save margin(xdut.xcore.xfc.xmc2)
*@ save margin(xdut.xcore.xfc.xmn1)
*@ save margin(xdut.xcore.xfc.xmn2)
*@ save margin(xdut.xcore.xfc.xmp1)
*@ save margin(xdut.xcore.xfc.xmp2)
*@ save margin(xdut.xcore.xfc.xmpc1)
*@ save margin(xdut.xcore.xfc.xmpc2)
*@ save margin(xdut.xcore.xabp.xp1)
*@ save margin(xdut.xcore.xabp.xp2)
*@ save margin(xdut.xcore.xabp.xpt)
*@ save margin(xdut.xcore.xabp.xn1)
*@ save margin(xdut.xcore.xabp.xn2)
*@ save margin(xdut.xcore.xabp.xnt)
*@ save margin(xdut.xcore.xabn.xp1)
*@ save margin(xdut.xcore.xabn.xp2)
*@ save margin(xdut.xcore.xabn.xpt)
*@ save margin(xdut.xcore.xabn.xn1)
*@ save margin(xdut.xcore.xabn.xn2)
*@ save margin(xdut.xcore.xabn.xnt)
*@ save margin(xdut.xcore.xcm.xmt)
*@ save margin(xdut.xcore.xcm.xm1)
*@ save margin(xdut.xcore.xcm.xm2)
*@ save margin(xdut.xcore.xcm.xm3)
*@ save margin(xdut.xbias.xm20)
*@ save margin(xdut.xbias.xm22)
*@ save margin(xdut.xbias.xm23)
*@ save margin(xdut.xbias.xm25)
*@ save margin(xdut.xbias.xm26)
*@ save margin(xdut.xbias.xm28)
*@ save margin(xdut.xbias.xm29)
*@ save margin(xdut.xbias.xm31)
*@ save margin(xdut.xbias.xm32)
*@ save margin(xdut.xbias.xm35)
*@ save margin(xdut.xbias.xm36)
*@ save margin(xdut.xbias.xm37)
*@ save margin(xdut.xbias.xm38)
*@ save margin(xdut.xbias.xm41)
*@ save margin(xdut.xbias.xm42)
tran 10n 10u

let last = length(time) - 1
let headroom = 10
*@ let room = margin(xdut.xcore.xfc.xmt)[last]
echo "margin xdut.xcore.xfc.xmt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xm1)[last]
echo "margin xdut.xcore.xfc.xm1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xm2)[last]
echo "margin xdut.xcore.xfc.xm2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmf1)[last]
echo "margin xdut.xcore.xfc.xmf1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmf2)[last]
echo "margin xdut.xcore.xfc.xmf2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmc1)[last]
echo "margin xdut.xcore.xfc.xmc1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmc2)[last]
echo "margin xdut.xcore.xfc.xmc2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmn1)[last]
echo "margin xdut.xcore.xfc.xmn1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmn2)[last]
echo "margin xdut.xcore.xfc.xmn2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmp1)[last]
echo "margin xdut.xcore.xfc.xmp1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmp2)[last]
echo "margin xdut.xcore.xfc.xmp2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmpc1)[last]
echo "margin xdut.xcore.xfc.xmpc1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xfc.xmpc2)[last]
echo "margin xdut.xcore.xfc.xmpc2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xp1)[last]
echo "margin xdut.xcore.xabp.xp1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xp2)[last]
echo "margin xdut.xcore.xabp.xp2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xpt)[last]
echo "margin xdut.xcore.xabp.xpt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xn1)[last]
echo "margin xdut.xcore.xabp.xn1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xn2)[last]
echo "margin xdut.xcore.xabp.xn2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabp.xnt)[last]
echo "margin xdut.xcore.xabp.xnt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xp1)[last]
echo "margin xdut.xcore.xabn.xp1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xp2)[last]
echo "margin xdut.xcore.xabn.xp2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xpt)[last]
echo "margin xdut.xcore.xabn.xpt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xn1)[last]
echo "margin xdut.xcore.xabn.xn1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xn2)[last]
echo "margin xdut.xcore.xabn.xn2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xabn.xnt)[last]
echo "margin xdut.xcore.xabn.xnt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xcm.xmt)[last]
echo "margin xdut.xcore.xcm.xmt $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xcm.xm1)[last]
echo "margin xdut.xcore.xcm.xm1 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xcm.xm2)[last]
echo "margin xdut.xcore.xcm.xm2 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xcore.xcm.xm3)[last]
echo "margin xdut.xcore.xcm.xm3 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm20)[last]
echo "margin xdut.xbias.xm20 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm22)[last]
echo "margin xdut.xbias.xm22 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm23)[last]
echo "margin xdut.xbias.xm23 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm25)[last]
echo "margin xdut.xbias.xm25 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm26)[last]
echo "margin xdut.xbias.xm26 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm28)[last]
echo "margin xdut.xbias.xm28 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm29)[last]
echo "margin xdut.xbias.xm29 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm31)[last]
echo "margin xdut.xbias.xm31 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm32)[last]
echo "margin xdut.xbias.xm32 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm35)[last]
echo "margin xdut.xbias.xm35 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm36)[last]
echo "margin xdut.xbias.xm36 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm37)[last]
echo "margin xdut.xbias.xm37 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm38)[last]
echo "margin xdut.xbias.xm38 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm41)[last]
echo "margin xdut.xbias.xm41 $&room"
let headroom = min(headroom, room)
*@ let room = margin(xdut.xbias.xm42)[last]
echo "margin xdut.xbias.xm42 $&room"
let headroom = min(headroom, room)
let headroom_mv = headroom * 1e3
echo "headroom_mv = $&headroom_mv"
.endc
.end
