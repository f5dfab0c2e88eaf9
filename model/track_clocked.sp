* track_clocked: the sampling network's tracking of the 4.84 MHz sine in its clocked operation at 10 MS/s
* The record is the stage_sfdr one: 31 cycles in 64 periods after 4 warm-up periods, so that a fit over it is
* coherent; charge tolerance and step bound are the stage's.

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

* phases as the generator gives them, period 100 ns (ta, t1, ts, t2: p1a, p1 and p1s fall, p2 rises; w: widths;
* e: edges; from clk_timing, set by model/bench.py)
vp1a p1a 0 pulse({vdd} 0 {ta} {ea} {ea} {wa} 100n)
vp1ab p1a_b 0 pulse(0 {vdd} {ta} {ea} {ea} {wa} 100n)
vp1 p1 0 pulse({vdd} 0 {t1} {e1} {e1} {w1} 100n)
vp1b p1_b 0 pulse(0 {vdd} {t1} {e1} {e1} {w1} 100n)
vp1s p1s 0 pulse({vdd} 0 {ts} {es} {es} {ws} 100n)
vp1sb p1s_b 0 pulse(0 {vdd} {ts} {es} {es} {ws} 100n)
vp2 p2 0 pulse(0 {vdd} {t2} {e2} {e2} {w2} 100n)
vp2b p2_b 0 pulse({vdd} 0 {t2} {e2} {e2} {w2} 100n)

vin_src vin_s 0 sin(0.9 0.15 4.84375meg)
rin vin_s vin 50

xnet vin vcm atest_in x out atest_out p1a p1a_b p1 p1_b p1s p1s_b vss vdd p2 p2_b vss vdd vdd vss scnet
ratout atest_out vss 1meg

.control
set num_threads=1
* the stage bench's charge tolerance (stage_sfdr): a spur of the read is a few uV. abstol stays at ngspice's
* 1e-12: at the stage's 1e-14 the ideal phase sources stopped the run at ff_cold ("timestep too small").
option chgtol=1e-17
save v(vin_s) v(xnet.bs) v(x) v(out)
tran 0.1n 6.81u 0 1n
* the waveforms on a 0.1 ns grid; model/bench.py reads them at each p1a fall and p2 rise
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
