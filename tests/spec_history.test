# spec_history.test - no limit ever moves: every committed version of
# spec/spec.tcl (and the working tree's) holds, for every row, the
# specification's figure (../shared/SPECIFICATION.md). Eased or tightened,
# by 1 % or by 0.1 dB, a version that held another figure fails.
source [file join [file dirname [info script]] common.tcl]

spec::load
# row -> the specification's limit, in the table's unit ("" print only)
set WANT [dict map {row v} [spec::document_limits [spec::document]] {lindex $v 1}]

test history-1 {the project's own history: every version of spec/spec.tcl held the specification's figure in every row} -body {
    set h [spec::limit_history $ROOT]
    list [expr {[llength $h] >= 5}] [spec::history_gate $h $WANT]
} -result {1 {}}

# A scratch repository whose table goes through the versions given, each a
# list {row limit ...}, committed in turn; returns its folder
proc scratch_repo {name versions} {
    set d [runfolder hist_$name]
    exec git -C $d init -q
    exec git -C $d config user.email test@eddy-readout
    exec git -C $d config user.name test
    file mkdir $d/spec
    set k 0
    foreach lims $versions {
        set s ""
        foreach {row lim} $lims { append s [list row $row [list unit x limit $lim]] \n }
        spit $d/spec/spec.tcl $s
        exec git -C $d add spec/spec.tcl
        exec git -C $d commit -q --allow-empty -m "v[incr k]"
    }
    return $d
}
# the specification's limits with ROW's set to LIM
proc with {row lim} { dict replace $::WANT $row $lim }

test history-2 {every row with a limit: a version 1 % eased fails, 1 % tightened fails (0.1 dB either way for a dB row), naming the row and the version; the versions around it pass} -body {
    set out {}
    foreach row [spec::rows] {
        set w [dict get $WANT $row]
        if {$w eq ""} continue
        if {[spec::field $row unit] eq "dB"} {
            set eased [expr {[spec::field $row dir] eq "min" ? $w - 0.1 : $w + 0.1}]
            set tight [expr {[spec::field $row dir] eq "min" ? $w + 0.1 : $w - 0.1}]
        } else {
            set eased [expr {[spec::field $row dir] eq "min" ? $w * 0.99 : $w * 1.01}]
            set tight [expr {[spec::field $row dir] eq "min" ? $w * 1.01 : $w * 0.99}]
        }
        # spec, eased, spec, tightened, spec: versions 2 and 4 fail, alone
        set d [scratch_repo $row [list $WANT [with $row $eased] $WANT [with $row $tight] $WANT]]
        set h [spec::limit_history $d]
        set f [spec::history_gate $h $WANT]
        set vers [lmap v $h {lindex $v 0}]
        set ok [expr {[llength $f] == 2
            && [string match "$row: limit '$eased' in version [lindex $vers 1];*" [lindex $f 0]]
            && [string match "$row: limit '$tight' in version [lindex $vers 3];*" [lindex $f 1]]}]
        if {!$ok} { lappend out "$row: $f" }
        lappend out $row
    }
    set out
} -result {supply_current_ua gain_error_pct settle_0p1pct_ns noise_in_uvrms offset_sigma_mv psrr_100k_db swing_vppd}

test history-3 {a print-only row (no figure in the specification) that gains a limit fails; a row the specification lacks fails} -body {
    set d [scratch_repo printonly [list $WANT [with cmfb_recovery_ns 2000] [dict replace $WANT psrr_1m_db 40]]]
    lmap f [spec::history_gate [spec::limit_history $d] $WANT] { lindex [split $f :] 0 }
} -result {cmfb_recovery_ns psrr_1m_db}

test history-4 {an uncommitted change of the table counts as a version} -body {
    set d [scratch_repo wt [list $WANT]]
    set s ""
    foreach {row lim} [with noise_in_uvrms 303] { append s [list row $row [list unit x limit $lim]] \n }
    spit $d/spec/spec.tcl $s
    spec::history_gate [spec::limit_history $d] $WANT
} -result {{noise_in_uvrms: limit '303' in version worktree; the specification's is '300'}}

test history-5 {a shallow clone cannot show the history: an error, not a short list} -body {
    set src [scratch_repo shallowsrc [list $WANT $WANT]]
    set d [runfolder hist_shallow]
    file delete -force $d
    exec git clone -q --depth 1 file://$src $d 2>@1
    spec::limit_history $d
} -returnCodes error -match glob -result {*shallow clone*}

test history-6 {the figures the gate holds against are the specification's: 10 uA, 1 %, 2 us as 2000 ns, 300 uVrms, 2 mV, 40 dB, 1.2 Vppd} -body {
    lmap r {supply_current_ua gain_error_pct settle_0p1pct_ns noise_in_uvrms offset_sigma_mv psrr_100k_db swing_vppd} {
        spec::num [dict get $WANT $r]
    }
} -result {10 1 2000 300 2 40 1.2}

cleanupTests
