# Magic DRC, full rule style, of one top cell of a GDS file.
# Run by carecomp/drc/magic.py as
#   magic -dnull -noconsole -rcfile <kit magicrc> magic_drc.tcl </dev/null
# with the environment CC_GDS (input GDS), CC_TOP (top cell), CC_OUT (listing written here),
# CC_DRC_STYLE (the rule style, docs/spec.yaml drc.magic_style: drc(full)).
# Listing, one record a line (read strictly by carecomp.drc.magic.parse_listing):
#   CCDRC BEGIN <top> <um per internal unit>
#   CCDRC RULE <boxes> <x1> <y1> <x2> <y2> <rule text>     one line per rule, first box
#   CCDRC END <top> <total boxes>
#   CCDRC NOCELL <top>                                      the GDS holds no such cell

set out [open $::env(CC_OUT) w]
set top $::env(CC_TOP)

gds read $::env(CC_GDS)
if {[cellname list exists $top] eq "0"} {
    puts $out "CCDRC NOCELL $top"
    close $out
    quit -noprompt
}

drc style $::env(CC_DRC_STYLE)
drc euclidean on
load $top
# drc listall only reports errors under the box: the box must cover the whole cell.
select top cell
expand
drc check
drc catchup
select top cell
set why [drc listall why]

puts $out "CCDRC BEGIN $top [cif scale out]"
set total 0
foreach {rule boxes} $why {
    set n [llength $boxes]
    set total [expr {$total + $n}]
    set b [lindex $boxes 0]
    puts $out "CCDRC RULE $n [lindex $b 0] [lindex $b 1] [lindex $b 2] [lindex $b 3] $rule"
}
puts $out "CCDRC END $top $total"
close $out
quit -noprompt
