v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_cmfb
Resistive-averaging common-mode feedback} -400 -500 0 0 0.5 0.5 {}
T {The pair is degenerated so the CMFB transconductance into each
folding node stays near 0.3 gm1, which holds the common-mode
crossover near 1.5 MHz.} -400 -380 0 0 0.2 0.2 {}
T {220 kohm averaging, light load on the outputs} 40 -20 0 0 0.2 0.2 {}
T {200 fF bypass, no low pole on the sense node} 290 -20 0 0 0.2 0.2 {}
T {tail 6 uA in two fingers of the vbcm diode's 4.8 um, so it scales with the reference} 540 -220 0 0 0.2 0.2 {}
T {15 kohm degeneration} 540 -20 0 0 0.2 0.2 {}
T {LVT pair, 3 uA each, wide and with each body on its source to keep the tail saturated at ss cold} 540 180 0 0 0.2 0.2 {}
T {diode mirrored 3:12 into the FC sinks, balanced for their drawn 3 um fingers and the 4 um load fingers} 540 420 0 0 0.2 0.2 {}
T {hold ties both outputs to vcm} 40 720 0 0 0.2 0.2 {}
T {power-down clamp} 1040 720 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -270 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -360 -240 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -360 -210 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -360 -180 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -360 -150 0 0 {name=p6 lab=cmfb}
C {devices/ipin.sym} -360 -120 0 0 {name=p7 lab=vbcm}
C {devices/ipin.sym} -360 -90 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -360 -60 0 0 {name=p9 lab=enb}
C {devices/ipin.sym} -360 -30 0 0 {name=p10 lab=hold}
C {devices/ipin.sym} -360 0 0 0 {name=p11 lab=holdb}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=R2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 150 30 0 1 {name=l5 lab=s}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 250 30 0 1 {name=l8 lab=s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l10 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MT L=2 W=9.6 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l12 lab=vbcm}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l13 lab=t}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l14 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RD1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l15 lab=t}
C {devices/lab_pin.sym} 500 30 0 1 {name=l16 lab=s1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l17 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=RD2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l18 lab=t}
C {devices/lab_pin.sym} 750 30 0 1 {name=l19 lab=s2}
C {devices/lab_pin.sym} 730 0 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M1 L=1 W=20 model=pfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 lab=s1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 lab=cmfb}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 200 0 0 {name=M2 L=1 W=20 model=pfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l25 lab=s2}
C {devices/lab_pin.sym} 730 200 0 0 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 770 230 0 1 {name=l27 lab=dd}
C {devices/lab_pin.sym} 770 200 0 1 {name=l28 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M3 L=4 W=3.0 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l29 lab=cmfb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l30 lab=cmfb}
C {devices/lab_pin.sym} 520 430 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 520 400 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 750 400 0 0 {name=M4 L=4 W=3.0 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 1 {name=l33 lab=dd}
C {devices/lab_pin.sym} 730 400 0 0 {name=l34 lab=dd}
C {devices/lab_pin.sym} 770 430 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 770 400 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=HN1 L=0.15 W=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l38 lab=hold}
C {devices/lab_pin.sym} 20 730 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 20 700 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=HP1 L=0.15 W=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 670 0 1 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 230 700 0 0 {name=l42 lab=holdb}
C {devices/lab_pin.sym} 270 730 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 270 700 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=HN2 L=0.15 W=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 480 700 0 0 {name=l46 lab=hold}
C {devices/lab_pin.sym} 520 730 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 520 700 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 700 0 0 {name=HP2 L=0.15 W=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 770 670 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 730 700 0 0 {name=l50 lab=holdb}
C {devices/lab_pin.sym} 770 730 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 770 700 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=OFF L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l53 lab=cmfb}
C {devices/lab_pin.sym} 980 700 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l56 lab=vssa}
