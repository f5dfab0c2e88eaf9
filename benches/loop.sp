OTA loop gain in the amplify and reset networks
.include ../design/inslew.spice

vsup vdd 0 {vdd}
vvss vss 0 0
von on 0 {vdd}
voff off 0 0

* signal inputs at mid-range through 50 ohm, one set for each network so that they do not couple
* a 10 mV step at 20 ns, used only by the transient that cross-checks the margins
vmid mid 0 dc 0.9 pwl(0 0.9 20n 0.9 20.2n 0.91)
rcm_a mid vcm_a 50
rin_a mid vin_a 50
ratin_a mid atest_in_a 50
rcm_r mid vcm_r 50
rin_r mid vin_r 50
ratin_r mid atest_in_r 50

* amplify network: p2 on, bs to vcm and f to out
ibias_a vdd ibias_a 19u
rbias_a vdd ibias_a 10meg
xbias_a ibias_a vbn_a vbcn_a vbcp_a vbp_a vdd vss bias
xnet_a vin_a vcm_a atest_in_a x_a out_a atest_out_a off on off on off on off on on off aten_a aten_b_a vdd vss scnet
xota_a vcm_a x_a ota_a vbn_a vbcn_a vbcp_a vbp_a vdd vss ota
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
ratout_a atest_out_a vcm_a 1meg
* test mode: aten, and the tester's 50 pF pin on atest_out, both switched in only for their own runs
vaten_a aten_a 0 0
vaten_b_a aten_b_a 0 {vdd}
cpin_a atest_out_a 0 0
.csparam vdd_level={vdd}
cw_vbn_a vbn_a vss 20f
cw_vbcn_a vbcn_a vss 20f
cw_vbcp_a vbcp_a vss 20f
cw_vbp_a vbp_a vss 20f

* Test fixture: x floats in amplify, so a 1 Gohm resistor from out gives it its DC level (unity
* feedback at DC only, through a level shift that sets out at 0.6, 0.9 or 1.2 V); with Cf in
* parallel its corner is 160 Hz, far below the crossover and outside a 200 ns step.
* An inductor here stopped the transient with "timestep too small" at ff_cold, and 1 Tohm let
* the leakage at x pull the level off by tenths of a volt.
vshift_a out_a fix_a dc 0
rfix_a fix_a x_a 1e9

* reset network: p1a and p1 on, test input selected (p1t on, p1s off)
* Test fixture: with the bootswitch the bottom plate of Cs floats in AC, so Cs is driven
* through the test-input gate from the DC source at atest_in, as the stage's test mode does.
ibias_r vdd ibias_r 19u
rbias_r vdd ibias_r 10meg
xbias_r ibias_r vbn_r vbcn_r vbcp_r vbp_r vdd vss bias
xnet_r vin_r vcm_r atest_in_r x_r out_r atest_out_r on off on off off on on off off on off on vdd vss scnet
xota_r vcm_r x_r ota_r vbn_r vbcn_r vbcp_r vbp_r vdd vss ota
xload_r out_r vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
ratout_r atest_out_r vcm_r 1meg
cw_vbn_r vbn_r vss 20f
cw_vbcn_r vbcn_r vss 20f
cw_vbcp_r vbcp_r vss 20f
cw_vbp_r vbp_r vss 20f

* Loop break at each OTA output (Tian): a series voltage probe and a shunt current probe,
* each excited in its own run, keep the loading on both sides of the break.
vt_a out_a ota_a dc 0 ac 1
it_a 0 out_a dc 0 ac 0
vt_r out_r ota_r dc 0 ac 1
it_r 0 out_r dc 0 ac 0

.control
set num_threads=1

* reset loop, once: it always settles at vcm
* voltage injection, then current injection
alter vt_a acmag = 0
ac dec 50 1k 10g
let vr = v(out_r)
let ir = vt_r#branch
set vplot = $curplot
alter vt_r acmag = 0
alter it_r acmag = 1
ac dec 50 1k 10g
let t_r = -1 / (1 - 1 / (2 * ({$vplot}.ir * v(out_r) - {$vplot}.vr * vt_r#branch) + {$vplot}.vr + vt_r#branch))
let tdb_r = db(t_r)
let tph_r = 180 / pi * cph(t_r)
meas ac t0_reset_db find tdb_r at=10k
meas ac fc_reset when tdb_r=0 fall=1
meas ac ph_reset_c find tph_r when tdb_r=0 fall=1
let pm_reset = 180 + ph_reset_c
let fc_reset_mhz = fc_reset / 1e6
echo "pm_reset_deg = $&pm_reset"
echo "fc_reset_mhz = $&fc_reset_mhz"
echo "loop_gain_reset_db = $&t0_reset_db"
alter it_r acmag = 0

* amplify loop at each output level
foreach level 0.6 0.9 1.2
  alter vshift_a dc = $level - 0.9
  op
  let vout = v(out_a)
  echo "out_v = $&vout"
  alter vt_a acmag = 1
  alter it_a acmag = 0
  ac dec 50 1k 10g
  let va = v(out_a)
  let ia = vt_a#branch
  set vplot = $curplot
  alter vt_a acmag = 0
  alter it_a acmag = 1
  ac dec 50 1k 10g
  let t_a = -1 / (1 - 1 / (2 * ({$vplot}.ia * v(out_a) - {$vplot}.va * vt_a#branch) + {$vplot}.va + vt_a#branch))
  let tdb_a = db(t_a)
  let tph_a = 180 / pi * cph(t_a)
  meas ac t0_db find tdb_a at=10k
  meas ac fc when tdb_a=0 fall=1
  meas ac ph_c find tph_a when tdb_a=0 fall=1
  let pm = 180 + ph_c
  let fc_mhz = fc / 1e6
  echo "pm_deg = $&pm"
  echo "fc_mhz = $&fc_mhz"
  echo "loop_gain_db = $&t0_db"
end

* amplify loop in test mode at levels A and B: aten on, the 50 pF pin on out through the aten gate
alter vaten_a dc = $&vdd_level
alter vaten_b_a dc = 0
alter cpin_a capacitance = 50p
alter ratout_a resistance = 1e15
foreach level 0.6 1.2
  alter vshift_a dc = $level - 0.9
  alter vt_a acmag = 1
  alter it_a acmag = 0
  ac dec 50 1k 10g
  let va = v(out_a)
  let ia = vt_a#branch
  set vplot = $curplot
  alter vt_a acmag = 0
  alter it_a acmag = 1
  ac dec 50 1k 10g
  let t_a = -1 / (1 - 1 / (2 * ({$vplot}.ia * v(out_a) - {$vplot}.va * vt_a#branch) + {$vplot}.va + vt_a#branch))
  let tdb_a = db(t_a)
  let tph_a = 180 / pi * cph(t_a)
  meas ac fc_aten when tdb_a=0 fall=1
  meas ac ph_aten_c find tph_a when tdb_a=0 fall=1
  let pm_aten = 180 + ph_aten_c
  let fc_aten_mhz = fc_aten / 1e6
  echo "pm_aten_deg = $&pm_aten"
  echo "fc_aten_mhz = $&fc_aten_mhz"
  * past the pin's zero the gain flattens a few dB under 0 dB: a later fall through 0 dB is judged too
  meas ac plateau_aten_db max tdb_a from=10meg to=100meg
  meas ac fc_aten_last when tdb_a=0 fall=last
  if fc_aten_last > fc_aten
    meas ac ph_aten_last find tph_a when tdb_a=0 fall=last
    let pm_aten = 180 + ph_aten_last
    let fc_aten_mhz = fc_aten_last / 1e6
    echo "pm_aten_deg = $&pm_aten"
    echo "fc_aten_mhz = $&fc_aten_mhz"
  end
end
alter vaten_a dc = 0
alter vaten_b_a dc = $&vdd_level
alter cpin_a capacitance = 0
alter ratout_a resistance = 1meg

* step response of both networks, amplify at out = 0.9 V; x is the reset loop's settled node
* (out itself carries the drop across the x-to-out gate while Cs and Cf charge)
alter vt_a acmag = 0
alter it_a acmag = 0
alter vshift_a dc = 0
* steps bounded at 100 ps: against 20 ps the reset network's overshoot moved by under 0.02 points of a percent and
* the run took about 40 % less; the margins come from the AC analyses above
tran 20p 220n 0 100p
meas tran a_start find v(out_a) at=19n
meas tran a_end find v(out_a) at=220n
meas tran a_peak max v(out_a) from=20n to=220n
meas tran r_start find v(x_r) at=19n
meas tran r_end find v(x_r) at=220n
meas tran r_peak max v(x_r) from=20n to=220n
let step_overshoot_pct = (a_peak - a_end) / (a_end - a_start) * 100
let step_overshoot_reset_pct = (r_peak - r_end) / (r_end - r_start) * 100
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_overshoot_reset_pct = $&step_overshoot_reset_pct"
.endc
.end
