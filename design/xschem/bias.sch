v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirrors and cascode gates} 40 -820 0 0 0.4 0.4 {}
T {19 uA from the bench flows into ibias. MN0 is diode-connected through R1, which carries no DC current,
so vbn is exactly the gate of a 4/1 diode at 19 uA; R1 and C1 filter the kicks of the clock generator's delay cells on vbn.
vbcn and vbcp come from low-density diodes at the cascodes' own length, so their margin tracks the cascodes over the corners.} 40 -770 0 0 0.2 0.2 {}
T {4/1: the reference diode of the convention} 240 -180 0 0 0.2 0.2 {}
T {1/30 high poly, about 10 kohm} 340 -420 0 0 0.2 0.2 {}
T {0.8 pF: with R1 a corner near 10 MHz on vbn; the diode loop stays overdamped since gm R1 is about 2} 540 -260 0 0 0.2 0.2 {}
T {4/1: 19 uA into MP0} 740 -180 0 0 0.2 0.2 {}
T {8/1 at 19 uA: the PMOS reference of the convention} 740 -530 0 0 0.2 0.2 {}
T {8/1 at vbp: 19 uA into MN3} 1040 -530 0 0 0.2 0.2 {}
T {0.7/0.5: sets the OTA mirror's Vds at 0.18 to 0.27 V, about Vdsat + 0.1 V} 1040 -180 0 0 0.2 0.2 {}
T {4/1: 19 uA out of MP3} 1340 -180 0 0 0.2 0.2 {}
T {2.8/0.5: sets the OTA sources' Vsd at 0.17 to 0.24 V, at least Vdsat + 0.07 V} 1340 -530 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -620 0 1 {name=p1 lab=ibias}
C {devices/opin.sym} 60 -590 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} 60 -560 0 0 {name=p3 lab=vbcn}
C {devices/opin.sym} 60 -530 0 0 {name=p4 lab=vbcp}
C {devices/opin.sym} 60 -500 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 60 -460 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 -430 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MN0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -250 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=MP0 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l20 lab=vbcn}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MN3 L=0.5 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l22 lab=vbcn}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l23 lab=vbcn}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l27 lab=vbcp}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MP3 L=0.5 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l30 lab=vbcp}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l32 lab=vbcp}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l33 lab=vdd}
