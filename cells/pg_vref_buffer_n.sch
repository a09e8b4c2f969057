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
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=M2 W=60 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 1 {name=M5 W=60 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -180 0 0 {name=M6 W=60 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 180 0 0 {name=M3 W=120 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 180 0 1 {name=M4 W=120 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 160 300 300 300 {}
N 300 300 300 400 {}
N 300 400 540 400 {}
N 580 430 580 500 {}
C {devices/lab_pin.sym} 580 400 0 1 {name=l4 sig_type=std_logic lab=vss}
N 580 370 580 300 {}
N 580 210 580 300 {}
N 580 300 800 300 {}
N 800 210 800 300 {}
C {devices/lab_wire.sym} 690 300 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 180 0 0 {name=l7 sig_type=std_logic lab=vss}
N 580 -210 580 -300 {}
N 800 -210 800 -300 {}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 580 -150 580 40 {}
N 580 40 580 150 {}
N 800 -150 800 40 {}
N 800 40 800 150 {}
N 620 -180 620 -180 {}
N 620 -180 760 -180 {}
N 760 -180 760 -180 {}
N 620 -180 620 40 {}
N 620 40 580 40 {}
C {devices/lab_wire.sym} 600 40 0 0 {name=l10 sig_type=std_logic lab=mirror}
T {tail 15x the diode, 330 uA at tt: three times the first cut for the frame load} 620 420 0 0 0.2 0.2 {}
T {lvt pair at vcm, L = 1 for gain, 120 um for gm near weak inversion} 870 170 0 0 0.2 0.2 {}
T {lvt mirror keeps the} 870 -200 0 0 0.2 0.2 {}
T {diode near vcm} 870 -180 0 0 0.2 0.2 {}
T {W = 60 for the 165 uA a side} 870 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} 480 180 0 0 {name=p11 lab=in}
N 480 180 540 180 {}
C {devices/ipin.sym} 960 180 0 1 {name=p12 lab=fb}
N 840 180 960 180 {}
C {devices/opin.sym} 1000 40 0 0 {name=p13 lab=out}
N 800 40 1000 40 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -100 500 0 0 {name=p15 lab=vss}
N -100 -300 100 -300 {lab=vdd}
N 100 -300 580 -300 {lab=vdd}
N 580 -300 800 -300 {lab=vdd}
N -100 500 120 500 {lab=vss}
N 120 500 580 500 {lab=vss}
