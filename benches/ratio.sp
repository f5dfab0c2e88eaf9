* ratio: Cs over Cf of the drawn pair, read as charge at x
* x is held by vx, so vx passes the charge of the x-to-bs and x-to-f capacitance alone, MIM and
* wiring together: x to vss (dummies, wiring) and bs to f close through the other sources and never
* reach vx. Each plate is driven in turn with 1 V at 1 kHz, where the plates' series resistance moves
* the reading by under 1e-9, so imag(i(vx)) / (2 pi f) is the capacitance itself.
* The pair has no supply: {vdd} only sets the plates' common DC level at mid-supply, near vcm as in the
* stage, which the linear MIM model does not feel.

* plates at mid-supply, x held there
vx x 0 {vdd/2}
vvss vss 0 0
vbs bs 0 dc {vdd/2} ac 1
vf f 0 dc {vdd/2} ac 0

xdut x bs f vss cappair

.control
set numdgt = 8

* Cs: bs driven, f held
ac lin 1 1k 1k
let cs = imag(vx#branch) / (2 * pi * 1k)
set csplot = $curplot

* Cf: f driven, bs held
alter vbs acmag = 0
alter vf acmag = 1
ac lin 1 1k 1k
let cf = imag(vx#branch) / (2 * pi * 1k)

let cs_over_cf = {$csplot}.cs / cf
let cs_pf = {$csplot}.cs * 1e12
let cf_pf = cf * 1e12
print cs_over_cf
print cs_pf cf_pf
.endc
.end
