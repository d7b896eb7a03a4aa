* function: transimpedance of the whole macro after its own wake-up
* ------------------------------------------------------------------
* function.sp
* Wake-up by the sequencer, then a 50 kHz tone
* ------------------------------------------------------------------

.param t_on=1u t_off=1 t_again=2 idc=0 tone=2u t_tone=15u clock_runs=1 gain_lo=0 t_lo=1 t_hi=2
.include $ROOT/benches/wake_netlist.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(ready) v(enable) v(vccd) @iin[current]
tran 10n 115u

* ready time from the logic's mid-level, which follows vccd
meas tran vlogic find v(vccd) at=0.5u
let half = vlogic / 2
meas tran tenable when v(enable)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
let ready_us = (tready - tenable) * 1e6
echo "ready_us = $&ready_us"

let vod = v(outp) - v(outn)
let isrc = @iin[current]
wrdata function.dat vod isrc
.endc
.end
