# POWER WITH SIMULATED ACTIVITY
# Run through the flow's own run target on the routed database, with POWER_VCD naming the
# pin waveforms that flow/activity.py wrote and POWER_REPORT the report to write.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_1_fill.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The captured command is built with list, because the capture does not see this scope's variables.
sta::with_output_to_variable annotated [list read_vcd -scope tb/dut $::env(POWER_VCD)]
if { ![regexp {Annotated ([0-9]+) pin activities} $annotated -> pins] } {
  error "read_vcd annotated no pin: $annotated"
}
sta::with_output_to_variable summary { report_activity_annotation }

set handle [open $::env(POWER_REPORT) w]
puts $handle "vcd_pins $pins"
puts $handle $summary
foreach corner $::env(CORNERS) {
  sta::with_output_to_variable table [list report_power -scene $corner -digits 4]
  puts $handle "Corner: $corner"
  puts $handle $table
}
close $handle
