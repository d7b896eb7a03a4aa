* diode-connected nFET fed 10 uA, probed by schematic path
* ------------------------------------------------------------------
* probes_diode.sp
* Diode nFET probed through a flat cell
* ------------------------------------------------------------------

.include $ROOT/build/xschem/probes_diode.spice

isrc   0 d dc 10u
xdut   d 0 diode

.control
set num_threads=1
*@ save id(xdut.xm1) vds(xdut.xm1) margin(xdut.xm1)
save v(d)
dc isrc 5u 10u 5u
let last = length(v(d)) - 1
*@ let total = id(xdut.xm1)[last]
*@ let drain = vds(xdut.xm1)[last]
*@ let room = margin(xdut.xm1)[last]
let node = v(d)[last]
echo "total = $&total"
echo "drain = $&drain"
echo "room = $&room"
echo "node = $&node"
.endc
.end
