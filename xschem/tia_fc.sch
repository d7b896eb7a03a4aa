v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_fc
pMOS-input folded cascode} -400 -900 0 0 0.5 0.5 {}
T {en is not used: the tail series switch needs only enb} -400 -780 0 0 0.25 0.25 {}
T {tail 20 uA, same 1.6 um/uA at L=2 as the vbp replica} 60 -620 0 0 0.2 0.2 {}
T {power-down series switch, 10 mV at 20 uA} 60 -470 0 0 0.2 0.2 {}
T {LVT pair, 10 uA each, deep in weak inversion for gm near 195 uS and 180 um2 against flicker; body on the tail node keeps V_SG low at ss} 60 -320 0 0 0.2 0.2 {}
T {fixed sink 4 uA, below the 5 uA cascode branch; 40 um2 for flicker} 560 120 0 0 0.2 0.2 {}
T {CMFB sink 12 uA, 126 um2 against flicker; the L 4 diode sets the gate, and W 18 at L 7 centres the CMFB pair on it at ff_hot, which the CM supply rejection needs} 960 120 0 0 0.2 0.2 {}
T {nMOS cascode, 5 uA, short for a fast folding node} 560 -120 0 0 0.2 0.2 {}
T {pMOS load about 5.6 uA; 4 um fingers follow the vbp diode's 8 um finger where 2 um ones did not} 1360 -620 0 0 0.2 0.2 {}
T {LVT pMOS cascode, 5 uA, so vbpc clears vssa at ss cold} 1360 -370 0 0 0.2 0.2 {}
T {fold clamps, the cascode's 2.5 um unit, off at the 0.26 V fold; under a large input they take the tail current that the sinks cannot, so the fold stays below 0.6 V and the pair out of triode, whose slow recovery raised the gain of a blocked tone} 1060 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -700 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -670 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -360 -640 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -360 -610 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -360 -580 0 0 {name=p5 lab=ap}
C {devices/opin.sym} -360 -550 0 0 {name=p6 lab=an}
C {devices/ipin.sym} -360 -520 0 0 {name=p7 lab=cmfb}
C {devices/ipin.sym} -360 -490 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -360 -460 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -360 -430 0 0 {name=p10 lab=vbnc}
C {devices/ipin.sym} -360 -400 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -360 -370 0 0 {name=p12 lab=en}
C {devices/ipin.sym} -360 -340 0 0 {name=p13 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MT
L=2
W=32
nf=4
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=t0}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l5 lab=t0}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l7 lab=t}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
L=0.5
W=360
nf=8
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=t}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=fp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -300 0 0 {name=M2
L=0.5
W=360
nf=8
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
C {devices/lab_pin.sym} 270 -330 0 1 {name=l13 lab=t}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l15 lab=fn}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l16 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN1
L=0.5
W=5
nf=2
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
C {devices/lab_pin.sym} 520 -130 0 1 {name=l17 lab=ap}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l18 lab=vbnc}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l19 lab=fp}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=MN2
L=0.5
W=5
nf=2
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
C {devices/lab_pin.sym} 770 -130 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l23 lab=fn}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MF1
L=8
W=5
nf=2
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l25 lab=fp}
C {devices/lab_pin.sym} 480 100 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 520 130 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 520 100 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MF2
L=8
W=5
nf=2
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
C {devices/lab_pin.sym} 770 70 0 1 {name=l29 lab=fn}
C {devices/lab_pin.sym} 730 100 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 770 130 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 770 100 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MC1
L=7
W=18
nf=2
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l33 lab=fp}
C {devices/lab_pin.sym} 880 100 0 0 {name=l34 lab=cmfb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 920 100 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1150 100 0 0 {name=MC2
L=7
W=18
nf=2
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
C {devices/lab_pin.sym} 1170 70 0 1 {name=l37 lab=fn}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l38 lab=cmfb}
C {devices/lab_pin.sym} 1170 130 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 1170 100 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MP1
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l43 lab=lp}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -600 0 0 {name=MP2
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 1570 -630 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1530 -600 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1570 -570 0 1 {name=l47 lab=ln}
C {devices/lab_pin.sym} 1570 -600 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -350 0 0 {name=MPC1
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l49 lab=lp}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l50 lab=vbpc}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l51 lab=ap}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -350 0 0 {name=MPC2
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 1570 -380 0 1 {name=l53 lab=ln}
C {devices/lab_pin.sym} 1530 -350 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 1570 -320 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 1570 -350 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MK1
L=0.5
W=5
nf=2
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
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l57 lab=fp}
C {devices/lab_pin.sym} 1030 -100 0 0 {name=l58 lab=fp}
C {devices/lab_pin.sym} 1070 -70 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 1070 -100 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MK2
L=0.5
W=5
nf=2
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
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l61 lab=fn}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l62 lab=fn}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l64 lab=vssa}
