# carecomp block STA: read the design (sourced by sta.tcl and sta_spice.tcl).
# Environment: CC_LIB, CC_VERILOG (routed netlist, no power pins), CC_TOP, CC_SDC.
puts "CCSTAGE read_liberty"
read_liberty $::env(CC_LIB)
puts "CCSTAGE read_verilog"
read_verilog $::env(CC_VERILOG)
link_design $::env(CC_TOP)
puts "CCSTAGE read_sdc"
read_sdc $::env(CC_SDC)
