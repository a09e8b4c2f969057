v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELF BIAS} 0 -420 0 0 0.4 0.4 {}
T {AMPLIFIER} 560 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 -120 0 0 {name=R1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l1 sig_type=std_logic lab=vss}
N 100 -150 100 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 300 0 1 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -90 100 240 {}
N 160 300 160 240 {}
N 160 240 120 240 {}
N 120 270 120 240 {}
N 100 240 120 240 {}
N 120 330 120 500 {}
C {devices/lab_pin.sym} 120 300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 100 200 0 0 {name=l3 sig_type=std_logic lab=bias}
T {46 kohm: about 22 uA at tt,} 130 -130 0 0 0.2 0.2 {}
T {17 uA at ss_cold, no start-up state} 130 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M7 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -180 0 0 {name=M8 W=200 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M3 W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 0 0 1 {name=M4 W=400 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 1 {name=M5 W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=M6 W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 160 300 220 300 {}
N 220 300 220 400 {}
N 220 400 280 400 {}
N 320 430 320 500 {}
C {devices/lab_pin.sym} 320 400 0 1 {name=l4 sig_type=std_logic lab=vss}
N 320 370 320 -100 {}
N 320 -150 320 -100 {}
N 280 -180 280 -100 {}
N 280 -100 320 -100 {}
N 320 -210 320 -300 {}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 320 -100 420 -100 {}
N 420 -100 420 -180 {}
N 420 -180 540 -180 {}
C {devices/lab_wire.sym} 370 -100 0 0 {name=l6 sig_type=std_logic lab=biasp}
N 580 -210 580 -300 {}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 580 -150 580 -80 {}
N 580 -30 580 -80 {}
N 580 -80 800 -80 {}
N 800 -30 800 -80 {}
C {devices/lab_wire.sym} 690 -80 0 0 {name=l8 sig_type=std_logic lab=tail}
N 580 0 610 0 {}
N 610 0 610 -80 {}
N 800 0 770 0 {}
N 770 0 770 -80 {}
N 580 30 580 160 {}
N 580 160 580 270 {}
N 800 30 800 160 {}
N 800 160 800 270 {}
N 620 300 620 300 {}
N 620 300 760 300 {}
N 760 300 760 300 {}
N 620 300 620 160 {}
N 620 160 580 160 {}
C {devices/lab_wire.sym} 600 160 0 0 {name=l9 sig_type=std_logic lab=mirror}
N 580 330 580 500 {}
N 800 330 800 500 {}
C {devices/lab_pin.sym} 580 300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {tail 25x the diode, 490 uA at tt:} 620 -230 0 0 0.2 0.2 {}
T {gm for the C_M charge steps} 620 -210 0 0 0.2 0.2 {}
T {wide lvt pair near weak inversion} 870 -10 0 0 0.2 0.2 {}
T {lvt mirror, diode near vlo,} 870 290 0 0 0.2 0.2 {}
T {sinks the load current} 870 310 0 0 0.2 0.2 {}
C {devices/ipin.sym} 480 0 0 0 {name=p12 lab=in}
N 480 0 540 0 {}
C {devices/ipin.sym} 960 0 0 1 {name=p13 lab=fb}
N 840 0 960 0 {}
C {devices/opin.sym} 1000 160 0 0 {name=p14 lab=out}
N 800 160 1000 160 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -100 500 0 0 {name=p16 lab=vss}
N -100 -300 100 -300 {lab=vdd}
N 100 -300 320 -300 {lab=vdd}
N 320 -300 580 -300 {lab=vdd}
N -100 500 120 500 {lab=vss}
N 120 500 320 500 {lab=vss}
N 320 500 580 500 {lab=vss}
N 580 500 800 500 {lab=vss}
