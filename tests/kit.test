# kit.test - the kit and every tool are here; the kit check can fail.
source [file join [file dirname [info script]] common.tcl]

test kit-1 {the process kit and every tool of the flow are present} -body {
    kit_or_fail
    kit::pdk
} -match glob -result */sky130A

test kit-2 {an unknown kit is reported as nokit and fails} -body {
    lassign [run_script [file join $::ROOT tcl kit.tcl]] st0 out0
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    lassign [run_script [file join $::ROOT tcl kit.tcl]] st out
    set ::env(PDK_ROOT) $saved
    list $st0 $st [string match "nokit: *sky130A*" $out]
} -result {0 1 1}

test kit-3 {the core count comes from nproc, not from OMP_NUM_THREADS} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[kit::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -result 1

cleanupTests
