v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 60 -420 0 0 0.4 0.4 {}
T {currents below are for 20 uA at ib; pg_bias gives 19.5 uA at tt, 13.3 at ff_hot and 24 at ss_cold} 60 -380 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 820 -420 0 0 0.4 0.4 {}
T {CMFB REFERENCE} 1740 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -200 0 1 {name=M4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=M3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 300 0 1 {name=M5 W=1 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 1 {name=M2 W=3.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M1 W=3.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M6 W=3.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -230 120 -300 {}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 280 -230 280 -300 {}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 640 -230 640 -300 {}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 120 330 120 700 {}
C {devices/lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=vss}
N 280 630 280 700 {}
C {devices/lab_pin.sym} 280 600 0 0 {name=l5 sig_type=std_logic lab=vss}
N 480 630 480 700 {}
C {devices/lab_pin.sym} 480 600 0 1 {name=l6 sig_type=std_logic lab=vss}
N 640 630 640 700 {}
C {devices/lab_pin.sym} 640 600 0 1 {name=l7 sig_type=std_logic lab=vss}
N 160 -200 240 -200 {}
N 240 -200 240 -140 {}
N 240 -140 280 -140 {}
N 280 -170 280 -140 {}
N 280 -140 280 570 {lab=biasp}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l8 sig_type=std_logic lab=biasp}
N 160 300 160 240 {}
N 160 240 120 240 {}
N 120 270 120 240 {}
N 120 -170 120 240 {lab=cascoden}
C {devices/lab_pin.sym} 160 240 0 1 {name=l9 sig_type=std_logic lab=cascoden}
N 320 600 440 600 {lab=ib}
N 440 600 440 540 {}
N 440 540 480 540 {}
N 480 570 480 540 {}
N 480 540 600 540 {}
N 600 540 600 600 {}
C {devices/iopin.sym} 480 460 0 0 {name=p10 lab=ib}
N 480 460 480 540 {}
N 600 -200 600 -140 {}
N 600 -140 640 -140 {}
N 640 -170 640 -140 {}
N 640 -140 640 570 {lab=cascodep}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l11 sig_type=std_logic lab=cascodep}
T {20 uA mirrors, L = 2 for low 1/f} 330 650 0 0 0.2 0.2 {}
T {sets the fold nodes} 20 330 0 0 0.2 0.2 {}
T {near 0.4 V} 20 350 0 0 0.2 0.2 {}
T {20 uA diodes} 300 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=M8 W=180 L=0.5 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -40 0 0 {name=M9 W=400 L=0.35 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -40 0 1 {name=M10 W=400 L=0.35 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=M17 W=30 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 1 {name=M18 W=30 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M15 W=15 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 1 {name=M16 W=15 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M13 W=10 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 1 {name=M14 W=10 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=M11 W=64 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 560 0 1 {name=M12 W=64 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -230 1200 -300 {}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l13 sig_type=std_logic lab=biasp}
N 1200 -170 1200 -120 {}
N 1000 -120 1030 -120 {lab=tail}
N 1030 -120 1200 -120 {lab=tail}
N 1200 -120 1370 -120 {lab=tail}
N 1370 -120 1400 -120 {lab=tail}
N 1000 -70 1000 -120 {}
N 1400 -70 1400 -120 {}
N 1000 -40 1030 -40 {}
N 1030 -40 1030 -120 {}
C {devices/lab_wire.sym} 1100 -120 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 930 430 0 0 {name=l15 sig_type=std_logic lab=foldn}
C {devices/lab_wire.sym} 1470 430 0 0 {name=l16 sig_type=std_logic lab=foldp}
C {devices/lab_wire.sym} 860 -100 0 0 {name=l17 sig_type=std_logic lab=sourcen}
C {devices/lab_wire.sym} 1540 -100 0 0 {name=l18 sig_type=std_logic lab=sourcep}
C {devices/lab_wire.sym} 1800 -150 0 0 {name=l19 sig_type=std_logic lab=replicatail}
C {devices/lab_wire.sym} 1960 480 0 0 {name=l20 sig_type=std_logic lab=replicafold}
C {devices/lab_wire.sym} 1960 -100 0 0 {name=l21 sig_type=std_logic lab=replicasource}
N 1400 -40 1370 -40 {}
N 1370 -40 1370 -120 {}
C {devices/ipin.sym} 920 -40 0 0 {name=p22 lab=virtualp}
N 920 -40 960 -40 {}
C {devices/ipin.sym} 1480 -40 0 1 {name=p23 lab=virtualn}
N 1440 -40 1480 -40 {}
N 860 -230 860 -300 {}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1540 -230 1540 -300 {}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/ipin.sym} 760 -200 0 0 {name=p26 lab=control}
N 760 -200 820 -200 {}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l27 sig_type=std_logic lab=control}
N 860 -170 860 -30 {lab=sourcen}
N 1540 -170 1540 -30 {lab=sourcep}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l29 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 860 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 860 30 860 150 {}
N 860 150 860 270 {}
N 1540 30 1540 150 {}
N 1540 150 1540 270 {}
C {devices/opin.sym} 760 150 0 1 {name=p32 lab=outn}
N 860 150 760 150 {}
C {devices/opin.sym} 1640 150 0 0 {name=p33 lab=outp}
N 1540 150 1640 150 {}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l35 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l37 sig_type=std_logic lab=vss}
N 860 330 860 430 {}
N 860 430 860 530 {}
N 1540 330 1540 430 {}
N 1540 430 1540 530 {}
N 1000 -10 1000 430 {lab=foldn}
N 1000 430 860 430 {lab=foldn}
N 1400 -10 1400 430 {lab=foldp}
N 1400 430 1540 430 {lab=foldp}
C {devices/lab_pin.sym} 820 560 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l39 sig_type=std_logic lab=ib}
N 860 590 860 700 {}
N 1540 590 1540 700 {}
C {devices/lab_pin.sym} 860 560 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l41 sig_type=std_logic lab=vss}
T {tail, 560 uA at tt} 1225 -210 0 0 0.2 0.2 {}
T {lvt pair at vlo, 140 um2 each for offset} 1050 -30 0 0 0.2 0.2 {}
T {about 3.1 mS each} 1050 -10 0 0 0.2 0.2 {}
T {sources under CMFB,} 880 -250 0 0 0.2 0.2 {}
T {130 uA each} 880 -230 0 0 0.2 0.2 {}
T {cascodes} 880 10 0 0 0.2 0.2 {}
T {fold sinks 410 uA, 0.28 V saturation} 880 600 0 0 0.2 0.2 {}
T {voltage: low gm for low noise} 880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -200 0 0 {name=M19 W=18 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -40 0 0 {name=M20 W=80 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -200 0 1 {name=M24 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 1 {name=M23 W=3 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 1 {name=M22 W=2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 560 0 1 {name=M21 W=12.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1800 -230 1800 -300 {}
N 1960 -230 1960 -300 {}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l44 sig_type=std_logic lab=biasp}
N 1800 -170 1800 -120 {lab=replicatail}
N 1800 -120 1800 -70 {lab=replicatail}
N 1800 -40 1830 -40 {}
N 1830 -40 1830 -120 {}
N 1830 -120 1800 -120 {}
C {devices/ipin.sym} 1720 -40 0 0 {name=p45 lab=vlo}
N 1720 -40 1760 -40 {}
N 1800 -10 1800 430 {}
N 1800 430 1960 430 {}
N 1960 330 1960 430 {lab=replicafold}
N 1960 430 1960 530 {lab=replicafold}
N 1960 -170 1960 -30 {lab=replicasource}
N 1960 30 1960 150 {}
N 1960 150 1960 270 {}
N 2000 -200 2220 -200 {}
N 2220 -200 2220 220 {}
N 1960 150 2060 150 {lab=replicaout}
C {devices/lab_wire.sym} 2020 150 0 0 {name=l60 sig_type=std_logic lab=replicaout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 150 0 0 {name=M25 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2100 180 2100 220 {}
N 2100 220 2100 260 {}
N 2100 220 2220 220 {lab=reference}
N 2220 220 2280 220 {lab=reference}
C {devices/opin.sym} 2280 220 0 0 {name=p46 lab=reference}
C {sky130_fd_pr/nfet_01v8.sym} 2080 290 0 0 {name=M26 W=3.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 290 0 0 {name=l63 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l64 sig_type=std_logic lab=vss}
N 2100 320 2100 700 {}
N 1960 700 2100 700 {lab=vss}
T {level shift: the replica's output} 2240 260 0 0 0.2 0.2 {}
T {sits near vcm, as the OTA's outputs do,} 2240 280 0 0 0.2 0.2 {}
T {so its nfet cascode keeps saturation at ss_cold} 2240 300 0 0 0.2 0.2 {}
T {20 uA} 2120 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l47 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l48 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 2000 560 0 1 {name=l49 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 560 0 0 {name=l52 sig_type=std_logic lab=vss}
N 1960 590 1960 700 {}
T {the refresh level of the CMFB:} 1740 620 0 0 0.2 0.2 {}
T {control voltage that balances the fold} 1740 640 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p53 lab=vdd}
C {devices/iopin.sym} 40 700 0 0 {name=p54 lab=vss}
N 40 -300 120 -300 {lab=vdd}
N 120 -300 280 -300 {lab=vdd}
N 280 -300 640 -300 {lab=vdd}
N 640 -300 860 -300 {lab=vdd}
N 860 -300 1200 -300 {lab=vdd}
N 1200 -300 1540 -300 {lab=vdd}
N 1540 -300 1800 -300 {lab=vdd}
N 1800 -300 1960 -300 {lab=vdd}
N 40 700 120 700 {lab=vss}
N 120 700 280 700 {lab=vss}
N 280 700 480 700 {lab=vss}
N 480 700 640 700 {lab=vss}
N 640 700 860 700 {lab=vss}
N 860 700 1540 700 {lab=vss}
N 1540 700 1960 700 {lab=vss}
