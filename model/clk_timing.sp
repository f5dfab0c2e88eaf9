* clk_timing: the generator's delays from each clk edge to its phases' edges, the switch gates as its load

vsup vdd 0 {vdd}
vvss vss 0 0
vmid mid 0 0.9
vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 {vdd}
ibias vdd ibias 19u
rbias vdd ibias 10meg

* clk as the benches give it: through 50 ohm, 1 ns edges, p1 first
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50

xclk clk hold tsel vbn vbp p1a p1a_b p1 p1_b p1s p1s_b p1t p1t_b p2 p2_b vdd vss clkgen
xbias ibias vbn vbcn vbcp vbp vdd vss bias
* the switch network as the generator's load, its signal ports held at mid-range
xnet mid mid mid mid mid atest_out p1a p1a_b p1 p1_b p1s p1s_b p1t p1t_b p2 p2_b aten aten_b vdd vss scnet
ratout atest_out vss 1meg
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f

.control
set num_threads=1
save v(clk) v(vdd) v(p1a) v(p1a_b) v(p1) v(p1_b) v(p1s) v(p1s_b) v(p2) v(p2_b)
* the third period, so that p1s has come on (it waits for one p2 after power-up)
tran 0.01n 320n 0 0.05n
* the eight phases on a 10 ps grid, whose third period (200 to 300 ns) model/bench.py plays into track_clocked
set source = $curplot
linearize v(p1a) v(p1a_b) v(p1) v(p1_b) v(p1s) v(p1s_b) v(p2) v(p2_b)
set numdgt=8
set wr_singlescale
wrdata phases.txt v(p1a) v(p1a_b) v(p1) v(p1_b) v(p1s) v(p1s_b) v(p2) v(p2_b)
setplot $source
let h = v(vdd)[0] / 2
meas tran t_fall when v(clk)=h fall=1 from=240n
meas tran t_p1a when v(p1a)=h fall=1 from=240n
meas tran t_p1 when v(p1)=h fall=1 from=240n
meas tran t_p1s when v(p1s)=h fall=1 from=240n
meas tran t_p2 when v(p2)=h rise=1 from=240n
meas tran t_rise when v(clk)=h rise=1 from=240n
meas tran t_p2f when v(p2)=h fall=1 from=240n
meas tran t_p1r when v(p1)=h rise=1 from=240n
let fall_to_p1a_ns = (t_p1a - t_fall) * 1e9
let fall_to_p1_ns = (t_p1 - t_fall) * 1e9
let fall_to_p1s_ns = (t_p1s - t_fall) * 1e9
let fall_to_p2_ns = (t_p2 - t_fall) * 1e9
let rise_to_p2_ns = (t_p2f - t_rise) * 1e9
let rise_to_p1_ns = (t_p1r - t_rise) * 1e9
echo "fall_to_p1a_ns = $&fall_to_p1a_ns"
echo "fall_to_p1_ns = $&fall_to_p1_ns"
echo "fall_to_p1s_ns = $&fall_to_p1s_ns"
echo "fall_to_p2_ns = $&fall_to_p2_ns"
echo "rise_to_p2_ns = $&rise_to_p2_ns"
echo "rise_to_p1_ns = $&rise_to_p1_ns"

* edges: 20 % to 80 % of the supply, stretched to a full linear edge
let lo = v(vdd)[0] * 0.2
let hi = v(vdd)[0] * 0.8
meas tran a_hi when v(p1a)=hi fall=1 from=240n
meas tran a_lo when v(p1a)=lo fall=1 from=240n
meas tran p_hi when v(p1)=hi fall=1 from=240n
meas tran p_lo when v(p1)=lo fall=1 from=240n
meas tran s_hi when v(p1s)=hi fall=1 from=240n
meas tran s_lo when v(p1s)=lo fall=1 from=240n
meas tran b_lo when v(p2)=lo rise=1 from=240n
meas tran b_hi when v(p2)=hi rise=1 from=240n
let p1a_edge_ns = (a_lo - a_hi) / 0.6 * 1e9
let p1_edge_ns = (p_lo - p_hi) / 0.6 * 1e9
let p1s_edge_ns = (s_lo - s_hi) / 0.6 * 1e9
let p2_edge_ns = (b_hi - b_lo) / 0.6 * 1e9
echo "p1a_edge_ns = $&p1a_edge_ns"
echo "p1_edge_ns = $&p1_edge_ns"
echo "p1s_edge_ns = $&p1s_edge_ns"
echo "p2_edge_ns = $&p2_edge_ns"
.endc
.end
