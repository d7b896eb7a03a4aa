* input_range: largest 50 kHz input with THD and gain held
* ------------------------------------------------------------------
* input_range.sp
* Input amplitude sweep for the input range
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

.param drive=1u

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

* small-signal transimpedance around 50 kHz, and the drive for 1 Vppd
ac lin 3 40k 60k
let tz = v(outp) - v(outn)
wrdata range_ac.dat tz
let unit = 0.5 / abs(tz[1])
set unit_drive = "$&unit"

* drive levels in 1 dB steps, as multiples of the drive for 1 Vppd; six periods, the last four analysed
* The drive's peak travels as a constant column, because a current source's
* own vector holds only its DC value.
save v(outp) v(outn)
foreach level 0.5 0.56 0.63 0.71 0.79 0.89 1.0 1.12 1.26 1.41 1.58 1.78 2.0 2.24 2.51 2.82 3.16
  let peak = $level * $unit_drive
  set peak_now = "$&peak"
  alterparam drive = $&peak
  reset
  tran 20n 120u 0 20n
  let vod = v(outp) - v(outn)
  let drive = 0 * vod + $peak_now
  set record = range_$level
  wrdata $record vod drive
end
.endc
.end
