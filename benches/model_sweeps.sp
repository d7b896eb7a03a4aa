* model_sweeps: large-signal curves of the two stages
* ------------------------------------------------------------------
* model_sweeps.sp
* Transfer curves of the folded cascode and class-AB stage
* ------------------------------------------------------------------

.include $ROOT/benches/model_harness.spice

* vi0, va0 and vo0: the listening operating point, written by the model bench
.include model_op.spice

* Inputs, a nodes and outputs are all held, so no loop is left. Inputs and
* a nodes move differentially about their operating point; outn stays put
* while outp is stepped.
vicm   icm 0 {vi0}
vid    inp icm dc 0
eid    inn icm icm inp 1
vacm   acm 0 {va0}
vocm   ocm 0 {vo0}
von    outn ocm dc 0

* The class-AB curves are one slow transient, because a DC sweep of this
* stage needs gmin stepping at nearly every point under the compatibility
* mode of sign-off's runs and takes minutes. Each 520 us holds outp at one
* level, rests a at its low end for 40 us and ramps it by 1.2 V in 480 us,
* so Cc carries about 16 nA against up to 100 uA of stage current.
*@ vad node(xcore.ap) acm dc 0 pwl(0 -0.6 40u -0.6 519.999u 0.6 520u -0.6) r=0
*@ ead node(xcore.an) acm acm node(xcore.ap) 1
vod    outp ocm dc 0 pwl(
+ 0u -0.60 520u -0.60 520.001u -0.55 1040u -0.55 1040.001u -0.50 1560u -0.50
+ 1560.001u -0.45 2080u -0.45 2080.001u -0.40 2600u -0.40 2600.001u -0.35
+ 3120u -0.35 3120.001u -0.30 3640u -0.30 3640.001u -0.25 4160u -0.25
+ 4160.001u -0.20 4680u -0.20 4680.001u -0.15 5200u -0.15 5200.001u -0.10
+ 5720u -0.10 5720.001u -0.05 6240u -0.05 6240.001u 0.00 6760u 0.00
+ 6760.001u 0.05 7280u 0.05 7280.001u 0.10 7800u 0.10 7800.001u 0.15
+ 8320u 0.15 8320.001u 0.20 8840u 0.20 8840.001u 0.25 9360u 0.25
+ 9360.001u 0.30 9880u 0.30 9880.001u 0.35 10400u 0.35 10400.001u 0.40
+ 10920u 0.40 10920.001u 0.45 11440u 0.45 11440.001u 0.50 11960u 0.50
+ 11960.001u 0.55 12480u 0.55 12480.001u 0.60 13000u 0.60)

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

* folded cascode: differential current into the a nodes over the input
dc vid -0.4 0.4 0.004
let vi = v(inp) - v(icm)
let ifc = (i(vad) - i(ead)) / 2
wrdata sweep_fc.dat vi ifc

* class-AB stage: current it sends into outp over a and outp
tran 2u 13m 0 2u
*@ let va = v(node(xcore.ap))
let vo = v(outp)
let iout = i(vod)
wrdata sweep_classab.dat va vo iout
.endc
.end
