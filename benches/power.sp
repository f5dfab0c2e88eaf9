* power: supply power of the stage at 10 MS/s with a full-scale sine
.include ../design/inslew.spice

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
* the bench bias is drawn from the supply, so its power is counted
ibias vdd ibias 19u
rbias vdd ibias 10meg

* clock starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vin_src vin_s 0 sin(0.9 0.15 4.84375meg)
rin vin_s vin 50

vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 {vdd}
vatin atest_in 0 0
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.save i(vsup)
.tran 0.2n 1.3u

* ten periods after three of warm-up
.meas tran supply_a avg i(vsup) from=300n to=1.3u
.meas tran power_mw param='-supply_a * vdd * 1000'
.end
