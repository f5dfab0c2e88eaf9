* sfdr: spectrum of 64 output samples of a coherent 0.3 Vpp sine
.include stage.inc

* clock: high is the p1 group, low is p2; it starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50

* 31 cycles in 64 samples at 10 MS/s
vin_src vin_s 0 sin(0.9 0.15 4.84375meg)
rin vin_s vin 50

* normal use: hold and tsel low
vhold hold 0 0
vtsel tsel 0 0

.save v(out)
* steps bounded at 1 ns: against a 0.2 ns bound SFDR moved by 0.1 to 2.1 dB over the corners, 77.4 dBc at worst
* (60 the limit); the model bench runs the stage at the tolerances that resolve its spurs
.tran 0.2n 6.81u 0 1n

.control
run
* write the 64 samples after 4 warm-up samples, each read at the clk rise that ends its p2
* echo keeps six significant digits (10 uV), well below the 0.3 mV spurs that the row is about.
shell rm -f samples.txt
let index = 0
while index < 64
  let t_read = 500n + index * 100n
  meas tran sample find v(out) at=$&t_read
  echo $&sample >> samples.txt
  let index = index + 1
end
.endc
.end
