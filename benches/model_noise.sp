* model_noise: noise currents of the two stages
* ------------------------------------------------------------------
* model_noise.sp
* Short-circuit noise currents at the a nodes and outputs
* ------------------------------------------------------------------

.include $ROOT/benches/model_harness.spice

* feedback closed for DC alone, every node held at AC ground by 1 F
lfbp   inp outn 1e6
lfbn   inn outp 1e6
vsip   nsip 0 dc 0 ac 1
csip   nsip inp 1
csin   0 inn 1
vsap   nsap 0 dc 0
vsan   nsan 0 dc 0
*@ csap nsap node(xcore.ap) 1
*@ csan nsan node(xcore.an) 1
vsop   nsop 0 dc 0
vson   nson 0 dc 0
csop   nsop outp 1
cson   nson outn 1

* differential short-circuit currents, in amperes read as volts
bna    nna 0 v = (i(vsap) - i(vsan)) / 2
bno    nno 0 v = (i(vsop) - i(vson)) / 2

.control
set num_threads=1
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

set filetype=ascii
noise v(nna) vsip dec 10 1k 10meg 1
setplot noise1
write noise_a.raw
noise v(nno) vsip dec 10 1k 10meg 1
setplot noise3
write noise_out.raw
.endc
.end
