* bootlin: linearity of the bootstrapped switch alone at 100 kHz

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases: p2 then p1s in each 100 ns period, 1 ns edges, 3 ns gaps; the hold is read at each period's end
vp2 p2s 0 pulse(0 {vdd} 1.5n 1n 1n 45n 100n)
vp2n p2ns vdd pulse(0 {-vdd} 1.5n 1n 1n 45n 100n)
vp1 p1ss 0 pulse(0 {vdd} 51.5n 1n 1n 45n 100n)
vp1n p1sns vdd pulse(0 {-vdd} 51.5n 1n 1n 45n 100n)
rp2 p2s p2 50
rp2n p2ns p2_b 50
rp1 p1ss p1s 50
rp1n p1sns p1s_b 50

* 100 kHz sine over 0.75 to 1.05 V; two warm-up samples, then 100 samples over one period
vsin sin 0 sin(0.9 0.15 100k 200n)
rin sin in 50
vcm vcms 0 0.9

* switch, Cs and the eight-unit vcm gate of the stage
xdut in bs p1s p1s_b vdd vss bootswitch
xcs vcmt bs sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rct vcms vcmt 50
rcm vcms vcm 50
xv1 bs vcm p2 p2_b vdd vss tgate
xv2 bs vcm p2 p2_b vdd vss tgate
xv3 bs vcm p2 p2_b vdd vss tgate
xv4 bs vcm p2 p2_b vdd vss tgate
xv5 bs vcm p2 p2_b vdd vss tgate
xv6 bs vcm p2 p2_b vdd vss tgate
xv7 bs vcm p2 p2_b vdd vss tgate
xv8 bs vcm p2 p2_b vdd vss tgate
cwbs bs vss 25f

.control
set num_threads=1
save bs vcmt
tran 100n 10.25u 0 1n

* read the held voltage at each period's end, 1.5 ns after p1s has fallen
linearize v(bs) v(vcmt)
let held = v(bs) - v(vcmt)
let k = 2
echo -n > samples.txt
while k < 102
  let value = held[k + 1]
  echo "$&value" >> samples.txt
  let k = k + 1
end
.endc
.end
