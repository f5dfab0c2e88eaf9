* noise: input-referred noise of the stage, an estimate from .noise of each phase
.include ../design/inslew.spice

vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
vin_src vin_s 0 dc 0.9 ac 1
rin vin_s vin 50
vatin_src atest_in_s 0 0.9
ratin atest_in_s atest_in 50
von on 0 {vdd}
voff off 0 0

* advanced sampling: x tied to out, f to vcm, Cs's bottom plate held through the test-input gate
* The bootstrap capacitor floats at DC, so the test-input gate (tsel = 1) stands in for the bootswitch here;
* the sampled noise on Cs is kT/C whatever the switch's resistance.
ibias_s vdd ibias_s 19u
rbias_s vdd ibias_s 10meg
xbias_s ibias_s vbn_s vbcn_s vbcp_s vbp_s vdd vss bias
xnet_s vin vcm atest_in x_s out_s atest_out_s on off on off off on on off off on off on vdd vss scnet
xota_s vcm x_s out_s vbn_s vbcn_s vbcp_s vbp_s vdd vss ota
xload_s out_s vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Readout of the sampled charge, input-referred: when p1a falls, x is frozen with the charge
* (Cs + Cf) vx - Cs vbs, which reaches the output over Cf, so vin sees 1.5 vx - vbs. The two node
* noises are correlated through Cs, so they are combined before integration by two noiseless
* controlled sources in series, a measurement fixture outside the stage.
eq_x q_s q_m x_s 0 1.5
eq_bs q_m 0 xnet_s.bs 0 -1

* amplify: bs to vcm, f to out; x gets its DC level from a noiseless fixture resistor
ibias_a vdd ibias_a 19u
rbias_a vdd ibias_a 10meg
xbias_a ibias_a vbn_a vbcn_a vbcp_a vbp_a vdd vss bias
xnet_a vin vcm atest_in x_a out_a atest_out_a off on off on off on off on on off off on vdd vss scnet
xota_a vcm x_a out_a vbn_a vbcn_a vbcp_a vbp_a vdd vss ota
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rfix_a x_a out_a 1e12 noisy=0

.control
* sampled noise: the combination frozen at the fall of p1a
noise v(q_s) vin_src dec 20 1k 10g

* amplify-phase noise at out, read by the next stage, over the gain of 2
noise v(out_a) vin_src dec 20 1k 10g

* onoise_total is the rms voltage over the band
echo "estimate: .noise of each phase, summed in power; ngspice has no periodic noise analysis"
let noise_sample_uv = noise2.onoise_total * 1e6
let noise_amp_uv = noise4.onoise_total / 2 * 1e6
let vin_rms_uv = sqrt(noise_sample_uv^2 + noise_amp_uv^2)
print noise_sample_uv noise_amp_uv vin_rms_uv
.endc
.end
