* Inslew: switched-capacitor gain-of-2 sample-and-amplify stage

* switch network and capacitors around the OTA
* Split from the stage so that the loop and noise benches can hold its switches and break the loop at the OTA output.
.subckt scnet vin vcm atest_in x out atest_out p1a p1a_b p1 p1_b p1s p1s_b p1t p1t_b p2 p2_b aten aten_b vdd vss

* input switches
xboot vin bs p1s p1s_b vdd vss bootswitch
xtin1 atest_in bs p1t p1t_b vdd vss tgate
xtin2 atest_in bs p1t p1t_b vdd vss tgate

xcap x bs f vss cappair

* bs to vcm in amplify
* Eight units: about 0.5 kohm at ss_cold, where the lvt NMOS is nearly off at 0.9 V and the PMOS carries it.
xbv1 bs vcm p2 p2_b vdd vss tgate
xbv2 bs vcm p2 p2_b vdd vss tgate
xbv3 bs vcm p2 p2_b vdd vss tgate
xbv4 bs vcm p2 p2_b vdd vss tgate
xbv5 bs vcm p2 p2_b vdd vss tgate
xbv6 bs vcm p2 p2_b vdd vss tgate
xbv7 bs vcm p2 p2_b vdd vss tgate
xbv8 bs vcm p2 p2_b vdd vss tgate

* x to out in advanced sampling
* Only this gate's injection lands on the frozen charge of x, so it is kept to four units.
xxo1 x out p1a p1a_b vdd vss tgate
xxo2 x out p1a p1a_b vdd vss tgate
xxo3 x out p1a p1a_b vdd vss tgate
xxo4 x out p1a p1a_b vdd vss tgate

* f to out in amplify
xfo1 f out p2 p2_b vdd vss tgate
xfo2 f out p2 p2_b vdd vss tgate
xfo3 f out p2 p2_b vdd vss tgate
xfo4 f out p2 p2_b vdd vss tgate

* f to vcm in sampling
xfv1 f vcm p1 p1_b vdd vss tgate
xfv2 f vcm p1 p1_b vdd vss tgate

* analog test output
xato1 out atest_out aten aten_b vdd vss tgate
xato2 out atest_out aten aten_b vdd vss tgate

* estimated wire loads
cw_out out vss 30f
cw_x x vss 10f
cw_bs bs vss 25f
cw_f f vss 15f
cw_vcm vcm vss 40f
cw_p1a p1a vss 20f
cw_p1a_b p1a_b vss 20f
cw_p1 p1 vss 15f
cw_p1_b p1_b vss 15f
cw_p1s p1s vss 10f
cw_p1s_b p1s_b vss 10f
cw_p1t p1t vss 10f
cw_p1t_b p1t_b vss 10f
cw_p2 p2 vss 30f
cw_p2_b p2_b vss 30f
.ends scnet

.subckt inslew vin vcm ibias clk hold tsel aten aten_b atest_in atest_out out vdd vss
xclk clk hold tsel vbn vbp p1a p1a_b p1 p1_b p1s p1s_b p1t p1t_b p2 p2_b vdd vss clkgen
xbias ibias vbn vbcn vbcp vbp vdd vss bias
xnet vin vcm atest_in x out atest_out p1a p1a_b p1 p1_b p1s p1s_b p1t p1t_b p2 p2_b aten aten_b vdd vss scnet
xota vcm x out vbn vbcn vbcp vbp vdd vss ota

* estimated wire loads
cw_vbn vbn vss 20f
cw_vbcn vbcn vss 20f
cw_vbcp vbcp vss 20f
cw_vbp vbp vss 20f
.ends inslew
