v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -300 -320 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -300 -280 0 0 {name=p_inref lab=inref}
C {devices/ipin.sym} -300 -240 0 0 {name=p_tap_p lab=tap_p}
C {devices/ipin.sym} -300 -200 0 0 {name=p_tap_n lab=tap_n}
C {devices/ipin.sym} -300 -160 0 0 {name=p_mid lab=mid}
C {devices/ipin.sym} -300 -120 0 0 {name=p_vlo lab=vlo}
C {devices/ipin.sym} -300 -80 0 0 {name=p_ib lab=ib}
C {devices/opin.sym} -300 -40 0 0 {name=p_op lab=op}
C {devices/opin.sym} -300 0 0 0 {name=p_on lab=on}
T {BIAS} -20 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=vss}
T {input diode, 20 uA} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNB1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sel=true lab=bias_p}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sel=true lab=ib}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sel=true lab=vss}
T {20 uA to PMOS diode} 300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPB W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sel=true lab=bias_p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sel=true lab=bias_p}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sel=true lab=vdd}
T {PMOS diode, 20 uA} 560 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPB2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 sel=true lab=bias_casc}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sel=true lab=bias_p}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sel=true lab=vdd}
T {20 uA for cascode bias} 820 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNCB W=1.27 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sel=true lab=bias_casc}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sel=true lab=bias_casc}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sel=true lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sel=true lab=vss}
T {sets fold node near 0.4 V, tuned for vlo at ss_cold and ff_hot} 1080 40 0 0 0.3 0.3 {}
T {INPUT PAIR} -20 110 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPI1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sel=true lab=fold_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sel=true lab=in}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 sel=true lab=source_in}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 sel=true lab=vdd}
T {large for offset, well at vdd for drain headroom} 40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MPI2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 sel=true lab=fold_n}
C {devices/lab_pin.sym} 240 200 0 0 {name=l26 sel=true lab=inref}
C {devices/lab_pin.sym} 280 170 0 0 {name=l27 sel=true lab=source_ref}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 sel=true lab=vdd}
T {large for offset, well at vdd for drain headroom} 300 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MPT1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 sel=true lab=source_in}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 sel=true lab=bias_p}
C {devices/lab_pin.sym} 540 170 0 0 {name=l31 sel=true lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l32 sel=true lab=vdd}
T {tail 150 uA, split for degeneration} 560 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MPT2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 sel=true lab=source_ref}
C {devices/lab_pin.sym} 760 200 0 0 {name=l34 sel=true lab=bias_p}
C {devices/lab_pin.sym} 800 170 0 0 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l36 sel=true lab=vdd}
T {tail 150 uA, split for degeneration} 820 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RS1 W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l37 sel=true lab=source_in}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l38 sel=true lab=source_ref}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l39 sel=true lab=vss}
T {degeneration 1k, 0.35 V linear range} 1080 240 0 0 0.3 0.3 {}
T {FEEDBACK PAIR} -20 310 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPF1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 sel=true lab=fold_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l41 sel=true lab=tap_n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l42 sel=true lab=source_tap_n}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 sel=true lab=source_tap_n}
T {own well, keeps tail alive at 1.62 V} 40 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MPF2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 0 {name=l44 sel=true lab=fold_n}
C {devices/lab_pin.sym} 240 400 0 0 {name=l45 sel=true lab=tap_p}
C {devices/lab_pin.sym} 280 370 0 0 {name=l46 sel=true lab=source_tap_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l47 sel=true lab=source_tap_p}
T {own well, keeps tail alive at 1.62 V} 300 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MPT3 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l48 sel=true lab=source_tap_n}
C {devices/lab_pin.sym} 500 400 0 0 {name=l49 sel=true lab=bias_p}
C {devices/lab_pin.sym} 540 370 0 0 {name=l50 sel=true lab=vdd}
C {devices/lab_pin.sym} 540 400 0 0 {name=l51 sel=true lab=vdd}
T {tail 150 uA} 560 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MPT4 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l52 sel=true lab=source_tap_p}
C {devices/lab_pin.sym} 760 400 0 0 {name=l53 sel=true lab=bias_p}
C {devices/lab_pin.sym} 800 370 0 0 {name=l54 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l55 sel=true lab=vdd}
T {tail 150 uA} 820 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RS2 W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l56 sel=true lab=source_tap_n}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l57 sel=true lab=source_tap_p}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 sel=true lab=vss}
T {matches input degeneration} 1080 440 0 0 0.3 0.3 {}
T {FOLDED CASCODE} -20 510 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPR1 W=12.0 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 sel=true lab=bias_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 sel=true lab=bias_p}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sel=true lab=vdd}
T {replica of one tail, 1/5} 40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNFD W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l63 sel=true lab=bias_n}
C {devices/lab_pin.sym} 240 600 0 0 {name=l64 sel=true lab=bias_n}
C {devices/lab_pin.sym} 280 630 0 0 {name=l65 sel=true lab=sink_d}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 sel=true lab=vss}
T {diode, 1/5 of fixed sink} 300 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNFp W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l67 sel=true lab=fold_p}
C {devices/lab_pin.sym} 500 600 0 0 {name=l68 sel=true lab=bias_n}
C {devices/lab_pin.sym} 540 630 0 0 {name=l69 sel=true lab=sink_p}
C {devices/lab_pin.sym} 540 600 0 0 {name=l70 sel=true lab=vss}
T {sinks one pair half, long for matching} 560 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNXp W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l71 sel=true lab=fold_p}
C {devices/lab_pin.sym} 760 600 0 0 {name=l72 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 800 630 0 0 {name=l73 sel=true lab=share_p}
C {devices/lab_pin.sym} 800 600 0 0 {name=l74 sel=true lab=vss}
T {CMFB share, about 190 uA} 820 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=RXp W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l75 sel=true lab=share_p}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l76 sel=true lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l77 sel=true lab=vss}
T {600 ohm, cuts share mismatch} 1080 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNCp W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l78 sel=true lab=drive_p}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l79 sel=true lab=bias_casc}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l80 sel=true lab=fold_p}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l81 sel=true lab=vss}
T {cascode, 50 uA} 1340 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MPLp W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l82 sel=true lab=drive_p}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l83 sel=true lab=bias_p}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l84 sel=true lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l85 sel=true lab=vdd}
T {load, 50 uA} 1600 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MNFn W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l86 sel=true lab=fold_n}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l87 sel=true lab=bias_n}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l88 sel=true lab=sink_n}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l89 sel=true lab=vss}
T {sinks one pair half, long for matching} 1860 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNXn W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l90 sel=true lab=fold_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l91 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 20 830 0 0 {name=l92 sel=true lab=share_n}
C {devices/lab_pin.sym} 20 800 0 0 {name=l93 sel=true lab=vss}
T {CMFB share, about 190 uA} 40 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=RXn W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l94 sel=true lab=share_n}
C {devices/lab_pin.sym} 260 830 0 0 {name=l95 sel=true lab=vss}
C {devices/lab_pin.sym} 240 800 0 0 {name=l96 sel=true lab=vss}
T {600 ohm, cuts share mismatch} 300 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNCn W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l97 sel=true lab=drive_n}
C {devices/lab_pin.sym} 500 800 0 0 {name=l98 sel=true lab=bias_casc}
C {devices/lab_pin.sym} 540 830 0 0 {name=l99 sel=true lab=fold_n}
C {devices/lab_pin.sym} 540 800 0 0 {name=l100 sel=true lab=vss}
T {cascode, 50 uA} 560 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 800 0 0 {name=MPLn W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 0 {name=l101 sel=true lab=drive_n}
C {devices/lab_pin.sym} 760 800 0 0 {name=l102 sel=true lab=bias_p}
C {devices/lab_pin.sym} 800 770 0 0 {name=l103 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 800 0 0 {name=l104 sel=true lab=vdd}
T {load, 50 uA} 820 840 0 0 0.3 0.3 {}
T {OUTPUT STAGE} -20 910 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPOp W=20 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l105 sel=true lab=op}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l106 sel=true lab=drive_p}
C {devices/lab_pin.sym} 20 970 0 0 {name=l107 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l108 sel=true lab=vdd}
T {drives R_int and divider, 250 uA} 40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNOp W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 0 {name=l109 sel=true lab=op}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l110 sel=true lab=ib}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l111 sel=true lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l112 sel=true lab=vss}
T {sink, 250 uA} 300 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 520 1000 0 0 {name=RZp W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 970 0 0 {name=l113 sel=true lab=drive_p}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l114 sel=true lab=comp_p}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l115 sel=true lab=vss}
T {zero past crossover} 560 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=CCp model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l116 sel=true lab=comp_p}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l117 sel=true lab=op}
T {Miller, about 250 fF} 820 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1000 0 0 {name=MPOn W=20 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l118 sel=true lab=on}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l119 sel=true lab=drive_n}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l120 sel=true lab=vdd}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l121 sel=true lab=vdd}
T {drives R_int and divider, 250 uA} 1080 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MNOn W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l122 sel=true lab=on}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l123 sel=true lab=ib}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l124 sel=true lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l125 sel=true lab=vss}
T {sink, 250 uA} 1340 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1000 0 0 {name=RZn W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 970 0 0 {name=l126 sel=true lab=drive_n}
C {devices/lab_pin.sym} 1560 1030 0 0 {name=l127 sel=true lab=comp_n}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l128 sel=true lab=vss}
T {zero past crossover} 1600 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1000 0 0 {name=CCn model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l129 sel=true lab=comp_n}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l130 sel=true lab=on}
T {Miller, about 250 fF} 1860 1040 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} -20 1110 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPCT1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 sel=true lab=cmfb_source_1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l132 sel=true lab=bias_p}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l133 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l134 sel=true lab=vdd}
T {tail 20 uA} 40 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1200 0 0 {name=MPCT2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l135 sel=true lab=cmfb_source_2}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l136 sel=true lab=bias_p}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l137 sel=true lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l138 sel=true lab=vdd}
T {tail 20 uA} 300 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RCM W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l139 sel=true lab=cmfb_source_1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l140 sel=true lab=cmfb_source_2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l141 sel=true lab=vss}
T {degeneration 10k, CM gain against phase margin} 560 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=MPC1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l142 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l143 sel=true lab=mid}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l144 sel=true lab=cmfb_source_1}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l145 sel=true lab=vdd}
T {senses divider midpoint} 820 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1200 0 0 {name=MPC2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l146 sel=true lab=cmfb_ref}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l147 sel=true lab=vlo}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l148 sel=true lab=cmfb_source_2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l149 sel=true lab=vdd}
T {reference side} 1080 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNCD W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l150 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l151 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l152 sel=true lab=diode_source}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l153 sel=true lab=vss}
T {diode, 1/9 of CMFB share} 1340 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1200 0 0 {name=RXD W=0.69 L=11.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l154 sel=true lab=diode_source}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l155 sel=true lab=vss}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l156 sel=true lab=vss}
T {about ten times RX} 1600 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=MNCD2 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l157 sel=true lab=cmfb_ref}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l158 sel=true lab=cmfb_ref}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l159 sel=true lab=diode_source2}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l160 sel=true lab=vss}
T {balances pair} 1860 1240 0 0 0.3 0.3 {}
T {SINK DEGENERATION} -20 1310 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RFD W=1.128 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l161 sel=true lab=sink_d}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l162 sel=true lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l163 sel=true lab=vss}
T {five RF units in series, ratio by width} 40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 260 1400 0 0 {name=RFp W=5.64 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l164 sel=true lab=sink_p}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l165 sel=true lab=vss}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l166 sel=true lab=vss}
T {about 150 ohm, sink tracks replica over corners} 300 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 520 1400 0 0 {name=RFn W=5.64 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l167 sel=true lab=sink_n}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l168 sel=true lab=vss}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l169 sel=true lab=vss}
T {matches RFp} 560 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 780 1400 0 0 {name=RXD2 W=0.69 L=11.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l170 sel=true lab=diode_source2}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l171 sel=true lab=vss}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l172 sel=true lab=vss}
T {matches RXD, balances the CMFB pair} 820 1440 0 0 0.3 0.3 {}
