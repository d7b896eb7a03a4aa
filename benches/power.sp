* power: analog supply power in the listening state
* ------------------------------------------------------------------
* power.sp
* Active vdda power from a transient
* ------------------------------------------------------------------

.include $ROOT/benches/listen_netlist.spice

rsrc   inp inn 100meg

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

* supply current averaged over the second half of a 20 us transient;
* vdda also feeds the 5 uA reference through the fixture's mirror
tran 10n 20u
let supply = -v(vdda) * i(vdd)
meas tran pavg avg supply from=10u to=20u
let pwr = pavg * 1e6
echo "active_uw = $&pwr"
.endc
.end
