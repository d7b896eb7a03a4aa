v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_fbnet
Feedback network, one side} -160 -260 0 0 0.5 0.5 {}
T {40 kohm with heads at tt: 122 squares of 1 um poly} 40 -60 0 0 0.25 0.25 {}
T {10 pF as the 3 x 3 array of 23.45 um units that the MIM generator draws,
bottom plates (second pin) on the output side} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=23.45 L=23.45 MF=9 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.45 L=23.45 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=sw}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=b}
T {wire load estimates: each array's metal3 bottom plate carries about 90 fF to the substrate
(area and fringe of an unwired 3 x 3 array, extracted) and 10 fF of strap; the input and
output routes are taken as 200 um of metal2; the top plates add 10 fF} -160 200 0 0 0.25 0.25 {}
C {devices/capa.sym} -160 400 0 0 {name=CW1 m=1 value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -160 370 0 1 {name=l20 lab=b}
C {devices/lab_pin.sym} -160 430 0 1 {name=l21 lab=sub}
C {devices/capa.sym} -10 400 0 0 {name=CW2 m=1 value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -10 370 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} -10 430 0 1 {name=l23 lab=sub}
C {devices/capa.sym} 140 400 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 140 370 0 1 {name=l24 lab=a}
C {devices/lab_pin.sym} 140 430 0 1 {name=l25 lab=sub}
C {devices/capa.sym} 290 400 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 290 370 0 1 {name=l26 lab=b}
C {devices/lab_pin.sym} 290 430 0 1 {name=l27 lab=sub}
C {devices/capa.sym} 440 400 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 370 0 1 {name=l28 lab=a}
C {devices/lab_pin.sym} 440 430 0 1 {name=l29 lab=sub}
C {devices/capa.sym} 590 400 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 590 370 0 1 {name=l30 lab=sw}
C {devices/lab_pin.sym} 590 430 0 1 {name=l31 lab=sub}
