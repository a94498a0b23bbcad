# report.tcl - the short sign-off report of the column, from measured files.
#
#   tclsh tcl/report.tcl RUNS_DIR
# Reads RUNS/drc/drc.txt, RUNS/lvs/lvs.txt, RUNS/pex/pex.txt and the bench
# results RUNS/sim/results.tcl (schematic) and RUNS/pex/sim/results.tcl
# (extracted); prints DRC counts, the LVS verdict and the figures of every
# corner beside their limits, then the check; writes RUNS/signoff.txt.
# Exit 1 when a step is missing, DRC or LVS failed, or the check fails.

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here check.tcl]
source [file join $here bench.tcl]

proc keyval {f} {
    set d [dict create]
    foreach line [split [spec::slurp $f] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

set runs [file normalize [lindex $argv 0]]
spec::load
set out {}; set bad {}
lappend out "eddy-readout sign-off: cell ota ([clock format [clock seconds] -format %Y-%m-%d])"
lappend out ""
foreach {step f keys} {
    DRC drc/drc.txt {drc_magic_errors drc_klayout_errors}
    LVS lvs/lvs.txt {lvs}
    PEX pex/pex.txt {pex pex_devices pex_caps pex_resistors}
} {
    if {![file exists $runs/$f]} {
        lappend out [format "%-4s not run (no %s)" $step $f]; lappend bad "$step not run"; continue
    }
    set d [keyval $runs/$f]
    set parts {}
    foreach k $keys {
        set v [expr {[dict exists $d $k] ? [dict get $d $k] : "missing"}]
        lappend parts "$k = $v"
    }
    lappend out [format "%-4s %s" $step [join $parts {, }]]
    if {$step eq "DRC" && ([dict get $d drc_magic_errors] ne "0" || [dict get $d drc_klayout_errors] ne "0")} {
        lappend bad "DRC errors"
    }
    if {$step eq "LVS" && [dict get $d lvs] ne "match"} {
        lappend bad "LVS mismatch"
        foreach line [split [spec::slurp $runs/$f] \n] { if {[string match reason:* $line]} { lappend out "     $line" } }
    }
}
lappend out ""
set files {}
foreach f {sim/results.tcl pex/sim/results.tcl} {
    if {[file exists $runs/$f]} { lappend files $runs/$f } else { lappend bad "no $f"; lappend out "missing $f" }
}
# the layout's width stands for the column pitch (stretch row, printed)
if {[file exists $runs/layout/ota_size.txt]} {
    set sz [keyval $runs/layout/ota_size.txt]
    set f $runs/layout/results.tcl
    spec::results_write $f [list [dict create view layout corner - temp_c - vdd_v - \
        figures [dict create column_pitch_um [dict get $sz cell_width_um]]]]
    lappend files $f
    lappend out "LAYOUT cell [dict get $sz cell_width_um] um x [dict get $sz cell_height_um] um"
    lappend out ""
}
set records {}
foreach f $files { lappend records {*}[spec::results_read $f] }

lappend out [bench::table [lsearch -all -inline -not -glob $records {view layout *}] [spec::bench_rows sc_gain]]
lappend out ""
lassign [check::run $files] text fails
lappend out $text
lappend out [check::unmet_text]
foreach f $fails { lappend out "FAIL $f" }
lappend out [expr {[llength $fails] || [llength $bad] ? "signoff = FAIL ([join [concat $bad $fails] {; }])" : "signoff = pass (figures held against the table; the unmet list above stands)"}]
set text [join $out \n]
puts $text
set fh [open $runs/signoff.txt w]; puts $fh $text; close $fh
exit [expr {[llength $fails] || [llength $bad]}]
