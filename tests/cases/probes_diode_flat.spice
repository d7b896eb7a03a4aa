* ------------------------------------------------------------------
* probes_diode_flat.spice
* Diode nFET extracted as two units
* ------------------------------------------------------------------

.subckt diode d vss
X0 d d vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X2 vss d d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
