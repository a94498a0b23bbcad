# bench.test - the SC gain-of-4 bench and its driver.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench sc_gain.spice]

test bench-1 {set points are written per corner, negative temperatures in parentheses} -body {
    set d [bench::deck $BENCH {27 -40} {1.5 1.35}]
    regexp -all -line -inline {^compose .*$} $d
} -result {{compose temps_c values (27) (-40)} {compose vdds_v values (1.5) (1.35)}}

test bench-2 {a bench without its set-point lines is refused} -body {
    set f [file join [runfolder bench2] nocompose.spice]
    set fh [open $f w]; puts $fh "* no control\n.end"; close $fh
    bench::deck $f 27 1.5
} -returnCodes error -match glob -result {*want exactly one*}

test bench-3 {the driver reads name = value lines per set point} -body {
    set r [lindex [bench::parse [file join $ROOT tests fixtures sc_gain_tt.txt]] 0]
    list [dict get $r temp_c] [dict get $r vdd_v] \
        [expr {[dict get $r figures supply_current_ua] > 0}] \
        [dict exists $r figures gain_error_pct] [dict exists $r figures settle_0p1pct_ns]
} -result {27 1.5 1 1 1}

test bench-4 {every CI corner is one ngspice run; all figures, supply read back} -body {
    kit_or_fail
    lassign [bench::run -dut [file join $ROOT cells ota.spice] -run [runfolder bench4] -view sch] records secs
    set out {}
    foreach r $records {
        lappend out [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v] \
            [expr {abs([dict get $r figures vdd_applied_v] - [dict get $r vdd_v]) < 1e-3}]
    }
    set out
} -result {tt 27 1.5 1 ss -40 1.35 1 ff 125 1.65 1}

test bench-5 {schematic figures held against the table: pass with the unmet list} -body {
    kit_or_fail
    spec::load
    lassign [check::run [list [file join $ROOT runs test_bench4 results.tcl]]] text fails v
    list $fails [dict get [dict get $v supply_current_ua] status] \
        [dict get [dict get $v gain_error_pct] status] [dict get [dict get $v settle_0p1pct_ns] status]
} -result {{} met met miss}

test bench-6 {an empty OTA cell fails the check: the check can fail} -body {
    kit_or_fail
    spec::load
    set d [runfolder bench6]
    set fh [open $d/empty.spice w]; puts $fh ".subckt ota inp inn outp outn vcmfb ibias vdd vss\n.ends ota"; close $fh
    catch {bench::run -dut $d/empty.spice -run $d/run -only tt}
    if {![file exists $d/run/results.tcl]} { return "driver refused the empty cell" }
    lassign [check::run [list $d/run/results.tcl]] text fails
    expr {[lsearch -glob $fails "gain_error_pct: MISS*"] >= 0}
} -match regexp -result {^(1|driver refused the empty cell)$}

cleanupTests
