* amp_step: the amplify phase from samples at 0.75, 0.825, 0.9 and 1.05 V, with the gap and a 250 ns p2

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
vatin atest_in 0 0.9

* phases as the generator gives them (ta, t1, ts, t2: p1a, p1 and p1s fall, p2 rises; r2, r1: p2 falls, the p1
* group rises; e: edges; from
* clk_timing, set by model/bench.py): one period that parks bs and charges the bootstrap capacitor, then a sample
* and a long p2
vp1a p1a 0 pwl(0 {vdd} {ta} {vdd} {ta+ea} 0 {r1} 0 {r1+ea} {vdd} {ta+100n} {vdd} {ta+100n+ea} 0)
vp1ab p1a_b 0 pwl(0 0 {ta} 0 {ta+ea} {vdd} {r1} {vdd} {r1+ea} 0 {ta+100n} 0 {ta+100n+ea} {vdd})
vp1 p1 0 pwl(0 {vdd} {t1} {vdd} {t1+e1} 0 {r1} 0 {r1+e1} {vdd} {t1+100n} {vdd} {t1+100n+e1} 0)
vp1b p1_b 0 pwl(0 0 {t1} 0 {t1+e1} {vdd} {r1} {vdd} {r1+e1} 0 {t1+100n} 0 {t1+100n+e1} {vdd})
vp1s p1s 0 pwl(0 {vdd} {ts} {vdd} {ts+es} 0 {r1} 0 {r1+es} {vdd} {ts+100n} {vdd} {ts+100n+es} 0)
vp1sb p1s_b 0 pwl(0 0 {ts} 0 {ts+es} {vdd} {r1} {vdd} {r1+es} 0 {ts+100n} 0 {ts+100n+es} {vdd})
vp2 p2 0 pwl(0 0 {t2} 0 {t2+e2} {vdd} {r2} {vdd} {r2+e2} 0 {t2+100n} 0 {t2+100n+e2} {vdd})
vp2b p2_b 0 pwl(0 {vdd} {t2} {vdd} {t2+e2} 0 {r2} 0 {r2+e2} {vdd} {t2+100n} {vdd} {t2+100n+e2} 0)

.subckt amp vcm_s p1a p1a_b p1 p1_b p1s p1s_b p2 p2_b atest_in out vdd vss vin_dc=0.9
rcm vcm_s vcm 50
ibias vdd ibias 19u
rbias vdd ibias 10meg
xbias ibias vbn vbcn vbcp vbp vdd vss bias
vin_src vin_s 0 {vin_dc}
rin vin_s vin 50
xnet vin vcm atest_in x out atest_out p1a p1a_b p1 p1_b p1s p1s_b vss vdd p2 p2_b vss vdd vdd vss scnet
xota vcm x out vbn vbcn vbcp vbp vdd vss ota
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
ratout atest_out vss 1meg
.ends amp

xa vcm_s p1a p1a_b p1 p1_b p1s p1s_b p2 p2_b atest_in out_a vdd vss amp vin_dc=0.75
xb vcm_s p1a p1a_b p1 p1_b p1s p1s_b p2 p2_b atest_in out_b vdd vss amp vin_dc=0.825
xc vcm_s p1a p1a_b p1 p1_b p1s p1s_b p2 p2_b atest_in out_c vdd vss amp vin_dc=0.9
xd vcm_s p1a p1a_b p1 p1_b p1s p1s_b p2 p2_b atest_in out_d vdd vss amp vin_dc=1.05

.control
set num_threads=1
* the stage bench's tolerances (stage_sfdr): a spur of the read is a few uV
option chgtol=1e-17 abstol=1e-14
save v(out_a) v(out_b) v(out_c) v(out_d)
tran 0.1n 400n 0 0.2n
linearize v(out_a) v(out_b) v(out_c) v(out_d)
set source = $curplot
setplot new
let t = {$source}.time
let out_a = {$source}.v(out_a)
let out_b = {$source}.v(out_b)
let out_c = {$source}.v(out_c)
let out_d = {$source}.v(out_d)
set numdgt=12
set wr_singlescale
wrdata amp_step.txt t out_a out_b out_c out_d
.endc
.end
