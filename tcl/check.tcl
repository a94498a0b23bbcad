# check.tcl - hold figures files against the specification table.
#
#   tclsh tcl/check.tcl FIGURES.csv ?FIGURES.csv ...?   verdict per row; exit 1
#                                                        on any CI failure
#   tclsh tcl/check.tcl -runs DIR                        the same on every plan's
#                                                        DIR/<plan>/figures.csv
#   tclsh tcl/check.tcl -form ci ...                     coverage of the short
#                                                        form (each plan's ci set)
#   tclsh tcl/check.tcl -unmet                           print the unmet list (rows
#                                                        and unbuilt items); exit 1
#                                                        when the map of deliverables
#                                                        fails against the specification
#
# Rules: the files together must cover every plan of spec/spec.tcl (each
# view, each point of its corner set, every Monte Carlo seed 1..M, every
# figure the bench owes; every cell a number: spec::coverage). Per row the
# worst case is taken: the max of a max row, the min of a min row, over
# every point, plus the Monte Carlo statistics the row names (spec::verdicts).
# A binding miss not in spec/unmet.tcl fails; a listed row now met fails
# (stale list); a listed row whose named point no longer misses, or whose
# named worst is 25 % (1.94 dB) off the measured one, fails (spec::gate).
# Stretch rows are printed and gate nothing.

# sourced twice is sourced once
if {[info commands check::run] ne ""} return

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]

namespace eval check {}

# The ONE unmet list: the binding rows that miss (spec/unmet.tcl), then
# every deliverable of the specification not yet built (spec/deliverables.tcl),
# with its release and what the specification counts as built (DOC:
# spec::document), then what stands in the way of the release.
proc check::unmet_text {doc} {
    set rows [spec::unmet_rows]
    set items [spec::unbuilt]
    set lines [list "unmet list: [llength $rows] binding row(s) that miss (spec/unmet.tcl), [llength $items] item(s) not built (spec/deliverables.tcl); empty only when all are met and built"]
    foreach r $rows {
        set w [spec::unmet_get $r worst]
        set ws [expr {$w eq "none" ? "not measured" : "worst [spec::fmt $w] [spec::field $r unit] at [spec::unmet_get $r at]"}]
        set why [regsub -all {\s+} [string trim [spec::unmet_get $r why]] " "]
        set n [llength [spec::unmet_get $r attempts]]
        set reach [expr {[spec::out_of_reach $r] ? " [out of reach: analysis and $n attempts]" : ($n ? " [$n attempt(s) recorded]" : "")}]
        lappend lines [format "  %-18s %-14s %s%s: %s" $r [spec::limit_text $r] $ws $reach $why]
        foreach a [spec::unmet_get $r attempts] {
            lappend lines [format "  %-18s   attempt: %s -> %s %s" "" [regsub -all {\s+} [string trim [dict get $a changed]] " "] [spec::fmt [dict get $a reached]] [spec::field $r unit]]
        }
    }
    set what [dict create]
    foreach d [dict get $doc deliverables] { dict set what [lindex $d 0] [lindex $d 2] }
    foreach id $items {
        set b [spec::deliverable $id]
        set w [expr {[dict exists $what $id] ? [dict get $what $id] : "(not in the specification)"}]
        lappend lines [format "  %-26s release %s  %s; not built: %s" $id [dict get $b release] $w [dict get $b missing]]
    }
    lappend lines "release [spec::release]: [release_verdict]"
    return [join $lines \n]
}

# "not released: N rows unmet, M items unbuilt" (rows not out of reach,
# items of this release or an earlier one), or "releasable"
proc check::release_verdict {} {
    lassign [spec::release_blockers] rows items
    if {![llength $rows] && ![llength $items]} { return "releasable" }
    return "not released: [llength $rows] rows unmet, [llength $items] items unbuilt"
}

# Returns {text failures verdicts}. A file that cannot be read (bad header,
# a non-number) is a failure, never skipped.
proc check::run {files} {
    set records {}; set fails {}
    foreach f $files {
        if {![file readable $f]} { lappend fails "no figures file $f"; continue }
        if {[catch {spec::figures_read $f} recs]} { lappend fails $recs; continue }
        lappend records {*}$recs
    }
    lappend fails {*}[spec::coverage $records]
    set v [spec::verdicts $records]
    set lines [list [format "%-18s %-8s %-12s %-14s %-14s %s" row kind status limit worst "where (worst)"]]
    foreach row [spec::rows] {
        set d [dict get $v $row]
        set st [dict get $d status]
        if {$st eq "unmeasured"} { set st "not measured" }
        if {$st eq "met" && [spec::field $row dir] eq "none"} { set st "measured" }
        if {$st eq "miss"} { set st "MISS [dict get $d misses]/[dict get $d n]" }
        set listed [expr {[spec::is_unmet_listed $row] ? " (unmet list)" : ""}]
        set w [dict get $d worst]
        lappend lines [format "%-18s %-8s %-12s %-14s %-14s %s%s" $row [spec::field $row kind] \
            $st [spec::limit_text $row] \
            "[spec::fmt $w] [expr {$w eq "" ? "" : [spec::field $row unit]}]" \
            [dict get $d where] $listed]
    }
    # a waveform that did not settle is a miss with its residual, said so
    set nmc 0
    foreach r $records {
        if {![dict exists $r figures settled] || [dict get $r figures settled] != 0} continue
        if {[dict get $r seed] > 0} { incr nmc; continue }
        set res [expr {[dict exists $r figures settle_residual_pct] ? [spec::fmt [dict get $r figures settle_residual_pct]] : "?"}]
        lappend lines "  not settled: [spec::pointname $r]: still moving by $res % of its step in the flat window"
    }
    if {$nmc} { lappend lines "  not settled: $nmc Monte Carlo samples" }
    lappend fails {*}[spec::gate $v]
    return [list [join $lines \n] $fails $v]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spec::load} err]} { puts "spec table error: $err"; exit 1 }
    if {$argv eq "-unmet"} {
        # the list, and the map of deliverables held against the specification
        if {[catch {spec::document} doc]} { puts "specification error: $doc"; exit 1 }
        puts [check::unmet_text $doc]
        set f [spec::deliverables_gate $doc]
        foreach x $f { puts "FAIL $x" }
        exit [expr {[llength $f] > 0}]
    }
    if {[lindex $argv 0] eq "-form"} { set argv [lassign $argv - f]; spec::set_form $f }
    if {[lindex $argv 0] eq "-runs" && [llength $argv] == 2} { set argv [spec::plan_files [lindex $argv 1]] }
    if {![llength $argv]} { puts stderr "usage: tclsh tcl/check.tcl FIGURES.csv ... | -runs DIR | -unmet"; exit 2 }
    lassign [check::run $argv] text fails
    puts $text
    if {[catch {spec::document} doc]} { puts "specification error: $doc"; exit 1 }
    puts [check::unmet_text $doc]
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "check = fail ([llength $fails])"
        exit 1
    }
    puts "check = pass"
}
