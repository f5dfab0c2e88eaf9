* stress: bootswitch terminal stress and forward body bias from power-up

.include stress_stimulus.inc

* fixture a
xa in_a bs_a p1s_a p1sn_a vdd vss bootswitch
xcsa vcmt_a bs_a sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rcta vcms vcmt_a 50
rcma vcms vcm_a 50
xva1 bs_a vcm_a p2 p2_b vdd vss tgate
xva2 bs_a vcm_a p2 p2_b vdd vss tgate
xva3 bs_a vcm_a p2 p2_b vdd vss tgate
xva4 bs_a vcm_a p2 p2_b vdd vss tgate
xva5 bs_a vcm_a p2 p2_b vdd vss tgate
xva6 bs_a vcm_a p2 p2_b vdd vss tgate
xva7 bs_a vcm_a p2 p2_b vdd vss tgate
xva8 bs_a vcm_a p2 p2_b vdd vss tgate
cwa bs_a vss 25f

* fixture b
xb in_b bs_b p1s_b p1sn_b vdd vss bootswitch
xcsb vcmt_b bs_b sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctb vcms vcmt_b 50
rcmb vcms vcm_b 50
xvb1 bs_b vcm_b p2 p2_b vdd vss tgate
xvb2 bs_b vcm_b p2 p2_b vdd vss tgate
xvb3 bs_b vcm_b p2 p2_b vdd vss tgate
xvb4 bs_b vcm_b p2 p2_b vdd vss tgate
xvb5 bs_b vcm_b p2 p2_b vdd vss tgate
xvb6 bs_b vcm_b p2 p2_b vdd vss tgate
xvb7 bs_b vcm_b p2 p2_b vdd vss tgate
xvb8 bs_b vcm_b p2 p2_b vdd vss tgate
cwb bs_b vss 25f

* fixture c, with the two-unit test-input gate of the stage
xc in_c bs_c p1s_c p1sn_c vdd vss bootswitch
xcsc vcmt_c bs_c sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctc vcms vcmt_c 50
rcmc vcms vcm_c 50
xvc1 bs_c vcm_c p2 p2_b vdd vss tgate
xvc2 bs_c vcm_c p2 p2_b vdd vss tgate
xvc3 bs_c vcm_c p2 p2_b vdd vss tgate
xvc4 bs_c vcm_c p2 p2_b vdd vss tgate
xvc5 bs_c vcm_c p2 p2_b vdd vss tgate
xvc6 bs_c vcm_c p2 p2_b vdd vss tgate
xvc7 bs_c vcm_c p2 p2_b vdd vss tgate
xvc8 bs_c vcm_c p2 p2_b vdd vss tgate
xtc1 atest_c bs_c p1t_c p1tn_c vdd vss tgate
xtc2 atest_c bs_c p1t_c p1tn_c vdd vss tgate
cwc bs_c vss 25f

* case d: the clock generator drives the switch, and the bias arrives while clk rests in its p1 half
* No p2 has parked bs yet, so the generator must keep p1s low until one complete p2 has run.
vsd sd 0 pwl(0 0 10u 1.05)
rid sd in_d 50
vclkd clkd_s 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+250n} {vdd} {tstart+251n} 0 {tstart+300n} 0 {tstart+301n} {vdd}
+ {tstart+350n} {vdd} {tstart+351n} 0 {tstart+400n} 0 {tstart+401n} {vdd} {tstart+450n} {vdd} {tstart+451n} 0)
rclkd clkd_s clk_d 50
ibias_d vdd ibias_d pwl(0 0 {tstart+100n} 0 {tstart+101n} 19u)
rbias_d vdd ibias_d 10meg
xbias_d ibias_d vbn_d vbcn_d vbcp_d vbp_d vdd vss bias
xclk_d clk_d vss vss vbn_d vbp_d p1a_d p1a_b_d p1_d p1_b_d p1s_d p1sn_d p1t_d p1t_b_d p2_d p2_b_d vdd vss clkgen
cw_p1a_d p1a_d vss 60f
cw_p1a_b_d p1a_b_d vss 100f
cw_p1_d p1_d vss 40f
cw_p1_b_d p1_b_d vss 60f
cw_p1t_d p1t_d vss 40f
cw_p1t_b_d p1t_b_d vss 60f
* the wire loads of p1s and p1s_b in the stage (scnet), so the generator drives the load it has there
cw_p1s_d p1s_d vss 10f
cw_p1sn_d p1sn_d vss 10f
xd in_d bs_d p1s_d p1sn_d vdd vss bootswitch
xcsd vcmt_d bs_d sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8
rctd vcms vcmt_d 50
rcmd vcms vcm_d 50
xvd1 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd2 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd3 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd4 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd5 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd6 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd7 bs_d vcm_d p2_d p2_b_d vdd vss tgate
xvd8 bs_d vcm_d p2_d p2_b_d vdd vss tgate
cwd bs_d vss 25f

.control
set num_threads=1
save vdd vss in_a bs_a p1s_a p1sn_a in_b bs_b p1s_b p1sn_b in_c bs_c p1s_c p1sn_c
+ xa.g xa.ct xa.cb xa.x xa.m xa.bm xa.ckd_b xb.g xb.ct xb.cb xb.x xb.m xb.bm xb.ckd_b
+ xc.g xc.ct xc.cb xc.x xc.m xc.bm xc.ckd_b
+ in_d bs_d p1s_d p1sn_d xd.g xd.ct xd.cb xd.x xd.m xd.bm xd.ckd_b
tran 20p 11.2u 0 500p
set cases = ( a b c d )
.endc

.include stress_readout.inc
.end
