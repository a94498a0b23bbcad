# check.tcl - hold measured figures against the specification table.
#
#   tclsh tcl/check.tcl RESULTS.tcl ?RESULTS.tcl ...?   verdict per row; exit 1
#                                                        on any CI failure
#   tclsh tcl/check.tcl -unmet                           print the unmet list
#
# Rules (spec::gate): a binding row that misses, or has no bench yet, and is
# not in spec/unmet.tcl fails; a listed row that is met fails (stale list);
# a row whose bench ran without giving its figure fails. Stretch rows are
# printed and gate nothing.

# sourced twice is sourced once
if {[info commands check::run] ne ""} return

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]

namespace eval check {}

proc check::unmet_text {} {
    set lines [list "unmet list (spec/unmet.tcl): [llength [spec::unmet_rows]] row(s); no release while it holds a row"]
    foreach r [spec::unmet_rows] {
        lappend lines [format "  %-18s %-14s %s" $r [spec::limit_text $r] [spec::unmet_text $r]]
    }
    return [join $lines \n]
}

# Returns {text failures}
proc check::run {files} {
    set records {}
    set benches {}
    foreach f $files {
        foreach r [spec::results_read $f] { lappend records $r }
    }
    foreach r $records {
        foreach row [spec::rows] {
            if {[dict exists $r figures $row] && [spec::field $row bench] ni $benches} {
                lappend benches [spec::field $row bench]
            }
        }
    }
    set v [spec::verdicts $records]
    set lines [list [format "%-18s %-8s %-12s %-14s %-13s %s" row kind status limit worst where]]
    foreach row [spec::rows] {
        set d [dict get $v $row]
        set st [dict get $d status]
        if {$st eq "unmeasured"} { set st "not measured" }
        if {$st eq "met" && [spec::field $row dir] eq "none"} { set st "measured" }
        set listed [expr {[spec::is_unmet_listed $row] ? " (unmet list)" : ""}]
        lappend lines [format "%-18s %-8s %-12s %-14s %-13s %s%s" $row [spec::field $row kind] \
            $st [spec::limit_text $row] \
            "[spec::fmt [dict get $d worst]] [expr {[dict get $d worst] eq "" ? "" : [spec::field $row unit]}]" \
            [dict get $d where] $listed]
    }
    set fails [spec::gate $v $benches]
    return [list [join $lines \n] $fails $v]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spec::load} err]} { puts "spec table error: $err"; exit 1 }
    if {$argv eq "-unmet"} { puts [check::unmet_text]; exit 0 }
    if {![llength $argv]} { puts stderr "usage: tclsh tcl/check.tcl RESULTS.tcl ... | -unmet"; exit 2 }
    if {[catch {check::run $argv} res]} { puts "check error: $res"; exit 1 }
    lassign $res text fails
    puts $text
    puts [check::unmet_text]
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "check = fail ([llength $fails])"
        exit 1
    }
    puts "check = pass"
}
