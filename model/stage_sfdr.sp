* stage_sfdr: the transistor stage on a coherent sine, its samples written with twelve digits
* The circuit is that of the sfdr bench; model/bench.py fills in the sine (amplitude, frequency, count of samples),
* the tolerances and the step bound. The sfdr bench's stimulus is 0.15 V at 4.84375 MHz, 64 samples.

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ibias vdd ibias 19u
rbias vdd ibias 10meg

* clock: high is the p1 group, low is p2; it starts high, so the operating point is a settled p1
vclk clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clk_s clk 50

* the sine about vcm, at 10 MS/s
vin_src vin_s 0 sin(0.9 {amp} {fin})
rin vin_s vin 50

vhold hold 0 0
vtsel tsel 0 0
vaten aten 0 0
vatenb aten_b 0 {vdd}
vatin atest_in 0 0
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
save v(out)
* tolerances and step bound, chosen by a run at ten times tighter (the design review's convergence run)
* The charge tolerance is that of bootlin, so that each turn-off is integrated alike.
option {options}
tran 100n {tstop} 0 {tmax}

* the samples at the clk rises from 500 ns, after 4 warm-up samples, interpolated at those instants
linearize v(out)
let samples = vector({count})
let k = 0
while k < {count}
  let samples[k] = v(out)[k + 5]
  let k = k + 1
end
set source = $curplot
setplot new
let samples = {$source}.samples
set numdgt=12
set wr_singlescale
wrdata stage_samples.txt samples
.endc
.end
