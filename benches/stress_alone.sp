* stress_alone: drawn bootswitch stress from power-up

.include stress_stimulus.inc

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
set cases = ( a b c )
.endc

.include stress_readout.inc
.end
