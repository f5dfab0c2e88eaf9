* tm: test mode through the transistors, with tmctl's logic in the run
.include ../design/inslew.spice

* supply, references and bias
vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ibias vdd ibias 19u
rbias vdd ibias 10meg

* signal input at the top of its range, where the boosted gate is highest; sampled before entry and after exit
vin_src vin_s 0 1.05
rin vin_s vin 50

* tester clock, 0.5 MHz: it starts in its p1 half, falls at 1 us and every 2 us after, and rises on whole 2 us
.param tclk=2u
vclk clk_s 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50

* tester: reset released in the first p1, tm high from a p1 to a p2
* Select acts at the 9 us fall, reset-hold from 11 us, level A from 19 us, level B from 27 us, normal from 35 us.
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtm tm 0 pwl(0 0 4.5u 0 4.501u {vdd} 29.5u {vdd} 29.501u 0)

* tmctl, compiled by Icarus (make cosim), on the stage's clk pin
* Output delays and edges from the routed controller's timing (make tm-timing, run R in the design review): the
* latest clk-fall-to-output arrival at the kit's Liberty nearest the corner, less the 0.1 ns input bridge and half
* the output ramp, whose 0-100 % time is the Liberty's 20-80 % slew over 0.6. The supply picks the corner; at 1.62 V
* and 1.98 V the cold Liberty, whose edges are the later, stands for both temperatures. aten_b comes from its own
* flop and lags the others by 0.1 to 0.5 ns.
.param t_out = {vdd < 1.7 ? 1.634n : (vdd > 1.9 ? 0.489n : 0.766n)}
.param t_out_b = {vdd < 1.7 ? 2.120n : (vdd > 1.9 ? 0.576n : 0.919n)}
.param t_edge = {vdd < 1.7 ? 1.747n : (vdd > 1.9 ? 0.628n : 0.830n)}
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
* The Icarus shim reports a time reversal when its own delay is 1 ps, since ngspice then rejects the step that
* holds the clk edge; 0.3 ns of the delay stays in d_cosim and the rest is in the output buffers.
.model tmctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tmctl_cosim.vvp"] delay=0.3n
.model out_delay d_buffer rise_delay={t_out - 0.3n} fall_delay={t_out - 0.3n}
.model out_delay_b d_buffer rise_delay={t_out_b - 0.3n} fall_delay={t_out_b - 0.3n}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={t_edge} t_fall={t_edge}
alin [clk rst_n tm] [d_clk d_rst_n d_tm] logic_in
actl [d_clk d_rst_n d_tm] [q_tsel q_hold q_aten q_aten_b q_tstep1 q_tstep0] tmctl
adly_tsel q_tsel d_tsel out_delay
adly_hold q_hold d_hold out_delay
adly_aten q_aten d_aten out_delay
adly_aten_b q_aten_b d_aten_b out_delay_b
adly_tstep1 q_tstep1 d_tstep1 out_delay
adly_tstep0 q_tstep0 d_tstep0 out_delay
* The outputs are 0 in the operating point and take their reset values after the first delays; until then aten_b
* low leaves the pin on out through the PMOS, both at the one DC level.
alout [d_tsel d_hold d_aten d_aten_b d_tstep1 d_tstep0] [tsel hold aten aten_b tstep1 tstep0] logic_out

* tester, outside the IP and so behavioural: it reads tstep as clk rises, at the end of each p2, and drives
* atest_in through 50 ohm at the level of the step that it read: vcm at 0 and 1, 0.75 V at 2, 1.05 V at 3
.model read_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
aread1 d_tstep1 d_clk null null d_read1 null read_ff
aread0 d_tstep0 d_clk null null d_read0 null read_ff
.model read_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
aread [d_read1 d_read0] [read1 read0] read_level
batin atin_s 0 v = 0.9 + v(read1) * (0.3 * v(read0) - 0.15)
ratin atin_s atest_in 50

* tester pin on atest_out
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
save vdd vss clk atest_out tstep1 tstep0 xdut.p1s xdut.p1t
* the bootswitch's terminals and inner nodes, for the stress readout
save vin xdut.xnet.bs xdut.p1s_b xdut.xnet.xboot.g xdut.xnet.xboot.ct xdut.xnet.xboot.cb xdut.xnet.xboot.x
+ xdut.xnet.xboot.m xdut.xnet.xboot.bm xdut.xnet.xboot.ckd_b
* The readings are DC levels after 1 us of amplify, so the step is left to the solver between the edges.
* XSPICE lowers trtol from 7 to 1; at 7 (set xtrtol=7) vmax_v read 7 mV low at ff_cold, at 1 within 1 mV of a
* run at reltol 1e-5 with a 10 ns bound.
tran 10n 40.5u 0 100n

* the tester keeps what it read at the clk rise that ends each step's last p2 (1 ns before it)
let h = v(vdd)[0] / 2
meas tran t_hold when v(tstep0)=$&h rise=1
meas tran t_a when v(tstep1)=$&h rise=1
meas tran t_b when v(tstep0)=$&h rise=2
meas tran t_exit when v(tstep1)=$&h fall=1
let r_hold = floor(t_a / 2u) * 2u - 1n
let r_a = floor(t_b / 2u) * 2u - 1n
let r_b = floor(t_exit / 2u) * 2u - 1n
meas tran reset_v find v(atest_out) at=$&r_hold
meas tran out_a_v find v(atest_out) at=$&r_a
meas tran out_b_v find v(atest_out) at=$&r_b
let gain = (out_b_v - out_a_v) / 0.3
let offset_mv = ((out_a_v + out_b_v) / 2 - 0.9) * 1000
let offset_abs_mv = abs(offset_mv)
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* reset-hold samples through the test-input gate: p1s stays off and p1t on, from the first clk rise in it
let s_hold = floor(t_hold / 2u) * 2u + 2u
meas tran reset_p1s_max_v max v(xdut.p1s) from=$&t_hold to=$&t_a
meas tran reset_p1t_min_v min v(xdut.p1t) from=$&s_hold to=$&t_a

* bootswitch stress over the whole run, entry and exit included, by the stress benches' readout
let in_tm = v(vin)
let bs_tm = v(xdut.xnet.bs)
let p1s_tm = v(xdut.p1s)
let p1sn_tm = v(xdut.p1s_b)
let xtm.g = v(xdut.xnet.xboot.g)
let xtm.ct = v(xdut.xnet.xboot.ct)
let xtm.cb = v(xdut.xnet.xboot.cb)
let xtm.x = v(xdut.xnet.xboot.x)
let xtm.m = v(xdut.xnet.xboot.m)
let xtm.bm = v(xdut.xnet.xboot.bm)
let xtm.ckd_b = v(xdut.xnet.xboot.ckd_b)
set cases = ( tm )
.endc

.include stress_readout.inc
.end
