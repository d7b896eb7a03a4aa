* ac: differential transimpedance and -3 dB bandwidth
* ------------------------------------------------------------------
* ac.sp
* Transimpedance at 10 kHz and -3 dB bandwidth
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

* floating mixer current, 100 Mohm source resistance
iin  inn inp dc 0 ac 1
rsrc inp inn 100meg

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

ac dec 50 1k 100meg
let tzdb = db(v(outp) - v(outn))
meas ac tz10k find tzdb at=10k
let edge = tz10k - 3
meas ac f3db when tzdb=edge fall=1
echo "tz_10k_dbohm = $&tz10k"
echo "bw_hz = $&f3db"

* peaking: the highest gain from 10 kHz up, over the 10 kHz value
meas ac tzmax max tzdb from=10k to=100meg
let peak = max(tzmax - tz10k, 0)
echo "peak_db = $&peak"

* curve for the datasheet, set after the figures so that they print as before
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ac.dat tzdb
.endc
.end
