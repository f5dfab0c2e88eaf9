v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=clk dir=in}
L 4 -150 -110 -130 -110 {}
T {clk} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=hold dir=in}
L 4 -150 -90 -130 -90 {}
T {hold} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=tsel dir=in}
L 4 -150 -70 -130 -70 {}
T {tsel} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vbn dir=in}
L 4 -150 -50 -130 -50 {}
T {vbn} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vbp dir=in}
L 4 -150 -30 -130 -30 {}
T {vbp} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=p1a dir=out}
L 4 130 -110 150 -110 {}
T {p1a} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=p1a_b dir=out}
L 4 130 -90 150 -90 {}
T {p1a_b} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=p1 dir=out}
L 4 130 -70 150 -70 {}
T {p1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=p1_b dir=out}
L 4 130 -50 150 -50 {}
T {p1_b} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=p1s dir=out}
L 4 130 -30 150 -30 {}
T {p1s} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=p1s_b dir=out}
L 4 130 -10 150 -10 {}
T {p1s_b} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=p1t dir=out}
L 4 130 10 150 10 {}
T {p1t} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=p1t_b dir=out}
L 4 130 30 150 30 {}
T {p1t_b} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=p2 dir=out}
L 4 130 50 150 50 {}
T {p2} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=p2_b dir=out}
L 4 130 70 150 70 {}
T {p2_b} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=vdd dir=inout}
L 7 130 90 150 90 {}
T {vdd} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=vss dir=inout}
L 7 130 110 150 110 {}
T {vss} 125 106 0 1 0.2 0.2 {}
T {Generated from clkgen.sch by make symbols} -130 50 0 0 0.15 0.15 {layer=13}
