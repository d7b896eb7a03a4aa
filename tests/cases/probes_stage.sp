* probe paths on a two-level stage
* ------------------------------------------------------------------
* probes_stage.sp
* Stage instance for probe paths
* ------------------------------------------------------------------

.include $ROOT/build/xschem/probes_stage.spice

vdd    vdd 0 1.8
vin    inp 0 0.9
xdut   vdd 0 inp out stage
