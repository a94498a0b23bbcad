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
#
# Library use (source this file; the CLI below runs only as a script):
#   drc::magic RUN      -> {N|failed PROBLEMS}   Magic drc(full) on RUN/ota.mag
#   drc::klayout RUN    -> {N|failed PROBLEMS}   sky130A_mr.drc on RUN/ota.gds
#   drc::verdict MAGIC_N KLAYOUT_N PROBLEMS -> pass|fail
#                          pass only when both counts are 0 and PROBLEMS is empty
#   drc::run RUN        -> {MAGIC_N KLAYOUT_N PROBLEMS}  both decks as the CLI
#                          runs them; writes RUN/drc.txt
# Each deck's timing goes to stderr ("magic drc: X s", "klayout drc: X s").

namespace eval drc {
    variable here [file dirname [file normalize [info script]]]
    variable cell ota
}
source [file join $drc::here .. tcl kit.tcl]

proc drc::now {} { clock milliseconds }
proc drc::rc {}   { return [file join [kit::pdk] libs.tech magic sky130A.magicrc] }
proc drc::deck {} { return [file join [kit::pdk] libs.tech klayout drc sky130A_mr.drc] }
proc drc::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the files a deck needs that are not there ("missing F" each)
proc drc::missing {files} {
    set p {}
    foreach f $files { if {![file exists $f]} { lappend p "missing $f" } }
    return $p
}

# Magic drc(full): {count|failed problems}
proc drc::magic {run} {
    variable here; variable cell
    set run [file normalize $run]
    set problems [missing [list $run/$cell.mag [rc]]]
    if {[llength $problems]} { return [list failed $problems] }
    set n failed
    set rpt $run/drc_magic.rpt
    file delete -force $rpt
    set ::env(DRC_RUN_DIR) $run
    set ::env(DRC_CELL) $cell
    set t0 [now]
    set st [catch {exec magic -dnull -noconsole -rcfile [rc] $here/drc_magic.tcl \
                   < /dev/null >& $run/drc_magic.log} err]
    set dt [expr {([now]-$t0)/1000.0}]
    if {$st} {
        lappend problems "magic exited with an error ($err), see drc_magic.log"
    } elseif {![file exists $rpt]} {
        lappend problems "magic wrote no report, see drc_magic.log"
    } else {
        set fh [open $rpt]; set first [gets $fh]; close $fh
        if {[regexp {^count (\d+)$} $first -> c]} {
            set n $c
        } else {
            lappend problems "magic report unreadable: $first"
        }
    }
    puts stderr "magic drc: [format %.1f $dt] s"
    return [list $n $problems]
}

# KLayout sky130A_mr.drc (feol, beol, offgrid): {count|failed problems}
proc drc::klayout {run} {
    variable cell
    set run [file normalize $run]
    set deck [deck]
    set problems [missing [list $run/$cell.gds $deck]]
    if {[llength $problems]} { return [list failed $problems] }
    set n failed
    set thr [kit::cores]
    set lyrdb $run/$cell.lyrdb
    file delete -force $lyrdb $run/drc_klayout.log
    set t0 [now]
    set st [catch {exec klayout -b -r $deck -rd input=$run/$cell.gds \
        -rd report=$lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr \
        < /dev/null >& $run/drc_klayout.log} err]
    set dt [expr {([now]-$t0)/1000.0}]
    set log [expr {[file exists $run/drc_klayout.log] ? [slurp $run/drc_klayout.log] : ""}]
    if {$st} {
        lappend problems "klayout exited with an error ($err), see drc_klayout.log"
    } elseif {![file exists $lyrdb]} {
        lappend problems "klayout wrote no report, see drc_klayout.log"
    } elseif {![regexp {FEOL section} $log] || ![regexp {BEOL section} $log]} {
        # the deck silently checks nothing without feol/beol
        lappend problems "klayout log shows no FEOL/BEOL section: checks did not run"
    } else {
        set db [slurp $lyrdb]
        if {![regexp {<report-database>} $db]} {
            lappend problems "klayout report unreadable"
        } else {
            set n [regexp -all {<item>} $db]
        }
    }
    puts stderr "klayout drc: [format %.1f $dt] s (thr=$thr)"
    return [list $n $problems]
}

# pass only when both counts are exactly zero and nothing went wrong; a
# count that is not a whole number ("failed", "") fails
proc drc::verdict {magic_n klayout_n problems} {
    foreach n [list $magic_n $klayout_n] {
        if {![regexp {^[0-9]+$} $n] || [string trimleft $n 0] ne ""} { return fail }
    }
    if {[llength $problems]} { return fail }
    return pass
}

# both decks as the sign-off runs them: every input is checked first, Magic
# runs only when all are there, KLayout when its own are. Writes RUN/drc.txt.
proc drc::run {run} {
    variable cell
    set run [file normalize $run]
    set problems [missing [list $run/$cell.mag $run/$cell.gds [rc] [deck]]]
    set magic_n failed
    if {![llength $problems]} {
        lassign [magic $run] magic_n p; lappend problems {*}$p
    }
    set kl_n failed
    if {[file exists $run/$cell.gds] && [file exists [deck]]} {
        lassign [klayout $run] kl_n p; lappend problems {*}$p
    }
    set fh [open $run/drc.txt w]
    puts $fh "drc_magic_errors = $magic_n\ndrc_klayout_errors = $kl_n"
    foreach p $problems { puts $fh "problem: $p" }
    close $fh
    return [list $magic_n $kl_n $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh drc.tcl RUN_DIR"; exit 2
    }
    if {[llength [set miss [kit::missing]]]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
    lassign [drc::run [lindex $argv 0]] magic_n kl_n problems
    puts "drc_magic_errors = $magic_n\ndrc_klayout_errors = $kl_n"
    foreach p $problems { puts stderr "drc.tcl: $p" }
    exit [expr {[drc::verdict $magic_n $kl_n $problems] eq "pass" ? 0 : 1}]
}
