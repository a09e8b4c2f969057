v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1800 -500 2380 -500 {lab=vdd}
N -1800 520 2380 520 {lab=vss}
N -1620 380 -1620 350 {lab=ib}
N -1620 350 -1580 350 {lab=ib}
N -1460 380 -1460 350 {lab=ib}
N -1460 350 -1580 350 {lab=ib}
N -1760 140 -1620 140 {lab=ib}
N -1620 140 -1620 380 {lab=ib}
N 1080 300 1080 260 {lab=ib}
N 1080 260 -1460 260 {lab=ib}
N -1460 260 -1460 380 {lab=ib}
N 1440 300 1440 340 {lab=ib}
N 1440 340 1080 340 {lab=ib}
N 1080 340 1080 300 {lab=ib}
N -1580 410 -1580 520 {lab=vss}
N -1580 380 -1580 520 {lab=vss}
N -1420 410 -1420 520 {lab=vss}
N -1420 380 -1420 520 {lab=vss}
N -1260 410 -1260 520 {lab=vss}
N -1260 380 -1260 520 {lab=vss}
N -600 -300 -600 520 {lab=vss}
N -200 -300 -200 520 {lab=vss}
N -1100 300 -1060 300 {lab=vss}
N -1060 300 -1060 520 {lab=vss}
N -1060 520 -1100 520 {lab=vss}
N 220 300 260 300 {lab=vss}
N 260 300 260 520 {lab=vss}
N 260 520 220 520 {lab=vss}
N 380 300 420 300 {lab=vss}
N 420 300 420 520 {lab=vss}
N 420 520 380 520 {lab=vss}
N 380 450 380 520 {lab=vss}
N 360 420 360 520 {lab=vss}
N 220 -20 260 -20 {lab=vss}
N 260 -20 260 520 {lab=vss}
N 260 520 220 520 {lab=vss}
N 740 300 700 300 {lab=vss}
N 700 300 700 520 {lab=vss}
N 700 520 740 520 {lab=vss}
N 580 300 540 300 {lab=vss}
N 540 300 540 520 {lab=vss}
N 540 520 580 520 {lab=vss}
N 580 450 580 520 {lab=vss}
N 560 420 560 520 {lab=vss}
N 740 -20 700 -20 {lab=vss}
N 700 -20 700 520 {lab=vss}
N 700 520 740 520 {lab=vss}
N 1120 330 1120 520 {lab=vss}
N 1120 300 1120 520 {lab=vss}
N 980 -160 980 520 {lab=vss}
N 1480 330 1480 520 {lab=vss}
N 1480 300 1480 520 {lab=vss}
N 1340 -160 1340 520 {lab=vss}
N 1940 -300 1940 520 {lab=vss}
N 1860 300 1900 300 {lab=vss}
N 1900 300 1900 520 {lab=vss}
N 1900 520 1860 520 {lab=vss}
N 1860 450 1860 520 {lab=vss}
N 1840 420 1840 520 {lab=vss}
N 2060 300 2020 300 {lab=vss}
N 2020 300 2020 520 {lab=vss}
N 2020 520 2060 520 {lab=vss}
N -1100 450 -1100 520 {lab=vss}
N -1120 420 -1120 520 {lab=vss}
N 220 450 220 520 {lab=vss}
N 200 420 200 520 {lab=vss}
N 740 450 740 520 {lab=vss}
N 720 420 720 520 {lab=vss}
N 2060 450 2060 520 {lab=vss}
N 2040 420 2040 520 {lab=vss}
N -1420 -350 -1420 350 {lab=bias_p}
N -1460 -380 -1460 -350 {lab=bias_p}
N -1460 -350 -1420 -350 {lab=bias_p}
N -1300 -380 -1300 -350 {lab=bias_p}
N -1300 -350 -1420 -350 {lab=bias_p}
N -1140 -380 -1140 -340 {lab=bias_p}
N -1140 -340 -1300 -340 {lab=bias_p}
N -1300 -340 -1300 -380 {lab=bias_p}
N -720 -380 -720 -340 {lab=bias_p}
N -720 -340 -1140 -340 {lab=bias_p}
N -1140 -340 -1140 -380 {lab=bias_p}
N -440 -380 -440 -340 {lab=bias_p}
N -440 -340 -720 -340 {lab=bias_p}
N -720 -340 -720 -380 {lab=bias_p}
N -320 -380 -440 -380 {lab=bias_p}
N -40 -380 -40 -340 {lab=bias_p}
N -40 -340 -320 -340 {lab=bias_p}
N -320 -340 -320 -380 {lab=bias_p}
N 180 -380 -40 -380 {lab=bias_p}
N 780 -380 780 -340 {lab=bias_p}
N 780 -340 180 -340 {lab=bias_p}
N 180 -340 180 -380 {lab=bias_p}
N 1820 -380 1820 -340 {lab=bias_p}
N 1820 -340 780 -340 {lab=bias_p}
N 780 -340 780 -380 {lab=bias_p}
N 2100 -380 2100 -340 {lab=bias_p}
N 2100 -340 1820 -340 {lab=bias_p}
N 1820 -340 1820 -380 {lab=bias_p}
N -1420 -410 -1420 -500 {lab=vdd}
N -1420 -380 -1420 -500 {lab=vdd}
N -1260 -410 -1260 -500 {lab=vdd}
N -1260 -380 -1260 -500 {lab=vdd}
N -680 -220 -640 -220 {lab=vdd}
N -640 -220 -640 -500 {lab=vdd}
N -640 -500 -680 -500 {lab=vdd}
N -480 -220 -520 -220 {lab=vdd}
N -520 -220 -520 -500 {lab=vdd}
N -520 -500 -480 -500 {lab=vdd}
N -680 -410 -680 -500 {lab=vdd}
N -680 -380 -680 -500 {lab=vdd}
N -480 -410 -480 -500 {lab=vdd}
N -480 -380 -480 -500 {lab=vdd}
N -280 -410 -280 -500 {lab=vdd}
N -280 -380 -280 -500 {lab=vdd}
N -80 -410 -80 -500 {lab=vdd}
N -80 -380 -80 -500 {lab=vdd}
N -1100 -410 -1100 -500 {lab=vdd}
N -1100 -380 -1100 -500 {lab=vdd}
N 220 -410 220 -500 {lab=vdd}
N 220 -380 220 -500 {lab=vdd}
N 740 -410 740 -500 {lab=vdd}
N 740 -380 740 -500 {lab=vdd}
N 1120 -410 1120 -500 {lab=vdd}
N 1120 -380 1120 -500 {lab=vdd}
N 1480 -410 1480 -500 {lab=vdd}
N 1480 -380 1480 -500 {lab=vdd}
N 1860 -410 1860 -500 {lab=vdd}
N 1860 -380 1860 -500 {lab=vdd}
N 2060 -410 2060 -500 {lab=vdd}
N 2060 -380 2060 -500 {lab=vdd}
N 1860 -220 1900 -220 {lab=vdd}
N 1900 -220 1900 -500 {lab=vdd}
N 1900 -500 1860 -500 {lab=vdd}
N 2060 -220 2020 -220 {lab=vdd}
N 2020 -220 2020 -500 {lab=vdd}
N 2020 -500 2060 -500 {lab=vdd}
N -1260 350 -1260 -350 {lab=bias_casc}
N -1300 380 -1300 350 {lab=bias_casc}
N -1300 350 -1260 350 {lab=bias_casc}
N 180 -20 -1260 -20 {lab=bias_casc}
N -1260 -20 -1260 -350 {lab=bias_casc}
N 780 -20 780 20 {lab=bias_casc}
N 780 20 180 20 {lab=bias_casc}
N 180 20 180 -20 {lab=bias_casc}
N -280 -190 -280 -150 {lab=fold_p}
N -280 -150 -680 -150 {lab=fold_p}
N -680 -150 -680 -190 {lab=fold_p}
N 220 10 -280 10 {lab=fold_p}
N -280 10 -280 -190 {lab=fold_p}
N 220 270 220 10 {lab=fold_p}
N 380 270 220 270 {lab=fold_p}
N -860 -220 -720 -220 {lab=in}
N -680 -350 -680 -250 {lab=source_in}
N -580 -330 -680 -330 {lab=source_in}
N -680 -330 -680 -350 {lab=source_in}
N -80 -190 -80 -110 {lab=fold_n}
N -80 -110 -480 -110 {lab=fold_n}
N -480 -110 -480 -190 {lab=fold_n}
N 740 10 740 50 {lab=fold_n}
N 740 50 -80 50 {lab=fold_n}
N -80 50 -80 -190 {lab=fold_n}
N 740 270 740 10 {lab=fold_n}
N 580 270 740 270 {lab=fold_n}
N -860 -120 -440 -120 {lab=inref}
N -440 -120 -440 -220 {lab=inref}
N -480 -350 -480 -250 {lab=source_ref}
N -580 -270 -480 -270 {lab=source_ref}
N -480 -270 -480 -250 {lab=source_ref}
N -860 60 -320 60 {lab=tap_n}
N -320 60 -320 -220 {lab=tap_n}
N -280 -220 -280 -250 {lab=source_tap_n}
N -280 -350 -280 -250 {lab=source_tap_n}
N -180 -330 -280 -330 {lab=source_tap_n}
N -280 -330 -280 -350 {lab=source_tap_n}
N -860 100 -40 100 {lab=tap_p}
N -40 100 -40 -220 {lab=tap_p}
N -80 -220 -80 -250 {lab=source_tap_p}
N -80 -350 -80 -250 {lab=source_tap_p}
N -180 -270 -80 -270 {lab=source_tap_p}
N -80 -270 -80 -250 {lab=source_tap_p}
N -1100 270 -1100 -350 {lab=bias_n}
N -1140 300 -1140 270 {lab=bias_n}
N -1140 270 -1100 270 {lab=bias_n}
N 180 300 180 270 {lab=bias_n}
N 180 270 -1100 270 {lab=bias_n}
N 780 300 780 340 {lab=bias_n}
N 780 340 180 340 {lab=bias_n}
N 180 340 180 300 {lab=bias_n}
N -1100 390 -1100 330 {lab=sink_d}
N 220 390 220 330 {lab=sink_p}
N 620 300 620 380 {lab=bias_fold}
N 620 380 340 380 {lab=bias_fold}
N 340 380 340 300 {lab=bias_fold}
N 1820 300 1820 380 {lab=bias_fold}
N 1820 380 620 380 {lab=bias_fold}
N 620 380 620 300 {lab=bias_fold}
N 1860 270 1820 270 {lab=bias_fold}
N 1820 270 1820 300 {lab=bias_fold}
N 1860 -190 1860 270 {lab=bias_fold}
N 380 390 380 330 {lab=share_p}
N 220 -350 220 -50 {lab=drive_p}
N 1080 -380 1080 -310 {lab=drive_p}
N 1080 -310 220 -310 {lab=drive_p}
N 220 -310 220 -350 {lab=drive_p}
N 1000 -190 1080 -190 {lab=drive_p}
N 1080 -190 1080 -380 {lab=drive_p}
N 740 390 740 330 {lab=sink_n}
N 580 390 580 330 {lab=share_n}
N 740 -350 740 -50 {lab=drive_n}
N 1440 -380 1440 -270 {lab=drive_n}
N 1440 -270 740 -270 {lab=drive_n}
N 740 -270 740 -350 {lab=drive_n}
N 1360 -190 1440 -190 {lab=drive_n}
N 1440 -190 1440 -380 {lab=drive_n}
N 1000 -10 1120 -10 {lab=op}
N 1120 -10 1120 -350 {lab=op}
N 1120 270 1000 270 {lab=op}
N 1000 270 1000 -10 {lab=op}
N 1700 60 1000 60 {lab=op}
N 1000 60 1000 -10 {lab=op}
N 1000 -70 1000 -130 {lab=comp_p}
N 1360 -10 1480 -10 {lab=on}
N 1480 -10 1480 -350 {lab=on}
N 1480 270 1360 270 {lab=on}
N 1360 270 1360 -10 {lab=on}
N 1700 100 1480 100 {lab=on}
N 1480 100 1480 270 {lab=on}
N 1360 -70 1360 -130 {lab=comp_n}
N 1860 -250 1860 -350 {lab=cmfb_source_1}
N 1960 -330 1860 -330 {lab=cmfb_source_1}
N 1860 -330 1860 -350 {lab=cmfb_source_1}
N 2060 -250 2060 -350 {lab=cmfb_source_2}
N 1960 -270 2060 -270 {lab=cmfb_source_2}
N 2060 -270 2060 -250 {lab=cmfb_source_2}
N 1640 -220 1820 -220 {lab=mid}
N 2060 270 2060 -190 {lab=cmfb_ref}
N 2100 300 2100 270 {lab=cmfb_ref}
N 2100 270 2060 270 {lab=cmfb_ref}
N 2340 -120 2100 -120 {lab=vlo}
N 2100 -120 2100 -220 {lab=vlo}
N 1860 390 1860 330 {lab=diode_source}
N 2060 390 2060 330 {lab=diode_source2}
C {devices/iopin.sym} -1760 -500 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -1760 520 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -860 -220 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -860 -120 0 0 {name=p_inref lab=inref}
C {devices/ipin.sym} -860 100 0 0 {name=p_tap_p lab=tap_p}
C {devices/ipin.sym} -860 60 0 0 {name=p_tap_n lab=tap_n}
C {devices/ipin.sym} 1640 -220 0 0 {name=p_mid lab=mid}
C {devices/ipin.sym} 2340 -120 0 0 {name=p_vlo lab=vlo}
C {devices/ipin.sym} -1760 140 0 0 {name=p_ib lab=ib}
C {devices/opin.sym} 1700 60 0 0 {name=p_op lab=op}
C {devices/opin.sym} 1700 100 0 0 {name=p_on lab=on}
C {devices/lab_pin.sym} -1420 350 0 0 {name=l2 sel=true lab=bias_p}
C {devices/lab_pin.sym} -1260 -350 0 0 {name=l3 sel=true lab=bias_casc}
C {devices/lab_pin.sym} -680 -190 0 0 {name=l4 sel=true lab=fold_p}
C {devices/lab_pin.sym} -680 -250 0 0 {name=l6 sel=true lab=source_in}
C {devices/lab_pin.sym} -480 -190 0 0 {name=l7 sel=true lab=fold_n}
C {devices/lab_pin.sym} -480 -250 0 0 {name=l9 sel=true lab=source_ref}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l11 sel=true lab=source_tap_n}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l13 sel=true lab=source_tap_p}
C {devices/lab_pin.sym} -1100 -350 0 0 {name=l14 sel=true lab=bias_n}
C {devices/lab_pin.sym} -1100 330 0 0 {name=l15 sel=true lab=sink_d}
C {devices/lab_pin.sym} 220 330 0 0 {name=l16 sel=true lab=sink_p}
C {devices/lab_pin.sym} 340 300 0 0 {name=l17 sel=true lab=bias_fold}
C {devices/lab_pin.sym} 380 330 0 0 {name=l18 sel=true lab=share_p}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l19 sel=true lab=drive_p}
C {devices/lab_pin.sym} 740 330 0 0 {name=l20 sel=true lab=sink_n}
C {devices/lab_pin.sym} 580 330 0 0 {name=l21 sel=true lab=share_n}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l22 sel=true lab=drive_n}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l24 sel=true lab=comp_p}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l26 sel=true lab=comp_n}
C {devices/lab_pin.sym} 1860 -350 0 0 {name=l27 sel=true lab=cmfb_source_1}
C {devices/lab_pin.sym} 2060 -350 0 0 {name=l28 sel=true lab=cmfb_source_2}
C {devices/lab_pin.sym} 2060 -190 0 0 {name=l30 sel=true lab=cmfb_ref}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l32 sel=true lab=diode_source}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l33 sel=true lab=diode_source2}
C {sky130_fd_pr/nfet_01v8.sym} -1600 380 0 0 {name=MNB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input diode, 20 uA} -1560 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -1440 380 0 0 {name=MNB1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA to PMOS diode} -1400 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -380 0 0 {name=MPB W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS diode, 20 uA} -1400 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 -380 0 0 {name=MPB2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 uA for cascode bias} -1240 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -1280 380 0 0 {name=MNCB W=1.27 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets fold node near 0.4 V, tuned for vlo at ss_cold and ff_hot} -1240 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -220 0 0 {name=MPI1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {large for offset, well at vdd for drain headroom} -660 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -220 0 1 {name=MPI2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {large for offset, well at vdd for drain headroom} -500 -180 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -380 0 0 {name=MPT1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 150 uA, split for degeneration} -660 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -380 0 1 {name=MPT2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 150 uA, split for degeneration} -500 -340 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -580 -300 0 0 {name=RS1 W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
T {degeneration 1k, 0.35 V linear range} -540 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -220 0 0 {name=MPF1 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {own well, keeps tail alive at 1.62 V} -260 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -220 0 1 {name=MPF2 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {own well, keeps tail alive at 1.62 V} -100 -180 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -380 0 0 {name=MPT3 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 150 uA} -260 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -380 0 1 {name=MPT4 W=60 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 150 uA} -100 -340 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -180 -300 0 0 {name=RS2 W=1.41 L=3.1 model=res_high_po spiceprefix=X mult=1}
T {matches input degeneration} -140 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 -380 0 0 {name=MPR1 W=12.0 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica of one tail, 1/5} -1080 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -1120 300 0 0 {name=MNFD W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 1/5 of fixed sink} -1080 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNFp W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks one pair half, long for matching} 240 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MNXp W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMFB share, about 190 uA} 400 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 380 420 0 0 {name=RXp W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
T {600 ohm, cuts share mismatch} 420 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=MNCp W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 50 uA} 240 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MPLp W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load, 50 uA} 240 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 1 {name=MNFn W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks one pair half, long for matching} 720 340 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 1 {name=MNXn W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMFB share, about 190 uA} 560 340 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 580 420 0 0 {name=RXn W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
T {600 ohm, cuts share mismatch} 620 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -20 0 1 {name=MNCn W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 50 uA} 720 20 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -380 0 1 {name=MPLn W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load, 50 uA} 720 -340 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -380 0 0 {name=MPOp W=20 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {drives R_int and divider, 250 uA} 1140 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNOp W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, 250 uA} 1140 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -160 0 0 {name=RZp W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
T {zero past crossover} 1040 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=CCp model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Miller, about 250 fF} 1040 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -380 0 0 {name=MPOn W=20 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {drives R_int and divider, 250 uA} 1500 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 300 0 0 {name=MNOn W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, 250 uA} 1500 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1360 -160 0 0 {name=RZn W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
T {zero past crossover} 1400 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -40 0 0 {name=CCn model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Miller, about 250 fF} 1400 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -380 0 0 {name=MPCT1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 20 uA} 1880 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -380 0 1 {name=MPCT2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 20 uA} 2040 -340 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -300 0 0 {name=RCM W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {degeneration 10k, CM gain against phase margin} 2000 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -220 0 0 {name=MPC1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {senses divider midpoint} 1880 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -220 0 1 {name=MPC2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference side} 2040 -180 0 1 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 300 0 0 {name=MNCD W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 1/9 of CMFB share} 1880 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1860 420 0 0 {name=RXD W=0.69 L=11.2 model=res_high_po spiceprefix=X mult=1}
T {about ten times RX} 1900 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 1 {name=MNCD2 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {balances pair} 2040 340 0 1 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -1100 420 0 0 {name=RFD W=1.128 L=1.4 model=res_high_po spiceprefix=X mult=1}
T {five RF units in series, ratio by width} -1060 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 220 420 0 0 {name=RFp W=5.64 L=1.4 model=res_high_po spiceprefix=X mult=1}
T {about 150 ohm, sink tracks replica over corners} 260 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 740 420 0 0 {name=RFn W=5.64 L=1.4 model=res_high_po spiceprefix=X mult=1}
T {matches RFp} 780 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2060 420 0 0 {name=RXD2 W=0.69 L=11.2 model=res_high_po spiceprefix=X mult=1}
T {matches RXD, balances the CMFB pair} 2100 460 0 0 0.18 0.18 {}
T {BIAS} -1620 -560 0 0 0.4 0.4 {}
T {INPUT PAIR} -740 -560 0 0 0.4 0.4 {}
T {FEEDBACK PAIR} -340 -560 0 0 0.4 0.4 {}
T {FOLDED CASCODE} 180 -560 0 0 0.4 0.4 {}
T {OUTPUT STAGES} 980 -560 0 0 0.4 0.4 {}
T {COMMON-MODE FEEDBACK} 1800 -560 0 0 0.4 0.4 {}
