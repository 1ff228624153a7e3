# carecomp block parasitics: OpenRCX on the routed database with one corner's rule file.
#   openroad -no_init -exit rcx.tcl      (in the run folder BUILD/block/rcx/<corner>)
# Environment: CC_ODB (routed database), CC_RC_RULES (the corner's OpenRCX rule file, from
# docs/spec.yaml), CC_CORNER, CC_SPEF (output).
puts "CCRESULT rules $::env(CC_RC_RULES)"
read_db $::env(CC_ODB)
define_process_corner -ext_model_index 0 $::env(CC_CORNER)
extract_parasitics -ext_model_file $::env(CC_RC_RULES)
write_spef $::env(CC_SPEF)
puts "CCRESULT spef $::env(CC_SPEF)"
