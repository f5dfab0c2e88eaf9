* stress_alone: drawn bootswitch stress from power-up

* supply ramp, then clocks
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
.param tstart=10.2u

* phases: p2 in the first half of each period, p1s in the second, 100 ps edges, 2.9 ns gaps
* Each complement is the supply less its phase (two sources in series), so it rises with the ramp.
vp2 p2s 0 pulse(0 {vdd} {tstart+1.5n} 100p 100p 47n 100n)
vp2n p2ns vdd pulse(0 {-vdd} {tstart+1.5n} 100p 100p 47n 100n)
vp1 p1ss 0 pulse(0 {vdd} {tstart+51.5n} 100p 100p 47n 100n)
vp1n p1sns vdd pulse(0 {-vdd} {tstart+51.5n} 100p 100p 47n 100n)

* case c: the first three sampling halves go to the test input (bs driven to 0 V), then p1s takes over
vp1c p1sc_s 0 pulse(0 {vdd} {tstart+351.5n} 100p 100p 47n 100n)
vp1cn p1snc_s vdd pulse(0 {-vdd} {tstart+351.5n} 100p 100p 47n 100n)
.param t1={tstart+51.5n} t2={tstart+151.5n} t3={tstart+251.5n} tw=47.1n te=100p
vp1t p1tc_s 0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t1+tw} {vdd} {t1+tw+te} 0
+ {t2} 0 {t2+te} {vdd} {t2+tw} {vdd} {t2+tw+te} 0 {t3} 0 {t3+te} {vdd} {t3+tw} {vdd} {t3+tw+te} 0)
vp1tn p1tnc_s vdd pwl(0 0 {t1} 0 {t1+te} {-vdd} {t1+tw} {-vdd} {t1+tw+te} 0
+ {t2} 0 {t2+te} {-vdd} {t2+tw} {-vdd} {t2+tw+te} 0 {t3} 0 {t3+te} {-vdd} {t3+tw} {-vdd} {t3+tw+te} 0)

* clock drivers through 50 ohm
rp2 p2s p2 50
rp2n p2ns p2_b 50
rp1a p1ss p1s_a 50
rp1na p1sns p1sn_a 50
rp1b p1ss p1s_b 50
rp1nb p1sns p1sn_b 50
rp1c p1sc_s p1s_c 50
rp1nc p1snc_s p1sn_c 50
rp1t p1tc_s p1t_c 50
rp1tn p1tnc_s p1tn_c 50

* inputs: a full-range sine, b a DC 1.05 V, c a DC 1.05 V after a test-mode exit
* The inputs and vcm ramp with the supply, as from a source powered from the same rail.
vra ra 0 pwl(0 0 10u 0.9)
vsa sa ra sin(0 0.15 4.84375meg {tstart})
vsb sb 0 pwl(0 0 10u 1.05)
vsc sc 0 pwl(0 0 10u 1.05)
vcm vcms 0 pwl(0 0 10u 0.9)
vat ats 0 0
ria sa in_a 50
rib sb in_b 50
ric sc in_c 50
rat ats atest_c 50

* tgate units as kit devices, junction areas as the kit symbols give them (nf = 1); m counts the units
.param adn={3 * 0.29} pdn={2 * (3 + 0.29)} adp={4 * 0.29} pdp={2 * (4 + 0.29)}

* fixture a, eight vcm units
xa in_a bs_a p1s_a p1sn_a vdd vss bootswitch
xcsa vcmt_a bs_a sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rcta vcms vcmt_a 50
rcma vcms vcm_a 50
xvna bs_a p2 vcm_a vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad={adn} as={adn} pd={pdn} ps={pdn}
+ nrd={0.29 / 3} nrs={0.29 / 3} sa=0 sb=0 sd=0 m=8
xvpa vcm_a p2_b bs_a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad={adp} as={adp} pd={pdp} ps={pdp}
+ nrd={0.29 / 4} nrs={0.29 / 4} sa=0 sb=0 sd=0 m=8
cwa bs_a vss 25f

* fixture b, eight vcm units
xb in_b bs_b p1s_b p1sn_b vdd vss bootswitch
xcsb vcmt_b bs_b sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctb vcms vcmt_b 50
rcmb vcms vcm_b 50
xvnb bs_b p2 vcm_b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad={adn} as={adn} pd={pdn} ps={pdn}
+ nrd={0.29 / 3} nrs={0.29 / 3} sa=0 sb=0 sd=0 m=8
xvpb vcm_b p2_b bs_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad={adp} as={adp} pd={pdp} ps={pdp}
+ nrd={0.29 / 4} nrs={0.29 / 4} sa=0 sb=0 sd=0 m=8
cwb bs_b vss 25f

* fixture c, eight vcm units and the two-unit test-input gate
xc in_c bs_c p1s_c p1sn_c vdd vss bootswitch
xcsc vcmt_c bs_c sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctc vcms vcmt_c 50
rcmc vcms vcm_c 50
xvnc bs_c p2 vcm_c vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad={adn} as={adn} pd={pdn} ps={pdn}
+ nrd={0.29 / 3} nrs={0.29 / 3} sa=0 sb=0 sd=0 m=8
xvpc vcm_c p2_b bs_c vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad={adp} as={adp} pd={pdp} ps={pdp}
+ nrd={0.29 / 4} nrs={0.29 / 4} sa=0 sb=0 sd=0 m=8
xtnc atest_c p1t_c bs_c vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad={adn} as={adn} pd={pdn} ps={pdn}
+ nrd={0.29 / 3} nrs={0.29 / 3} sa=0 sb=0 sd=0 m=2
xtpc bs_c p1tn_c atest_c vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad={adp} as={adp} pd={pdp} ps={pdp}
+ nrd={0.29 / 4} nrs={0.29 / 4} sa=0 sb=0 sd=0 m=2
cwc bs_c vss 25f

.control
set num_threads=1
save vdd vss in_a bs_a p1s_a p1sn_a in_b bs_b p1s_b p1sn_b in_c bs_c p1s_c p1sn_c
+ xa.g xa.ct xa.cb xa.x xa.m xa.bm xa.ckd_b xb.g xb.ct xb.cb xb.x xb.m xb.bm xb.ckd_b
+ xc.g xc.ct xc.cb xc.x xc.m xc.bm xc.ckd_b
tran 20p 11.2u 0 500p

* largest difference between any two terminals of a device (gate, drain, source, body)
define larger(p, q) (p + q + abs(p - q)) / 2
define spread3(p, q, r) larger(larger(abs(p - q), abs(p - r)), abs(q - r))
define spread4(p, q, r, s) larger(spread3(p, q, r), larger(larger(abs(p - s), abs(q - s)), abs(r - s)))
* after the supply ramp: 1 from 10.25 us on, else 0
let run = time ge 10.25u
let vmax_v = 0
let vfwd_v = 0
let vfwd_run_v = -10
foreach c a b c
  let n_in = v(in_{$c})
  let n_out = v(bs_{$c})
  let n_ck = v(p1s_{$c})
  let n_ckb = v(p1sn_{$c})
  let n_g = v(x{$c}.g)
  let n_ct = v(x{$c}.ct)
  let n_cb = v(x{$c}.cb)
  let n_x = v(x{$c}.x)
  let n_m = v(x{$c}.m)
  let n_bm = v(x{$c}.bm)
  let n_dly = v(x{$c}.ckd_b)
  let n_dd = v(vdd)
  let n_ss = v(vss)

  * every transistor with its body, and Cb
  let msw = vecmax(spread4(n_in, n_g, n_out, n_bm))
  let mbi = vecmax(spread3(n_in, n_g, n_bm))
  let mbo = vecmax(spread3(n_bm, n_dly, n_ss))
  let min = vecmax(spread3(n_in, n_g, n_cb))
  let mcl = vecmax(spread3(n_cb, n_dly, n_ss))
  let mch = vecmax(spread3(n_ct, n_g, n_dd))
  let mtg = vecmax(spread3(n_g, n_x, n_ct))
  let mxu = vecmax(spread3(n_x, n_g, n_dd))
  let mxd = vecmax(spread3(n_x, n_ck, n_cb))
  let mgc = vecmax(spread3(n_g, n_dd, n_m))
  let mgd = vecmax(spread3(n_m, n_ckb, n_ss))
  let mgh = vecmax(spread3(n_m, n_ckb, n_dd))
  let mdl = larger(vecmax(spread3(n_dly, n_ck, n_dd)), vecmax(spread3(n_dly, n_ck, n_ss)))
  let cb = vecmax(abs(n_ct - n_cb))
  let cm = larger(vecmax(abs(n_m - n_ss)), larger(vecmax(abs(n_bm - n_ss)), vecmax(abs(n_dly - n_ss))))
  echo "case {$c} largest terminal difference, V: MSW $&msw MBI $&mbi MBO $&mbo MIN $&min MCL $&mcl MCH $&mch MTG $&mtg MXU $&mxu MXD $&mxd MGC $&mgc MGD $&mgd MGH $&mgh MDP/MDN $&mdl CB $&cb CM/CBM/CD $&cm"
  let worst = larger(larger(larger(larger(msw, mbi), larger(mbo, min)), larger(larger(mcl, mch), larger(mtg, mxu))), larger(larger(mxd, mgc), larger(larger(mgd, mgh), larger(mdl, larger(cb, cm)))))
  let vmax_v = larger(vmax_v, worst)

  * forward bias of every junction: n+ to p-well or substrate, p+ to n-well, p-wells to deep n-well, n-well to substrate
  let fsw = larger(larger(n_bm - n_in, n_bm - n_out), larger(n_ss - n_bm, n_cb - n_in))
  let fcl = larger(larger(n_ss - n_cb, n_cb - n_x), n_m - n_g)
  let fgd = larger(n_ss - n_m, n_ss - n_dly)
  let fp = larger(larger(larger(n_dd - n_ct, n_g - n_ct), n_x - n_dd), larger(n_m - n_dd, n_dly - n_dd))
  let fw = larger(larger(n_bm - n_dd, n_cb - n_dd), larger(n_m - n_dd, n_ss - n_ct))
  let fnmos = vecmax(larger(larger(fsw, fcl), fgd))
  let fpmos = vecmax(fp)
  let fwell = vecmax(fw)
  echo "case {$c} largest forward bias, V: NMOS junctions $&fnmos PMOS junctions $&fpmos wells $&fwell"
  let vfwd_v = larger(vfwd_v, larger(larger(fnmos, fpmos), fwell))

  * forward bias after the supply ramp
  let fall = larger(larger(larger(fsw, fcl), larger(fgd, fp)), fw)
  let frun = vecmax(fall * run + (run - 1) * 10)
  echo "case {$c} largest forward bias from 10.25 us, V: $&frun"
  let vfwd_run_v = larger(vfwd_run_v, frun)
end
print vmax_v
print vfwd_v
print vfwd_run_v
.endc
.end
