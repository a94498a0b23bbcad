#!/usr/bin/env tclsh
# lvs.tcl -- LVS sign-off of cell ota.
#   tclsh signoff/lvs.tcl RUN_DIR REF_NETLIST
# Extracts RUN_DIR/ota.mag with Magic (signoff/lvs_extract.tcl) into
# RUN_DIR/ota_lvs.spice, compares it with the subckt ota of REF_NETLIST using
# netgen and the sky130A setup, and reads the verdict from the report and the
# JSON (netgen exits 0 even when LVS fails) with lvs::verdict of
# signoff/lvs_verdict.tcl.  Pass only if:
#   report: "Final result: Circuits match uniquely." and no
#           "Property errors were found."
#   JSON, last entry (top cell): empty badnets and badelements, no
#           properties, equal device counts, equal net counts, equal pin sets
#           (and no unmatched row in the report's pin table).
# Prints "lvs = match" or "lvs = mismatch" plus one "reason: ..." line per
# failed check, writes the same to RUN_DIR/lvs.txt, exits 1 on mismatch or
# tool failure.

set here [file dirname [file normalize [info script]]]
source [file join $here lvs_verdict.tcl]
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

# ---- verdict from the report and the JSON (signoff/lvs_verdict.tcl)
set fh [open $rpt]; set report [read $fh]; close $fh
set fh [open $jsn]; set jtxt [read $fh]; close $fh
lappend reasons {*}[lvs::verdict $report $jtxt $cell]
if {[set s [lvs::summary $jtxt]] ne ""} { puts stderr $s }
done
