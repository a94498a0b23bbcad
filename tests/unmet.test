# unmet.test - the ONE unmet list: the binding rows that miss and every
# deliverable of the specification not yet built (spec/deliverables.tcl),
# the map held against the specification, and the release check (a row may
# stand at a release only out of reach: best figure, analysis, three
# recorded attempts).
source [file join [file dirname [info script]] common.tcl]

set SPEC  [file join $ROOT spec spec.tcl]
set UNMET [file join $ROOT spec unmet.tcl]
set DELIV [file join $ROOT spec deliverables.tcl]
set DOC   [spec::document]

test unmet-1 {the committed map holds every id of the specification, each once, with its release, and passes its own gate} -body {
    spec::load
    set ids [lmap d [dict get $DOC deliverables] {lindex $d 0}]
    list [llength $ids] [expr {[lsort $ids] eq [lsort [spec::deliverables]]}] \
        [lsort -unique [lmap d [dict get $DOC deliverables] {expr {[dict get [spec::deliverable [lindex $d 0]] release] == [lindex $d 1]}}]] \
        [spec::deliverables_gate $DOC]
} -result {38 1 1 {}}

# a scratch copy of the map with each {old new} applied once (a planted
# edit that matches nothing fails the test); loaded with the real table
proc map_edit {name args} {
    set t [spec::slurp $::DELIV]
    foreach {old new} $args {
        if {[string first $old $t] < 0} { error "map_edit: '$old' not in the map" }
        set i [string first $old $t]
        set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
    }
    set d [runfolder unmet_$name]
    spit $d/deliverables.tcl $t
    spec::load $::SPEC $::UNMET $d/deliverables.tcl
    return [spec::deliverables_gate $::DOC]
}

test unmet-2 {planted in scratch copies of the map, each alone: an id of the specification missing, an id it lacks, a release changed, a built id's file missing, a built id's test not in the suite, an unbuilt id whose needs are all there (stale)} -body {
    set out {}
    # id removed: the whole entry of cell:tg
    regexp {deliverable cell:tg \{.*?\n\}\n} [spec::slurp $DELIV] tg
    lappend out [map_edit removed $tg ""]
    lappend out [map_edit extra "release 1\n" "release 1\ndeliverable cell:nokit {release 1 built no needs {cells/nokit.spice} missing x}\n"]
    lappend out [map_edit release "deliverable bench:kickback \{\n    release 1" "deliverable bench:kickback \{\n    release 2"]
    lappend out [map_edit file "hand/proposal.tcl hand/device_table.tcl" "hand/nokit.tcl hand/device_table.tcl"]
    lappend out [map_edit test "tests \{loopgain-1 loopgain-2" "tests \{loopgain-1 loopgain-99"]
    lappend out [map_edit stale "needs {bench/kickback.spice}" "needs {bench/sc_gain.spice cells-1}"]
    set out
} -result {{{cell:tg: an id of the specification missing from the map (spec/deliverables.tcl)}} {{cell:nokit: not an id of the specification}} {{bench:kickback: release 2 in the map, 1 in the specification}} {{hand:analysis: built, but its file hand/nokit.tcl is missing}} {{bench:loopgain: built, but its test loopgain-99 is not in the suite}} {{bench:kickback: listed as not built, but all it waits for is there (bench/sc_gain.spice, cells-1): prove it and mark it built}}}

test unmet-3 {an unbuilt id waits for all its needs: one still missing keeps it honestly unbuilt} -body {
    map_edit partial "needs {bench/kickback.spice}" "needs {bench/sc_gain.spice psrr-99}"
} -result {}

test unmet-4 {the map's own rules: built needs files and tests, unbuilt needs needs and missing; an id is kind:name} -body {
    set out {}
    foreach body {
        {deliverable cell:x {release 1 built yes files {a/b} tests {}}}
        {deliverable cell:x {release 1 built no needs {a/b}}}
        {deliverable cell:x {release 1 built maybe needs {a/b} missing y}}
        {deliverable cellx {release 1 built no needs {a/b} missing y}}
        {deliverable cell:x {release one built no needs {a/b} missing y}}
    } {
        set d [runfolder unmet_rules]
        spit $d/deliverables.tcl "release 1\n$body\n"
        lappend out [expr {[catch {spec::load $SPEC $UNMET $d/deliverables.tcl} e] ? $e : "ok"}]
    }
    set out
} -result {{deliverable 'cell:x': tests is empty} {deliverable 'cell:x': want fields release, built, needs, missing, have release, built, needs} {deliverable 'cell:x': built yes or built no} {deliverable 'cellx': an id is kind:name} {deliverable 'cell:x': release is a number}}

test unmet-5 {make unmet prints every binding row of the list, then every unbuilt id with its release and the specification's words, then the release verdict; exit 0} -body {
    spec::load
    set st [catch {exec make -C $ROOT --no-print-directory unmet 2>@1} out]
    set lines [split $out \n]
    set rows [lmap r [spec::unmet_rows] {expr {[llength [lsearch -all -regexp $lines "^  $r\\s"]] == 1}}]
    set items [lmap id [spec::unbuilt] {
        set rel [dict get [spec::deliverable $id] release]
        expr {[llength [lsearch -all -regexp $lines "^  [string map {: \\:} $id]\\s+release $rel\\s"]] == 1}
    }]
    # the counts of the verdict, from the list itself
    set now [lmap id [spec::unbuilt] {expr {[dict get [spec::deliverable $id] release] <= [spec::release] ? $id : [continue]}}]
    set want "release [spec::release]: not released: [llength [spec::unmet_rows]] rows unmet, [llength $now] items unbuilt"
    list $st [lsort -unique $rows] [lsort -unique $items] [expr {[lindex $lines end] eq $want}] [lindex $lines end]
} -match glob -result {0 1 1 1 *}

test unmet-6 {make unmet fails when the map fails against the specification (scratch project with an id removed)} -body {
    set d [runfolder unmet_cli]
    file mkdir $d/p/spec $d/p/tcl $d/p/tests $d/shared
    foreach f {spec.tcl unmet.tcl} { file copy $ROOT/spec/$f $d/p/spec/ }
    foreach f {spec.tcl check.tcl} { file copy $ROOT/tcl/$f $d/p/tcl/ }
    file copy [spec::document_file] $d/shared/SPECIFICATION.md
    # the evidence the map names: every built id's files, the suite
    spec::load
    foreach id [spec::deliverables] {
        set e [spec::deliverable $id]
        if {[dict get $e built] ne "yes"} continue
        foreach f [dict get $e files] {
            file mkdir [file dirname $d/p/$f]
            if {![file exists $d/p/$f]} { file copy $ROOT/$f $d/p/$f }
        }
    }
    foreach f [glob $ROOT/tests/*.test] { file copy $f $d/p/tests/ }
    regexp {deliverable plot:yield \{.*?\n\}\n} [spec::slurp $DELIV] py
    spit $d/p/spec/deliverables.tcl [string map [list $py ""] [spec::slurp $DELIV]]
    lassign [run_script $d/p/tcl/check.tcl -unmet] st out
    list $st [lsearch -all -inline [split $out \n] FAIL*]
} -result {1 {{FAIL plot:yield: an id of the specification missing from the map (spec/deliverables.tcl)}}}

# A map with every id built (the evidence: this file's own tests), so that
# only the unmet rows stand in the way of the release
proc all_built {} {
    set d [runfolder unmet_allbuilt]
    set s "release 1\n"
    foreach x [dict get $::DOC deliverables] {
        lassign $x id rel
        append s [list deliverable $id [list release $rel built yes files {tests/unmet.test} tests {unmet-1}]] \n
    }
    spit $d/deliverables.tcl $s
    return $d/deliverables.tcl
}
# an unmet list of one row, out of reach with N attempts (and the analysis
# unless told otherwise)
proc one_row {n {analysis "why it cannot be met"} {worst 512}} {
    set d [runfolder unmet_row]
    set att {}
    for {set i 1} {$i <= $n} {incr i} { lappend att [list changed "attempt $i" reached [expr {600 - 10 * $i}]] }
    spit $d/unmet.tcl [list unmet noise_in_uvrms -worst $worst -at "sch tt 27C 1.5V" -why x -analysis $analysis -attempts $att]\n
    return $d/unmet.tcl
}

test unmet-7 {release check: a row with its analysis and three attempts may stand at a release; two attempts, no analysis, or no measured figure keep it unmet} -body {
    set out {}
    foreach {n an w} {3 {why} 512 2 {why} 512 3 {} 512 3 {why} none 4 {why} 512} {
        spec::load $SPEC [one_row $n $an $w] [all_built]
        lappend out "$n/[expr {$an ne ""}]/$w: [check::release_verdict]"
    }
    set out
} -result {{3/1/512: releasable} {2/1/512: not released: 1 rows unmet, 0 items unbuilt} {3/0/512: not released: 1 rows unmet, 0 items unbuilt} {3/1/none: not released: 1 rows unmet, 0 items unbuilt} {4/1/512: releasable}}

test unmet-8 {release check: one item of this release not built stands in the way alone; an item of the next release does not} -body {
    set out {}
    foreach {id rel} {view:lef 1 plot:yield 2} {
        set t [spec::slurp [all_built]]
        set d [runfolder unmet_item]
        regsub "deliverable $id \\{\[^\\n\]*\\}" $t "deliverable $id {release $rel built no needs {views/nokit.lef} missing x}" t
        spit $d/deliverables.tcl $t
        spec::load $SPEC $::CASES/unmet_empty.tcl $d/deliverables.tcl
        lappend out $id [check::release_verdict]
    }
    set out
} -result {view:lef {not released: 0 rows unmet, 1 items unbuilt} plot:yield releasable}

test unmet-9 {an attempt names what was changed and the figure it reached, as a number} -body {
    set d [runfolder unmet_att]
    set out {}
    foreach att {{{changed "wider" reached 512}} {{changed wider}} {{changed "" reached 5}} {{changed "wider" reached big}}} {
        spit $d/u.tcl [list unmet noise_in_uvrms -worst 512 -at x -why x -analysis y -attempts $att]\n
        lappend out [expr {[catch {spec::load $SPEC $d/u.tcl} e] ? [lindex [split $e :] 1] : "ok"}]
    }
    set out
} -result {ok { attempt 1 wants {changed TEXT reached FIGURE}, not 'changed wider'} { attempt 1} { attempt 1}}

spec::load
cleanupTests
