# spec.test - the specification table, the unmet list and the CI rules.
source [file join [file dirname [info script]] common.tcl]

set SPEC  [file join $ROOT spec spec.tcl]
set UNMET [file join $ROOT spec unmet.tcl]

test spec-1 {every row of the brief is in the table, binding and stretch} -body {
    spec::load
    set out {}
    foreach r [spec::rows] { lappend out $r [spec::field $r kind] }
    set out
} -result {supply_current_ua binding gain_error_pct binding settle_0p1pct_ns binding noise_in_uvrms binding offset_sigma_mv binding psrr_100k_db binding swing_vppd stretch column_pitch_um stretch cmfb_recovery_ns stretch}

test spec-2 {the brief's figures, each typed once, limit equal to brief today} -body {
    spec::load
    set out {}
    foreach r [spec::rows] {
        if {[spec::field $r kind] eq "binding"} {
            lappend out "$r [spec::field $r dir] [spec::field $r brief] [spec::field $r unit]"
        }
    }
    set out
} -result {{supply_current_ua max 10 uA} {gain_error_pct max 1 %} {settle_0p1pct_ns max 2000 ns} {noise_in_uvrms max 300 uVrms} {offset_sigma_mv max 2 mV} {psrr_100k_db min 40 dB}}

test spec-3 {a binding row without a bench stands in the unmet list as not yet measured} -body {
    spec::load
    set out {}
    foreach r [spec::rows] {
        if {[spec::field $r kind] eq "binding" && [spec::field $r bench] eq ""} {
            lappend out $r [string match "not yet measured*" [spec::unmet_text $r]]
        }
    }
    set out
} -result {noise_in_uvrms 1 offset_sigma_mv 1 psrr_100k_db 1}

test spec-4 {a binding miss not in the unmet list fails CI} -body {
    spec::load $SPEC $CASES/unmet_empty.tcl
    lassign [check::run [list $CASES/results_gain_miss.tcl]] text fails
    lsort [lmap f $fails {lindex [split $f :] 0}]
} -result {gain_error_pct noise_in_uvrms offset_sigma_mv psrr_100k_db settle_0p1pct_ns}

test spec-5 {the worst corner is reported, with its view} -body {
    spec::load $SPEC $CASES/unmet_empty.tcl
    lassign [check::run [list $CASES/results_gain_miss.tcl]] text fails v
    dict get [dict get $v gain_error_pct] where
} -result {sch ss -40C 1.35V}

test spec-6 {a listed row that is now met fails CI: stale list} -body {
    spec::load $SPEC $UNMET
    lassign [check::run [list $CASES/results_all_met.tcl]] text fails
    set fails
} -match glob -result {{settle_0p1pct_ns: stale unmet list: met*}}

test spec-7 {stretch rows are printed and gate nothing} -body {
    spec::load
    lassign [check::run [list $CASES/results_stretch_miss.tcl]] text fails v
    list $fails [dict get [dict get $v swing_vppd] status]
} -result {{} miss}

test spec-8 {a bench that ran without one of its figures fails CI} -body {
    spec::load
    lassign [check::run [list $CASES/results_no_figure.tcl]] text fails
    set fails
} -result {{gain_error_pct: bench sc_gain ran but gave no figure}}

test spec-9 {a limit moved more than a factor of 2 is refused} -body {
    spec::load $CASES/spec_moved_too_far.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*moves more than allowed*}

test spec-10 {a limit moved without a written reason is refused} -body {
    spec::load $CASES/spec_no_reason.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*without a reason*}

test spec-11 {dB limits move by 6 dB at most} -body {
    spec::load $CASES/spec_db_moved.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*psrr_1m_db*moves more than allowed*}

test spec-12 {a row typed twice is refused} -body {
    spec::load $CASES/spec_twice.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*typed twice*}

test spec-13 {the unmet list holds binding rows only} -body {
    spec::load $SPEC $CASES/unmet_stretch.tcl
} -returnCodes error -match glob -result {*stretch row 'swing_vppd'*}

test spec-14 {a revised limit is printed with the brief's figure beside it} -body {
    spec::load $CASES/spec_db_allowed.tcl $CASES/unmet_empty.tcl
    spec::limit_text psrr_100k_db
} -result {>= 34 dB (brief 40: one stage, no cascode on the mirror)}

test spec-15 {the committed table and list pass their own rules} -body {
    spec::load
    llength [spec::unmet_rows]
} -result 4

cleanupTests
