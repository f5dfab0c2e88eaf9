* settle: amplify-phase settling of a 0.6 V output step, both directions
.include ../design/inslew.spice

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ibias_dut vdd ibias_dut 19u
rbias_dut vdd ibias_dut 10meg
ibias_ref vdd ibias_ref 19u
rbias_ref vdd ibias_ref 10meg

vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 {vdd}
vatin atest_in 0 0

* both clocks start high, so the operating point is a settled p1
* stage at 10 MS/s: the input alternates 1.05 and 0.75 V, so out steps 1.2 to 0.6 V and back
vclk_dut clk_dut_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n 9)
rclk_dut clk_dut_s clk_dut 50
vin_dut vin_dut_s 0 pulse(0.75 1.05 60n 1n 1n 99n 200n)
rin_dut vin_dut_s vin_dut 50
cpin_dut atest_out_dut 0 50p
xdut vin_dut vcm ibias_dut clk_dut hold tsel aten aten_b atest_in atest_out_dut out_dut vdd vss inslew
xload_dut out_dut vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reference: the same two output levels with p1a and p2 lengthened to 1 us, 0.6 V first
* A short p2 first parks bs, so that the generator lets the bootswitch sample in the long p1 after it.
vclk_ref clk_ref_s 0 pwl(0 {vdd} 50n {vdd} 51n 0 150n 0 151n {vdd} 1150n {vdd} 1151n 0 2150n 0 2151n {vdd}
+ 3150n {vdd} 3151n 0 4150n 0 4151n {vdd})
rclk_ref clk_ref_s clk_ref 50
vin_ref vin_ref_s 0 pwl(0 0.75 2.6u 0.75 2.601u 1.05)
rin_ref vin_ref_s vin_ref 50
cpin_ref atest_out_ref 0 50p
xref vin_ref vcm ibias_ref clk_ref hold tsel aten aten_b atest_in atest_out_ref out_ref vdd vss inslew
xload_ref out_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.save v(out_dut) v(out_ref)
* steps bounded at 2 ns: against a 1 ns bound the error moved by under 0.0021 % of the step at every corner
* (0.1 % the limit) and the run took about a quarter less; 1 ns against 0.2 ns moved it by under 0.0004 %
.tran 0.2n 4.16u 0 2n

* falling step: 1.2 V sample, then 0.6 V; rising step: 0.6 V, then 1.2 V
.meas tran fall_dut find v(out_dut) at=700n
.meas tran rise_dut find v(out_dut) at=800n
.meas tran fall_ref find v(out_ref) at=2.15u
.meas tran rise_ref find v(out_ref) at=4.15u
.meas tran error_fall_pct param='abs(fall_dut - fall_ref) / 0.6 * 100'
.meas tran error_rise_pct param='abs(rise_dut - rise_ref) / 0.6 * 100'
.meas tran error_pct param='max(error_fall_pct, error_rise_pct)'
.end
