* diode nFET deck that reads a vector never made
* ------------------------------------------------------------------
* probes_error.sp
* Probe deck whose ngspice run reports an error
* ------------------------------------------------------------------

.include $ROOT/build/xschem/probes_diode.spice

isrc   0 d dc 10u
xdut   d 0 diode

.control
set num_threads=1
*@ save id(xdut.xm1)
op
*@ let total = id(xdut.xm1) + leakage
echo "total = $&total"
.endc
.end
