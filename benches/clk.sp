* clk: non-overlap and advance of the phases in the whole stage
.include stage.inc

vin_src vin_s 0 0.9
rin vin_s vin 50

* clock starts in its p1 half, so the operating point is a settled p1 with x tied to out
vclk clk_s 0 pulse({vdd} 0 100n 1n 1n 49n 100n)
rclk clk_s clk 50

* hold: rise and fall in a p1 half and in a p2 half
vhold hold_s 0 pwl(0 0 570n 0 571n {vdd} 620n {vdd} 621n 0 720n 0 721n {vdd} 770n {vdd} 771n 0)
rhold hold_s hold 50

* tsel: rise and fall in a p1 half and in a p2 half
vtsel tsel_s 0 pwl(0 0 870n 0 871n {vdd} 1020n {vdd} 1021n 0 1120n 0 1121n {vdd} 1170n {vdd} 1171n 0)
rtsel tsel_s tsel 50

* power-up with the bias absent, then the bias returns in a p1 half
vsup_p vdd_p 0 pwl(0 0 200n {vdd})
ibias_p vdd_p ibias_p pwl(0 0 760n 0 770n 19u)
rbias_p vdd_p ibias_p 10meg
vcm_pu vcm_pus 0 pwl(0 0 200n 0.9)
rcm_p vcm_pus vcm_p 50
rin_p vcm_pus vin_p 50
rclk_p clk_s clk_p 50
vaten_p aten_p 0 0
rh_p hold_p 0 50
rt_p tsel_p 0 50
ratin_p atest_in_p vcm_pus 50
cpin_p atest_out_p 0 50p
xpu vin_p vcm_p ibias_p clk_p hold_p tsel_p aten_p vdd_p atest_in_p atest_out_p out_p vdd_p vss inslew
xload_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.save v(vdd) v(vdd_p)
+ v(xdut.p1a) v(xdut.p1a_b) v(xdut.p1) v(xdut.p1_b) v(xdut.p1s) v(xdut.p1s_b)
+ v(xdut.p1t) v(xdut.p1t_b) v(xdut.p2) v(xdut.p2_b)
+ v(xpu.p1a) v(xpu.p1a_b) v(xpu.p1) v(xpu.p1_b) v(xpu.p1s) v(xpu.p1s_b)
+ v(xpu.p1t) v(xpu.p1t_b) v(xpu.p2) v(xpu.p2_b)

.control
* steps bounded at 500 ps: a 200 ps bound moved the smallest gap by under 3 ps at every corner and took longer;
* a 50 ps bound moved the gaps by under 10 ps against 200 ps
tran 50p 1260n 0 500p

* switch conduction at vdd/2: on = either device of the gate conducting, full = both
let h = v(vdd)[0] / 2
let vd = v(vdd)
let on_p1a = (v(xdut.p1a) + vd - v(xdut.p1a_b) + abs(v(xdut.p1a) - vd + v(xdut.p1a_b))) / 2
let on_p1 = (v(xdut.p1) + vd - v(xdut.p1_b) + abs(v(xdut.p1) - vd + v(xdut.p1_b))) / 2
let on_p1s = (v(xdut.p1s) + vd - v(xdut.p1s_b) + abs(v(xdut.p1s) - vd + v(xdut.p1s_b))) / 2
let on_p1t = (v(xdut.p1t) + vd - v(xdut.p1t_b) + abs(v(xdut.p1t) - vd + v(xdut.p1t_b))) / 2
let on_p2 = (v(xdut.p2) + vd - v(xdut.p2_b) + abs(v(xdut.p2) - vd + v(xdut.p2_b))) / 2
let full_p1 = (v(xdut.p1) + vd - v(xdut.p1_b) - abs(v(xdut.p1) - vd + v(xdut.p1_b))) / 2
let full_p1s = (v(xdut.p1s) + vd - v(xdut.p1s_b) - abs(v(xdut.p1s) - vd + v(xdut.p1s_b))) / 2
let full_p1t = (v(xdut.p1t) + vd - v(xdut.p1t_b) - abs(v(xdut.p1t) - vd + v(xdut.p1t_b))) / 2

* p1 group: any gate conducting, and the first of p1, p1s, p1t to start turning off
let on_st = (on_p1s + on_p1t + abs(on_p1s - on_p1t)) / 2
let on_at = (on_p1a + on_p1 + abs(on_p1a - on_p1)) / 2
let group1 = (on_at + on_st + abs(on_at - on_st)) / 2
let full_st = (full_p1s + full_p1t + abs(full_p1s - full_p1t)) / 2
let late1 = (full_p1 + full_st - abs(full_p1 - full_st)) / 2

* gaps: last p1-group turn-off to p2 turn-on, p2 turn-off to first p1-group turn-on
* The advance is read from the second period on, each from its own p1a fall: where the operating point leaves the
* generator waiting to park bs (x_ss_hot_high), p1s stays off through the first period and has no fall there.
let k = 1
while k <= 12
  meas tran t_off1 when group1=h fall=$&k
  meas tran t_on2 when on_p2=h rise=$&k
  let gap = (t_on2 - t_off1) * 1e9
  echo "nonoverlap_ns = $&gap"
  if k > 1
    meas tran t_a when on_p1a=h fall=$&k
    let t_from = t_a - 2n
    meas tran t_l when late1=h fall=1 from=$&t_from
    let adv = (t_l - t_a) * 1e9
    echo "advance_ns = $&adv"
  end
  let k = k + 1
end
let k = 1
while k <= 12
  meas tran t_off2 when on_p2=h fall=$&k
  meas tran t_on1 when group1=h rise=$&k
  let gap = (t_on1 - t_off2) * 1e9
  echo "nonoverlap_ns = $&gap"
  let k = k + 1
end

* power-up with no bias: the largest drive of any switch gate until the bias returns
let vp = v(vdd_p)
let d_p1a = (v(xpu.p1a) + vp - v(xpu.p1a_b) + abs(v(xpu.p1a) - vp + v(xpu.p1a_b))) / 2
let d_p1 = (v(xpu.p1) + vp - v(xpu.p1_b) + abs(v(xpu.p1) - vp + v(xpu.p1_b))) / 2
let d_p1s = (v(xpu.p1s) + vp - v(xpu.p1s_b) + abs(v(xpu.p1s) - vp + v(xpu.p1s_b))) / 2
let d_p1t = (v(xpu.p1t) + vp - v(xpu.p1t_b) + abs(v(xpu.p1t) - vp + v(xpu.p1t_b))) / 2
let d_p2 = (v(xpu.p2) + vp - v(xpu.p2_b) + abs(v(xpu.p2) - vp + v(xpu.p2_b))) / 2
let d_a = (d_p1a + d_p1 + abs(d_p1a - d_p1)) / 2
let d_b = (d_p1s + d_p1t + abs(d_p1s - d_p1t)) / 2
let d_c = (d_a + d_b + abs(d_a - d_b)) / 2
let d_all = (d_c + d_p2 + abs(d_c - d_p2)) / 2
meas tran powerup_phase_max_v max d_all from=0 to=760n
meas tran powerup_settled_max_v max d_all from=200n to=760n

* after the bias returns, p1s waits for one complete p2
meas tran t_ret_p2 when v(xpu.p2)=h fall=1 from=760n
meas tran return_p1s_early_v max d_p1s from=760n to=t_ret_p2
meas tran return_p1s_next_v max v(xpu.p1s) from=t_ret_p2 to=1000n
.endc
.end
