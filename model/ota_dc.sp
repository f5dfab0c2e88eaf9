* ota_dc: the OTA's DC transfer, the differential input that holds its output from 0.5 to 1.3 V

vdd_ota vdd 0 {vdd}
ibias vdd ibias 19u
rbias vdd ibias 10meg
xbias ibias vbn vbcn vbcp vbp vdd 0 bias
xota inp inn out vbn vbcn vbcp vbp vdd 0 ota
vinp inp 0 0.9

* Test fixture: unity feedback through a level shift; the sweep of the shift sets the output level.
vshift out inn dc 0

.control
set num_threads=1
dc vshift -0.4 0.4 0.01
let vid = 0.9 - v(inn)
set source = $curplot
setplot new
let vout = {$source}.v(out)
let vid = {$source}.vid
set numdgt=12
set wr_singlescale
wrdata ota_dc.txt vout vid
.endc
.end
