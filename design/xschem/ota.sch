v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: single-ended folded cascode} 40 -1020 0 0 0.4 0.4 {}
T {lvt NMOS pair on an NMOS tail, PMOS sources and cascodes fold into a wide-swing cascoded NMOS mirror.
No compensation capacitor: the load on out sets the dominant pole.
The PMOS sources take a local gate pb at a fifth of the current density of the bias convention's vbp diode:
at vbp their saturation voltage would be 0.26 V at ss_hot, and out = 1.2 V at 1.62 V would push them into triode.
vbp is not used inside this cell.} 40 -970 0 0 0.2 0.2 {}
T {5 x 15/1, the unit finger of M3 and M4, on their diffusion: 38 uA sets 152 uA in each} 240 -880 0 0 0.2 0.2 {}
T {2 x 4/1, the vbn unit of the bias cell: 38 uA into M11} 240 -430 0 0 0.2 0.2 {}
T {300/1: 143 uA at Vdsat 0.136 V, ss_hot; L = 1 um for output resistance} 540 -880 0 0 0.2 0.2 {}
T {as M3} 840 -860 0 0 0.2 0.2 {}
T {120/0.5: 41 uA at Vdsat 0.097 V, ss_hot; the low Vsg leaves M3 0.23 V, which holds the gain at out = 1.2 V} 540 -720 0 0 0.2 0.2 {}
T {as M5} 840 -710 0 0 0.2 0.2 {}
T {16/0.5 cascode: Vdsat 0.12 V at ss_hot, leaves out = 0.6 V in saturation} 540 -570 0 0 0.2 0.2 {}
T {as M7} 840 -560 0 0 0.2 0.2 {}
T {16/0.5 mirror, gates on d1 (wide swing); small gate area keeps the mirror pole near 700 MHz} 540 -290 0 0 0.2 0.2 {}
T {60/0.5 lvt near weak inversion: gm 1.66 mS at 102 uA, ss_hot; 0.13 pF of gate on x} 1240 -730 0 0 0.2 0.2 {}
T {as M1} 1540 -700 0 0 0.2 0.2 {}
T {Dummies: the layout's end dummies that share a strip with a signal net, gate and outer strip on the rail (off);
with them every matched array's diffusion ends are equal} 1840 -1000 0 0 0.2 0.2 {}
T {11 x 4/1, the vbn unit, on M12's diffusion: 209 uA, 48 uA left in each cascode; Vds 0.24 V at ss_cold.
At 10 units the gain at out = 1.2 V fell to 62.4 dB at ss_hot} 1390 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -820 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -790 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 60 -760 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 60 -730 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 60 -700 0 0 {name=p5 lab=vbcn}
C {devices/ipin.sym} 60 -670 0 0 {name=p6 lab=vbcp}
C {devices/ipin.sym} 60 -640 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} 60 -600 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 60 -570 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M11 L=1 W=75 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M12 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l6 lab=pb}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M3 L=1 W=300 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l11 lab=f1}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=M4 L=1 W=300 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l15 lab=f2}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=M5 L=0.5 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l17 lab=vbcp}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l18 lab=f1}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l19 lab=d1}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -650 0 0 {name=M6 L=0.5 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l21 lab=vbcp}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l22 lab=f2}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M7 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l25 lab=vbcn}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l26 lab=d1}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l27 lab=n1}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M8 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l29 lab=vbcn}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l31 lab=n2}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M9 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l34 lab=n1}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=M10 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l37 lab=d1}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l38 lab=n2}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -650 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l42 lab=f1}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -650 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l46 lab=f2}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -450 0 0 {name=M0 L=1 W=44 nf=11 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -450 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1470 -480 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1470 -420 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1470 -450 0 1 {name=l52 lab=vss}
T {end dummies of the pair on tail, 2 x 10/0.5, gate and outer strip at vss} 1840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -650 0 0 {name=MD1 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -650 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l101 lab=tail}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l103 lab=vss}
T {end dummies of the M5 groups on f1, 4 x 15/0.5, gate and outer strip at vdd} 1840 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MD2 L=0.5 W=60 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l105 lab=f1}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l107 lab=vdd}
T {as MD2, M6 groups on f2} 2140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=MD3 L=0.5 W=60 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l109 lab=f2}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l111 lab=vdd}
T {end dummies of M7 and M9 on n1, 4 x 8/0.5, gate and outer strip at vss} 1840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -450 0 0 {name=MD4 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l113 lab=n1}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l115 lab=vss}
T {as MD4, M8 and M10 on n2} 2140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -450 0 0 {name=MD5 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2220 -480 0 1 {name=l117 lab=n2}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l119 lab=vss}
T {end dummies of M7 on d1, 2 x 8/0.5, gate and outer strip at vss} 1840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=MD6 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l121 lab=d1}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l123 lab=vss}
T {as MD6, M8 on out} 2140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MD7 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l125 lab=out}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l127 lab=vss}
T {dummy beside M11 in the middle of the source array, on pb, gate and outer strip at vdd} 2140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -650 0 0 {name=MD8 L=1 W=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -650 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2220 -680 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2220 -620 0 1 {name=l130 lab=pb}
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l131 lab=vdd}
T {end dummy of the tail array on tail, 4/1, gate and outer strip at vss} 2440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -650 0 0 {name=MD9 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l133 lab=tail}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l135 lab=vss}
