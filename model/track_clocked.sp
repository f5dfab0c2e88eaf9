* track_clocked: the sampling network in its clocked operation at 10 MS/s, on the fit's three sines in turn
* One copy of the network with its OTA and load, on the generator's phases. Its input is three coherent sines, each
* for a record of 32 periods: after 4 warm-up periods, the first from 0.4 us, the second from 3.7 us and the third
* from 7.0 us. Each sine gives way to the next 10 ns after the clk rise that ends its record's last read, so that
* the step falls in a sampling phase with 90 ns to settle (amplitudes a1 to a3 and frequencies f1 to f3 set by
* model/bench.py). A fit over the three tells the square of the slope from a static square of the input. The step
* bound is the stage's.

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
vatin atest_in 0 0.9
ibias vdd ibias 19u
rbias vdd ibias 10meg
xbias ibias vbn vbcn vbcp vbp vdd vss bias
xota vcm x out vbn vbcn vbcp vbp vdd vss ota
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* the generator's eight phases as it gives them, one period recorded by clk_timing and repeated (phases.spice,
* written by model/bench.py): their shapes and the skews between a phase and its complement move the sample and
* the start of amplify with the input's slope
.include phases.spice

bin_src vin_s 0 v = 0.9 + (time < 3.61e-6 ? {a1} * sin(6.283185307179586 * {f1} * (time - 0.4e-6)) :
+ time < 6.91e-6 ? {a2} * sin(6.283185307179586 * {f2} * (time - 3.7e-6)) :
+ {a3} * sin(6.283185307179586 * {f3} * (time - 7.0e-6)))
rin vin_s vin 50

xnet vin vcm atest_in x out atest_out p1a p1a_b p1 p1_b p1s p1s_b vss vdd p2 p2_b vss vdd vdd vss scnet
ratout atest_out vss 1meg

.control
set num_threads=1
* ngspice's own charge and current tolerances: with the stage's chgtol of 1e-17 the read's HD2 moved by 0.02 uV
* at ss_cold and 0.14 uV at ff_cold, and the run took 1.7 times as long; at the stage's abstol of 1e-14 a phase
* source stopped the run at ff_cold ("timestep too small", with ramp phases)
save v(vin_s) v(xnet.bs) v(x) v(out)
tran 0.1n 10.21u 0 1n
* the waveforms on a 0.1 ns grid; model/bench.py reads them at each p1a fall, p2 rise and clk rise
linearize v(vin_s) v(xnet.bs) v(x) v(out)
set source = $curplot
setplot new
let t = {$source}.time
let vsrc = {$source}.v(vin_s)
let bs = {$source}.v(xnet.bs)
let x = {$source}.v(x)
let out = {$source}.v(out)
set numdgt=12
set wr_singlescale
wrdata track_clocked.txt t vsrc bs x out
.endc
.end
