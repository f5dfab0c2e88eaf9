* power: supply power of the stage at 10 MS/s with a full-scale sine
.include stage.inc

* clock starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vin_src vin_s 0 sin(0.9 0.15 4.84375meg)
rin vin_s vin 50

* normal use: hold and tsel low
vhold hold 0 0
vtsel tsel 0 0

.save i(vsup)
.tran 0.2n 1.3u

* ten periods after three of warm-up
.meas tran supply_a avg i(vsup) from=300n to=1.3u
.meas tran power_mw param='-supply_a * vdd * 1000'
.end
