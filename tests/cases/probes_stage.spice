* ------------------------------------------------------------------
* probes_stage.spice
* Two-level stage schematic for probe paths
* ------------------------------------------------------------------

.subckt mirror in out vss
*.PININFO in:I out:O vss:B
XM1 in in vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 out in tail vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XM3 tail in vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt stage vdd vss inp out
*.PININFO vdd:B vss:B inp:I out:O
XMIR bias out vss mirror
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP out inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
