# Magic's DRC (full rules of the kit's tech file) of build/gds/popra_rect.gds.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/drc_magic.tcl
# Prints each rule with its count of error areas, then "magic_drc_errors = N"; exits 1 if the
# GDS can't be read.
drc off
gds readonly true
if {[catch {gds read build/gds/popra_rect.gds}] || [lsearch [cellname list allcells] popra_rect] < 0} {
    puts "magic_drc: build/gds/popra_rect.gds could not be read"
    quit -noprompt 1
}
load popra_rect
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
