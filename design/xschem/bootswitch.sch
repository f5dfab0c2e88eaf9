v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootswitch: bootstrapped NMOS input switch} 40 -1100 0 0 0.4 0.4 {}
T {While ck is low, Cb is charged to vdd (MCH, MCL) and the gate g is held at vss through the cascode MGC.
While ck is high, Cb sits between in (through MIN) and g (through MTG): g = in + k vdd, k = Cb / (Cb + Cpar).
Every NMOS that meets g or ct sits in its own isolated p-well over deep n-well at vdd.
MCL and MBO are driven by ckd_b, ck inverted and delayed inside the cell (MDP, MDN, CD): at turn-off g's pull-down
acts first, then MCL pulls cb and MBO pulls the main switch's body to vss; at turn-on MCL holds cb at vss while ct shares
its charge with g, so cb does not dip below vss, and MBO holds the body until g is up.
Margin (the switch alone within 2.02 V at 1.98 V, under the 2.05 V bar): the edges' kicks are kept near the rails by a slow driver
of g (MTG) at turn-on, by hold capacitors on x, m and bm, by a large CD on ckd_b, and in the layout by no ck metal or
ck gate contact beside x or g. Forward bias within 0.3 V once the
supply is up: a strong MCH refills Cb while ckd_b rises slowly, and MDP, MGD, MXU are lvt so that ckd_b, g and x follow
the supply ramp early. MCH itself is standard Vt, so during the ramp its source junction goes up to 0.72 V forward.
No junction diodes are drawn in the schematic: the kit diode models (pw2dn, pd2nw) divide rs = 900e-12 by their area,
about 3e-11 ohm here, and every transient with them stops on a too-small time step during the supply ramp. The wells'
capacitance comes from the layout's extraction, and the stress bench reads every junction's forward bias from node voltages.} 40 -1050 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -900 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 60 -870 0 1 {name=p2 lab=out}
C {devices/ipin.sym} 60 -840 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} 60 -810 0 0 {name=p4 lab=ck_b}
C {devices/iopin.sym} 60 -780 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -750 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -700 0 0 {name=MSW L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 lab=bm}
T {16/0.15 lvt: about 57 ohm at ss_cold and 85 ohm at ss_hot (Ron Cs under 0.2 ns); body on in keeps Ron flat over 0.75 to 1.05 V} 360 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -700 0 0 {name=MBI L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -700 0 0 {name=l5 lab=g}
C {devices/lab_pin.sym} 740 -730 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l7 lab=bm}
C {devices/lab_pin.sym} 740 -700 0 1 {name=l8 lab=bm}
T {body to in while on; small, it only carries the well charge} 780 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -700 0 0 {name=MBO L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l9 lab=ckd_b}
C {devices/lab_pin.sym} 1160 -730 0 1 {name=l10 lab=bm}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1160 -700 0 1 {name=l12 lab=vss}
T {body to vss while off, on the delayed ckd_b so that the body leaves in only after g is down (the in-to-vss path through MBI is gone); 1.5 um holds bm at vss when bs is pulled to 0 V by the test gate; substrate body, bm never exceeds in} 1200 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -450 0 0 {name=MIN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l13 lab=g}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l14 lab=in}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l15 lab=cb}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l16 lab=cb}
T {4/0.15 lvt: in to the bottom plate; lifts Cb within a few hundred ps} 360 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -450 0 0 {name=MCL L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l17 lab=ckd_b}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l18 lab=cb}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 740 -450 0 1 {name=l20 lab=vss}
T {8/0.15 on the delayed ckd_b: pulls cb to vss only after g's pull-down has started; at turn-on holds cb within 20 mV of vss while x and ct dump their charge into it, until MIN takes over} 780 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MCH L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=ct}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 lab=ct}
T {charges Cb while off; its n-well rides on ct; standard Vt: while on, its gate and source are both at g, and an lvt device leaked 0.45 uA there at ff_hot (g drooped 0.6 V in 1 us); 4 um refills Cb while cb falls at turn-off, so vdd stays within 0.3 V of ct} 360 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MTG L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l26 lab=ct}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l27 lab=g}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l28 lab=ct}
T {ct to g while on; 1 um lifts g over some 0.3 ns, so the charge sharing does not pull cb below vss through MCL} 780 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -200 0 0 {name=MXU L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l29 lab=g}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l32 lab=vdd}
T {holds x at vdd while off (ct = vdd then); from vdd, not ct, so x never carries the boost at turn-off; gate on g, so MTG stays on until g is down and ct follows g; lvt so that x follows the supply ramp; weak, MXD overcomes it} 1200 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=MXD L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l34 lab=x}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l35 lab=cb}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l36 lab=cb}
T {pulls x to the bottom plate at turn-on; body on cb, in the well of MIN; 0.84 um against CX: x falls about as fast as it did with 0.42 um alone, so MTG still opens gently and k stays under 0.9 (a slower x lets MCH refill ct at turn-on and raises k), and x follows cb up within 0.22 V} 1620 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -450 0 0 {name=MGC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1160 -480 0 1 {name=l38 lab=g}
C {devices/lab_pin.sym} 1160 -420 0 1 {name=l39 lab=m}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l40 lab=m}
T {cascode: keeps the boosted g off MGD} 1200 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -450 0 0 {name=MGD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 -450 0 0 {name=l41 lab=ck_b}
C {devices/lab_pin.sym} 1580 -480 0 1 {name=l42 lab=m}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l44 lab=vss}
T {pulls g to vss while off; lvt so that g is held low early in the supply ramp and MCH can follow it} 1620 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -450 0 0 {name=MGH L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -450 0 0 {name=l45 lab=ck_b}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=l47 lab=m}
C {devices/lab_pin.sym} 2000 -450 0 1 {name=l48 lab=vdd}
T {holds m at vdd while on: MGC is then fully off and m never floats; 1 um pulls m up fast at turn-on, against the dip that ck_b's edge puts on m and g} 2040 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -700 0 0 {name=CB model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -730 0 0 {name=l49 lab=ct}
C {devices/lab_pin.sym} 1560 -670 0 0 {name=l50 lab=cb}
T {13.4 x 13.4 um: 0.37 pF at typical; sets k with Cpar (about 50 fF): k = 0.894 at ss_cold and in = 0.75 V (the highest), under 0.9 with the cap corner; top plate (c0) on ct, the low-parasitic side} 1620 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -200 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l67 lab=ck}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l69 lab=ckd_b}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l70 lab=vdd}
T {delay inverter, ck to ckd_b: weak PMOS into CD, ckd_b rises over about 1 ns after ck falls, so MCL acts after g's pull-down and pulls cb down slowly enough for MCH; lvt so that ckd_b, and with it MCL, follows the supply ramp early} 2040 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 60 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l71 lab=ck}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l72 lab=ckd_b}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l74 lab=vss}
T {L=0.5: ckd_b falls some 0.15 ns after ck rises, so MCL still holds cb while MTG connects ct to g} 2040 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 300 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l75 lab=ckd_b}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l76 lab=vss}
T {5 x 5 um, 53 fF: sets the delay with MDP and MDN, and keeps the kick of ck's edges on ckd_b within 20 mV of the rails} 2040 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 60 0 0 {name=CM model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l79 lab=m}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l80 lab=vss}
T {4 x 4 um, 35 fF: holds m, so ck_b's edges through MGD and MGH move m and g by under 20 mV} 2880 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 300 0 0 {name=CBM model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l81 lab=bm}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l82 lab=vss}
T {4 x 4 um, 35 fF: holds bm against bs's steps (test gate) and slows its fall to vss at turn-off, which kicks g below vss through MSW} 2880 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=CX model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 300 90 0 0 {name=l84 lab=vdd}
T {2 x 2 um, the kit's smallest, 9.2 fF: holds x at vdd against ck's rise through MXD's own overlap (x 12 mV over vdd at ss, 1.98 V, -40 C; 26 mV without CX); top plate (c0) on x; a divider acts within the 100 ps edge at every corner, where a stronger MXU would fight MXD at turn-on and leak while on} 360 35 0 0 0.2 0.2 {}
