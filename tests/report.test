# report.test - the sign-off report's step gate (report::steps of
# tcl/report.tcl): DRC fails on either deck's count alone, on a missing
# key too; LVS on a mismatch; PEX on a failed extraction.  Each case is a
# tiny run folder with only drc/drc.txt, lvs/lvs.txt and pex/pex.txt, the
# clean ones with exactly one line edited, one count just past its limit
# of 0 while the rest pass.
source [file join [file dirname [info script]] common.tcl]
# sourced, report.tcl defines its procs and runs nothing
source [file join $ROOT tcl report.tcl]

# the three files as signoff/drc.tcl, lvs.tcl and pex.tcl write them, clean
set CLEAN {
    drc/drc.txt "drc_magic_errors = 0\ndrc_klayout_errors = 0\n"
    lvs/lvs.txt "lvs = match\n"
    pex/pex.txt "pex = rc\npex_devices = 33\npex_caps = 412\npex_resistors = 186\n"
}

# a fresh run folder with the clean files, FILE's one line matching RE
# replaced by SUB (an error unless exactly one line matches)
proc steps_folder {name {file ""} {re ""} {sub ""}} {
    set d [runfolder report_$name]
    foreach {f text} $::CLEAN {
        set text [subst -nocommands -novariables $text]
        if {$f eq $file} {
            set n [regexp -all -line -- $re $text]
            if {$n != 1} { error "edit of $f: $n lines match {$re}, want 1" }
            set text [regsub -line -- $re $text $sub]
        }
        file mkdir [file dirname $d/$f]
        spit $d/$f $text
    }
    return $d
}
proc bad_of {args} { lindex [report::steps [steps_folder {*}$args]] 1 }

test report-1 {all three clean, both DRC counts 0: no step fails, three lines} -body {
    lassign [report::steps [steps_folder clean]] lines bad
    list $bad [llength $lines] [lindex $lines 0]
} -result {{} 3 {DRC  drc_magic_errors = 0, drc_klayout_errors = 0}}

test report-2 {KLayout count 1, Magic 0: DRC fails} -body {
    bad_of drc_klayout drc/drc.txt {^drc_klayout_errors = 0$} {drc_klayout_errors = 1}
} -result {{DRC errors}}

test report-3 {Magic count 1, KLayout 0: DRC fails} -body {
    bad_of drc_magic drc/drc.txt {^drc_magic_errors = 0$} {drc_magic_errors = 1}
} -result {{DRC errors}}

test report-4 {a DRC key missing, the other 0: DRC fails, the key shown missing} -body {
    set out {}
    foreach k {drc_magic_errors drc_klayout_errors} {
        lassign [report::steps [steps_folder drc_no_$k drc/drc.txt "^$k = 0\n" ""]] lines bad
        lappend out $bad [string match "*$k = missing*" [lindex $lines 0]]
    }
    set out
} -result {{{DRC errors}} 1 {{DRC errors}} 1}

test report-5 {LVS mismatch: LVS fails, its reason printed under it} -body {
    lassign [report::steps [steps_folder lvs_mismatch lvs/lvs.txt {^lvs = match$} \
        "lvs = mismatch\nreason: nets: layout 26 vs reference 25"]] lines bad
    list $bad [lindex $lines 2]
} -result {{{LVS mismatch}} {     reason: nets: layout 26 vs reference 25}}

test report-6 {PEX failed: PEX fails} -body {
    bad_of pex_failed pex/pex.txt {^pex = rc$} {pex = failed: no devices extracted}
} -result {{PEX failed}}

test report-7 {a step's file missing: that step not run} -body {
    set d [steps_folder no_drc]
    file delete $d/drc/drc.txt
    lassign [report::steps $d] lines bad
    list $bad [lindex $lines 0]
} -result {{{DRC not run}} {DRC  not run (no drc/drc.txt)}}

# as a script it still writes the whole report; the plans' figures are
# missing here, so it fails with the DRC step named first
test report-8 {report.tcl as a script on the KLayout-1 folder: FAIL naming DRC, report written} -body {
    set d [steps_folder script drc/drc.txt {^drc_klayout_errors = 0$} {drc_klayout_errors = 1}]
    lassign [run_script [file join $ROOT tcl report.tcl] $d] st out
    set last [lindex [split [string trim [spec::slurp $d/signoff.txt]] \n] end]
    list $st [string match "*\nDRC  drc_magic_errors = 0, drc_klayout_errors = 1\n*" $out] \
        [string match "signoff = FAIL (DRC errors; *" $last] [string match "*missing sc_gain/figures.csv*" $out]
} -result {1 1 1 1}

cleanupTests
