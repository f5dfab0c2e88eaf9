* plot ota: open-loop gain and phase of the OTA alone into 1 pF, written out for the datasheet

* the fixture of benches/ota.sp: split supplies, bench bias, bias-net wire loads
vdd_ota vdd_o 0 {vdd}
vdd_bias vdd_b 0 {vdd}
vdd_ref vdd_r 0 {vdd}
ibias vdd_r ibias 19u
rbias vdd_r ibias 10meg

xbias ibias vbn vbcn vbcp vbp vdd_b 0 bias
xota inp inn out vbn vbcn vbcp vbp vdd_o 0 ota

cw_vbn vbn 0 20f
cw_vbcn vbcn 0 20f
cw_vbcp vbcp 0 20f
cw_vbp vbp 0 20f

* the readout of benches/ota_readout.inc without its gm short: AC into inp, 1 pF of kit MIM on out,
* DC-only feedback through a 1 GH inductor, so that the AC seen at out is the open-loop response
vinp vcm 0 dc 0.9 ac 1
rinp vcm inp 50
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
vshift out fbk dc 0
lfb fbk inn 1e9
cfb inn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7
* at each output level: frequency, gain in dB and phase in degrees
foreach level 0.6 0.9 1.2
  alter vshift dc = $level - 0.9
  ac dec 20 1 1e9
  let gain = vdb(out)
  let phase = 180 / pi * cph(v(out))
  wrdata ota_{$level}.txt gain phase
  * open-loop gain read flat at 10 Hz, as benches/ota.sp reads it
  meas ac a_10hz find vdb(out) at=10
  meas ac fu when vdb(out)=0
  let unity_1pf_mhz = fu / 1e6
  echo "gain_db = $&a_10hz"
  echo "unity_1pf_mhz = $&unity_1pf_mhz"
end
.endc
.end
