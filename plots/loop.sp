* plot loop: the amplify loop's gain and phase, written out for the datasheet
.include ../design/inslew.spice

vsup vdd 0 {vdd}
vvss vss 0 0
von on 0 {vdd}
voff off 0 0

* the amplify network of benches/loop.sp: p2 on, bs to vcm and f to out, inputs at mid-range through 50 ohm
vmid mid 0 0.9
rcm_a mid vcm_a 50
rin_a mid vin_a 50
ratin_a mid atest_in_a 50
ibias_a vdd ibias_a 19u
rbias_a vdd ibias_a 10meg
xbias_a ibias_a vbn_a vbcn_a vbcp_a vbp_a vdd vss bias
xnet_a vin_a vcm_a atest_in_a x_a out_a atest_out_a off on off on off on off on on off aten_a aten_b_a vdd vss scnet
xota_a vcm_a x_a ota_a vbn_a vbcn_a vbcp_a vbp_a vdd vss ota
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
ratout_a atest_out_a vcm_a 1meg
vaten_a aten_a 0 0
vaten_b_a aten_b_a 0 {vdd}
cw_vbn_a vbn_a vss 20f
cw_vbcn_a vbcn_a vss 20f
cw_vbcp_a vbcp_a vss 20f
cw_vbp_a vbp_a vss 20f

* Test fixture, as in benches/loop.sp: x floats in amplify, so 1 Gohm from out sets its DC level
* (out at 0.6, 0.9 or 1.2 V through the level shift); its corner, 160 Hz with Cf, is far below the crossover.
vshift_a out_a fix_a dc 0
rfix_a fix_a x_a 1e9

* loop break at the OTA output (Tian): series voltage probe and shunt current probe, each excited in its own run
vt_a out_a ota_a dc 0 ac 1
it_a 0 out_a dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7
* at each output level: frequency, loop gain in dB and its phase in degrees
foreach level 0.6 0.9 1.2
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
  let gain = db(t_a)
  let phase = 180 / pi * cph(t_a)
  wrdata loop_{$level}.txt gain phase
  meas ac fc when gain=0 fall=1
  meas ac ph_c find phase when gain=0 fall=1
  let pm_deg = 180 + ph_c
  let fc_mhz = fc / 1e6
  echo "pm_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
end
.endc
.end
