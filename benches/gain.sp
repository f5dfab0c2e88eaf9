* gain: closed-loop gain from the two ends of the input range
.include stage.inc

* clock: high is the p1 group, low is p2; it starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50

* three samples at 0.75 V, then three at 1.05 V; the step falls in p2 (against five of each, the gain moved by
* 0.00002 at most over the corners, and the largest gap excursion by under 0.4 mV)
vin_src vin_s 0 pwl(0 0.75 260n 0.75 261n 1.05)
rin vin_s vin 50

* normal use: hold and tsel low
vhold hold 0 0
vtsel tsel 0 0

.save v(out) v(vdd) v(xdut.p1a) v(xdut.p2)
* steps bounded at 1 ns: a 0.2 ns bound moved the samples by under 20 uV
.tran 0.2n 620n 0 1n

.control
run

* read the last sample of each level at the clk rise that ends its p2
meas tran low find v(out) at=300n
meas tran high find v(out) at=600n
let gain = (high - low) / 0.3
echo "gain = $&gain"

* out in the open-loop gap, from the p1a fall to the p2 rise, against its level as p1a falls
let half = v(vdd)[0] / 2
let worst = 0
let k = 2
while k <= 6
  meas tran t_open when v(xdut.p1a)=$&half fall=$&k
  meas tran t_close when v(xdut.p2)=$&half rise=$&k
  meas tran level find v(out) at=$&t_open
  meas tran top max v(out) from=$&t_open to=$&t_close
  meas tran bottom min v(out) from=$&t_open to=$&t_close
  let excursion = max(top - level, level - bottom) * 1000
  let worst = max(worst, excursion)
  let k = k + 1
end
echo "gap_excursion_mv = $&worst"
.endc
.end
