# carecomp block STA against SPICE: OpenSTA's plain path delays (timing derates unset).
#   sta -no_init -no_splash -exit sta_spice.tcl    (in BUILD/block/sta_spice/<corner>/<mode>)
# Environment: CC_LIB, CC_VERILOG (routed netlist, no power pins), CC_TOP, CC_SDC, CC_SPEF, CC_MODE:
#   worst  every input and output port (CCPORT lines) and the worst max path to each endpoint
#   edges  the max path from port CC_FROM through the pins CC_THROUGH (inst/PIN, space-separated)
#          to port CC_TO ending in a rise, then in a fall, the inputs of CC_CASE ("port level ...")
#          held by set_case_analysis; CC_START_EDGES "<start edge for the end's rise> <... fall>"
#          (rise | fall | any)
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
    # one stated path: the other inputs held at their levels (as in ngspice), the path from port
    # CC_FROM through each pin of CC_THROUGH to port CC_TO, ending in a rise and in a fall; its
    # start edge per end edge from CC_START_EDGES (rise | fall | any)
    foreach {p v} $::env(CC_CASE) { set_case_analysis $v [get_ports $p] }
    set from [get_ports $::env(CC_FROM)]
    set to [get_ports $::env(CC_TO)]
    set thr {}
    foreach p $::env(CC_THROUGH) {
        # an element a/X|a/XN: through either pin (the latest arrival over the two)
        set pins {}
        foreach alt [split $p "|"] {
            set pin [get_pins $alt]
            if {[llength $pin] != 1} { puts "Error: through pin $alt not found in the design" }
            lappend pins {*}$pin
        }
        lappend thr -through $pins
    }
    foreach edge {rise fall} se $::env(CC_START_EDGES) {
        set fromflag [expr {$se eq "any" ? "-from" : "-${se}_from"}]
        puts "CCPATH $edge"
        report_checks -path_delay max $fromflag $from {*}$thr -${edge}_to $to -fields {input_pin} -digits 4
    }
}
puts "CCSTAGE done"
