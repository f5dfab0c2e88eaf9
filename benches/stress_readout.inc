* Bootswitch stress readout: largest terminal difference and forward bias of every device, for each case

.control
* largest difference between any two terminals of a device (gate, drain, source, body)
define larger(p, q) (p + q + abs(p - q)) / 2
define spread3(p, q, r) larger(larger(abs(p - q), abs(p - r)), abs(q - r))
define spread4(p, q, r, s) larger(spread3(p, q, r), larger(larger(abs(p - s), abs(q - s)), abs(r - s)))
* after the supply ramp: 1 from 10.25 us on, else 0
let run = time ge 10.25u
let vmax_v = 0
let vfwd_v = 0
let vfwd_run_v = -10
foreach c $cases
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
