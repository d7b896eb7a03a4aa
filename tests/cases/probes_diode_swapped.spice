* ------------------------------------------------------------------
* probes_diode_swapped.spice
* Diode nFET with its first unit swapped
* ------------------------------------------------------------------

.subckt diode d vss
X0 vss d d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X2 d d vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
