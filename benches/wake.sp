* wake: enable to a settled output, ready order and bias at ready
* ------------------------------------------------------------------
* wake.sp
* Wake-up from power-down with a 5 uA input
* ------------------------------------------------------------------

.param t_on=1u t_off=1 t_again=2 tone=0 t_tone=0 idc=5u clock_runs=1 gain_lo=0 t_lo=1 t_hi=2
.include $ROOT/benches/wake_netlist.spice

.include $ROOT/benches/wake_control.spice
.end
