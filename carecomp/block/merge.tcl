# carecomp block merge: the routed DEF with the cells' own GDS, written as one GDS by Magic.
#   magic -dnull -noconsole -rcfile <kit magicrc> merge.tcl </dev/null   (in BUILD/block/merge)
# Environment: CC_CELLGDS (the cells' GDS files, a Tcl list), CC_TLEF (tech LEF), CC_DEF,
# CC_TOP, CC_OUT (merged GDS). The cells are read from their GDS first and kept verbatim
# (gds readonly), so the DEF's components bind to the real layouts, not to LEF abstracts; the
# tech LEF gives the DEF's layer and via names. Prints CCMERGE lines read by merge.py.
proc cc_fail {msg} { puts "CCMERGE ERROR $msg"; quit -noprompt }
foreach v {CC_CELLGDS CC_TLEF CC_DEF CC_TOP CC_OUT} {
  if {![info exists ::env($v)]} { cc_fail "environment variable $v not set" }
}
gds readonly true
foreach g $::env(CC_CELLGDS) {
  if {![file readable $g]} { cc_fail "cell GDS not readable: $g" }
  gds read $g
}
set cells [cellname list allcells]
lef read $::env(CC_TLEF)
def read $::env(CC_DEF)
if {[lsearch [cellname list allcells] $::env(CC_TOP)] < 0} { cc_fail "DEF gave no cell $::env(CC_TOP)" }
load $::env(CC_TOP)
select top cell
foreach c $cells { puts "CCMERGE CELL $c" }
gds write $::env(CC_OUT)
puts "CCMERGE DONE $::env(CC_OUT)"
quit -noprompt
