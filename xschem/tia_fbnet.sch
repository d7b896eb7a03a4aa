v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_fbnet
Feedback network, one side} -160 -260 0 0 0.5 0.5 {}
T {40 kohm with heads at tt: 122 squares of 1 um poly} 40 -60 0 0 0.25 0.25 {}
T {10 pF, 70.7 um square at 2 fF/um2} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sub}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=a}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=b}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=sub}
T {low gain: 13.33 kohm in parallel, 10 kohm a side at tt} 360 -260 0 0 0.25 0.25 {}
T {1.41 um, a width Magic draws; 56.4 um so that it and the tt switch make 13.33 kohm} 440 -60 0 0 0.2 0.2 {}
T {LVT at the virtual ground, V_GS near vccd - 0.6 V: 57 ohm at tt, 84 ohm at ss cold, 49 ohm at ff hot} 440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2
W=1.41
L=56.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M1 L=0.15 W=20 model=nfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=sw}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=sub}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 lab=sw}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 lab=lo}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 lab=sub}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=lo}
T {low gain: 10 pF more, so the feedback pole-zero pair sits well below the loop crossover} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=sw}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=b}
