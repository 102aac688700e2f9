# Magic's DRC (full rules of the kit's tech file) of build/gds/$CELL.gds (CELL defaults to popra_rect).
# Run: CELL=popra_sw magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/drc_magic.tcl
# Prints each rule with its count of error areas, then "magic_drc_errors = N"; exits 1 if the
# GDS can't be read.
set cell popra_rect
if {[info exists ::env(CELL)]} {set cell $::env(CELL)}
drc off
gds readonly true
if {[catch {gds read build/gds/$cell.gds}] || [lsearch [cellname list allcells] $cell] < 0} {
    puts "magic_drc: build/gds/$cell.gds could not be read"
    quit -noprompt 1
}
load $cell
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "[llength $boxes]\t$why"
    if {[info exists ::env(DRC_BOXES)]} {foreach b $boxes {puts "\t$b"}}
    incr total [llength $boxes]
}
puts "magic_drc_errors = $total"
quit -noprompt
