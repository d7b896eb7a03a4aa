* thd: distortion at 1 Vppd differential output and 50 kHz
* ------------------------------------------------------------------
* thd.sp
* THD at 1 Vppd and 50 kHz, drive scaled per corner
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

.param drive=6.25u

* floating mixer current, 100 Mohm source resistance
iin  inn inp dc 0 ac 1 sin(0 {drive} 50k)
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

* drive for 1 Vppd at this corner's transimpedance
ac lin 1 50k 50k
let tz50 = abs(v(outp) - v(outn))
let peak = 0.5 / tz50
echo "drive_ua = $&peak"
alterparam drive = $&peak
reset

* eleven periods, the last four analysed
tran 20n 220u 0 20n
let vod = v(outp) - v(outn)
wrdata thd.dat vod
.endc
.end
