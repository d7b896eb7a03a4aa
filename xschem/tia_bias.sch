v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_bias
Bias references, enables and start-up helper} -400 -400 0 0 0.5 0.5 {}
T {Enable logic} -60 -180 0 0 0.4 0.4 {}
T {Reference, vbp and vbcm} -60 620 0 0 0.4 0.4 {}
T {vbea, vbnc and vbpc} -60 1220 0 0 0.4 0.4 {}
T {vrab and its start-up helper} -60 2220 0 0 0.4 0.4 {}
T {Every gate uses L 0.5 for low leakage at ff and 85 C, and p twice n for balanced edges.} -60 -130 0 0 0.25 0.25 {}
T {bias_en input inverter} -60 460 0 0 0.2 0.2 {}
T {en driver} 340 460 0 0 0.2 0.2 {}
T {startup input inverter} 740 460 0 0 0.2 0.2 {}
T {holdb = startup NOR enb, edges not critical} 1140 460 0 0 0.2 0.2 {}
T {hold driver} 1940 460 0 0 0.2 0.2 {}
T {boost = startupb NOR enb, edges not critical} 2340 460 0 0 0.2 0.2 {}
T {boostb driver} 3140 460 0 0 0.2 0.2 {}
T {LVT series switch, passes 5 uA with 0.83 V of V_GS at ss, -40 C} -20 845 0 0 0.2 0.2 {}
T {5 uA at the FC sink density (4 uA in W 5, L 8)} -20 1045 0 0 0.2 0.2 {}
T {power-down pull, only leakage flows} 380 1045 0 0 0.2 0.2 {}
T {5 uA, one 8 um finger like the FC tail's} 780 845 0 0 0.2 0.2 {}
T {copy of M20, 5 uA} 780 1045 0 0 0.2 0.2 {}
T {power-down pull} 1180 845 0 0 0.2 0.2 {}
T {3 uA, one finger of the CMFB tail's 4.8 um, so the tail keeps its ratio} 1580 845 0 0 0.2 0.2 {}
T {twice the length of M20 and W 7.5, 3 uA} 1580 1045 0 0 0.2 0.2 {}
T {power-down pull} 1980 845 0 0 0.2 0.2 {}
T {W 1.6 gives 1.46 uA from vbp} -20 1445 0 0 0.2 0.2 {}
T {EA tail density (4 uA in W 4, L 4)} -20 1645 0 0 0.2 0.2 {}
T {power-down pull} 380 1645 0 0 0.2 0.2 {}
T {W 1.6 gives 1.46 uA from vbp} 780 1445 0 0 0.2 0.2 {}
T {FC cascode density (5 uA in W 5, L 0.5)} 780 1645 0 0 0.2 0.2 {}
T {triode bottom, with R1 puts the folding node at 0.29 to 0.32 V} 780 1845 0 0 0.2 0.2 {}
T {60 kohm, its drop rises at ss where the triode part falls} 780 2045 0 0 0.2 0.2 {}
T {power-down pull} 1180 1645 0 0 0.2 0.2 {}
T {112 kohm at 3.3 uA puts the load drain 0.32 to 0.36 V below vdda} 1580 1445 0 0 0.2 0.2 {}
T {LVT like the FC cascodes, same density (5 uA in W 8, L 0.5)} 1580 1645 0 0 0.2 0.2 {}
T {weak inversion sink, 3.3 uA} 1580 1845 0 0 0.2 0.2 {}
T {W 1 gives 1.1 uA from vbp} 1980 1445 0 0 0.2 0.2 {}
T {sets M36 to 3.3 uA by the W ratio} 1980 1645 0 0 0.2 0.2 {}
T {power-down pull} 2380 1645 0 0 0.2 0.2 {}
T {power-down pull} 2380 1445 0 0 0.2 0.2 {}
T {W 3.2 gives 2.4 uA from vbp} -20 2445 0 0 0.2 0.2 {}
T {LVT, W/L 2.4 at 2.4 uA, the density of the EA inputs} -20 2645 0 0 0.2 0.2 {}
T {copy of the helper switch M50} -20 2845 0 0 0.2 0.2 {}
T {triode bottom of the EA tail replica} -20 3045 0 0 0.2 0.2 {}
T {with M44 holds the EA tails at 0.27 to 0.28 V} -20 3245 0 0 0.2 0.2 {}
T {power-down pull} 380 2645 0 0 0.2 0.2 {}
T {2 pF keeps vrab within 10 mV when hold opens} 380 3045 0 0 0.2 0.2 {}
T {moves gate charge only} 780 2445 0 0 0.2 0.2 {}
T {parks the helper gate at vdda} 1180 2445 0 0 0.2 0.2 {}
T {20 copies of M41, 48 uA during start-up} 1580 2445 0 0 0.2 0.2 {}
T {20 copies of M42} 1580 2645 0 0 0.2 0.2 {}
T {20 copies of M43} 1580 2845 0 0 0.2 0.2 {}
T {20 copies of M44} 1580 3045 0 0 0.2 0.2 {}
T {20 copies of R3} 1580 3245 0 0 0.2 0.2 {}
T {LVT, still on at 0.87 V at ss} 1980 2645 0 0 0.2 0.2 {}
T {LVT, with M52 the charge injection nearly cancels} 2380 2645 0 0 0.2 0.2 {}
T {The helper gate is switched rather than its drain, so that vbp sees no kick when start-up ends.} 800 2180 0 0 0.25 0.25 {}
C {devices/iopin.sym} -360 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 30 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -360 60 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -360 90 0 0 {name=p4 lab=bias_en}
C {devices/ipin.sym} -360 120 0 0 {name=p5 lab=startup}
C {devices/opin.sym} -360 150 0 0 {name=p6 lab=en}
C {devices/opin.sym} -360 180 0 0 {name=p7 lab=enb}
C {devices/opin.sym} -360 210 0 0 {name=p8 lab=hold}
C {devices/opin.sym} -360 240 0 0 {name=p9 lab=holdb}
C {devices/opin.sym} -360 270 0 0 {name=p10 lab=vbp}
C {devices/opin.sym} -360 300 0 0 {name=p11 lab=vbpc}
C {devices/opin.sym} -360 330 0 0 {name=p12 lab=vbnc}
C {devices/opin.sym} -360 360 0 0 {name=p13 lab=vbn}
C {devices/opin.sym} -360 390 0 0 {name=p14 lab=vbcm}
C {devices/opin.sym} -360 420 0 0 {name=p15 lab=vrab}
C {devices/opin.sym} -360 450 0 0 {name=p16 lab=vbea}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l6 lab=bias_en}
C {devices/lab_pin.sym} 20 430 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=en}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 lab=en}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=startup}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=startupb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M6
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l21 lab=startupb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l22 lab=startup}
C {devices/lab_pin.sym} 820 430 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 820 400 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=startup}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=hold_mid}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=hold_mid}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=holdb}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M9
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 lab=holdb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=startup}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M10
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l37 lab=holdb}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M11
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=holdb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l43 lab=hold}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l45 lab=hold}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 lab=holdb}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M13
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 lab=startupb}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l51 lab=boost_mid}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M14
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l53 lab=boost_mid}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l55 lab=boost}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M15
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l57 lab=boost}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l58 lab=startupb}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M16
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l61 lab=boost}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M17
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l66 lab=boost}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l67 lab=boostb}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M18
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l69 lab=boostb}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l70 lab=boost}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M19
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l73 lab=ibias}
C {devices/lab_pin.sym} -20 800 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M20
L=8
W=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M21
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 1 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l82 lab=enb}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M22
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 780 800 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 820 830 0 1 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 820 800 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M23
L=8
W=6.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 0 1 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M24
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M25
L=2
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l98 lab=vbcm}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l99 lab=vbcm}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M26
L=16
W=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l101 lab=vbcm}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M27
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l107 lab=vbcm}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M28
L=2
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l109 lab=vdda}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l111 lab=vbea}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M29
L=4
W=1.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l113 lab=vbea}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l114 lab=vbea}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M30
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l117 lab=vbea}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l119 lab=vssa}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M31
L=2
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l123 lab=vbnc}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M32
L=0.5
W=1.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l125 lab=vbnc}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l126 lab=vbnc}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l127 lab=fold_replica}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M33
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l129 lab=fold_replica}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l130 lab=vbnc}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l131 lab=fold_resistor}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 2000 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l133 lab=fold_resistor}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l134 lab=vssa}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l135 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M34
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l136 lab=vbnc}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l138 lab=vssa}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l139 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 1400 0 0 {name=R2
W=0.35
L=112
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l141 lab=load_replica}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l142 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M35
L=0.5
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l143 lab=load_replica}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l144 lab=vbpc}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l145 lab=vbpc}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l146 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M36
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l147 lab=vbpc}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l148 lab=sink_gate}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l149 lab=vssa}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l150 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=M37
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l152 lab=vbp}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l153 lab=sink_gate}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M38
L=1
W=6.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l155 lab=sink_gate}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l156 lab=sink_gate}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l158 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M39
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l159 lab=sink_gate}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l160 lab=enb}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l162 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M40
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l164 lab=en}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l165 lab=vbpc}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l166 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M41
L=2
W=3.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l168 lab=vbp}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l169 lab=vrab}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l170 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=M42
L=2
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l171 lab=vrab}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l172 lab=vrab}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l173 lab=tail_switch}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l174 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=M43
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l175 lab=tail_switch}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l177 lab=tail_replica}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l178 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M44
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l179 lab=tail_replica}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l180 lab=vrab}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l181 lab=tail_resistor}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l182 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R3
W=0.7
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l183 lab=tail_resistor}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l184 lab=vssa}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l185 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=M45
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l186 lab=vrab}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l187 lab=enb}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l188 lab=vssa}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l189 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3000 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2970 0 1 {name=l190 lab=vrab}
C {devices/lab_pin.sym} 400 3030 0 1 {name=l191 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M46
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l192 lab=vbp}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l193 lab=boost}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l194 lab=helper_gate}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l195 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M47
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l196 lab=vdda}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l197 lab=boost}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l198 lab=helper_gate}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l199 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=M48
L=2
W=3.2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l200 lab=vdda}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l201 lab=helper_gate}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l202 lab=helper}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l203 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2600 0 0 {name=M49
L=2
W=4.8
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l204 lab=helper}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l205 lab=helper}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l206 lab=helper_switch}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l207 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=M50
L=0.5
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2770 0 1 {name=l208 lab=helper_switch}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l209 lab=en}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l210 lab=helper_tail}
C {devices/lab_pin.sym} 1620 2800 0 1 {name=l211 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=M51
L=1
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l212 lab=helper_tail}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l213 lab=helper}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l214 lab=helper_resistor}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l215 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 3200 0 0 {name=R4
W=0.7
L=50
model=res_high_po
spiceprefix=X
mult=20}
C {devices/lab_pin.sym} 1600 3170 0 1 {name=l216 lab=helper_resistor}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=l217 lab=vssa}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l218 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2600 0 0 {name=M52
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l219 lab=vrab}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l220 lab=boost}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l221 lab=helper}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l222 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2600 0 0 {name=M53
L=0.35
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2570 0 1 {name=l223 lab=helper}
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l224 lab=boostb}
C {devices/lab_pin.sym} 2420 2630 0 1 {name=l225 lab=vrab}
C {devices/lab_pin.sym} 2420 2600 0 1 {name=l226 lab=vdda}
T {wire load estimates: 250 um of metal2 to the core or the pin at about 0.08 fF/um} -60 -400 0 0 0.25 0.25 {}
C {devices/capa.sym} -60 -300 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l300 lab=ibias}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l301 lab=vssa}
C {devices/capa.sym} 90 -300 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 90 -330 0 1 {name=l302 lab=bias_en}
C {devices/lab_pin.sym} 90 -270 0 1 {name=l303 lab=vssa}
C {devices/capa.sym} 240 -300 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l304 lab=startup}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l305 lab=vssa}
C {devices/capa.sym} 390 -300 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 390 -330 0 1 {name=l306 lab=en}
C {devices/lab_pin.sym} 390 -270 0 1 {name=l307 lab=vssa}
C {devices/capa.sym} 540 -300 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l308 lab=enb}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l309 lab=vssa}
C {devices/capa.sym} 690 -300 0 0 {name=CW6 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 690 -330 0 1 {name=l310 lab=hold}
C {devices/lab_pin.sym} 690 -270 0 1 {name=l311 lab=vssa}
C {devices/capa.sym} 840 -300 0 0 {name=CW7 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l312 lab=holdb}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l313 lab=vssa}
C {devices/capa.sym} 990 -300 0 0 {name=CW8 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 990 -330 0 1 {name=l314 lab=vbp}
C {devices/lab_pin.sym} 990 -270 0 1 {name=l315 lab=vssa}
C {devices/capa.sym} 1140 -300 0 0 {name=CW9 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l316 lab=vbpc}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l317 lab=vssa}
C {devices/capa.sym} 1290 -300 0 0 {name=CW10 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1290 -330 0 1 {name=l318 lab=vbnc}
C {devices/lab_pin.sym} 1290 -270 0 1 {name=l319 lab=vssa}
C {devices/capa.sym} 1440 -300 0 0 {name=CW11 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l320 lab=vbn}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l321 lab=vssa}
C {devices/capa.sym} 1590 -300 0 0 {name=CW12 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1590 -330 0 1 {name=l322 lab=vbcm}
C {devices/lab_pin.sym} 1590 -270 0 1 {name=l323 lab=vssa}
C {devices/capa.sym} 1740 -300 0 0 {name=CW13 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l324 lab=vrab}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l325 lab=vssa}
C {devices/capa.sym} 1890 -300 0 0 {name=CW14 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1890 -330 0 1 {name=l326 lab=vbea}
C {devices/lab_pin.sym} 1890 -270 0 1 {name=l327 lab=vssa}
