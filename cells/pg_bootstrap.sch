v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=a}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=g}
T {PHASE INVERTER} 320 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l1 lab=off}
C {devices/lab_pin.sym} 340 200 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 380 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l4 lab=vss}
T {minimum} 405 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 0 {name=l5 lab=off}
C {devices/lab_pin.sym} 340 400 0 0 {name=l6 lab=on}
C {devices/lab_pin.sym} 380 370 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l8 lab=vdd}
T {2x for equal edges} 405 390 0 0 0.2 0.2 {}
T {BOOTSTRAP CAPACITOR} 680 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 720 230 0 0 {name=l10 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 200 0 0 {name=C2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l50 lab=top}
C {devices/lab_pin.sym} 860 230 0 0 {name=l51 lab=bottom}
T {two layout units in parallel, about 100 fF, 8x the gate it drives} 905 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l12 lab=g}
C {devices/lab_pin.sym} 740 370 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 740 400 0 0 {name=l14 lab=top}
T {charges top to vdd while off} 765 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l15 lab=bottom}
C {devices/lab_pin.sym} 700 600 0 0 {name=l16 lab=off}
C {devices/lab_pin.sym} 740 630 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l18 lab=vss}
T {bottom to vss while off} 765 590 0 0 0.2 0.2 {}
T {GATE CONNECTION} 1040 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l19 lab=g}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l20 lab=gatepass}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l22 lab=top}
T {top onto the gate} 1125 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l23 lab=gatepass}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l24 lab=on}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l26 lab=vdd}
T {holds the pass device off} 1125 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l27 lab=gatepass}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l28 lab=on}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l29 lab=bottom}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l30 lab=vss}
T {starts the turn-on} 1125 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l41 lab=bottom}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l32 lab=g}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l34 lab=vss}
T {bottom follows the signal} 1125 790 0 0 0.2 0.2 {}
T {GATE PULL-DOWN} 1400 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l35 lab=g}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l37 lab=pulldown}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l38 lab=vss}
T {cascode keeps vds under vdd} 1485 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l39 lab=pulldown}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l40 lab=off}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l42 lab=vss}
T {switch off} 1485 390 0 0 0.2 0.2 {}
