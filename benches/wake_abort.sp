* wake_abort: enable dropped 2 us into a wake-up and raised again
* ------------------------------------------------------------------
* wake_abort.sp
* Aborted wake-up, then a full one
* ------------------------------------------------------------------

.param t_on=1u t_off=3u t_again=4u tone=0 t_tone=0 idc=5u clock_runs=1 gain_lo=0 t_lo=1 t_hi=2
.include $ROOT/benches/wake_netlist.spice

.include $ROOT/benches/wake_control.spice
.end
