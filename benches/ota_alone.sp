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

.include ota_readout.inc
.end
