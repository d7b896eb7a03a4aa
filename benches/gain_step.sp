* gain_step: output settling after gain_lo rises and falls while listening
* ------------------------------------------------------------------
* gain_step.sp
* Gain change and back, through the macro's pin
* ------------------------------------------------------------------

* wake-up at 1 us, low gain from 15 us to 30 us, 5 uA input throughout
.param t_on=1u t_off=1 t_again=2 tone=0 t_tone=0 idc=5u clock_runs=1 gain_lo=0 t_lo=15u t_hi=30u
.include $ROOT/benches/wake_netlist.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(gain_lo)
tran 10n 45u
let vod = v(outp) - v(outn)
let gain = v(gain_lo)
wrdata gain_step.dat vod gain
.endc
.end
