v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_classab
Class-AB output stage with two error amplifiers} -400 -500 0 0 0.5 0.5 {}
T {EA_P: 2 uA a side, gain gm R/2 near 1.7, swing +/-0.19 V on the MP gate} 0 -150 0 0 0.25 0.25 {}
T {EA_N: folded through two pMOS mirrors onto the MN replica} 700 -150 0 0 0.25 0.25 {}
T {Each EA rests near its replica gate, so Iq is 6 x 2 uA by the W/L ratio,
raised to 14 to 18 uA over the corners by the replicas' longer L.
The resistor from the EA output to the replica gate bounds the gain
and keeps the gate pole near 40 MHz.} -400 -380 0 0 0.2 0.2 {}
T {LVT pair, W/L 2 keeps the EA gain and the local loop low, tail near 0.25 V at ss cold} 40 250 0 0 0.2 0.2 {}
T {tail 4 uA, vbea unit 1 um/uA at L=4} 160 420 0 0 0.2 0.2 {}
T {MP replica, 2 x 3 um at L=1.5, 9 um2 so Iq follows the ratio} 40 -20 0 0 0.2 0.2 {}
T {96 kohm bounds EA gain and sets the gate swing to 2 uA x R.
At 80 kohm MN fell short of the 50 uA that low gain sinks at ff hot.} 470 100 0 0 0.2 0.2 {}
T {RSP/CSP and RSN/CSN: 128 kohm and 1 pF across RP and RN drop the EA gain
from 2.0 to 1.2 above about 1.3 MHz and lift the gate poles, for the
local loop at ss cold with low MIM; HD3 at 150 kHz keeps the full 96 kohm.
0.8 pF left the drawn local loop about 1 degree lower at tt and ss cold.
A bare capacitor there adds to the gate node and cost 30 degrees.} 470 -100 0 0 0.2 0.2 {}
T {MN replica, 2 x 3 um at L=1.5, 9 um2 so Iq follows the ratio} 1490 320 0 0 0.2 0.2 {}
T {12 x 1 um fingers, Iq 17 uA at tt, sources the 50 uA peak of low gain at 1 Vppd} 1940 -20 0 0 0.2 0.2 {}
T {12 x 1 um fingers, Iq 17 uA at tt} 1940 320 0 0 0.2 0.2 {}
T {output wire, the loop break of the stability testbench} 2120 100 0 0 0.2 0.2 {}
T {Rz 6 squares, 2.2 kohm, sets the Miller zero near 16 MHz in the left half plane
longer unloads out and lifts the local loop crossover at ss cold} 2320 100 0 0 0.2 0.2 {}
T {Cc 9.6 pF, six 27.5 um MIM units
holds the low-gain crossover near 1.7 MHz at ff hot} 2520 100 0 0 0.2 0.2 {}
T {hold ties a to vrab, wide for a small drop} 40 720 0 0 0.2 0.2 {}
T {power-down gate clamps} 540 720 0 0 0.2 0.2 {}
T {EA_N mirrors, 2 x 2 um at L=1, matched for Iq} 740 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -270 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -360 -240 0 0 {name=p3 lab=a}
C {devices/opin.sym} -360 -210 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -360 -180 0 0 {name=p5 lab=vrab}
C {devices/ipin.sym} -360 -150 0 0 {name=p6 lab=vbea}
C {devices/ipin.sym} -360 -120 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -360 -90 0 0 {name=p8 lab=enb}
C {devices/ipin.sym} -360 -60 0 0 {name=p9 lab=hold}
C {devices/ipin.sym} -360 -30 0 0 {name=p10 lab=holdb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=P1 L=2 W=4 model=nfet_01v8_lvt nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=r3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=tp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=P2 L=2 W=4 model=nfet_01v8_lvt nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l5 lab=gp}
C {devices/lab_pin.sym} 230 200 0 0 {name=l6 lab=vrab}
C {devices/lab_pin.sym} 270 230 0 1 {name=l7 lab=tp}
C {devices/lab_pin.sym} 270 200 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 125 400 0 0 {name=PT L=4 W=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 145 370 0 1 {name=l9 lab=tp}
C {devices/lab_pin.sym} 105 400 0 0 {name=l10 lab=vbea}
C {devices/lab_pin.sym} 145 430 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 145 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P3 L=1.5 W=6 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=r3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=r3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=P4 L=1.5 W=6 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=r3}
C {devices/lab_pin.sym} 270 30 0 1 {name=l19 lab=gp}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 450 100 0 0 {name=RP W=0.35 L=96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 70 0 1 {name=l21 lab=gp}
C {devices/lab_pin.sym} 450 130 0 1 {name=l22 lab=r3}
C {devices/lab_pin.sym} 430 100 0 0 {name=l23 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 570 100 0 0 {name=RSP W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 570 70 0 1 {name=l94 lab=gp}
C {devices/lab_pin.sym} 570 130 0 1 {name=l95 lab=sp}
C {devices/lab_pin.sym} 550 100 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 570 200 0 0 {name=CSP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 570 170 0 1 {name=l97 lab=r3}
C {devices/lab_pin.sym} 570 230 0 1 {name=l98 lab=sp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=N1 L=2 W=4 model=nfet_01v8_lvt nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l24 lab=d3}
C {devices/lab_pin.sym} 680 200 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 720 230 0 1 {name=l26 lab=tn}
C {devices/lab_pin.sym} 720 200 0 1 {name=l27 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 200 0 0 {name=N2 L=2 W=4 model=nfet_01v8_lvt nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 970 170 0 1 {name=l28 lab=d4}
C {devices/lab_pin.sym} 930 200 0 0 {name=l29 lab=vrab}
C {devices/lab_pin.sym} 970 230 0 1 {name=l30 lab=tn}
C {devices/lab_pin.sym} 970 200 0 1 {name=l31 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 825 400 0 0 {name=NT L=4 W=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 845 370 0 1 {name=l32 lab=tn}
C {devices/lab_pin.sym} 805 400 0 0 {name=l33 lab=vbea}
C {devices/lab_pin.sym} 845 430 0 1 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 845 400 0 1 {name=l35 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=N3 L=1 W=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 680 0 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l38 lab=d3}
C {devices/lab_pin.sym} 720 0 0 1 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=N4 L=1 W=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 930 0 0 0 {name=l41 lab=d4}
C {devices/lab_pin.sym} 970 30 0 1 {name=l42 lab=d4}
C {devices/lab_pin.sym} 970 0 0 1 {name=l43 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=N5 L=1 W=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=d3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l46 lab=gn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=N6 L=1 W=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l49 lab=d4}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l50 lab=r7}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l51 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1450 300 0 0 {name=N7 L=1.5 W=6 model=nfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1470 270 0 1 {name=l52 lab=r7}
C {devices/lab_pin.sym} 1430 300 0 0 {name=l53 lab=r7}
C {devices/lab_pin.sym} 1470 330 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 1470 300 0 1 {name=l55 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=N8 L=1.5 W=6 model=nfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l56 lab=gn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l57 lab=r7}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l59 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1650 150 0 0 {name=RN W=0.35 L=96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 120 0 1 {name=l60 lab=gn}
C {devices/lab_pin.sym} 1650 180 0 1 {name=l61 lab=r7}
C {devices/lab_pin.sym} 1630 150 0 0 {name=l62 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1770 150 0 0 {name=RSN W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1770 120 0 1 {name=l99 lab=gn}
C {devices/lab_pin.sym} 1770 180 0 1 {name=l100 lab=sn}
C {devices/lab_pin.sym} 1750 150 0 0 {name=l101 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 250 0 0 {name=CSN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l102 lab=r7}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l103 lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MP L=0.5 W=12 model=pfet_01v8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l64 lab=gp}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l65 lab=d}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l66 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MN L=0.5 W=12 model=nfet_01v8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l67 lab=d}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l68 lab=gn}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l70 lab=vssa}
C {sky130_fd_pr/res_generic_m1.sym} 2100 150 0 0 {name=RW W=1 L=20 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l71 lab=d}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l72 lab=out}
C {sky130_fd_pr/res_high_po.sym} 2300 150 0 0 {name=RZ W=1.41 L=8.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 2300 180 0 1 {name=l74 lab=z}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l75 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 150 0 0 {name=CC model=cap_mim_m3_1 W=27.5 L=27.5 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l76 lab=z}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l77 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=HN L=0.15 W=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l78 lab=a}
C {devices/lab_pin.sym} -20 700 0 0 {name=l79 lab=hold}
C {devices/lab_pin.sym} 20 730 0 1 {name=l80 lab=vrab}
C {devices/lab_pin.sym} 20 700 0 1 {name=l81 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=HP L=0.15 W=8 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 670 0 1 {name=l82 lab=vrab}
C {devices/lab_pin.sym} 230 700 0 0 {name=l83 lab=holdb}
C {devices/lab_pin.sym} 270 730 0 1 {name=l84 lab=a}
C {devices/lab_pin.sym} 270 700 0 1 {name=l85 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=OP L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 480 700 0 0 {name=l87 lab=en}
C {devices/lab_pin.sym} 520 730 0 1 {name=l88 lab=gp}
C {devices/lab_pin.sym} 520 700 0 1 {name=l89 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 700 0 0 {name=ON L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 770 670 0 1 {name=l90 lab=gn}
C {devices/lab_pin.sym} 730 700 0 0 {name=l91 lab=enb}
C {devices/lab_pin.sym} 770 730 0 1 {name=l92 lab=vssa}
C {devices/lab_pin.sym} 770 700 0 1 {name=l93 lab=vssa}
