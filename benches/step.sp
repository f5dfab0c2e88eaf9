* step: gain-of-2 step response of the whole stage from power-up
.include ../design/inslew.spice

* supply ramp and references
vsup vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
vcm_src vcm_s 0 pwl(0 0 1u 0.9)
rcm vcm_s vcm 50
ibias vdd ibias pwl(0 0 1u 19u)
rbias vdd ibias 10meg

* clock after the supply: high is the p1 group, low is p2
vclk clk_s 0 pulse(0 {vdd} 2u 1n 1n 49n 100n)
rclk clk_s clk 50

* staircase of 8 levels over 0.75 to 1.05 V, two samples each, changing in p2; the first read is 3 clocks after the
* clock starts (at tt the output read within 6 uV of its value 10 clocks later from the first clock on)
vin_src vin_s 0 pwl(0 0 1u 0.75
+ 2.36u 0.75 2.361u 0.792857
+ 2.56u 0.792857 2.561u 0.835714
+ 2.76u 0.835714 2.761u 0.878571
+ 2.96u 0.878571 2.961u 0.921429
+ 3.16u 0.921429 3.161u 0.964286
+ 3.36u 0.964286 3.361u 1.007143
+ 3.56u 1.007143 3.561u 1.05)
rin vin_s vin 50

* test-mode controls idle
vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 pwl(0 0 1u {vdd})
vatin atest_in 0 0
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew

* next stage: 1 pF of kit MIM
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.save v(out) v(vin)
* steps bounded at 2 ns: against a 1 ns bound the worst error moved by under 6 uV at every corner and the gain by
* under 0.0001 at tt, and 1 ns took about a quarter longer; 0.2 ns moved the samples by under 30 uV against 1 ns
.tran 0.2n 3.9u 0 2n uic

.control
run
* read each sample at the clk rise that ends its p2
let worst = 0
let level = 0
while level < 8
  let vin_level = 0.75 + level * 0.3 / 7
  let repeat = 0
  while repeat < 2
    let t_read = 2.3u + level * 200n + repeat * 100n
    meas tran sample find v(out) at=$&t_read
    let error = abs(sample - (0.9 + 2 * (vin_level - 0.9)))
    if error > worst
      let worst = error
    end
    if level = 0
      let low = sample
    end
    if level = 7
      let high = sample
    end
    let repeat = repeat + 1
  end
  let level = level + 1
end
let gain = (high - low) / 0.3
let error_mv = worst * 1000
print gain error_mv
.endc
.end
