# carecomp block STA against SPICE: OpenSTA's plain path delays (timing derates unset).
#   sta -no_init -no_splash -exit sta_spice.tcl    (in BUILD/block/sta_spice/<corner>/<mode>)
# Environment: CC_LIB, CC_VERILOG (routed netlist, no power pins), CC_TOP, CC_SDC, CC_SPEF, CC_MODE:
#   worst  every input and output port (CCPORT lines) and the worst max path to each endpoint
#   edges  the max path from port CC_FROM to port CC_TO ending in a rise, then in a fall
# carecomp/block/sta_spice.py reads the CCSTAGE/CCPORT/CCPATH lines and the path reports strictly.
source [file join [file dirname [info script]] sta_read.tcl]
# the SDC's derates (early/late) scale every delay; the comparison with SPICE wants the plain delay
unset_timing_derate
puts "CCSTAGE read_spef"
read_spef $::env(CC_SPEF)
puts "CCSTAGE report"
if {$::env(CC_MODE) == "worst"} {
    foreach p [all_inputs] { puts "CCPORT input [get_full_name $p]" }
    foreach p [all_outputs] { puts "CCPORT output [get_full_name $p]" }
    puts "CCPATH worst"
    report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -digits 4
} else {
    set from [get_ports $::env(CC_FROM)]
    set to [get_ports $::env(CC_TO)]
    puts "CCPATH rise"
    report_checks -path_delay max -from $from -rise_to $to -digits 4
    puts "CCPATH fall"
    report_checks -path_delay max -from $from -fall_to $to -digits 4
}
puts "CCSTAGE done"
