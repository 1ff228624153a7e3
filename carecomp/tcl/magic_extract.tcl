# Magic extraction of one cell from a GDS file (run by carecomp/lvs/extract.py).
#   magic -dnull -noconsole -rcfile <kit magicrc> magic_extract.tcl </dev/null
# Environment: CC_GDS (GDS file), CC_TOP (cell), CC_MODE (lvs | pex | rc), CC_OUT (SPICE file).
# Run in a scratch folder: the .ext/.sim/.nodes/.res files land in the current folder.
#   lvs: devices and connectivity only (no parasitics)
#   pex: + capacitance to substrate and coupling capacitance, every value kept (cthresh 0)
#   rc : + resistance networks from extresist (tolerance 10), every R and C kept
proc cc_fail {msg} { puts "CC_EXTRACT_ERROR $msg"; quit -noprompt }

foreach v {CC_GDS CC_TOP CC_MODE CC_OUT} {
    if {![info exists ::env($v)]} { cc_fail "environment variable $v not set" }
}
set gds  $::env(CC_GDS)
set top  $::env(CC_TOP)
set mode $::env(CC_MODE)
set out  $::env(CC_OUT)
if {![file readable $gds]} { cc_fail "GDS not readable: $gds" }
if {[lsearch {lvs pex rc} $mode] < 0} { cc_fail "unknown mode $mode" }

gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { cc_fail "cell $top not in $gds" }
load $top
select top cell
extract path .
extract do local
switch $mode {
    lvs {
        extract no capacitance
        extract no coupling
        extract no resistance
        extract no adjust
        extract all
        ext2spice lvs
    }
    pex {
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
    }
    rc {
        extract do capacitance
        extract do coupling
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
    }
}
ext2spice -o $out
puts "CC_EXTRACT_DONE $top $mode $out"
quit -noprompt
