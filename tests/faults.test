# faults.test - planted faults in scratch copies; each must be caught by
# the right check (tcl/faults.tcl plants them).
source [file join [file dirname [info script]] common.tcl]
source [file join $ROOT tcl faults.tcl]

set FR [file join $ROOT runs test_faults]
proc views {} {
    set out {}
    foreach f {layout/ota.tcl cells/ota.spice} {
        set fh [open [file join $::ROOT $f] rb]; lappend out [read $fh]; close $fh
    }
    return $out
}
set BEFORE [views]

test faults-1 {metal spacing cut in layout/ota.tcl: DRC fails on both decks} -body {
    kit_or_fail
    set r [faults::plant_spacing $FR/spacing]
    list [dict get $r caught] [dict get $r detail]
} -match glob -result {1 {drc exit 1, magic * klayout *}}

test faults-2 {net gpa opened in layout/ota.tcl: LVS fails} -body {
    kit_or_fail
    dict get [faults::plant_open $FR/open] caught
} -result 1

test faults-3 {reference diode XMB0 at quarter width in cells/ota.spice: LVS fails and the check flags supply current} -body {
    kit_or_fail
    spec::load
    set r [faults::plant_size $FR/size]
    list [dict get $r caught] [dict get $r detail]
} -match glob -result {1 {lvs exit 1, lvs = mismatch; check flags supply_current_ua: 1 (worst *)}}

test faults-4 {a fault edit that matches nothing is an error, never a pass} -body {
    faults::edit_line "a\nb\n" {^no such line} ""
} -returnCodes error -match glob -result {*matched 0 lines*}

test faults-5 {the scratch copies leave the real views untouched} -body {
    expr {[views] eq $BEFORE}
} -result 1

cleanupTests
