* Bootswitch stress stimulus: supply ramp, phases with 100 ps edges, and the inputs of cases a to c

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
