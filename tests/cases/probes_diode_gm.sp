* diode-connected nFET: summed gm and gds against its AC conductance
* ------------------------------------------------------------------
* probes_diode_gm.sp
* Diode nFET conductance from gm and gds probes
* ------------------------------------------------------------------

.include $ROOT/build/xschem/probes_diode.spice

isrc   0 d dc 10u ac 1
xdut   d 0 diode

.control
set num_threads=1
op
*@ let sum = gm(xdut.xm1) + gds(xdut.xm1)
echo "sum = $&sum"
ac lin 1 1k 1k
let conductance = 1 / abs(v(d))
echo "conductance = $&conductance"
.endc
.end
