* noise: input-referred noise of the stage, an estimate from .noise of each phase
.include ../design/inslew.spice

* supply and references; the bench's resistors are fixtures and add no noise
vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50 noisy=0
vin_src vin_s 0 dc 0.9 ac 1
rin vin_s vin 50 noisy=0
vatin_src atest_in_s 0 dc 0.9 ac 0
ratin atest_in_s atest_in 50 noisy=0
von on 0 {vdd}
voff off 0 0

* sampling: the bootswitch on (p1s), x tied to out by p1a, f to vcm by p1
ibias_s vdd ibias_s 19u
rbias_s vdd ibias_s 10meg noisy=0
xbias_s ibias_s vbn_s vbcn_s vbcp_s vbp_s vdd vss bias
xnet_s vin vcm atest_in x_s out_s atest_out_s on off on off on off off on off on off on vdd vss scnet
xota_s vcm x_s out_s vbn_s vbcn_s vbcp_s vbp_s vdd vss ota
xload_s out_s vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Test fixture: the bootstrap capacitor floats at DC, so its top plate is held through 100 Mohm at
* vin + 0.88 vdd, where the boost ratio puts it while the switch is on; the corner of 100 Mohm with
* Cb is near 5 kHz, below every term.
vct_fix ct_fix 0 {0.9 + 0.88 * vdd}
rct_fix ct_fix xnet_s.xboot.ct 1e8 noisy=0

* Readout of the sampled charge, input-referred: when p1a falls, x is frozen with the charge
* (Cs + Cf + Cp) vx - Cs vbs - Cf vf, which reaches the output over Cf, so vin sees
* kx vx - vbs - (Cf / Cs) vf with kx = (Cs + Cf + Cp) / Cs. The node noises are correlated through
* the capacitors, so they are combined before integration by noiseless controlled sources in series,
* a measurement fixture outside the stage; kx is set from the probe below before the noise runs.
eq_x q_s q_m x_s 0 1.5
eq_bs q_m q_f xnet_s.bs 0 -1
eq_f q_f 0 xnet_s.f 0 -0.5

* probe of kx: the sampling network with p1a open and out held, Cs's bottom plate driven through
* the test-input gate; x gets its DC level through 1 Gohm, so at 1 MHz vx / vbs = Cs / (Cs + Cf + Cp)
ibias_p vdd ibias_p 19u
rbias_p vdd ibias_p 10meg noisy=0
xbias_p ibias_p vbn_p vbcn_p vbcp_p vbp_p vdd vss bias
vatin_p atest_in_p 0 dc 0.9 ac 0
xnet_p vin vcm atest_in_p x_p out_p atest_out_p off on on off off on on off off on off on vdd vss scnet
xota_p vcm x_p out_p vbn_p vbcn_p vbcp_p vbp_p vdd vss ota
vout_p out_p 0 0.9
rx_p x_p vcm 1e9 noisy=0

* amplify: bs to vcm, f to out
* Test fixture as in the loop bench: x floats in amplify, so 1 Gohm from out gives it its DC level
* (corner near 160 Hz with Cf); 1 Tohm let the leakage at x pull the level off by tenths of a volt.
ibias_a vdd ibias_a 19u
rbias_a vdd ibias_a 10meg noisy=0
xbias_a ibias_a vbn_a vbcn_a vbcp_a vbp_a vdd vss bias
xnet_a vin vcm atest_in x_a out_a atest_out_a off on off on off on off on on off off on vdd vss scnet
xota_a vcm x_a out_a vbn_a vbcn_a vbcp_a vbp_a vdd vss ota
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vshift_a out_a fix_a dc 0
rfix_a fix_a x_a 1e9 noisy=0

.control
echo "estimate: .noise of each phase, summed in power; ngspice has no periodic noise analysis"

* kx from the probe
alter vin_src acmag = 0
alter vatin_p acmag = 1
ac lin 1 1meg 1meg
let kx_v = real(v(xnet_p.bs) / v(x_p))
alter eq_x gain = $&kx_v
alter vatin_p acmag = 0
alter vin_src acmag = 1

* Auto-zero: the OTA's own noise is frozen on x at the sampling instant and read again at the end of p2,
* 50 ns later, so below 10 MHz each term is weighted by 2 sin^2(pi f 50 ns), which takes out the
* mirror's 1/f; above, the samples are uncorrelated and the weight is 1. The switches' noise is
* weighted too, which drops their share below 10 MHz, under 1 % of it.
* Each term is the weighted spectrum integrated over frequency, in the spectrum's own plot.

* sampled noise: the combination frozen at the fall of p1a
noise v(q_s) vin_src dec 20 1k 10g
setplot noise1
let s = onoise_spectrum^2
let w = 2 * sin(pi * frequency * 50e-9)^2 * (frequency lt 10e6) + (frequency ge 10e6)
let term = vecmax(integ(s * w))
let plain = vecmax(integ(s))

* amplify-phase noise at out, read by the next stage, over the gain of 2
noise v(out_a) vin_src dec 20 1k 10g
setplot noise3
let s = onoise_spectrum^2 / 4
let w = 2 * sin(pi * frequency * 50e-9)^2 * (frequency lt 10e6) + (frequency ge 10e6)
let term = vecmax(integ(s * w))
let plain = vecmax(integ(s))

let noise_sample_uv = sqrt(noise1.term) * 1e6
let noise_amp_uv = sqrt(noise3.term) * 1e6
let vin_rms_uv = sqrt(noise_sample_uv^2 + noise_amp_uv^2)
let unweighted_uv = sqrt(noise1.plain + noise3.plain) * 1e6
let readout_kx = ac1.kx_v
print readout_kx noise_sample_uv noise_amp_uv unweighted_uv vin_rms_uv
.endc
.end
