# signoff.test - layout, DRC on both decks, LVS, RC extraction and the
# bench re-run on the extracted netlist, held against the table.
source [file join [file dirname [info script]] common.tcl]

set SO [file join $ROOT signoff]

test signoff-1 {the layout script builds ota.mag and ota.gds in its run folder only} -body {
    kit_or_fail
    set d [runfolder signoff]
    lassign [run_script $SO/layout.tcl $d/layout] st out
    list $st [file exists $d/layout/ota.mag] [file exists $d/layout/ota.gds] \
        [llength [glob -nocomplain -directory [file join $ROOT layout] *.mag *.gds]]
} -result {0 1 1 0}

test signoff-2 {DRC: zero errors on Magic drc(full) and on KLayout sky130A_mr.drc} -body {
    kit_or_fail
    set d [file join $ROOT runs test_signoff]
    file mkdir $d/drc
    foreach f [glob $d/layout/*.mag $d/layout/ota.gds] { file copy -force $f $d/drc }
    lassign [run_script $SO/drc.tcl $d/drc] st out
    list $st [regexp -all -line -inline {^drc_\w+ = \S+} $out]
} -result {0 {{drc_magic_errors = 0} {drc_klayout_errors = 0}}}

test signoff-3 {LVS: unique match against cells/ota.spice, pins and sizes} -body {
    kit_or_fail
    set d [file join $ROOT runs test_signoff]
    file mkdir $d/lvs
    foreach f [glob $d/layout/*.mag] { file copy -force $f $d/lvs }
    lassign [run_script $SO/lvs.tcl $d/lvs [file join $ROOT cells ota.spice]] st out
    list $st [regexp -inline -line {^lvs = \S+} $out]
} -result {0 {{lvs = match}}}

test signoff-4 {PEX: RC extraction gives subckt ota with the schematic's pins} -body {
    kit_or_fail
    set d [file join $ROOT runs test_signoff]
    lassign [run_script $SO/pex.tcl $d/layout $d/pex] st out
    set fh [open $d/pex/ota_pex.spice]; set t [read $fh]; close $fh
    list $st [regexp -inline -line {^pex = \S+} $out] [regexp -inline -line {^\.subckt ota .*$} $t]
} -result {0 {{pex = rc}} {{.subckt ota inp inn outp outn vcmfb ibias vdd vss}}}

test signoff-5 {extracted figures at the three corners held against the table} -body {
    kit_or_fail
    spec::load
    set d [file join $ROOT runs test_signoff]
    lassign [bench::run -dut $d/pex/ota_pex.spice -run $d/pexsim -view pex] records
    lassign [check::run [list $d/pexsim/results.tcl]] text fails v
    list [llength $records] $fails
} -result {3 {}}

cleanupTests
