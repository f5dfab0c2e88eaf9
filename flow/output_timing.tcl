# Clock-to-output delay and output edge of the routed tmctl at each of the stage's corners
# openroad -exit flow/output_timing.tcl, with RESULTS (the flow's results folder) and LIB (the kit's Liberty folder)
# set; prints the latest path to each output at each corner

# the kit's Liberty nearest each transistor corner of the stage
set libs {
  tt      sky130_fd_sc_hd__tt_025C_1v80.lib
  ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  ss_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
  ff_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
  ff_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}
define_corners {*}[dict keys $libs]
dict for {corner lib} $libs { read_liberty -corner $corner $::env(LIB)/$lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_1_fill.sdc
dict for {corner lib} $libs { read_spef -corner $corner $::env(RESULTS)/6_final.spef }

# the late delay alone: the derate is a margin for sign-off, not part of the edge that the stage sees
set_timing_derate -late -cell_delay 1.0
set_timing_derate -late -net_delay 1.0

# latest arrival at each output after the falling clk edge, with its edge (the Liberty's 20 to 80 % slew)
foreach corner [dict keys $libs] {
  foreach port [get_ports -filter "direction == output"] {
    puts "== $corner [get_full_name $port]"
    report_checks -to $port -corner $corner -path_delay max -fields {slew} -digits 3
  }
}
