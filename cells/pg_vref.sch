v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 3200 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 3200 -60 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 3200 60 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 3200 460 0 0 {name=p4 lab=vlo}
C {devices/opin.sym} 3200 780 0 0 {name=p5 lab=dac_top}
C {devices/opin.sym} 3200 820 0 0 {name=p6 lab=dac_bot}
T {LADDER, 178 units of 124 ohm from vss to vdd, 84 uA at tt} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1400 0 0 {name=R1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1320 0 0 {name=R2 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1240 0 0 {name=R3 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1160 0 0 {name=R4 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1080 0 0 {name=R5 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 1000 0 0 {name=R6 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 920 0 0 {name=R7 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 840 0 0 {name=R8 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 760 0 0 {name=R9 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 680 0 0 {name=R10 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 600 0 0 {name=R11 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 520 0 0 {name=R12 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 440 0 0 {name=R13 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 360 0 0 {name=R14 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 280 0 0 {name=R15 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 200 0 0 {name=R16 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 120 0 0 {name=R17 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 40 0 0 {name=R18 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 40 0 0 {name=R19 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 120 0 0 {name=R20 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 200 0 0 {name=R21 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 280 0 0 {name=R22 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 360 0 0 {name=R23 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 440 0 0 {name=R24 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 520 0 0 {name=R25 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 600 0 0 {name=R26 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 680 0 0 {name=R27 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 760 0 0 {name=R28 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 840 0 0 {name=R29 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 920 0 0 {name=R30 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1000 0 0 {name=R31 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1080 0 0 {name=R32 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1160 0 0 {name=R33 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1240 0 0 {name=R34 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1320 0 0 {name=R35 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 1400 0 0 {name=R36 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1400 0 0 {name=R37 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1320 0 0 {name=R38 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1240 0 0 {name=R39 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1160 0 0 {name=R40 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1080 0 0 {name=R41 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 1000 0 0 {name=R42 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 920 0 0 {name=R43 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 840 0 0 {name=R44 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 760 0 0 {name=R45 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 680 0 0 {name=R46 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 600 0 0 {name=R47 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 520 0 0 {name=R48 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 440 0 0 {name=R49 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 360 0 0 {name=R50 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 280 0 0 {name=R51 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 200 0 0 {name=R52 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 120 0 0 {name=R53 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 40 0 0 {name=R54 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 40 0 0 {name=R55 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 120 0 0 {name=R56 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 200 0 0 {name=R57 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 280 0 0 {name=R58 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 360 0 0 {name=R59 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 440 0 0 {name=R60 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 520 0 0 {name=R61 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 600 0 0 {name=R62 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 680 0 0 {name=R63 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 760 0 0 {name=R64 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 840 0 0 {name=R65 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 920 0 0 {name=R66 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1000 0 0 {name=R67 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1080 0 0 {name=R68 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1160 0 0 {name=R69 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1240 0 0 {name=R70 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1320 0 0 {name=R71 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 1400 0 0 {name=R72 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1400 0 0 {name=R73 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1320 0 0 {name=R74 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1240 0 0 {name=R75 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1160 0 0 {name=R76 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1080 0 0 {name=R77 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 1000 0 0 {name=R78 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 920 0 0 {name=R79 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 840 0 0 {name=R80 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 760 0 0 {name=R81 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 680 0 0 {name=R82 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 600 0 0 {name=R83 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 520 0 0 {name=R84 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 440 0 0 {name=R85 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 360 0 0 {name=R86 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 280 0 0 {name=R87 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 200 0 0 {name=R88 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 120 0 0 {name=R89 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 40 0 0 {name=R90 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 40 0 0 {name=R91 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 120 0 0 {name=R92 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 200 0 0 {name=R93 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 280 0 0 {name=R94 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 360 0 0 {name=R95 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 440 0 0 {name=R96 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 520 0 0 {name=R97 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 600 0 0 {name=R98 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 680 0 0 {name=R99 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 760 0 0 {name=R100 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 840 0 0 {name=R101 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 920 0 0 {name=R102 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1000 0 0 {name=R103 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1080 0 0 {name=R104 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1160 0 0 {name=R105 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1240 0 0 {name=R106 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1320 0 0 {name=R107 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 1400 0 0 {name=R108 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1400 0 0 {name=R109 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1320 0 0 {name=R110 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1240 0 0 {name=R111 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1160 0 0 {name=R112 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1080 0 0 {name=R113 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 1000 0 0 {name=R114 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 920 0 0 {name=R115 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 840 0 0 {name=R116 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 760 0 0 {name=R117 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 680 0 0 {name=R118 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 600 0 0 {name=R119 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 520 0 0 {name=R120 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 440 0 0 {name=R121 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 360 0 0 {name=R122 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 280 0 0 {name=R123 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 200 0 0 {name=R124 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 120 0 0 {name=R125 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 40 0 0 {name=R126 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 40 0 0 {name=R127 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 120 0 0 {name=R128 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 200 0 0 {name=R129 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 280 0 0 {name=R130 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 360 0 0 {name=R131 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 440 0 0 {name=R132 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 520 0 0 {name=R133 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 600 0 0 {name=R134 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 680 0 0 {name=R135 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 760 0 0 {name=R136 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 840 0 0 {name=R137 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 920 0 0 {name=R138 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1000 0 0 {name=R139 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1080 0 0 {name=R140 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1160 0 0 {name=R141 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1240 0 0 {name=R142 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1320 0 0 {name=R143 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 1400 0 0 {name=R144 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1400 0 0 {name=R145 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1320 0 0 {name=R146 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1240 0 0 {name=R147 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1160 0 0 {name=R148 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1080 0 0 {name=R149 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 1000 0 0 {name=R150 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 920 0 0 {name=R151 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 840 0 0 {name=R152 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 760 0 0 {name=R153 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 680 0 0 {name=R154 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 600 0 0 {name=R155 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 520 0 0 {name=R156 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 440 0 0 {name=R157 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 360 0 0 {name=R158 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 280 0 0 {name=R159 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 200 0 0 {name=R160 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 120 0 0 {name=R161 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 40 0 0 {name=R162 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 40 0 0 {name=R163 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 120 0 0 {name=R164 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 200 0 0 {name=R165 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 280 0 0 {name=R166 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 360 0 0 {name=R167 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 440 0 0 {name=R168 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 520 0 0 {name=R169 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 600 0 0 {name=R170 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 680 0 0 {name=R171 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 760 0 0 {name=R172 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 840 0 0 {name=R173 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 920 0 0 {name=R174 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1000 0 0 {name=R175 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1080 0 0 {name=R176 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1160 0 0 {name=R177 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1240 0 0 {name=R178 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
N 60 1370 60 1350 {}
N 60 1290 60 1270 {}
N 60 1210 60 1190 {}
N 60 1130 60 1110 {}
N 60 1050 60 1030 {}
N 60 970 60 950 {}
N 60 890 60 870 {}
N 60 810 60 790 {}
N 60 730 60 710 {}
N 60 650 60 630 {}
N 60 570 60 550 {}
N 60 490 60 470 {}
N 60 410 60 390 {}
N 60 330 60 310 {}
N 60 250 60 230 {}
N 60 170 60 150 {}
N 60 90 60 70 {}
C {devices/lab_pin.sym} 60 90 0 1 {name=l7 sig_type=std_logic lab=dac_bot}
N 60 10 60 -10 {}
N 60 -10 220 -10 {}
N 220 -10 220 10 {}
N 220 70 220 90 {}
N 220 150 220 170 {}
N 220 230 220 250 {}
N 220 310 220 330 {}
N 220 390 220 410 {}
N 220 470 220 490 {}
N 220 550 220 570 {}
N 220 630 220 650 {}
N 220 710 220 730 {}
N 220 790 220 810 {}
N 220 870 220 890 {}
N 220 950 220 970 {}
N 220 1030 220 1050 {}
N 220 1110 220 1130 {}
N 220 1190 220 1210 {}
N 220 1270 220 1290 {}
N 220 1350 220 1370 {}
N 220 1430 220 1450 {}
N 220 1450 380 1450 {}
N 380 1450 380 1430 {}
N 380 1370 380 1350 {}
N 380 1290 380 1270 {}
N 380 1210 380 1190 {}
N 380 1130 380 1110 {}
N 380 1050 380 1030 {}
N 380 970 380 950 {}
N 380 890 380 870 {}
N 380 810 380 790 {}
N 380 730 380 710 {}
N 380 650 380 630 {}
N 380 570 380 550 {}
N 380 490 380 470 {}
N 380 410 380 390 {}
C {devices/lab_pin.sym} 380 410 0 1 {name=l8 sig_type=std_logic lab=dac_top}
N 380 330 380 310 {}
N 380 250 380 230 {}
N 380 170 380 150 {}
N 380 90 380 70 {}
N 380 10 380 -10 {}
N 380 -10 540 -10 {}
N 540 -10 540 10 {}
N 540 70 540 90 {}
N 540 150 540 170 {}
N 540 230 540 250 {}
N 540 310 540 330 {}
N 540 390 540 410 {}
N 540 470 540 490 {}
N 540 550 540 570 {}
N 540 630 540 650 {}
N 540 710 540 730 {}
N 540 790 540 810 {}
N 540 870 540 890 {}
N 540 950 540 970 {}
N 540 1030 540 1050 {}
N 540 1110 540 1130 {}
N 540 1190 540 1210 {}
N 540 1270 540 1290 {}
N 540 1350 540 1370 {}
N 540 1430 540 1450 {}
N 540 1450 700 1450 {}
N 700 1450 700 1430 {}
N 700 1370 700 1350 {}
N 700 1290 700 1270 {}
N 700 1210 700 1190 {}
N 700 1130 700 1110 {}
N 700 1050 700 1030 {}
N 700 970 700 950 {}
N 700 890 700 870 {}
N 700 810 700 790 {}
N 700 730 700 710 {}
N 700 650 700 630 {}
N 700 570 700 550 {}
N 700 490 700 470 {}
N 700 410 700 390 {}
N 700 330 700 310 {}
N 700 250 700 230 {}
N 700 170 700 150 {}
N 700 90 700 70 {}
N 700 10 700 -10 {}
N 700 -10 860 -10 {}
N 860 -10 860 10 {}
N 860 70 860 90 {}
N 860 150 860 170 {}
N 860 230 860 250 {}
N 860 310 860 330 {}
N 860 390 860 410 {}
N 860 470 860 490 {}
N 860 550 860 570 {}
N 860 630 860 650 {}
N 860 710 860 730 {}
N 860 790 860 810 {}
N 860 870 860 890 {}
N 860 950 860 970 {}
N 860 1030 860 1050 {}
N 860 1110 860 1130 {}
N 860 1190 860 1210 {}
N 860 1270 860 1290 {}
N 860 1350 860 1370 {}
N 860 1430 860 1450 {}
N 860 1450 1020 1450 {}
N 1020 1450 1020 1430 {}
N 1020 1370 1020 1350 {}
N 1020 1290 1020 1270 {}
N 1020 1210 1020 1190 {}
N 1020 1130 1020 1110 {}
N 1020 1050 1020 1030 {}
N 1020 970 1020 950 {}
N 1020 890 1020 870 {}
N 1020 810 1020 790 {}
N 1020 730 1020 710 {}
N 1020 650 1020 630 {}
N 1020 570 1020 550 {}
N 1020 490 1020 470 {}
N 1020 410 1020 390 {}
N 1020 330 1020 310 {}
N 1020 250 1020 230 {}
N 1020 170 1020 150 {}
N 1020 90 1020 70 {}
N 1020 10 1020 -10 {}
N 1020 -10 1180 -10 {}
N 1180 -10 1180 10 {}
N 1180 70 1180 90 {}
N 1180 150 1180 170 {}
N 1180 230 1180 250 {}
N 1180 310 1180 330 {}
N 1180 390 1180 410 {}
N 1180 470 1180 490 {}
N 1180 550 1180 570 {}
N 1180 630 1180 650 {}
N 1180 710 1180 730 {}
N 1180 790 1180 810 {}
N 1180 870 1180 890 {}
N 1180 950 1180 970 {}
N 1180 1030 1180 1050 {}
N 1180 1110 1180 1130 {}
N 1180 1190 1180 1210 {}
N 1180 1270 1180 1290 {}
N 1180 1350 1180 1370 {}
N 1180 1430 1180 1450 {}
N 1180 1450 1340 1450 {}
N 1340 1450 1340 1430 {}
N 1340 1370 1340 1350 {}
N 1340 1290 1340 1270 {}
N 1340 1210 1340 1190 {}
N 1340 1130 1340 1110 {}
N 1340 1050 1340 1030 {}
N 1340 970 1340 950 {}
N 1340 890 1340 870 {}
N 1340 810 1340 790 {}
N 1340 730 1340 710 {}
N 1340 650 1340 630 {}
N 1340 570 1340 550 {}
N 1340 490 1340 470 {}
N 1340 410 1340 390 {}
N 1340 330 1340 310 {}
N 1340 250 1340 230 {}
N 1340 170 1340 150 {}
N 1340 90 1340 70 {}
N 1340 10 1340 -10 {}
N 1340 -10 1500 -10 {}
N 1500 -10 1500 10 {}
N 1500 70 1500 90 {}
N 1500 150 1500 170 {}
N 1500 230 1500 250 {}
N 1500 310 1500 330 {}
N 1500 390 1500 410 {}
N 1500 470 1500 490 {}
N 1500 550 1500 570 {}
N 1500 630 1500 650 {}
N 1500 710 1500 730 {}
N 1500 790 1500 810 {}
N 1500 870 1500 890 {}
N 1500 950 1500 970 {}
N 1500 1030 1500 1050 {}
N 1500 1110 1500 1130 {}
N 1500 1190 1500 1210 {}
N 60 1430 60 1480 {}
C {devices/lab_pin.sym} 60 1480 0 0 {name=l11 sig_type=std_logic lab=vss}
N 1500 1270 1500 1230 {}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 40 40 40 120 {}
N 40 120 40 200 {}
N 40 200 40 280 {}
N 40 280 40 360 {}
N 40 360 40 440 {}
N 40 440 40 520 {}
N 40 520 40 600 {}
N 40 600 40 680 {}
N 40 680 40 760 {}
N 40 760 40 840 {}
N 40 840 40 920 {}
N 40 920 40 1000 {}
N 40 1000 40 1080 {}
N 40 1080 40 1160 {}
N 40 1160 40 1240 {}
N 40 1240 40 1320 {}
N 40 1320 40 1400 {}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l13 sig_type=std_logic lab=vss}
N 200 40 200 120 {}
N 200 120 200 200 {}
N 200 200 200 280 {}
N 200 280 200 360 {}
N 200 360 200 440 {}
N 200 440 200 520 {}
N 200 520 200 600 {}
N 200 600 200 680 {}
N 200 680 200 760 {}
N 200 760 200 840 {}
N 200 840 200 920 {}
N 200 920 200 1000 {}
N 200 1000 200 1080 {}
N 200 1080 200 1160 {}
N 200 1160 200 1240 {}
N 200 1240 200 1320 {}
N 200 1320 200 1400 {}
C {devices/lab_pin.sym} 200 1400 0 0 {name=l14 sig_type=std_logic lab=vss}
N 360 40 360 120 {}
N 360 120 360 200 {}
N 360 200 360 280 {}
N 360 280 360 360 {}
N 360 360 360 440 {}
N 360 440 360 520 {}
N 360 520 360 600 {}
N 360 600 360 680 {}
N 360 680 360 760 {}
N 360 760 360 840 {}
N 360 840 360 920 {}
N 360 920 360 1000 {}
N 360 1000 360 1080 {}
N 360 1080 360 1160 {}
N 360 1160 360 1240 {}
N 360 1240 360 1320 {}
N 360 1320 360 1400 {}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l15 sig_type=std_logic lab=vss}
N 520 40 520 120 {}
N 520 120 520 200 {}
N 520 200 520 280 {}
N 520 280 520 360 {}
N 520 360 520 440 {}
N 520 440 520 520 {}
N 520 520 520 600 {}
N 520 600 520 680 {}
N 520 680 520 760 {}
N 520 760 520 840 {}
N 520 840 520 920 {}
N 520 920 520 1000 {}
N 520 1000 520 1080 {}
N 520 1080 520 1160 {}
N 520 1160 520 1240 {}
N 520 1240 520 1320 {}
N 520 1320 520 1400 {}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l16 sig_type=std_logic lab=vss}
N 680 40 680 120 {}
N 680 120 680 200 {}
N 680 200 680 280 {}
N 680 280 680 360 {}
N 680 360 680 440 {}
N 680 440 680 520 {}
N 680 520 680 600 {}
N 680 600 680 680 {}
N 680 680 680 760 {}
N 680 760 680 840 {}
N 680 840 680 920 {}
N 680 920 680 1000 {}
N 680 1000 680 1080 {}
N 680 1080 680 1160 {}
N 680 1160 680 1240 {}
N 680 1240 680 1320 {}
N 680 1320 680 1400 {}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l17 sig_type=std_logic lab=vss}
N 840 40 840 120 {}
N 840 120 840 200 {}
N 840 200 840 280 {}
N 840 280 840 360 {}
N 840 360 840 440 {}
N 840 440 840 520 {}
N 840 520 840 600 {}
N 840 600 840 680 {}
N 840 680 840 760 {}
N 840 760 840 840 {}
N 840 840 840 920 {}
N 840 920 840 1000 {}
N 840 1000 840 1080 {}
N 840 1080 840 1160 {}
N 840 1160 840 1240 {}
N 840 1240 840 1320 {}
N 840 1320 840 1400 {}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1000 40 1000 120 {}
N 1000 120 1000 200 {}
N 1000 200 1000 280 {}
N 1000 280 1000 360 {}
N 1000 360 1000 440 {}
N 1000 440 1000 520 {}
N 1000 520 1000 600 {}
N 1000 600 1000 680 {}
N 1000 680 1000 760 {}
N 1000 760 1000 840 {}
N 1000 840 1000 920 {}
N 1000 920 1000 1000 {}
N 1000 1000 1000 1080 {}
N 1000 1080 1000 1160 {}
N 1000 1160 1000 1240 {}
N 1000 1240 1000 1320 {}
N 1000 1320 1000 1400 {}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l19 sig_type=std_logic lab=vss}
N 1160 40 1160 120 {}
N 1160 120 1160 200 {}
N 1160 200 1160 280 {}
N 1160 280 1160 360 {}
N 1160 360 1160 440 {}
N 1160 440 1160 520 {}
N 1160 520 1160 600 {}
N 1160 600 1160 680 {}
N 1160 680 1160 760 {}
N 1160 760 1160 840 {}
N 1160 840 1160 920 {}
N 1160 920 1160 1000 {}
N 1160 1000 1160 1080 {}
N 1160 1080 1160 1160 {}
N 1160 1160 1160 1240 {}
N 1160 1240 1160 1320 {}
N 1160 1320 1160 1400 {}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1320 40 1320 120 {}
N 1320 120 1320 200 {}
N 1320 200 1320 280 {}
N 1320 280 1320 360 {}
N 1320 360 1320 440 {}
N 1320 440 1320 520 {}
N 1320 520 1320 600 {}
N 1320 600 1320 680 {}
N 1320 680 1320 760 {}
N 1320 760 1320 840 {}
N 1320 840 1320 920 {}
N 1320 920 1320 1000 {}
N 1320 1000 1320 1080 {}
N 1320 1080 1320 1160 {}
N 1320 1160 1320 1240 {}
N 1320 1240 1320 1320 {}
N 1320 1320 1320 1400 {}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1480 40 1480 120 {}
N 1480 120 1480 200 {}
N 1480 200 1480 280 {}
N 1480 280 1480 360 {}
N 1480 360 1480 440 {}
N 1480 440 1480 520 {}
N 1480 520 1480 600 {}
N 1480 600 1480 680 {}
N 1480 680 1480 760 {}
N 1480 760 1480 840 {}
N 1480 840 1480 920 {}
N 1480 920 1480 1000 {}
N 1480 1000 1480 1080 {}
N 1480 1080 1480 1160 {}
N 1480 1160 1480 1240 {}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l22 sig_type=std_logic lab=vss}
T {feeds the DAC string only: its switching load moves every tap by a few mV,} 0 -260 0 0 0.2 0.2 {}
T {so the buffers take their inputs from the reference divider below} 0 -230 0 0 0.2 0.2 {}
T {BUFFERS} 1900 -300 0 0 0.3 0.3 {}
C {pg_vref_buffer_n.sym} 1900 100 0 0 {name=x1}
C {devices/lab_pin.sym} 1840 60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l25 sig_type=std_logic lab=vcmref}
N 1840 120 1820 120 {}
N 1820 120 1820 180 {}
N 1820 180 2000 180 {}
N 2000 180 2000 60 {}
N 1960 60 2000 60 {}
N 2000 60 2060 60 {}
C {pg_vref_buffer_p.sym} 1900 500 0 0 {name=x2}
C {devices/lab_pin.sym} 1840 460 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l28 sig_type=std_logic lab=vloref}
N 1840 520 1820 520 {}
N 1820 520 1820 580 {}
N 1820 580 2000 580 {}
N 2000 580 2000 460 {}
N 1960 460 2000 460 {}
N 2000 460 2060 460 {}
T {unity-gain, nmos lvt input, 330 uA against the frame load} 2020 20 0 0 0.2 0.2 {}
T {unity-gain, pmos lvt input, sinks up to 490 uA} 2020 420 0 0 0.2 0.2 {}
T {DECOUPLING} 2300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 60 0 0 {name=CVCM1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 60 0 0 {name=CVCM2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 60 0 0 {name=CVCM3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 60 0 0 {name=CVCM4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 60 0 0 {name=CVCM5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 60 0 0 {name=CVCM6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 60 0 0 {name=CVCM7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 60 0 0 {name=CVCM8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2300 30 2400 30 {}
N 2300 90 2400 90 {}
N 2400 30 2500 30 {}
N 2400 90 2500 90 {}
N 2500 30 2600 30 {}
N 2500 90 2600 90 {}
N 2600 30 2700 30 {}
N 2600 90 2700 90 {}
N 2700 30 2800 30 {}
N 2700 90 2800 90 {}
N 2800 30 2900 30 {}
N 2800 90 2900 90 {}
N 2900 30 3000 30 {}
N 2900 90 3000 90 {}
C {devices/lab_pin.sym} 3000 90 0 1 {name=l29 sig_type=std_logic lab=vss}
T {10 pF on vcm} 2300 110 0 0 0.2 0.2 {}
N 2060 60 2300 60 {}
N 2300 60 2300 30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 460 0 0 {name=CVLO1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 460 0 0 {name=CVLO2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 460 0 0 {name=CVLO3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 460 0 0 {name=CVLO4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 460 0 0 {name=CVLO5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 460 0 0 {name=CVLO6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 460 0 0 {name=CVLO7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 460 0 0 {name=CVLO8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2300 430 2400 430 {}
N 2300 490 2400 490 {}
N 2400 430 2500 430 {}
N 2400 490 2500 490 {}
N 2500 430 2600 430 {}
N 2500 490 2600 490 {}
N 2600 430 2700 430 {}
N 2600 490 2700 490 {}
N 2700 430 2800 430 {}
N 2700 490 2800 490 {}
N 2800 430 2900 430 {}
N 2800 490 2900 490 {}
N 2900 430 3000 430 {}
N 2900 490 3000 490 {}
C {devices/lab_pin.sym} 3000 490 0 1 {name=l30 sig_type=std_logic lab=vss}
T {10 pF on vlo against the C_M charge steps} 2300 510 0 0 0.2 0.2 {}
N 2060 460 2300 460 {}
N 2300 460 2300 430 {}
N 2300 60 3200 60 {}
N 2300 460 3200 460 {}
C {devices/lab_pin.sym} 3200 -100 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 780 0 0 {name=l33 sig_type=std_logic lab=dac_top}
C {devices/lab_pin.sym} 3200 820 0 0 {name=l34 sig_type=std_logic lab=dac_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 860 0 0 {name=CTOP1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 860 0 0 {name=CTOP2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2300 830 2400 830 {}
N 2300 890 2400 890 {}
C {devices/lab_pin.sym} 2400 890 0 1 {name=l35 sig_type=std_logic lab=vss}
T {2 pF string end} 2300 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l36 sig_type=std_logic lab=dac_top}
N 2300 830 2400 830 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 860 0 0 {name=CBOT1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 860 0 0 {name=CBOT2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2700 830 2800 830 {}
N 2700 890 2800 890 {}
C {devices/lab_pin.sym} 2800 890 0 1 {name=l37 sig_type=std_logic lab=vss}
T {2 pF string end} 2700 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l38 sig_type=std_logic lab=dac_bot}
T {REFERENCE DIVIDER, 50 units of about 2.4 kohm from vss to vdd, about 15 uA at tt} 0 1600 0 0 0.3 0.3 {}
T {no DAC load: vloref at 14 units is 0.28 vdd and vcmref at 25 is 0.5 vdd, both set by unit counts} 0 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 2480 0 0 {name=RD1 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2400 0 0 {name=RD2 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2320 0 0 {name=RD3 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2240 0 0 {name=RD4 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2160 0 0 {name=RD5 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2080 0 0 {name=RD6 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 2000 0 0 {name=RD7 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 1920 0 0 {name=RD8 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 1840 0 0 {name=RD9 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 1760 0 0 {name=RD10 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
N 60 2450 60 2430 {}
N 60 2370 60 2350 {}
N 60 2290 60 2270 {}
N 60 2210 60 2190 {}
N 60 2130 60 2110 {}
N 60 2050 60 2030 {}
N 60 1970 60 1950 {}
N 60 1890 60 1870 {}
N 60 1810 60 1790 {}
N 40 1760 40 2480 {}
C {devices/lab_pin.sym} 40 2480 0 0 {name=l101 sig_type=std_logic lab=vss}
N 60 1730 60 1710 {}
N 60 1710 220 1710 {}
N 220 1710 220 1730 {}
C {sky130_fd_pr/res_high_po.sym} 220 1760 0 0 {name=RD11 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 1840 0 0 {name=RD12 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 1920 0 0 {name=RD13 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2000 0 0 {name=RD14 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2080 0 0 {name=RD15 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2160 0 0 {name=RD16 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2240 0 0 {name=RD17 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2320 0 0 {name=RD18 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2400 0 0 {name=RD19 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 2480 0 0 {name=RD20 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
N 220 1790 220 1810 {}
N 220 1870 220 1890 {}
N 220 1950 220 1970 {}
N 220 2030 220 2040 {}
N 220 2040 220 2050 {}
N 220 2040 300 2040 {}
C {devices/lab_pin.sym} 300 2040 0 1 {name=l102 sig_type=std_logic lab=vloref}
N 220 2110 220 2130 {}
N 220 2190 220 2210 {}
N 220 2270 220 2290 {}
N 220 2350 220 2370 {}
N 220 2430 220 2450 {}
N 200 1760 200 2480 {}
C {devices/lab_pin.sym} 200 2480 0 0 {name=l103 sig_type=std_logic lab=vss}
N 220 2510 220 2530 {}
N 220 2530 380 2530 {}
N 380 2530 380 2510 {}
C {sky130_fd_pr/res_high_po.sym} 380 2480 0 0 {name=RD21 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2400 0 0 {name=RD22 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2320 0 0 {name=RD23 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2240 0 0 {name=RD24 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2160 0 0 {name=RD25 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2080 0 0 {name=RD26 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 2000 0 0 {name=RD27 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 1920 0 0 {name=RD28 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 1840 0 0 {name=RD29 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 1760 0 0 {name=RD30 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
N 380 2450 380 2430 {}
N 380 2370 380 2350 {}
N 380 2290 380 2270 {}
N 380 2210 380 2190 {}
N 380 2130 380 2120 {}
N 380 2120 380 2110 {}
N 380 2120 460 2120 {}
C {devices/lab_pin.sym} 460 2120 0 1 {name=l104 sig_type=std_logic lab=vcmref}
N 380 2050 380 2030 {}
N 380 1970 380 1950 {}
N 380 1890 380 1870 {}
N 380 1810 380 1790 {}
N 360 1760 360 2480 {}
C {devices/lab_pin.sym} 360 2480 0 0 {name=l105 sig_type=std_logic lab=vss}
N 380 1730 380 1710 {}
N 380 1710 540 1710 {}
N 540 1710 540 1730 {}
C {sky130_fd_pr/res_high_po.sym} 540 1760 0 0 {name=RD31 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 1840 0 0 {name=RD32 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 1920 0 0 {name=RD33 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2000 0 0 {name=RD34 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2080 0 0 {name=RD35 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2160 0 0 {name=RD36 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2240 0 0 {name=RD37 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2320 0 0 {name=RD38 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2400 0 0 {name=RD39 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 2480 0 0 {name=RD40 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
N 540 1790 540 1810 {}
N 540 1870 540 1890 {}
N 540 1950 540 1970 {}
N 540 2030 540 2050 {}
N 540 2110 540 2130 {}
N 540 2190 540 2210 {}
N 540 2270 540 2290 {}
N 540 2350 540 2370 {}
N 540 2430 540 2450 {}
N 520 1760 520 2480 {}
C {devices/lab_pin.sym} 520 2480 0 0 {name=l106 sig_type=std_logic lab=vss}
N 540 2510 540 2530 {}
N 540 2530 700 2530 {}
N 700 2530 700 2510 {}
C {sky130_fd_pr/res_high_po.sym} 700 2480 0 0 {name=RD41 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2400 0 0 {name=RD42 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2320 0 0 {name=RD43 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2240 0 0 {name=RD44 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2160 0 0 {name=RD45 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2080 0 0 {name=RD46 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 2000 0 0 {name=RD47 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 1920 0 0 {name=RD48 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 1840 0 0 {name=RD49 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 1760 0 0 {name=RD50 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
N 700 2450 700 2430 {}
N 700 2370 700 2350 {}
N 700 2290 700 2270 {}
N 700 2210 700 2190 {}
N 700 2130 700 2110 {}
N 700 2050 700 2030 {}
N 700 1970 700 1950 {}
N 700 1890 700 1870 {}
N 700 1810 700 1790 {}
N 680 1760 680 2480 {}
C {devices/lab_pin.sym} 680 2480 0 0 {name=l107 sig_type=std_logic lab=vss}
N 60 2510 60 2540 {}
C {devices/lab_pin.sym} 60 2540 0 0 {name=l108 sig_type=std_logic lab=vss}
N 700 1730 700 1700 {}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CFLO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l110 sig_type=std_logic lab=vloref}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1800 0 0 {name=CFCM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l112 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l113 sig_type=std_logic lab=vss}
T {0.8 pF on each tap: with the divider} 900 1860 0 0 0.2 0.2 {}
T {(23 and 29 kohm) a 20 ns filter} 900 1880 0 0 0.2 0.2 {}
T {against the buffers input kicks} 900 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 220 0 0 {name=MDCM1 W=800 L=2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l114 sig_type=std_logic lab=vcm}
N 2360 190 2360 220 {}
N 2360 220 2360 250 {}
N 2360 220 2400 220 {}
C {devices/lab_pin.sym} 2400 220 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 220 0 0 {name=MDCM2 W=800 L=2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l116 sig_type=std_logic lab=vcm}
N 2560 190 2560 220 {}
N 2560 220 2560 250 {}
N 2560 220 2600 220 {}
C {devices/lab_pin.sym} 2600 220 0 1 {name=l117 sig_type=std_logic lab=vss}
T {2 x 800 um nfet_01v8_lvt gates, L = 2: 24 pF more on vcm} 2300 280 0 0 0.2 0.2 {}
T {to vss, inverted at vcm at every corner (1.5 pF a 100 um), about 40 ps channel time} 2300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 620 0 0 {name=MDLO1 W=900 L=2 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l118 sig_type=std_logic lab=vlo}
N 2360 590 2360 620 {}
N 2360 620 2360 650 {}
N 2360 620 2400 620 {}
C {devices/lab_pin.sym} 2400 620 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2540 620 0 0 {name=MDLO2 W=900 L=2 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 620 0 0 {name=l120 sig_type=std_logic lab=vlo}
N 2560 590 2560 620 {}
N 2560 620 2560 650 {}
N 2560 620 2600 620 {}
C {devices/lab_pin.sym} 2600 620 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2740 620 0 0 {name=MDLO3 W=900 L=2 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 620 0 0 {name=l122 sig_type=std_logic lab=vlo}
N 2760 590 2760 620 {}
N 2760 620 2760 650 {}
N 2760 620 2800 620 {}
C {devices/lab_pin.sym} 2800 620 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 620 0 0 {name=MDLO4 W=900 L=2 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l140 sig_type=std_logic lab=vlo}
N 2960 590 2960 620 {}
N 2960 620 2960 650 {}
N 2960 620 3000 620 {}
C {devices/lab_pin.sym} 3000 620 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {4 x 900 um pfet_01v8 gates (within one model bin), L = 2: about 50 pF more on vlo,} 2300 680 0 0 0.2 0.2 {}
T {to vdd, since an nfet gate at vlo sits near threshold;} 2300 700 0 0 0.2 0.2 {}
T {sized so that one frame charge (150 to 300 fC) moves vlo by 2.5 to 5 mV} 2300 720 0 0 0.2 0.2 {}
