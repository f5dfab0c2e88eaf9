Drawn OTA alone: open-loop DC gain at three output levels

* supplies, split so that the OTA, the bias fixture and the bench current can be told apart
vdd_ota vdd_o 0 {vdd}
vdd_bias vdd_b 0 {vdd}
vdd_ref vdd_r 0 {vdd}

* bench bias: 19 uA into ibias, 10 Mohm source resistance
ibias vdd_r ibias 19u
rbias vdd_r ibias 10meg

* Bias fixture: the devices of the bias cell (design/xschem/bias.sch), same sizes, written as kit
* devices; junction areas as the kit's symbols give them for nf = 1
xmn0 ibias vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xr1 vbn ibias 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
xc1 vbn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xmn1 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmp0 vbp vbp vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xmp1 vbcn vbp vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xmn3 vbcn vbcn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414286 nrs=0.414286 sa=0 sb=0 sd=0 mult=1 m=1
xmn2 vbcp vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmp3 vbcp vbcp vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.103571 nrs=0.103571 sa=0 sb=0 sd=0 mult=1 m=1

xota inp inn out vbn vbcn vbcp vbp vdd_o 0 ota

* inp held at vcm through 50 ohm, carries the AC stimulus
vinp vcm 0 dc 0.9 ac 1
rinp vcm inp 50

* next-stage load: 1 pF of kit MIM, 22.21 um square
xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* Test fixture, as in benches/ota.sp: DC-only feedback from out to inn through a level shift and
* a 1 GH inductor, with inn held to ground in AC by 1 F; the gain read at 10 Hz is the open-loop DC gain.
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

* power of the OTA from its own supply; the bias voltages the fixture gives
op
let p_ota = -i(vdd_ota) * v(vdd_o) * 1e3
echo "ota_power_mw = $&p_ota"
let vbcn_v = v(vbcn)
let vbcp_v = v(vbcp)
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
.endc
.end
