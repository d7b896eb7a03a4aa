* pdown: analog supply current in power-down, clock stopped
* ------------------------------------------------------------------
* pdown.sp
* Power-down vdda current from a transient
* ------------------------------------------------------------------

* enable never rises and the clock is held low
.param t_on=1 t_off=2 t_again=3 idc=0 tone=0 t_tone=0 clock_runs=0 gain_lo=0 t_lo=1 t_hi=2
.include $ROOT/benches/wake_netlist.spice

.control
set num_threads=1
save i(vdd) i(vdig) v(ready)
tran 10n 20u
meas tran iavg avg i(vdd) from=10u to=20u
meas tran iavg_vccd avg i(vdig) from=10u to=20u
let idd_na = -iavg * 1e9
let idd_vccd_na = -iavg_vccd * 1e9
echo "idd_na = $&idd_na"
echo "idd_vccd_na = $&idd_vccd_na"
.endc
.end
