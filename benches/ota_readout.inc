* OTA readout: input, 1 pF load, DC-only feedback fixture, gain, headroom and power at three output levels

* inp held at vcm through 50 ohm, carries the AC stimulus
vinp vcm 0 dc 0.9 ac 1
rinp vcm inp 50

* next-stage load: 1 pF of kit MIM, 22.21 um square
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* Test fixture: DC-only feedback from out to inn through a level shift and a 1 GH inductor,
* with inn held to ground in AC by 1 F. At 10 Hz the inductor is 60 Gohm, so it neither closes
* the loop nor loads out, and 10 Hz is far below the OTA's dominant pole (about 60 kHz into 1 pF): the
* gain read there is the open-loop DC gain, while inn stays within the offset of 0.9 V and
* out sits at vcm plus the shift.
vshift out fbk dc 0
lfb fbk inn 1e9
cfb inn 0 1

* Test fixture for gm only: out shorted in AC through a sense source; open (1 aF) for the gain.
vsense out outs dc 0
cshort outs 0 1e-18

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.6
let levels[1] = 0.9
let levels[2] = 1.2
let k = 0
while k < 3
  let shift = levels[k] - 0.9
  alter vshift dc = shift
  alter cshort c = 1e-18

  * operating point and headroom at this level
  op
  let vout = v(out)
  let src_vsd = v(vdd_o) - v(xota.f2)
  let cascp_vsd = v(xota.f2) - v(out)
  let cascn_vds = v(out) - v(xota.n2)
  let mirror_vds = v(xota.n2)
  let tail_vds = v(xota.tail)
  let iota = -i(vdd_ota) * 1e6
  echo "out_v = $&vout"
  echo "src_vsd_v = $&src_vsd"
  echo "cascp_vsd_v = $&cascp_vsd"
  echo "cascn_vds_v = $&cascn_vds"
  echo "mirror_vds_v = $&mirror_vds"
  echo "tail_vds_v = $&tail_vds"
  echo "ota_ua = $&iota"

  * open-loop gain, read flat at 10 Hz
  ac dec 10 1 1e9
  meas ac gain_db find vdb(out) at=10
  meas ac gain_1hz_db find vdb(out) at=1
  meas ac fu_1p_mhz when vdb(out)=0
  let fu = fu_1p_mhz / 1e6
  echo "gain_db = $&gain_db"
  echo "unity_1pf_mhz = $&fu"

  * transconductance, out shorted in AC
  alter cshort c = 1
  ac lin 1 10 10
  let gm = mag(i(vsense)) / mag(v(inp)) * 1e3
  echo "gm_ms = $&gm"
  let k = k + 1
end

* power of each block from its own supply
op
let p_ota = -i(vdd_ota) * v(vdd_o) * 1e3
let p_bias = -i(vdd_bias) * v(vdd_b) * 1e3
echo "ota_power_mw = $&p_ota"
echo "bias_power_mw = $&p_bias"
let vbcn_v = v(vbcn)
let vbcp_v = v(vbcp)
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
.endc
