* ------------------------------------------------------------------
* probes_diode.spice
* Diode-connected nFET schematic
* ------------------------------------------------------------------

.subckt diode d vss
*.PININFO d:B vss:B
XM1 d d vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
