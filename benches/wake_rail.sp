* wake_rail: wake-up with the outputs and inputs starting at vdda
* ------------------------------------------------------------------
* wake_rail.sp
* Wake-up from outputs and inputs at the rail
* ------------------------------------------------------------------

.param t_on=100n t_off=1 t_again=2 tone=0 t_tone=0 idc=5u clock_runs=1 gain_lo=0 t_lo=1 t_hi=2
.include $ROOT/benches/wake_netlist.spice

* outputs and inputs held at vdda by the operating point, released at 0
.ic v(outp)={vdd} v(outn)={vdd} v(inp)={vdd} v(inn)={vdd}

.include $ROOT/benches/wake_control.spice
.end
