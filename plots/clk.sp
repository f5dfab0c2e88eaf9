* plot clk: the clock generator's phases in the whole stage around one clk fall and one clk rise
.include ../design/inslew.spice

* supply, references and bias, as in benches/clk.sp
vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
vin_src vin_s 0 0.9
rin vin_s vin 50
ibias vdd ibias 19u
rbias vdd ibias 10meg

* clock starts in its p1 half, so the operating point is a settled p1; the second period is plotted
vclk clk_s 0 pulse({vdd} 0 100n 1n 1n 49n 100n)
rclk clk_s clk 50

* test mode idle
vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 {vdd}
vatin atest_in 0 0.9
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.csparam vdd_level={vdd}

* p1t is not plotted, but the bench's gaps count it among the p1 group
.save v(clk) v(xdut.p1a) v(xdut.p1a_b) v(xdut.p1) v(xdut.p1_b) v(xdut.p1s) v(xdut.p1s_b)
+ v(xdut.p1t) v(xdut.p1t_b) v(xdut.p2) v(xdut.p2_b)

.control
* steps bounded at 200 ps, as in benches/clk.sp
tran 50p 270n 180n 200p
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata clk.txt v(clk) v(xdut.p1a) v(xdut.p1a_b) v(xdut.p1) v(xdut.p1_b) v(xdut.p1s) v(xdut.p1s_b)
+ v(xdut.p1t) v(xdut.p1t_b) v(xdut.p2) v(xdut.p2_b)

* the bench's own gaps and advance at the clk fall near 200 ns and the clk rise near 250 ns, for the plot to agree with
let vd = vdd_level
let h = vd / 2
let on_p1a = (v(xdut.p1a) + vd - v(xdut.p1a_b) + abs(v(xdut.p1a) - vd + v(xdut.p1a_b))) / 2
let on_p1 = (v(xdut.p1) + vd - v(xdut.p1_b) + abs(v(xdut.p1) - vd + v(xdut.p1_b))) / 2
let on_p1s = (v(xdut.p1s) + vd - v(xdut.p1s_b) + abs(v(xdut.p1s) - vd + v(xdut.p1s_b))) / 2
let on_p1t = (v(xdut.p1t) + vd - v(xdut.p1t_b) + abs(v(xdut.p1t) - vd + v(xdut.p1t_b))) / 2
let on_p2 = (v(xdut.p2) + vd - v(xdut.p2_b) + abs(v(xdut.p2) - vd + v(xdut.p2_b))) / 2
let full_p1 = (v(xdut.p1) + vd - v(xdut.p1_b) - abs(v(xdut.p1) - vd + v(xdut.p1_b))) / 2
let full_p1s = (v(xdut.p1s) + vd - v(xdut.p1s_b) - abs(v(xdut.p1s) - vd + v(xdut.p1s_b))) / 2
let full_p1t = (v(xdut.p1t) + vd - v(xdut.p1t_b) - abs(v(xdut.p1t) - vd + v(xdut.p1t_b))) / 2
let on_st = (on_p1s + on_p1t + abs(on_p1s - on_p1t)) / 2
let on_at = (on_p1a + on_p1 + abs(on_p1a - on_p1)) / 2
let group1 = (on_at + on_st + abs(on_at - on_st)) / 2
let full_st = (full_p1s + full_p1t + abs(full_p1s - full_p1t)) / 2
let late1 = (full_p1 + full_st - abs(full_p1 - full_st)) / 2
meas tran t_off1 when group1=h fall=1 from=195n
meas tran t_on2 when on_p2=h rise=1 from=195n
meas tran t_a when on_p1a=h fall=1 from=195n
meas tran t_l when late1=h fall=1 from=195n
meas tran t_off2 when on_p2=h fall=1 from=245n
meas tran t_on1 when group1=h rise=1 from=245n
let gap_fall_ns = (t_on2 - t_off1) * 1e9
let advance_ns = (t_l - t_a) * 1e9
let gap_rise_ns = (t_on1 - t_off2) * 1e9
echo "gap_fall_ns = $&gap_fall_ns"
echo "advance_ns = $&advance_ns"
echo "gap_rise_ns = $&gap_rise_ns"
.endc
.end
