# report.tcl - the sign-off report of the column, from measured files.
#
#   tclsh tcl/report.tcl RUNS_DIR ?-form ci?
#   (-form ci: the short form CI runs, each plan at its ci corner set)
# Reads RUNS/drc/drc.txt, RUNS/lvs/lvs.txt, RUNS/pex/pex.txt, the figures
# of every plan of spec/spec.tcl (RUNS/<plan>/figures.csv: each bench on the
# schematic at 45 points, extracted at the quick set, Monte Carlo), and the
# layout size; prints DRC counts, the LVS verdict, every row's worst value
# and point per view, the 45-point table of every row, the loop gain per
# point, the extracted and Monte Carlo tables, the check and the unmet
# list; writes RUNS/signoff.txt. The last line is
#   signoff = pass                          every check passes, unmet list empty (or
#                                           only rows out of reach, with their
#                                           analysis and three attempts)
#   signoff = not released: N rows unmet, M items unbuilt
#                                           every check passes; N listed rows not
#                                           shown out of reach, M deliverables of
#                                           this release not built (exit 2)
#   signoff = FAIL (...)                    a step or a check failed (exit 1)

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here check.tcl]
source [file join $here bench.tcl]

namespace eval report {}

# records of one view and bench: nominal (seed 0) or mc (seed > 0)
proc report::pick {records view bench which} {
    lmap r $records {
        expr {[dict get $r view] eq $view && [dict get $r bench] eq $bench
              && (($which eq "mc") == ([dict get $r seed] > 0)) ? $r : [continue]}
    }
}

# One row over a full corner set: a line per corner and temperature, a
# column per supply; * marks a miss.
proc report::grid {records row} {
    set vdds [lsort -real -unique [lmap r $records {dict get $r vdd_v}]]
    set hdr [format "%-6s %6s" corner temp_C]
    foreach v $vdds { append hdr [format " %12s" "${v} V"] }
    set lines [list $hdr]
    set seen {}
    foreach r $records {
        set key [list [dict get $r corner] [dict get $r temp_c]]
        if {$key in $seen} continue
        lappend seen $key
        set l [format "%-6s %6s" {*}$key]
        foreach v $vdds {
            set cell -
            foreach q $records {
                if {[dict get $q corner] eq [lindex $key 0] && [dict get $q temp_c] == [lindex $key 1]
                    && [dict get $q vdd_v] == $v && [dict exists $q figures $row]} {
                    set x [dict get $q figures $row]
                    set cell "[spec::fmt $x][expr {[spec::meets $row $x] ? "" : "*"}]"
                }
            }
            append l [format " %12s" $cell]
        }
        lappend lines $l
    }
    return [join $lines \n]
}

# Every row: its worst value and point on the schematic (nominal points),
# the extracted view and the Monte Carlo statistics, each taken alone.
proc report::rows {records {pitch ""}} {
    set parts [dict create sch [pick_view $records sch 0] pex [pick_view $records pex 0] mc [pick_view $records sch 1]]
    set v [dict create]
    dict for {k recs} $parts { dict set v $k [spec::verdicts $recs] }
    set lines [list "every row, worst value and point: schematic 45 points | extracted, quick set | Monte Carlo"]
    lappend lines [format "%-18s %-8s %-16s %-34s %-34s %s" row kind limit schematic extracted "Monte Carlo"]
    foreach row [spec::rows] {
        set cells {}
        foreach k {sch pex mc} {
            set d [dict get $v $k $row]
            if {$row eq "column_pitch_um" && $k eq "pex" && $pitch ne ""} { lappend cells $pitch; continue }
            if {[dict get $d status] eq "unmeasured"} { lappend cells -; continue }
            set w [dict get $d worst]
            set mark [expr {[dict get $d status] eq "miss" && [spec::field $row dir] ne "none" ? " MISS" : ""}]
            lappend cells "[spec::fmt $w] [spec::field $row unit]$mark @ [dict get $d at]"
        }
        lappend lines [format "%-18s %-8s %-16s %-34s %-34s %s" $row [spec::field $row kind]             [spec::limit_text $row] {*}$cells]
    }
    return [join $lines \n]
}
proc report::pick_view {records view mc} {
    lmap r $records {
        expr {[dict get $r view] eq $view && (([dict get $r seed] > 0) == $mc) ? $r : [continue]}
    }
}

proc keyval {f} {
    set d [dict create]
    foreach line [split [spec::slurp $f] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# The steps' files: one line per step (DRC, LVS, PEX) and the list of the
# steps that fail; a step fails on a missing file or key too.  DRC fails on
# either deck's count alone.  Returns {lines bad}.
proc report::steps {runs} {
    set out {}; set bad {}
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
    return [list $out $bad]
}

# sourced (by a test), only the procs above
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

set runs [file normalize [lindex $argv 0]]
set report $runs/signoff.txt
# never leave an old report behind
file delete -force $report
spec::load
if {[lindex $argv 1] eq "-form"} { spec::set_form [lindex $argv 2] }
set out {}; set bad {}
lappend out "eddy-readout sign-off: cell ota ([clock format [clock seconds] -format %Y-%m-%d]; form [spec::form]: [expr {[spec::form] eq "ci" ? "the short form CI runs, each plan at its ci corner set" : "every plan at its corner set"}])"
lappend out ""
lassign [report::steps $runs] steplines bad
lappend out {*}$steplines
# the layout's width stands for the column pitch (stretch row, printed)
set pitch ""
if {[file exists $runs/layout/ota_size.txt]} {
    set sz [keyval $runs/layout/ota_size.txt]
    lappend out "LAYOUT cell [dict get $sz cell_width_um] um x [dict get $sz cell_height_um] um; column_pitch_um (stretch) = [dict get $sz cell_width_um]"
    set pitch "[dict get $sz cell_width_um] um (the OTA cell's width, layout)"
}
lappend out ""
# every plan's figures; a plan missing is said here and fails in the check
set files [spec::plan_files $runs]
set all {}
foreach p [spec::plans] {
    set f [file join $runs $p figures.csv]
    if {![file exists $f]} { lappend out "plan $p: missing $p/figures.csv"; continue }
    if {[catch {spec::figures_read $f} recs]} { lappend out "plan $p: $recs"; continue }
    lappend all {*}$recs
}
lappend out [report::rows $all $pitch]
lappend out ""
foreach row [spec::rows] {
    foreach b [spec::field $row bench] {
        set recs [report::pick $all sch $b 0]
        if {![llength $recs] || ![dict exists [lindex $recs 0] figures $row]} continue
        lappend out "$row, bench $b, schematic, [llength $recs] points ([spec::limit_text $row]; * = miss):"
        lappend out [report::grid $recs $row]
        lappend out ""
    }
}
set nz [report::pick $all sch noise 0]
if {[llength $nz]} {
    lappend out "noise after CDS and its parts (bench noise, schematic; uVrms at the input): amplify-phase sample, reset sample (all of it, and the switches' kT/C alone), the hand kT/C sqrt(2kT(Cs+Cf))/Cs beside the simulated one:"
    lappend out [bench::table $nz {noise_in_uvrms noise_ota_in_uvrms noise_rst_in_uvrms noise_ktc_in_uvrms noise_ktc_hand_uvrms trn_en_nv}]
    lappend out ""
}
set lg [report::pick $all sch loopgain 0]
if {[llength $lg]} {
    lappend out "loop gain of the closed CDS loop, amplify phase (bench loopgain, schematic):"
    lappend out [bench::table $lg {lg_dm_dc_db lg_dm_ugf_khz lg_dm_pm_deg lg_dm_gm_db lg_cm_dc_db lg_cm_ugf_khz lg_cm_pm_deg lg_cm_gm_db}]
    lappend out ""
}
foreach p [spec::plan_select @pex] {
    set pl [spec::plan $p]
    set recs [report::pick $all pex [dict get $pl bench] 0]
    if {![llength $recs]} continue
    lappend out "extracted (RC), bench [dict get $pl bench], corner set [dict get $pl set]:"
    lappend out [bench::table $recs]
    lappend out ""
}
foreach p [spec::plan_select @mc] {
    set pl [spec::plan $p]
    set recs [report::pick $all sch [dict get $pl bench] mc]
    if {![llength $recs]} continue
    lappend out "Monte Carlo, bench [dict get $pl bench] (mean and sigma per point):"
    lappend out [bench::table $recs]
    lappend out ""
}
lassign [check::run $files] text fails
lappend out $text
lappend out ""
# the unmet list: rows and unbuilt items, the map held against the specification
if {[catch {spec::document} doc]} {
    lappend fails "specification: $doc"
} else {
    lappend out [check::unmet_text $doc]
    lappend fails {*}[spec::deliverables_gate $doc]
}
foreach f $fails { lappend out "FAIL $f" }
set verdict [check::release_verdict]
if {[llength $fails] || [llength $bad]} {
    lappend out "signoff = FAIL ([join [concat $bad $fails] {; }])"
    set rc 1
} elseif {$verdict ne "releasable"} {
    lappend out "signoff = $verdict"
    set rc 2
} else {
    # every row met, or out of reach with its analysis and three attempts
    set oor [llength [spec::unmet_rows]]
    lappend out [expr {$oor ? "signoff = pass ($oor rows out of reach, listed with their analysis and attempts)" : "signoff = pass"}]
    set rc 0
}
set text [join $out \n]
puts $text
set fh [open $report w]; puts $fh $text; close $fh
exit $rc
