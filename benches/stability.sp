* stability: loop gain of the differential and common-mode loops
* ------------------------------------------------------------------
* stability.sp
* Return ratios at the output and input breaks, and step transients
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_fbnet.spice

* The core is one cell here, as drawn. The output break sits across the output
* wire of each class-AB stage, between its drain node d and out, which the
* drawn core keeps apart because that wire is drawn in rmetal1. The source in
* series with the wire's resistor fixes the voltage across it, so the wire
* carries no loop signal of its own. The input break sits at the core's inputs.
.param vop=0 von=0 iop=0 ion=0 vip=0 vin=0 iip=0 iin=0 step=0 kickp=0 kickn=0

* gain mode: 0 for 80 kohm, 1 for 20 kohm; a row's at = {gain_lo = 1} overrides the default
.param gain_lo=0

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
vgain  gain_lo 0 {gain_lo * vccd}
xbias  vdda 0 ibias bias_en startup en enb hold holdb vbp vbpc vbnc vbn vbcm vrab vbea tia_bias
xcore  vdda 0 gatep gaten outp outn vcm vbp vbpc vbnc vbn vbcm vrab vbea en enb hold holdb tia_core
xfbp   inp outn 0 gain_lo tia_fbnet
xfbn   inn outp 0 gain_lo tia_fbnet
xfix   vdda inp inn outp outn vcm ibias tia_fixture

* floating mixer current with a 100 Mohm source resistance; a 0.5 uA step with 10 ns edges
iin  inn inp dc 0 pulse(0 {step} 2u 10n 10n 10u 20u)
rsrc inp inn 100meg

* injection: series sources from the returning side to the driven side, currents into the driven node
*@ vbop outp node(xcore.xabp.d) dc 0 ac {vop} pulse(0 {kickp} 2u 10n 10n 10u 20u)
*@ vbon outn node(xcore.xabn.d) dc 0 ac {von} pulse(0 {kickn} 2u 10n 10n 10u 20u)
ibop 0 outp dc 0 ac {iop}
ibon 0 outn dc 0 ac {ion}
vbip gatep inp dc 0 ac {vip}
vbin gaten inn dc 0 ac {vin}
ibip 0 gatep dc 0 ac {iip}
ibin 0 gaten dc 0 ac {iin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* differential loop broken at the outputs
alterparam vop=1
alterparam von=-1
reset
ac dec 100 0.1 1g
*@ let tv = -(v(node(xcore.xabp.d)) - v(node(xcore.xabn.d))) / (v(outp) - v(outn))
alterparam vop=0
alterparam von=0
alterparam iop=1
alterparam ion=-1
reset
ac dec 100 0.1 1g
let iy = i(vbop) - i(vbon)
let ti = iy / (2 - iy)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata lg_out_dm.dat t

* common-mode loop broken at the outputs
alterparam iop=0
alterparam ion=0
alterparam vop=1
alterparam von=1
reset
ac dec 100 0.1 1g
*@ let tv = -(v(node(xcore.xabp.d)) + v(node(xcore.xabn.d))) / (v(outp) + v(outn))
alterparam vop=0
alterparam von=0
alterparam iop=1
alterparam ion=1
reset
ac dec 100 0.1 1g
let iy = i(vbop) + i(vbon)
let ti = iy / (2 - iy)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata lg_out_cm.dat t

* differential loop broken at the amplifier inputs
alterparam iop=0
alterparam ion=0
alterparam vip=1
alterparam vin=-1
reset
ac dec 100 0.1 1g
let tv = -(v(inp) - v(inn)) / (v(gatep) - v(gaten))
alterparam vip=0
alterparam vin=0
alterparam iip=1
alterparam iin=-1
reset
ac dec 100 0.1 1g
let iy = i(vbip) - i(vbin)
let ti = iy / (2 - iy)
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
wrdata lg_in_dm.dat t

* small steps: ringing left 3 us after the edge, as a share of the step
alterparam iip=0
alterparam iin=0
alterparam step=0.5u
reset
tran 5n 7u
let vod = v(outp) - v(outn)
meas tran vbefore avg vod from=1.5u to=2u
meas tran vfinal avg vod from=6.5u to=7u
meas tran vhigh max vod from=5u to=7u
meas tran vlow min vod from=5u to=7u
let swing = abs(vfinal - vbefore)
let ring_in = 100 * max(abs(vhigh - vfinal), abs(vlow - vfinal)) / swing
echo "step_mv = $&swing"
echo "ring_in_pct = $&ring_in"
set ring_in_val = $&ring_in

* The same reading 0.5 us after 2 mV steps in series with the output wires,
* which kick the local loop through Cc rather than through the feedback pole.
alterparam step=0
alterparam kickp=2m
alterparam kickn=-2m
reset
tran 5n 7u
let vod = v(outp) - v(outn)
meas tran vfinal avg vod from=6.5u to=7u
meas tran vhigh max vod from=2.5u to=7u
meas tran vlow min vod from=2.5u to=7u
let ring_dm = 100 * max(abs(vhigh - vfinal), abs(vlow - vfinal)) / 4m
echo "ring_dm_pct = $&ring_dm"
set ring_dm_val = $&ring_dm

alterparam kickn=2m
reset
tran 5n 7u
let voc = (v(outp) + v(outn)) / 2
meas tran vfinal avg voc from=6.5u to=7u
meas tran vhigh max voc from=2.5u to=7u
meas tran vlow min voc from=2.5u to=7u
let ring_cm = 100 * max(abs(vhigh - vfinal), abs(vlow - vfinal)) / 2m
echo "ring_cm_pct = $&ring_cm"

* each transient is its own plot, so the earlier readings travel as variables
let ring = max($ring_in_val, max($ring_dm_val, ring_cm))
echo "step_ring_pct = $&ring"
.endc
.end
