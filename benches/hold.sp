* hold: a 20 us hold with tsel low, then the first sample after its release
.include stage.inc

* clock starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50

* hold rises and falls in p1 halves: the bootswitch stays on for 20 us
vhold hold_s 0 pwl(0 0 520n 0 521n {vdd} 20.52u {vdd} 20.521u 0)
rhold hold_s hold 50

* top of the input range, where the boosted gate is highest
vin_src vin_s 0 1.05
rin vin_s vin 50

vtsel tsel 0 0

.save v(out) v(xdut.xnet.xboot.g) v(vin)
* steps bounded at 10 ns: against 1 ns the first sample after the hold moved by 9 uV (10 mV the limit) and the droop
* by under 1 uV, and the run took about 45 % less
.tran 1n 20.71u 0 10n

* samples before the hold, and the first two after its release, each at a clk rise
.meas tran before find v(out) at=500n
.meas tran first find v(out) at=20.6u
.meas tran second find v(out) at=20.7u
.meas tran gate_start find v(xdut.xnet.xboot.g) at=600n
.meas tran gate_end find v(xdut.xnet.xboot.g) at=20.5u
.meas tran droop_v param='gate_start - gate_end'
.meas tran before_error_mv param='abs(before - 1.2) * 1000'
.meas tran error_mv param='abs(first - 1.2) * 1000'
.meas tran second_error_mv param='abs(second - 1.2) * 1000'
.end
