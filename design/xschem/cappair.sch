v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cappair: Cs = 8 and Cf = 4 units of 0.25 pF} 40 -760 0 0 0.4 0.4 {}
T {Unit cap_mim_m3_1 11.03 x 11.03 um: 2 fF/um2 over (w + 0.15 um)^2 gives 0.25 pF at the typical corner.
Each unit is its own instance so that mismatch is drawn per unit, as the common-centroid layout averages it.
Top plates (c0) all on x: the bottom plates carry the switched nodes and their substrate parasitics.} 40 -710 0 0 0.2 0.2 {}
T {Cs: 8 units, x to bs} 1000 -410 0 0 0.25 0.25 {}
T {Cf: 4 units, x to f} 700 -210 0 0 0.25 0.25 {}
T {18 dummies: the ring around the 4 x 3 array, both plates on vss} 950 -190 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -600 0 1 {name=p1 lab=x}
C {devices/iopin.sym} 60 -570 0 1 {name=p2 lab=bs}
C {devices/iopin.sym} 60 -540 0 1 {name=p3 lab=f}
C {devices/iopin.sym} 60 -510 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=CS1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=ls1t lab=x}
C {devices/lab_pin.sym} 200 -370 0 0 {name=ls1b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CS2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=ls2t lab=x}
C {devices/lab_pin.sym} 300 -370 0 0 {name=ls2b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=CS3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=ls3t lab=x}
C {devices/lab_pin.sym} 400 -370 0 0 {name=ls3b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CS4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=ls4t lab=x}
C {devices/lab_pin.sym} 500 -370 0 0 {name=ls4b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CS5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=ls5t lab=x}
C {devices/lab_pin.sym} 600 -370 0 0 {name=ls5b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=CS6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=ls6t lab=x}
C {devices/lab_pin.sym} 700 -370 0 0 {name=ls6b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CS7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 0 {name=ls7t lab=x}
C {devices/lab_pin.sym} 800 -370 0 0 {name=ls7b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CS8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=ls8t lab=x}
C {devices/lab_pin.sym} 900 -370 0 0 {name=ls8b lab=bs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CF1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=lf1t lab=x}
C {devices/lab_pin.sym} 200 -170 0 0 {name=lf1b lab=f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CF2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=lf2t lab=x}
C {devices/lab_pin.sym} 300 -170 0 0 {name=lf2b lab=f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CF3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=lf3t lab=x}
C {devices/lab_pin.sym} 400 -170 0 0 {name=lf3b lab=f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=CF4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=lf4t lab=x}
C {devices/lab_pin.sym} 500 -170 0 0 {name=lf4b lab=f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CD model=cap_mim_m3_1 W=11.03 L=11.03 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=ldt lab=vss}
C {devices/lab_pin.sym} 900 -170 0 0 {name=ldb lab=vss}
