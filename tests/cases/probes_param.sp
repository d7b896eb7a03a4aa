* deck parameter with a default of its own, read back through a source
* ------------------------------------------------------------------
* probes_param.sp
* Deck default against the header's parameter
* ------------------------------------------------------------------

.param level=0.25
vlevel n 0 {level}
rlevel n 0 1k

.control
set num_threads=1
op
let node = v(n)
echo "node = $&node"
.endc
.end
