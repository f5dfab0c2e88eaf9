v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: unit transmission gate} 40 -520 0 0 0.4 0.4 {}
T {lvt devices: at ss_cold and 1.62 V a standard 1.8 V pair barely conducts at 0.9 V.
Wider switches are built from repeated units in the top level, never with m on this cell.} 40 -470 0 0 0.2 0.2 {}
T {3/0.15 lvt: its channel charge nearly cancels the PMOS's on x when p1a falls; carries the low half of the range} 380 -170 0 0 0.2 0.2 {}
T {4/0.35 lvt: 0.35 um is the least length; carries mid-rail at ss_cold, where the NMOS is nearly off} 380 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -380 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 60 -350 0 1 {name=p2 lab=b}
C {devices/ipin.sym} 60 -310 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 60 -280 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} 60 -240 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -210 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=MN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -340 0 0 {name=MP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l8 lab=vdd}
