OTA open-loop DC gain at three output levels

* supplies, split so that the OTA, the bias cell and the bench current can be told apart
vdd_ota vdd_o 0 {vdd}
vdd_bias vdd_b 0 {vdd}
vdd_ref vdd_r 0 {vdd}

* bench bias: 19 uA into ibias, 10 Mohm source resistance
ibias vdd_r ibias 19u
rbias vdd_r ibias 10meg

xbias ibias vbn vbcn vbcp vbp vdd_b 0 bias
xota inp inn out vbn vbcn vbcp vbp vdd_o 0 ota

* estimated wire loads on the bias nets, as in the stage
cw_vbn vbn 0 20f
cw_vbcn vbcn 0 20f
cw_vbcp vbcp 0 20f
cw_vbp vbp 0 20f

.include ota_readout.inc
.end
