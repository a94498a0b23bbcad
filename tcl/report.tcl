# report.tcl - the sign-off report of the column, from measured files.
#
#   tclsh tcl/report.tcl RUNS_DIR
# Reads RUNS/drc/drc.txt, RUNS/lvs/lvs.txt, RUNS/pex/pex.txt, the figures
# RUNS/sweep (schematic, 45 points), RUNS/pex_sweep (extracted, quick set)
# and RUNS/mc (Monte Carlo), and the layout size; prints DRC counts, the
# LVS verdict, every point beside the limits, the check and the unmet list;
# writes RUNS/signoff.txt. The last line is
#   signoff = pass                          every check passes, unmet list empty
#   signoff = not released: N rows unmet    every check passes, N rows listed (exit 2)
#   signoff = FAIL (...)                    a step or a check failed (exit 1)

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
set report $runs/signoff.txt
# never leave an old report behind
file delete -force $report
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
        dict set d $k $v
    }
    lappend out [format "%-4s %s" $step [join $parts {, }]]
    if {$step eq "DRC" && ([dict get $d drc_magic_errors] ne "0" || [dict get $d drc_klayout_errors] ne "0")} {
        lappend bad "DRC errors"
    }
    if {$step eq "LVS" && [dict get $d lvs] ne "match"} {
        lappend bad "LVS mismatch"
        foreach line [split [spec::slurp $runs/$f] \n] { if {[string match reason:* $line]} { lappend out "     $line" } }
    }
    if {$step eq "PEX" && [dict get $d pex] ni {rc c}} { lappend bad "PEX failed" }
}
# the layout's width stands for the column pitch (stretch row, printed)
if {[file exists $runs/layout/ota_size.txt]} {
    set sz [keyval $runs/layout/ota_size.txt]
    lappend out "LAYOUT cell [dict get $sz cell_width_um] um x [dict get $sz cell_height_um] um; column_pitch_um (stretch) = [dict get $sz cell_width_um]"
}
lappend out ""
set files {}
foreach {f what} {sweep/figures.csv "schematic, corner set full"
                  pex_sweep/figures.csv "extracted (RC), corner set quick"
                  mc/figures.csv "Monte Carlo (mean and sigma per point)"} {
    lappend files $runs/$f
    if {![file exists $runs/$f]} { lappend out "$what: missing $f"; continue }
    if {[catch {spec::figures_read $runs/$f} recs]} { lappend out "$what: $recs"; continue }
    lappend out "$what ($f):"
    lappend out [bench::table $recs]
    lappend out ""
}
lassign [check::run $files] text fails
lappend out $text
lappend out ""
lappend out [check::unmet_text]
foreach f $fails { lappend out "FAIL $f" }
set nun [llength [spec::unmet_rows]]
if {[llength $fails] || [llength $bad]} {
    lappend out "signoff = FAIL ([join [concat $bad $fails] {; }])"
    set rc 1
} elseif {$nun} {
    lappend out "signoff = not released: $nun rows unmet"
    set rc 2
} else {
    lappend out "signoff = pass"
    set rc 0
}
set text [join $out \n]
puts $text
set fh [open $report w]; puts $fh $text; close $fh
exit $rc
