# lvs_verdict.tcl -- the LVS verdict from netgen's report and JSON
# (netgen exits 0 even when LVS fails, so the files are the verdict).
#
#   lvs::verdict REPORT_TEXT JSON_TEXT CELL
# returns the list of reasons, one per failed term; empty = match.  Terms:
#   report: "Final result: Circuits match uniquely." present
#   report: "Property errors were found." absent
#   JSON, last entry (top cell): empty badnets, empty badelements, no
#         properties, equal device counts per type, equal net counts,
#         equal pin sets (and no unmatched row in the report's pin table).
# Each term is one `lappend reasons` line of its own, so that a test can
# take any one of them out of a scratch copy and show what only it catches.

package require json

namespace eval lvs {}

# device type -> count, summed and sorted, from netgen's {{type n} ...}
proc lvs::devcount {l} {
    set d [dict create]
    foreach e $l { dict incr d [lindex $e 0] [lindex $e 1] }
    return [lsort -stride 2 -index 0 $d]
}

# rows of the top cell's pin table that netgen left unmatched.  A pin of
# the first circuit that connects to nothing is left out of the JSON and
# the final result still says "match uniquely"; only this table shows it.
proc lvs::unmatched_pins {report} {
    set at [string last "Subcircuit pins:" $report]
    if {$at < 0} { return {} }
    set rows {}
    set dashes 0
    foreach line [split [string range $report $at end] \n] {
        if {[string match ----* $line]} {
            # the table is closed by its second rule line
            if {[incr dashes] == 2} break
            continue
        }
        if {$dashes == 1 && [regexp {\(no matching pin\)|\(no pin|\*\*Mismatch\*\*} $line]} {
            lappend rows [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return $rows
}

proc lvs::verdict {report jtxt cell} {
    set reasons {}
    # ---- the report
    if {![string match "*Final result: Circuits match uniquely.*" $report]} {
        set fr "no final result"
        regexp -line {Final result:.*$} $report fr
        lappend reasons "report: $fr"
    }
    if {[string match "*Property errors were found.*" $report]} {
        lappend reasons "report: Property errors were found."
    }
    # ---- the JSON, last entry = top cell
    if {[catch {set js [::json::json2dict $jtxt]}] || ![llength $js]} {
        lappend reasons "json unreadable"
        return $reasons
    }
    set top [lindex $js end]
    if {[dict exists $top name] && [lindex [dict get $top name] 0] ne $cell} {
        lappend reasons "json: last entry is [dict get $top name], not $cell"
    }
    foreach k {badnets badelements} {
        if {![dict exists $top $k]} { lappend reasons "json: no $k entry" }
    }
    if {[dict exists $top badnets] && [llength [dict get $top badnets]]} {
        lappend reasons "json: badnets = [dict get $top badnets]"
    }
    if {[dict exists $top badelements] && [llength [dict get $top badelements]]} {
        lappend reasons "json: badelements = [dict get $top badelements]"
    }
    if {[dict exists $top properties] && [llength [dict get $top properties]]} {
        lappend reasons "json: property mismatches: [dict get $top properties]"
    }
    # pins: the JSON's two lists, and the report's pin table (see above)
    set pinerr {}
    if {![dict exists $top devices] || ![dict exists $top nets] || ![dict exists $top pins]} {
        lappend reasons "json: devices/nets/pins missing"
    } else {
        lassign [dict get $top devices] d1 d2
        set c1 [devcount $d1]; set c2 [devcount $d2]
        if {$c1 ne $c2} {
            lappend reasons "devices: layout {$c1} vs reference {$c2}"
        }
        lassign [dict get $top nets] n1 n2
        if {$n1 != $n2} {
            lappend reasons "nets: layout $n1 vs reference $n2"
        }
        lassign [dict get $top pins] p1 p2
        if {[lsort $p1] ne [lsort $p2]} {
            lappend pinerr "layout {[lsort $p1]} vs reference {[lsort $p2]}"
        }
    }
    foreach row [unmatched_pins $report] {
        lappend pinerr "report pin table: $row"
    }
    if {[llength $pinerr]} { lappend reasons "pins: [join $pinerr {; }]" }
    return $reasons
}

# one line for the log: devices, nets and pins of the layout (first circuit)
proc lvs::summary {jtxt} {
    if {[catch {
        set top [lindex [::json::json2dict $jtxt] end]
        set c1 [devcount [lindex [dict get $top devices] 0]]
        set n1 [lindex [dict get $top nets] 0]
        set p1 [lsort [lindex [dict get $top pins] 0]]
    }]} { return "" }
    set ndev 0; foreach {k v} $c1 { incr ndev $v }
    return "layout: $ndev devices ($c1), $n1 nets, pins $p1"
}
