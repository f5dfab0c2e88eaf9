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
set cfplot = $curplot

* the units as the extraction numbers them, X0 to X29, by column (c0 to c5 from the left) and row (r0 to r4
* from the bottom) of the layout's grid. Magic lists a flat cell's devices in the order of a table keyed by
* each device's place, so a change of wiring leaves the numbers alone; the places were read from the
* extraction's own list of devices. The check below fails a table that no longer matches the ring (as a new
* grid would give); it cannot tell two inner units apart.
setplot const
compose ucol values 4 4 0 3 3 1 3 4 0 3 1 5 2 5 3 2 2 5 1 5 2 0 4 5 0 4 2 0 1 1
compose urow values 4 0 4 1 3 4 0 2 2 4 2 1 1 3 2 3 0 0 0 4 4 0 1 2 1 3 2 3 1 3
let ring = (ucol lt 1) + (ucol gt 4) + (urow lt 1) + (urow gt 3) gt 0

* gradient: each unit's MIM times 1 + g d, d its place from the array's centre in um (pitch 17.95 by 13.43)
* The kit gives no gradient, only the span of its MIM density over its corners, 1.778 to 2.231 fF/um2,
* 23 % of 2.0; g takes that whole span across 1 mm of one die, 2.3e-4 per um. Far steeper than a dielectric
* varies inside a die, so the case tests the centroid's cancellation rather than predicting an error.
let g = 2.3e-4
let dx = 17.95 * (ucol - 2.5)
let dy = 13.43 * (urow - 2)

* cases: 0 ring units doubled (the check), 1 gradient along x, 2 along y, 3 every unit's MIM taken out
let scale = vector(120)
let c0 = vector(30)
let res = vector(8)
let ref = vector(3)
let ref[0] = {$csplot}.cs
let ref[1] = {$cfplot}.cf
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let c0[$i] = @c.xdut.x{$i}.c1[capacitance]
  let scale[$i] = 1 + ring[$i]
  let scale[30 + $i] = 1 + g * dx[$i]
  let scale[60 + $i] = 1 + g * dy[$i]
  let scale[90 + $i] = 0
end

* x to vss: vss driven, bs and f held, every unit as drawn
alter vf acmag = 0
alter vvss acmag = 1
ac lin 1 1k 1k
let ref[2] = imag(vx#branch) / (2 * pi * 1k)
alter vvss acmag = 0

foreach k 0 1 2 3
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
    alter @c.xdut.x{$i}.c1[capacitance] = c0[$i] * scale[30 * $k + $i]
  end
  alter vbs acmag = 1
  alter vf acmag = 0
  ac lin 1 1k 1k
  let res[2 * $k] = imag(vx#branch) / (2 * pi * 1k)
  alter vbs acmag = 0
  alter vf acmag = 1
  ac lin 1 1k 1k
  let res[2 * $k + 1] = imag(vx#branch) / (2 * pi * 1k)
end

setplot const
* x to vss, and to bs and f with every unit's MIM taken out: wiring, and Magic's count of each top plate
* over its own bottom plate (about 11.7 fF a unit)
let x_vss_ff = ref[2] * 1e15
let x_wire_bs_ff = res[6] * 1e15
let x_wire_f_ff = res[7] * 1e15
print x_vss_ff x_wire_bs_ff x_wire_f_ff

* the table holds if it puts 18 units in the ring and doubling them leaves Cs and Cf alone,
* while taking every unit out removes most of both (the changes took hold)
let miss = abs(res[0] - ref[0]) + abs(res[1] - ref[1])
let took = abs(res[6] + res[7]) lt 0.2 * abs(ref[0] + ref[1])
if (miss lt 1e-6 * abs(ref[0] + ref[1])) and (mean(ring) * 30 eq 18) and took
  let cs_over_cf_gradient = res[2] / res[3]
  print cs_over_cf_gradient
  let cs_over_cf_gradient = res[4] / res[5]
  print cs_over_cf_gradient
else
  echo "ratio: the unit table does not match the extraction; no gradient figure"
end
.endc
.end
