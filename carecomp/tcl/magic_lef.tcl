# Magic: write the LEF abstract of one cell from its GDS (carecomp.lef.write runs it).
# Environment (set by carecomp/lef/write.py; CC_SITE comes from carecomp/tech.py env()):
#   CC_GDS       the cell's GDS
#   CC_CELL      the top cell name
#   CC_OUT       the LEF file to write
#   CC_SITE      the site name of the rule table
#   CC_LEFCLASS  "CORE", "CORE WELLTAP" or "CORE SPACER"
#   CC_SYMMETRY  e.g. "X Y"
#   CC_PORTS     one token per cell.yaml pin: name:class:use:shape (shape "abutment" or "-")
# Lines starting LEFERR are read by write.py as failures; LEFDONE marks a finished run.

proc leferr {msg} { puts "LEFERR $msg" }

gds read $::env(CC_GDS)
if {[lsearch -exact [cellname list allcells] $::env(CC_CELL)] < 0} {
    leferr "cell $::env(CC_CELL) not in $::env(CC_GDS)"
    quit -noprompt
}
load $::env(CC_CELL)
select top cell

# the ports Magic made from the GDS pin labels
set have {}
for {set i [port first]} {$i > 0} {set i [port $i next]} {
    lappend have [port $i name]
}
puts "LEFPORTS $have"

foreach tok $::env(CC_PORTS) {
    lassign [split $tok :] name cls use shape
    if {[lsearch -exact $have $name] < 0} {
        leferr "no port label for pin $name in $::env(CC_CELL)"
        continue
    }
    port $name class $cls
    port $name use $use
    if {$shape eq "abutment"} { port $name shape abutment }
}

set bb [property FIXED_BBOX]
if {$bb eq ""} { leferr "no FIXED_BBOX (prBoundary) in $::env(CC_CELL)" }
puts "LEFBBOX $bb"

property LEFclass $::env(CC_LEFCLASS)
property LEFsite $::env(CC_SITE)
property LEFsymmetry $::env(CC_SYMMETRY)
lef write $::env(CC_OUT) -toplayer
puts "LEFDONE $::env(CC_OUT)"
quit -noprompt
