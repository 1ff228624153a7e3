# carecomp block STA at one corner: OpenSTA on the routed netlist with the corner's Liberty and SPEF.
#   sta -no_init -no_splash -exit sta.tcl      (in the run folder BUILD/block/sta/<corner>)
# Environment: CC_LIB, CC_VERILOG (routed netlist, no power pins), CC_TOP, CC_SDC, CC_SPEF.
# carecomp/block/sta.py reads the CCRESULT lines and the reports; a missing one is a failure.
source [file join [file dirname [info script]] sta_read.tcl]
puts "CCSTAGE read_spef"
read_spef $::env(CC_SPEF)
report_parasitic_annotation -report_unannotated
puts "CCSTAGE report"
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "CCRESULT setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "CCRESULT hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts "CCRESULT max_slew_violations [sta::max_slew_violation_count]"
puts "CCRESULT max_cap_violations [sta::max_capacitance_violation_count]"
puts "CCRESULT endpoints [llength [sta::endpoints]]"
puts "CCSTAGE done"
