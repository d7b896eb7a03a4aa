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
let itail = abs(@m.xdut.xcore.xfc.xmt.msky130_fd_pr__pfet_01v8[id])
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* devices that must saturate, read at the end of a 10 us transient
set nmos = ( xcore.xfc.xmf1 xcore.xfc.xmf2 xcore.xfc.xmc1 xcore.xfc.xmc2 xcore.xfc.xmn1 xcore.xfc.xmn2
+ xcore.xabp.xpt xcore.xabn.xpt xcore.xabp.xnt xcore.xabn.xnt xcore.xcm.xm3
+ xbias.xm20 xbias.xm23 xbias.xm26 xbias.xm29 xbias.xm32 xbias.xm36 xbias.xm38 )
set nlvt = ( xcore.xabp.xp1 xcore.xabp.xp2 xcore.xabn.xp1 xcore.xabn.xp2 xcore.xabp.xn1 xcore.xabp.xn2
+ xcore.xabn.xn1 xcore.xabn.xn2 xbias.xm42 )
set pmos = ( xcore.xfc.xmt xcore.xfc.xmp1 xcore.xfc.xmp2 xcore.xcm.xmt
+ xbias.xm22 xbias.xm25 xbias.xm28 xbias.xm31 xbias.xm37 xbias.xm41 )
set plvt = ( xcore.xfc.xm1 xcore.xfc.xm2 xcore.xfc.xmpc1 xcore.xfc.xmpc2 xcore.xcm.xm1 xcore.xcm.xm2 xbias.xm35 )
foreach dev $nmos
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev $nlvt
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach dev $pmos
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach dev $plvt
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
tran 10n 10u

let last = length(time) - 1
let margin = 10
foreach dev $nmos
  let m = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat][last]
  echo "margin_mv $dev $&m"
  let margin = min(margin, m)
end
foreach dev $nlvt
  let m = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds][last] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]
  echo "margin_mv $dev $&m"
  let margin = min(margin, m)
end
foreach dev $pmos
  let m = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat][last])
  echo "margin_mv $dev $&m"
  let margin = min(margin, m)
end
foreach dev $plvt
  let m = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
  echo "margin_mv $dev $&m"
  let margin = min(margin, m)
end
let headroom_mv = margin * 1e3
echo "headroom_mv = $&headroom_mv"
.endc
.end
