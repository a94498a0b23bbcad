# drc_magic.tcl -- Magic Tcl: full-style DRC of one cell.
# Called by signoff/drc.tcl as
#   magic -dnull -noconsole -rcfile $RC signoff/drc_magic.tcl </dev/null
# Environment: DRC_RUN_DIR (folder holding the .mag; the report goes there),
# DRC_CELL (top cell, default ota).
# Writes $DRC_RUN_DIR/drc_magic.rpt: a line "count N", then one line per rule
# with its error boxes (microns).  No report means the check did not run.
set run  $::env(DRC_RUN_DIR)
set cell [expr {[info exists ::env(DRC_CELL)] ? $::env(DRC_CELL) : "ota"}]
cd $run
load $cell
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if {$count eq ""} { set count 0 }
# every error box over the hierarchy, per rule
set why [drc listall why]
set boxes 0
set lines {}
foreach {rule rects} $why {
    incr boxes [llength $rects]
    set s {}
    foreach r $rects {
        lappend s [format "(%.3f %.3f %.3f %.3f)" {*}[lmap v $r {expr {$v/200.0}}]]
    }
    lappend lines "rule \"$rule\" [llength $rects]: [join $s { }]"
}
# never let a non-empty list report zero
if {$count == 0 && $boxes > 0} { set count $boxes }
set f [open [file join $run drc_magic.rpt] w]
puts $f "count $count"
puts $f [join $lines \n]
close $f
quit -noprompt
