#!/usr/bin/env tclsh
# drc.tcl -- DRC sign-off of cell ota on both decks.
#   tclsh signoff/drc.tcl RUN_DIR
# Magic full-style DRC on RUN_DIR/ota.mag (signoff/drc_magic.tcl) and the
# KLayout deck sky130A_mr.drc (feol, beol, offgrid) on RUN_DIR/ota.gds.
# Prints and writes RUN_DIR/drc.txt:
#   drc_magic_errors = N
#   drc_klayout_errors = N
# Exit 1 if either count is nonzero or a tool did not run properly (then the
# count is printed as "failed", never as 0).

set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh drc.tcl RUN_DIR"; exit 2
}
set run  [file normalize [lindex $argv 0]]
set cell ota
source [file join $here .. tcl kit.tcl]
if {[llength [set miss [kit::missing]]]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
set pdk  $env(PDK_ROOT)
set rc   $pdk/sky130A/libs.tech/magic/sky130A.magicrc
set deck $pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

proc now {} { clock milliseconds }
proc fail {msg} { puts stderr "drc.tcl: $msg" }

set problems {}
foreach f [list $run/$cell.mag $run/$cell.gds $rc $deck] {
    if {![file exists $f]} { lappend problems "missing $f" }
}

# ---- Magic
set magic_n failed
if {![llength $problems]} {
    set rpt $run/drc_magic.rpt
    file delete -force $rpt
    set env(DRC_RUN_DIR) $run
    set env(DRC_CELL) $cell
    set t0 [now]
    set st [catch {exec magic -dnull -noconsole -rcfile $rc $here/drc_magic.tcl \
                   <@ [open /dev/null] >& $run/drc_magic.log} err]
    set dt [expr {([now]-$t0)/1000.0}]
    if {$st} {
        lappend problems "magic exited with an error ($err), see drc_magic.log"
    } elseif {![file exists $rpt]} {
        lappend problems "magic wrote no report, see drc_magic.log"
    } else {
        set fh [open $rpt]; set first [gets $fh]; close $fh
        if {[regexp {^count (\d+)$} $first -> n]} {
            set magic_n $n
        } else {
            lappend problems "magic report unreadable: $first"
        }
    }
    puts stderr "magic drc: [format %.1f $dt] s"
}

# ---- KLayout
set kl_n failed
if {[file exists $run/$cell.gds] && [file exists $deck]} {
    set thr [kit::cores]
    set lyrdb $run/$cell.lyrdb
    file delete -force $lyrdb
    set t0 [now]
    set st [catch {exec klayout -b -r $deck -rd input=$run/$cell.gds \
        -rd report=$lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr \
        <@ [open /dev/null] >& $run/drc_klayout.log} err]
    set dt [expr {([now]-$t0)/1000.0}]
    set fh [open $run/drc_klayout.log]; set log [read $fh]; close $fh
    if {$st} {
        lappend problems "klayout exited with an error ($err), see drc_klayout.log"
    } elseif {![file exists $lyrdb]} {
        lappend problems "klayout wrote no report, see drc_klayout.log"
    } elseif {![regexp {FEOL section} $log] || ![regexp {BEOL section} $log]} {
        # the deck silently checks nothing without feol/beol
        lappend problems "klayout log shows no FEOL/BEOL section: checks did not run"
    } else {
        set fh [open $lyrdb]; set db [read $fh]; close $fh
        if {![regexp {<report-database>} $db]} {
            lappend problems "klayout report unreadable"
        } else {
            set kl_n [regexp -all {<item>} $db]
        }
    }
    puts stderr "klayout drc: [format %.1f $dt] s (thr=$thr)"
}

set out "drc_magic_errors = $magic_n\ndrc_klayout_errors = $kl_n"
puts $out
set fh [open $run/drc.txt w]; puts $fh $out
foreach p $problems { puts $fh "problem: $p"; fail $p }
close $fh
if {[llength $problems] || $magic_n ne "0" || $kl_n ne "0"} { exit 1 }
exit 0
