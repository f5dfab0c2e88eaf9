* stage fixture: supply, references, bias, idle test output, tester pin, the stage and its load
* The deck adds its stimulus: the clock, vin, hold and tsel.
.include ../design/inslew.spice

* supply, vcm through 50 ohm, and the bench's 19 uA with 10 Mohm beside it, drawn from the supply
vsup vdd 0 {vdd}
vvss vss 0 0
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ibias vdd ibias 19u
rbias vdd ibias 10meg

* test output off; the tester holds atest_in at vcm and its 50 pF pin on atest_out
vaten aten 0 0
vatenb aten_b 0 {vdd}
vatin atin_s 0 0.9
ratin atin_s atest_in 50
cpin atest_out 0 50p

xdut vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss inslew

* next stage: 1 pF of kit MIM
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
