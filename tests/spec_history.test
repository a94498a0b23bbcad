# spec_history.test - a limit moves once: the git history of spec/spec.tcl
# holds at most one change of each row's limit, and none after the version
# that fixed the table (milestone 1, `table_fixed`).
source [file join [file dirname [info script]] common.tcl]

test history-1 {the project's own history: every row's limit moved at most once, none after the table was fixed} -body {
    set h [spec::limit_history $ROOT]
    list [expr {[llength $h] >= 4}] [spec::history_gate $h]
} -result {1 {}}

test history-2 {the committed table says it is fixed, by milestone 1} -body {
    spec::load
    string match "Milestone 1*" [spec::fixed_text]
} -result 1

# A scratch repository whose table goes through the versions given: each a
# list of row limits {supply_current_ua L1 ...}, committed in turn; the
# last one with fixed = 1 carries table_fixed.
proc scratch_repo {name versions} {
    set d [runfolder hist_$name]
    exec git -C $d init -q
    exec git -C $d config user.email test@eddy-readout
    exec git -C $d config user.name test
    file mkdir $d/spec
    set k 0
    foreach v $versions {
        lassign $v lims fixed
        set s ""
        foreach {row lim} $lims { append s [list row $row [list unit x limit $lim]] \n }
        if {$fixed} { append s "table_fixed {Milestone 1: test}\n" }
        spit $d/spec/spec.tcl $s
        exec git -C $d add spec/spec.tcl
        exec git -C $d commit -q --allow-empty -m "v[incr k]"
    }
    return $d
}

test history-3 {one move of a limit passes; a second move of the same row fails, naming both} -body {
    set ok [scratch_repo once {{{a 10 b 2} 0} {{a 10 b 2} 0} {{a 12 b 2} 1}}]
    set bad [scratch_repo twice {{{a 10 b 2} 0} {{a 12 b 2} 0} {{a 15 b 2} 0}}]
    list [spec::history_gate [spec::limit_history $ok]] [spec::history_gate [spec::limit_history $bad]]
} -match glob -result {{} {{a: limit changed 2 times (10 -> 12 in *; 12 -> 15 in *): a limit moves once}}}

test history-4 {a limit that moves and moves back has moved twice} -body {
    set d [scratch_repo back {{{a 10} 0} {{a 12} 0} {{a 10} 0}}]
    llength [spec::history_gate [spec::limit_history $d]]
} -result 1

test history-5 {after the version that fixed the table no limit moves, even a row never moved before} -body {
    set d [scratch_repo after {{{a 10 b 2} 1} {{a 10 b 3} 1}}]
    spec::history_gate [spec::limit_history $d]
} -match glob -result {{b: limit changed in * after the table was fixed in *}}

test history-6 {an uncommitted change of the table counts as a version} -body {
    set d [scratch_repo wt {{{a 10} 0} {{a 12} 0}}]
    spit $d/spec/spec.tcl "row a {unit x limit 14}\n"
    spec::history_gate [spec::limit_history $d]
} -match glob -result {{a: limit changed 2 times (10 -> 12 in *; 12 -> 14 in worktree): a limit moves once}}

test history-7 {a shallow clone cannot show the history: an error, not a short list} -body {
    set src [scratch_repo shallowsrc {{{a 10} 0} {{a 12} 0}}]
    set d [runfolder hist_shallow]
    file delete -force $d
    exec git clone -q --depth 1 file://$src $d 2>@1
    spec::limit_history $d
} -returnCodes error -match glob -result {*shallow clone*}

cleanupTests
