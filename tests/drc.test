# drc.test - each DRC deck gates the DRC step alone: a non-zero count of
# Magic drc(full) OR of KLayout sky130A_mr.drc fails it (signoff/drc.tcl).
source [file join [file dirname [info script]] common.tcl]
source [file join $ROOT tcl faults.tcl]
source [file join $ROOT signoff drc.tcl]

set SO [file join $ROOT signoff]
proc keyval {text key} {
    if {[regexp -line "^$key = (\\S+)$" $text -> v]} { return $v }
    return ""
}
proc count? {n} { expr {[string is integer -strict $n] && $n > 0} }
# a scratch copy of layout/ota.tcl with one line edited (faults::edit_line:
# exactly one line must match), built by signoff/layout.tcl into RUN/layout
proc build_edited {run re new} {
    set s [faults::edit_line [drc::slurp [file join $::ROOT layout ota.tcl]] $re $new]
    faults::spit $run/ota.tcl $s
    faults::build $run/layout $run/ota.tcl
    return $run/layout
}

test drc-1 {verdict: pass only with both counts 0 and no problem} -body {
    list [drc::verdict 0 0 {}] \
         [drc::verdict 3 0 {}] [drc::verdict 0 2 {}] \
         [drc::verdict failed 0 {}] [drc::verdict 0 failed {}] \
         [drc::verdict "" 0 {}] [drc::verdict 0 -1 {}] \
         [drc::verdict 0 0 {{magic wrote no report, see drc_magic.log}}]
} -result {pass fail fail fail fail fail fail fail}

# the met2 spacing fault of faults::plant_spacing (outp jumper moved to
# 0.07 um from the outn jumper), measured by each deck through the procs
test drc-2 {met2 spacing fault: each deck's measured count alone fails the verdict} -body {
    kit_or_fail
    set lay [build_edited [runfolder drc_spacing] \
        {^(jumper outp\s+)7\.2(\s+;# FAULT-HOOK spacing)} {\17.65\2}]
    lassign [drc::magic $lay] m pm
    lassign [drc::klayout $lay] k pk
    puts "drc-2: spacing fault: magic $m, klayout $k"
    set ::SPACING [list $lay $m $k]
    set p [concat $pm $pk]
    list [count? $m] [count? $k] $p \
        magic-only [drc::verdict $m 0 $p] \
        klayout-only [drc::verdict 0 $k $p] \
        both [drc::verdict $m $k $p] \
        none [drc::verdict 0 0 $p]
} -result {1 1 {} magic-only fail klayout-only fail both fail none pass}

test drc-3 {the CLI on the spacing fault prints the procs' counts and exits 1} -body {
    kit_or_fail
    lassign $::SPACING lay m k
    lassign [run_script $SO/drc.tcl $lay] st out
    list $st [expr {[keyval $out drc_magic_errors] eq $m}] \
        [expr {[keyval $out drc_klayout_errors] eq $k}] [count? $m] [count? $k]
} -result {1 1 1 1 1}

# a real fault only Magic's full style sees (FLOW.md): a lone nwell with no
# tap in it (nwell.4); KLayout's deck does not check taps. The CLI must
# still fail: Magic's count alone gates the step.
test drc-4 {untapped nwell: only Magic counts it, and the DRC step fails on it} -body {
    kit_or_fail
    set lay [build_edited [runfolder drc_tap] {^(jumper lsb\s+12\.0)$} \
        "\\1\nrect nwell \[expr {\$XJ0 + 15.0}\] 2.0 \[expr {\$XJ0 + 17.0}\] 4.0"]
    lassign [run_script $SO/drc.tcl $lay] st out
    set m [keyval $out drc_magic_errors]; set k [keyval $out drc_klayout_errors]
    puts "drc-4: untapped nwell: magic $m, klayout $k, exit $st"
    list $st [count? $m] $k [drc::verdict $m $k {}] \
        [regexp {nwell\.4} [drc::slurp $lay/drc_magic.rpt]]
} -result {1 1 0 fail 1}

# no real fault was found that only KLayout sees, so the CLI's KLayout side
# is shown by replay: the clean layout's real Magic run, with "klayout" on
# PATH a stand-in that hands back the real KLayout report and log of the
# spacing fault (drc-2). KLayout's count alone must fail the step.
test drc-5 {CLI: KLayout's count alone (replayed from drc-2) fails the DRC step} -body {
    kit_or_fail
    lassign $::SPACING spacing m k
    set d [runfolder drc_replay]
    file mkdir $d/bin $d/drc
    set fh [open $d/bin/klayout w]
    puts $fh "#!/bin/sh\n# replay of a real KLayout run: copies its report, prints its log"
    puts $fh {for a; do case "$a" in report=*) r="${a#report=}";; esac; done}
    puts $fh {cp "$DRC_REPLAY/ota.lyrdb" "$r" && cat "$DRC_REPLAY/drc_klayout.log"}
    close $fh
    file attributes $d/bin/klayout -permissions 0755
    faults::build $d/layout [file join $ROOT layout ota.tcl]
    foreach f [glob $d/layout/*.mag $d/layout/ota.gds] { file copy $f $d/drc }
    set path $::env(PATH)
    set ::env(PATH) $d/bin:$path
    set ::env(DRC_REPLAY) $spacing
    try {
        lassign [run_script $SO/drc.tcl $d/drc] st out
    } finally {
        set ::env(PATH) $path; unset ::env(DRC_REPLAY)
    }
    puts "drc-5: clean Magic + replayed KLayout: magic [keyval $out drc_magic_errors], klayout [keyval $out drc_klayout_errors], exit $st"
    list $st [keyval $out drc_magic_errors] [expr {[keyval $out drc_klayout_errors] eq $k}] [count? $k]
} -result {1 0 1 1}

test drc-6 {control: the unchanged layout is clean on both decks through the procs} -body {
    kit_or_fail
    set d [runfolder drc_clean]
    faults::build $d/layout [file join $ROOT layout ota.tcl]
    lassign [drc::magic $d/layout] m pm
    lassign [drc::klayout $d/layout] k pk
    list $m $k [concat $pm $pk] [drc::verdict $m $k [concat $pm $pk]]
} -result {0 0 {} pass}

test drc-7 {a deck that cannot run reports "failed" and a problem, never 0} -body {
    set d [runfolder drc_empty]
    lassign [drc::magic $d] m pm
    lassign [drc::klayout $d] k pk
    list $m [string match "missing *ota.mag" [lindex $pm 0]] \
         $k [string match "missing *ota.gds" [lindex $pk 0]] \
         [drc::verdict $m $k [concat $pm $pk]]
} -result {failed 1 failed 1 fail}

cleanupTests
