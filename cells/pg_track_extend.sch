v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=set}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=track}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=enable}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ext}
T {SET-RESET LATCH} 300 -80 0 0 0.4 0.4 {}
T {q rises with set and falls while track is high} 300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 0 {name=l3 sig_type=std_logic lab=track}
N 340 130 340 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 200 0 0 {name=l5 sig_type=std_logic lab=qn}
N 340 230 340 260 {}
N 340 260 340 290 {}
N 340 260 440 260 {}
N 440 260 440 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 320 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 350 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 320 0 0 {name=l8 sig_type=std_logic lab=track}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 320 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 350 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 320 0 0 {name=l11 sig_type=std_logic lab=qn}
N 440 260 500 260 {}
C {devices/lab_pin.sym} 500 260 0 1 {name=l12 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 100 0 0 {name=l15 sig_type=std_logic lab=set}
N 640 130 640 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l17 sig_type=std_logic lab=q}
N 640 230 640 260 {}
N 640 260 640 290 {}
N 640 260 740 260 {}
N 740 260 740 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 320 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 320 0 0 {name=l20 sig_type=std_logic lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 320 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 350 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 320 0 0 {name=l23 sig_type=std_logic lab=q}
N 740 260 800 260 {}
C {devices/lab_pin.sym} 800 260 0 1 {name=l24 sig_type=std_logic lab=qn}
T {EXTENDED TRACK} 980 -80 0 0 0.4 0.4 {}
T {ext = track or (q and enable)} 980 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l27 sig_type=std_logic lab=track}
N 1020 130 1020 160 {}
N 1020 160 1020 170 {}
N 1020 160 1120 160 {}
N 1120 160 1120 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l29 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l31 sig_type=std_logic lab=enable}
N 1020 230 1020 260 {}
N 1120 230 1120 260 {}
N 1020 260 1120 260 {}
N 1020 260 1020 290 {}
N 1120 260 1120 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=l34 sig_type=std_logic lab=track}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l36 sig_type=std_logic lab=q}
N 1120 350 1120 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l39 sig_type=std_logic lab=enable}
C {devices/lab_wire.sym} 1070 260 0 0 {name=l40 sig_type=std_logic lab=extb}
N 1120 260 1280 260 {}
N 1280 200 1280 260 {}
N 1280 260 1280 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1320 230 1320 260 {}
N 1320 260 1320 290 {}
N 1320 260 1400 260 {}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l45 sig_type=std_logic lab=ext}
T {drives a switch driver} 1345 190 0 0 0.2 0.2 {}
