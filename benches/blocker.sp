* blocker: in-band tone with and without an out-of-band blocker
* ------------------------------------------------------------------
* blocker.sp
* In-band tone under one out-of-band blocker
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

* a 1 uA tone at 50 kHz under a 50 uA differential blocker at 2 MHz, both
* through the fixture's mixer capacitance like every other input
.param tone=1u ftone=50k block=50u fblock=2meg

* floating mixer currents, 100 Mohm source resistance
iin  inn inp dc 0 sin(0 {tone} {ftone})
iblk inn inp dc 0 sin(0 {block} {fblock})
rsrc inp inn 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xdut.xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* 10 us to settle, then two whole periods of the 50 kHz tone
tran 1n 50u 0 1n
let vod = v(outp) - v(outn)
wrdata blocker_on.dat vod

alterparam block = 0
reset
tran 1n 50u 0 1n
let vod = v(outp) - v(outn)
wrdata blocker_off.dat vod
.endc
.end
