v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p_vss lab=vss}
C {devices/opin.sym} -300 -320 0 0 {name=p_ib_s2d lab=ib_s2d}
C {devices/opin.sym} -300 -280 0 0 {name=p_ib_inta lab=ib_inta}
C {devices/opin.sym} -300 -240 0 0 {name=p_ib_intb lab=ib_intb}
C {devices/opin.sym} -300 -200 0 0 {name=p_ib_cmpa lab=ib_cmpa}
C {devices/opin.sym} -300 -160 0 0 {name=p_ib_cmpb lab=ib_cmpb}
T {BETA MULTIPLIER} -20 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=vss}
T {unit diode, weak inversion} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN2 W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sel=true lab=pbias}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sel=true lab=nbias}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sel=true lab=degenerated}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sel=true lab=vss}
T {four times MN1, K = 4} 300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RB W=1.41 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sel=true lab=degenerated}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sel=true lab=vss}
T {sets 20 uA, about 2.7k} 560 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 sel=true lab=nbias}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 sel=true lab=pbias}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l14 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l15 sel=true lab=vdd}
T {mirror, long for supply rejection} 820 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP2 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l16 sel=true lab=pbias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 sel=true lab=pbias}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l18 sel=true lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l19 sel=true lab=vdd}
T {diode, matches MP1} 1080 40 0 0 0.3 0.3 {}
T {OUTPUTS} -20 110 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPO1 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l20 sel=true lab=ib_s2d}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 sel=true lab=pbias}
C {devices/lab_pin.sym} 20 170 0 0 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 sel=true lab=vdd}
T {20 uA, matches MP2} 40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MPO2 W=11.8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l24 sel=true lab=ib_inta}
C {devices/lab_pin.sym} 240 200 0 0 {name=l25 sel=true lab=pint}
C {devices/lab_pin.sym} 280 170 0 0 {name=l26 sel=true lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l27 sel=true lab=vdd}
T {1.48 times MPI3} 300 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MPO3 W=11.8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l28 sel=true lab=ib_intb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l29 sel=true lab=pint}
C {devices/lab_pin.sym} 540 170 0 0 {name=l30 sel=true lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l31 sel=true lab=vdd}
T {1.48 times MPI3} 560 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MPO4 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l32 sel=true lab=ib_cmpa}
C {devices/lab_pin.sym} 760 200 0 0 {name=l33 sel=true lab=pbias}
C {devices/lab_pin.sym} 800 170 0 0 {name=l34 sel=true lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l35 sel=true lab=vdd}
T {20 uA, matches MP2} 820 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MPO5 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l36 sel=true lab=ib_cmpb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l37 sel=true lab=pbias}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l38 sel=true lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l39 sel=true lab=vdd}
T {20 uA, matches MP2} 1080 240 0 0 0.3 0.3 {}
T {START-UP} -20 310 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MS1 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 sel=true lab=start}
C {devices/lab_pin.sym} -20 400 0 0 {name=l41 sel=true lab=vss}
C {devices/lab_pin.sym} 20 370 0 0 {name=l42 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 sel=true lab=vdd}
T {weak pull-up, about 1 uA} 40 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MS2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 0 {name=l44 sel=true lab=start}
C {devices/lab_pin.sym} 240 400 0 0 {name=l45 sel=true lab=nbias}
C {devices/lab_pin.sym} 280 430 0 0 {name=l46 sel=true lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l47 sel=true lab=vss}
T {clears start once biased} 300 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l48 sel=true lab=pbias}
C {devices/lab_pin.sym} 500 400 0 0 {name=l49 sel=true lab=start}
C {devices/lab_pin.sym} 540 430 0 0 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=l51 sel=true lab=vss}
T {kicks PMOS gate low} 560 440 0 0 0.3 0.3 {}
T {INTEGRATOR OTA CURRENT, THRESHOLD OVER A RESISTOR} -20 560 0 0 0.5 0.5 {}
T {The integrator OTA's gain falls as its current rises, and the range ratio with it: a constant-gm current rises 1.8 times from ss_cold to ff_hot.} -20 600 0 0 0.3 0.3 {}
T {An lvt threshold falls at ff and hot while n-diffusion rises with temperature, so V_GS / R falls at ff_hot and rises at ss_cold.} -20 620 0 0 0.3 0.3 {}
T {Each integrator output takes 1.48 times V_GS / R less a quarter of the constant-gm current: 19.5 uA at tt, 13.3 uA at ff_hot, 24 uA at ss_cold.} -20 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPI3 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l61 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 sel=true lab=pint}
C {devices/lab_pin.sym} 20 730 0 0 {name=l63 sel=true lab=pint}
C {devices/lab_pin.sym} 20 700 0 0 {name=l64 sel=true lab=vdd}
T {diode, carries V_GS(MI1) / RI} 40 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 700 0 0 {name=MPI4 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 0 {name=l65 sel=true lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l66 sel=true lab=pint}
C {devices/lab_pin.sym} 280 730 0 0 {name=l67 sel=true lab=follow}
C {devices/lab_pin.sym} 280 700 0 0 {name=l68 sel=true lab=vdd}
T {matches MPI3, feeds MI1} 300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MI2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 sel=true lab=pint}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 sel=true lab=follow}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 sel=true lab=threshold}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 sel=true lab=vss}
T {follower: RI sees V_GS(MI1);} 40 940 0 0 0.3 0.3 {}
T {lvt, so MPI4 keeps 0.4 V at ss_cold and 1.62 V} 40 956 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 900 0 0 {name=MI1 W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l73 sel=true lab=follow}
C {devices/lab_pin.sym} 240 900 0 0 {name=l74 sel=true lab=threshold}
C {devices/lab_pin.sym} 280 930 0 0 {name=l75 sel=true lab=vss}
C {devices/lab_pin.sym} 280 900 0 0 {name=l76 sel=true lab=vss}
T {weak inversion, W/L 320: its V_GS} 300 940 0 0 0.3 0.3 {}
T {falls 0.08 V at ff_hot against tt} 300 956 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_nd.sym} 520 900 0 0 {name=RI W=1 L=215 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 870 0 0 {name=l77 sel=true lab=threshold}
C {devices/lab_pin.sym} 520 930 0 0 {name=l78 sel=true lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l79 sel=true lab=vss}
T {n-diffusion, +1.4e-3/K, about 26k} 560 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 700 0 0 {name=MS4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l80 sel=true lab=vdd}
C {devices/lab_pin.sym} 760 700 0 0 {name=l81 sel=true lab=pbias}
C {devices/lab_pin.sym} 800 730 0 0 {name=l82 sel=true lab=follow}
C {devices/lab_pin.sym} 800 700 0 0 {name=l83 sel=true lab=vdd}
T {start-up: 0.3 uA from the constant-gm} 820 740 0 0 0.3 0.3 {}
T {mirror lifts follow off its zero state} 820 756 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MNO2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l201 sel=true lab=ib_inta}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l202 sel=true lab=nbias}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l203 sel=true lab=vss}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l204 sel=true lab=vss}
T {takes a quarter of MN1, 5 uA at tt} 1080 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MNO3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l205 sel=true lab=ib_intb}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l206 sel=true lab=nbias}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l207 sel=true lab=vss}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l208 sel=true lab=vss}
T {takes a quarter of MN1, 5 uA at tt} 1340 940 0 0 0.3 0.3 {}
