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

test kit-4 {a Tcl package the tests load, missing, is reported as nokit} -body {
    set saved $kit::packages
    lappend kit::packages nokit_pkg
    set m [kit::missing]
    set kit::packages $saved
    lsearch -inline -glob $m *nokit_pkg*
} -result {Tcl package nokit_pkg (tcllib) not found by tclsh}

test kit-5 {a tool of the tests (xschem) missing from PATH is reported as nokit and fails make kit} -body {
    set d [runfolder kit5]
    # a PATH with every tool but xschem
    foreach t [concat $kit::tools tclsh sh env nproc] {
        if {$t eq "xschem"} continue
        file link -symbolic $d/$t [auto_execok $t]
    }
    set saved $::env(PATH)
    set ::env(PATH) $d
    lassign [run_script [file join $::ROOT tcl kit.tcl]] st out
    set ::env(PATH) $saved
    list $st $out
} -result {1 {nokit: tool xschem not on PATH}}

test kit-3 {the core count comes from nproc, not from OMP_NUM_THREADS} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[kit::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -result 1

cleanupTests
