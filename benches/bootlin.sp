* bootlin: linearity of the bootstrapped switch alone at 100 kHz, beside a plain transmission gate

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases: p2 parks bs at vcm, then p1s samples for 45 ns, then bs holds for 20 ns until it is read
* The hold is long enough for the turn-off transients to finish, so the read value is the held charge.
vp2 p2s 0 pulse(0 {vdd} 1.5n 1n 1n 28n 100n)
vp2n p2ns vdd pulse(0 {-vdd} 1.5n 1n 1n 28n 100n)
vp1 p1ss 0 pulse(0 {vdd} 34.5n 1n 1n 45n 100n)
vp1n p1sns vdd pulse(0 {-vdd} 34.5n 1n 1n 45n 100n)

* each switch and each vcm gate with its own 50 ohm driver
rp2 p2s p2 50
rp2n p2ns p2_b 50
rp1 p1ss p1s 50
rp1n p1sns p1s_b 50
rt2 p2s p2t 50
rt2n p2ns p2t_b 50
rt1 p1ss p1t 50
rt1n p1sns p1t_b 50

* 100 kHz sine over 0.75 to 1.05 V through 50 ohm to each switch; three warm-up samples, then one period
vsin sin 0 sin(0.9 0.15 100k 200n)
rin sin in 50
rint sin int 50
vcm vcms 0 0.9

* bootstrapped switch, Cs and the eight-unit vcm gate of the stage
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

* plain transmission gate of the same on-resistance at 0.9 V (57.6 ohm at tt), kit devices, bodies at the rails
* At 0.75 and 1.05 V it measures 112 and 39 ohm at tt, against 57.5 and 57.8 ohm for the bootstrapped switch.
xtn int p1t ts vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=124 nf=8 ad=17.98 as=22.48 pd=126.3 ps=157.9
xtp ts p1t_b int vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=248 nf=16 ad=35.96 as=40.46 pd=252.6 ps=284.2
xcst vcmtt ts sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctt vcms vcmtt 50
rcmt vcms vcmt2 50
xw1 ts vcmt2 p2t p2t_b vdd vss tgate
xw2 ts vcmt2 p2t p2t_b vdd vss tgate
xw3 ts vcmt2 p2t p2t_b vdd vss tgate
xw4 ts vcmt2 p2t p2t_b vdd vss tgate
xw5 ts vcmt2 p2t p2t_b vdd vss tgate
xw6 ts vcmt2 p2t p2t_b vdd vss tgate
xw7 ts vcmt2 p2t p2t_b vdd vss tgate
xw8 ts vcmt2 p2t p2t_b vdd vss tgate

.control
set num_threads=1
save bs vcmt ts vcmtt

* tight charge tolerance, so each turn-off is integrated alike
* With the default chgtol (10 fC) the held charge of a sample moved by some 0.2 fC with the time points, a
* scatter of 0.2 mV on Cs that was read as distortion; 1e-17 C holds HD2 within 0.05 dB of a 10 ps step.
option chgtol=1e-17 abstol=1e-14
tran 100n 10.25u 0 1n

* read each held voltage 19.5 ns after the p1s fall, at each period's end
linearize v(bs) v(vcmt) v(ts) v(vcmtt)
let held = v(bs) - v(vcmt)
let held_tgate = v(ts) - v(vcmtt)
let samples = vector(100)
let samples_tgate = vector(100)
let k = 0
while k < 100
  let samples[k] = held[k + 3]
  let samples_tgate[k] = held_tgate[k + 3]
  let k = k + 1
end

* write twelve digits from a plot of their own: wrdata pads a vector to its plot's scale, and in a new plot
* the first column is the vector itself
* HD3 is some 1 uV, below the six digits of echo.
set source = $curplot
setplot new
let samples = {$source}.samples
let samples_tgate = {$source}.samples_tgate
set numdgt=12
wrdata samples.txt samples
wrdata tgate.txt samples_tgate
.endc
.end
