#!/usr/bin/env tclsh
# lvs.tcl -- LVS sign-off of cell ota.
#   tclsh signoff/lvs.tcl RUN_DIR REF_NETLIST
# Extracts RUN_DIR/ota.mag with Magic (signoff/lvs_extract.tcl) into
# RUN_DIR/ota_lvs.spice, compares it with the subckt ota of REF_NETLIST using
# netgen and the sky130A setup, and reads the verdict from the report and the
# JSON (netgen exits 0 even when LVS fails).  Pass only if:
#   report: "Final result: Circuits match uniquely." and no
#           "Property errors were found."
#   JSON, last entry (top cell): empty badnets and badelements, no
#           properties, equal device counts, equal net counts, equal pin sets.
# Prints "lvs = match" or "lvs = mismatch" plus one "reason: ..." line per
# failed check, writes the same to RUN_DIR/lvs.txt, exits 1 on mismatch or
# tool failure.

package require json

set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh lvs.tcl RUN_DIR REF_NETLIST"; exit 2
}
set run  [file normalize [lindex $argv 0]]
set ref  [file normalize [lindex $argv 1]]
set cell ota
source [file join $here .. tcl kit.tcl]
if {[llength [set miss [kit::missing]]]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
set pdk  $env(PDK_ROOT)
set rc    $pdk/sky130A/libs.tech/magic/sky130A.magicrc
set setup $pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl

set reasons {}
proc done {} {
    global reasons run
    set v [expr {[llength $reasons] ? "mismatch" : "match"}]
    set out [list "lvs = $v"]
    foreach r $reasons { lappend out "reason: $r" }
    puts [join $out \n]
    if {[file isdirectory $run]} {
        set fh [open $run/lvs.txt w]; puts $fh [join $out \n]; close $fh
    }
    exit [expr {$v eq "match" ? 0 : 1}]
}

foreach f [list $run/$cell.mag $ref $rc $setup] {
    if {![file exists $f]} { lappend reasons "missing $f" }
}
if {[llength $reasons]} done
set fh [open $ref]; set reftxt [read $fh]; close $fh
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $reftxt]} {
    lappend reasons "$ref has no .subckt $cell"; done
}

# ---- extraction
set lay $run/${cell}_lvs.spice
file delete -force $lay
set env(LVS_RUN_DIR) $run
set env(LVS_CELL) $cell
set t0 [clock milliseconds]
set st [catch {exec magic -dnull -noconsole -rcfile $rc $here/lvs_extract.tcl \
               <@ [open /dev/null] >& $run/lvs_extract.log} err]
puts stderr [format "extraction: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
if {$st} { lappend reasons "magic extraction failed ($err), see lvs_extract.log"; done }
if {![file exists $lay] || [file size $lay] == 0} {
    lappend reasons "magic wrote no $lay, see lvs_extract.log"; done
}

# ---- netgen
set rpt  $run/lvs.out
set jsn  $run/lvs.json
file delete -force $rpt $jsn
set t0 [clock milliseconds]
set st [catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $setup $rpt -json \
               <@ [open /dev/null] >& $run/netgen.log} err]
puts stderr [format "netgen: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
if {$st} { lappend reasons "netgen failed ($err), see netgen.log" }
if {![file exists $rpt] || ![file exists $jsn]} {
    lappend reasons "netgen wrote no report/json, see netgen.log"; done
}

# ---- verdict from the report
set fh [open $rpt]; set report [read $fh]; close $fh
if {![string match "*Final result: Circuits match uniquely.*" $report]} {
    set fr "no final result"
    regexp -line {Final result:.*$} $report fr
    lappend reasons "report: $fr"
}
if {[string match "*Property errors were found.*" $report]} {
    lappend reasons "report: Property errors were found."
}

# ---- verdict from the JSON (last entry is the top cell)
set fh [open $jsn]; set jtxt [read $fh]; close $fh
if {[catch {set js [::json::json2dict $jtxt]} err] || ![llength $js]} {
    lappend reasons "json unreadable"; done
}
set top [lindex $js end]
if {[dict exists $top name] && [lindex [dict get $top name] 0] ne $cell} {
    lappend reasons "json: last entry is [dict get $top name], not $cell"
}
foreach k {badnets badelements} {
    if {![dict exists $top $k]} {
        lappend reasons "json: no $k entry"
    } elseif {[llength [dict get $top $k]]} {
        lappend reasons "json: $k = [dict get $top $k]"
    }
}
if {[dict exists $top properties] && [llength [dict get $top properties]]} {
    lappend reasons "json: property mismatches: [dict get $top properties]"
}
proc devcount {l} {
    set d [dict create]
    foreach e $l { dict incr d [lindex $e 0] [lindex $e 1] }
    return [lsort -stride 2 -index 0 $d]
}
if {![dict exists $top devices] || ![dict exists $top nets] || ![dict exists $top pins]} {
    lappend reasons "json: devices/nets/pins missing"
} else {
    lassign [dict get $top devices] d1 d2
    set c1 [devcount $d1]; set c2 [devcount $d2]
    if {$c1 ne $c2} { lappend reasons "devices: layout {$c1} vs reference {$c2}" }
    lassign [dict get $top nets] n1 n2
    if {$n1 != $n2} { lappend reasons "nets: layout $n1 vs reference $n2" }
    lassign [dict get $top pins] p1 p2
    if {[lsort $p1] ne [lsort $p2]} {
        lappend reasons "pins: layout {[lsort $p1]} vs reference {[lsort $p2]}"
    }
    set ndev 0; foreach {k v} $c1 { incr ndev $v }
    puts stderr "layout: $ndev devices ($c1), $n1 nets, pins [lsort $p1]"
}
done
