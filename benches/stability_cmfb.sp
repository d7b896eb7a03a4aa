* stability_cmfb: common-mode loop broken on the cmfb net
* ------------------------------------------------------------------
* stability_cmfb.sp
* Common-mode return ratio at the cmfb net, schematic cells
* ------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/tia_bias.spice
.include $ROOT/build/xschem/tia_fbnet.spice
.include $ROOT/build/xschem/tia_fc.spice
.include $ROOT/build/xschem/tia_classab.spice
.include $ROOT/build/xschem/tia_cmfb.spice

* The cmfb net lies inside the drawn core, where no source can be put in
* series, so this break is taken on the schematic cells, wired as tia_core.
.param vcb=0 icb=0

vdd    vdda 0 {vdd}
vbias  bias_en 0 {vccd}
vstart startup 0 0
xbias  vdda 0 ibias bias_en startup en enb hold holdb vbp vbpc vbnc vbn vbcm vrab vbea tia_bias
xfc    vdda 0 inp inn ap an cmfbg vbp vbpc vbnc vbn en enb tia_fc
xabp   vdda 0 ap outp vrab vbea en enb hold holdb tia_classab
xabn   vdda 0 an outn vrab vbea en enb hold holdb tia_classab
xcm    vdda 0 outp outn vcm cmfb vbcm en enb hold holdb tia_cmfb
xfbp   inp outn 0 0 tia_fbnet
xfbn   inn outp 0 0 tia_fbnet
xfix   vdda inp inn outp outn vcm ibias tia_fixture

rsrc inp inn 100meg

* injection: series source from cmfb to the sinks' gates, current into the gates
vbcb cmfbg cmfb dc 0 ac {vcb}
ibcb 0 cmfbg dc 0 ac {icb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* common-mode loop broken on the cmfb net
alterparam vcb=1
reset
ac dec 100 0.1 1g
let tv = -v(cmfb) / v(cmfbg)
alterparam vcb=0
alterparam icb=1
reset
ac dec 100 0.1 1g
let iy = i(vbcb)
let ti = iy / (1 - iy)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata lg_cmfb_cm.dat t

.endc
.end
