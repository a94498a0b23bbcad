# check.test - `make check`: figures files held against the table. Every
# gate just past its limit on each side, the worst case taken the right
# way, coverage of the plans, the unmet list's rules.
source [file join [file dirname [info script]] common.tcl]

set SPEC [file join $ROOT spec spec.tcl]
spec::load

# A figures set that meets every binding row with margin, covering every
# plan: each bench's owed figures, rows at half of each max limit (min rows
# 20 dB over, print-only rows 1), other figures 1, Monte Carlo samples with
# offsets +-a (sample sigma 0.5 mV).
proc passing {row} {
    set l [spec::field $row limit]
    switch [spec::field $row dir] {
        min { return [expr {$l + 20.0}] }
        max { return [expr {0.5 * $l}] }
        default { return 1.0 }
    }
}
proc base_records {} {
    set out {}
    foreach p [spec::plans] {
        set pl [spec::plan $p]
        set n [dict get $pl samples]
        set seeds [expr {$n ? [lmap i [lrepeat $n 0] {incr k}] : 0}]
        unset -nocomplain k
        foreach pt [spec::points [dict get $pl set]] {
            lassign $pt c t v
            foreach s $seeds {
                set f [dict create]
                foreach r [spec::owed [dict get $pl bench] [expr {$n > 0}]] {
                    dict set f $r [expr {[spec::is_row $r] ? [passing $r] : 1.0}]
                }
                if {$s && [dict exists $f offset_mv]} { dict set f offset_mv [expr {($s % 2 ? 1 : -1) * 0.5 * sqrt(($n - 1.0) / $n)}] }
                if {[dict exists $f vdd_applied_v]} { dict set f vdd_applied_v $v }
                lappend out [dict create plan $p view [dict get $pl view] bench [dict get $pl bench] \
                    corner $c temp_c $t vdd_v $v seed $s figures $f]
            }
        }
    }
    return $out
}
# write the records one file per plan, as the flow does; returns the files
proc write_case {name records} {
    set d [runfolder check_$name]
    set files {}
    foreach p [spec::plans] {
        set mine [lmap r $records {expr {[dict get $r plan] eq $p ? [dict remove $r plan] : [continue]}}]
        if {![llength $mine]} continue
        spec::figures_write $d/$p.csv $mine
        lappend files $d/$p.csv
    }
    return $files
}
# set ROW to VALUE in the records that match the glob on "view corner temp
# vdd seed" and whose bench gives ROW
proc setfig {records match row value} {
    lmap r $records {
        if {[dict exists $r figures $row] && [string match $match "[dict get $r view] [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v] [dict get $r seed]"]} {
            dict set r figures $row $value
        }
        set r
    }
}
# the check on a case; returns the failure lines
proc fails_of {records {unmet ""}} {
    if {$unmet eq ""} { set unmet $::CASES/unmet_empty.tcl }
    spec::load $::SPEC $unmet
    lassign [check::run [write_case case $records]] text fails v
    set ::V $v
    return $fails
}
proc failrows {fails} { lsort -unique [lmap f $fails {lindex [split $f :] 0}] }

test check-1 {the passing case passes with an empty unmet list} -body {
    fails_of [base_records]
} -result {}

test check-2 {each max row of stat each: 1.01x its limit at one point fails, 0.99x passes} -body {
    set out {}
    foreach r {gain_error_pct settle_0p1pct_ns noise_in_uvrms supply_current_ua} {
        set l [spec::field $r limit]
        set over [failrows [fails_of [setfig [base_records] "sch ss -40 1.35 0" $r [expr {1.01 * $l}]]]]
        set under [fails_of [setfig [base_records] "sch ss -40 1.35 0" $r [expr {0.99 * $l}]]]
        lappend out $r $over [llength $under]
    }
    set out
} -result {gain_error_pct gain_error_pct 0 settle_0p1pct_ns settle_0p1pct_ns 0 noise_in_uvrms noise_in_uvrms 0 supply_current_ua supply_current_ua 0}

test check-3 {a Monte Carlo sample over the limit fails a row of stat each (gain error), not the mean+3sigma row by itself} -body {
    set l [spec::field gain_error_pct limit]
    set a [failrows [fails_of [setfig [base_records] "sch tt 27 1.5 7" gain_error_pct [expr {1.01 * $l}]]]]
    list $a [dict get $::V gain_error_pct at]
} -result {gain_error_pct {sch tt 27C 1.5V seed 7}}

# Monte Carlo samples of ROW at a point with mean M and sample sigma S (n even)
proc mc_set {records point row m s} {
    set n [dict get [spec::plan mc_sc_gain] samples]
    set a [expr {$s * sqrt(($n - 1.0) / $n)}]
    lmap r $records {
        if {[dict get $r seed] > 0 && [dict exists $r figures $row] && [string match $point "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]"]} {
            dict set r figures $row [expr {$m + ([dict get $r seed] % 2 ? $a : -$a)}]
        }
        set r
    }
}

test check-4 {offset: a sigma 1.01x the limit fails, 0.99x passes; the worst point is the Monte Carlo point} -body {
    set l [spec::field offset_sigma_mv limit]
    set a [failrows [fails_of [mc_set [base_records] "fs 125 1.65" offset_mv 0.3 [expr {1.01 * $l}]]]]
    set w [dict get $::V offset_sigma_mv worst]; set at [dict get $::V offset_sigma_mv at]
    set b [fails_of [mc_set [base_records] "fs 125 1.65" offset_mv 0.3 [expr {0.99 * $l}]]]
    list $a [format %.4f [expr {$w / $l}]] $at $b
} -result {offset_sigma_mv 1.0100 {sch fs 125C 1.65V sigma} {}}

test check-5 {supply current: mean + 3 sigma 1.01x the limit fails with every sample under it, 0.99x passes} -body {
    set l [spec::field supply_current_ua limit]
    # mean 0.7 L, sigma so that mean + 3 sigma = 1.01 L: every sample is under L
    set s [expr {(1.01 - 0.7) * $l / 3}]
    set recs [mc_set [base_records] "tt 27 1.5" supply_current_ua [expr {0.7 * $l}] $s]
    set maxs [tcl::mathfunc::max {*}[lmap r $recs {expr {[dict exists $r figures supply_current_ua] ? [dict get $r figures supply_current_ua] : [continue]}}]]
    set a [failrows [fails_of $recs]]
    set at [dict get $::V supply_current_ua at]
    set s2 [expr {(0.99 - 0.7) * $l / 3}]
    set b [fails_of [mc_set [base_records] "tt 27 1.5" supply_current_ua [expr {0.7 * $l}] $s2]]
    list [expr {$maxs < $l}] $a $at $b
} -result {1 supply_current_ua {sch tt 27C 1.5V mean+3sigma} {}}

test check-6 {a min row (PSRR): 0.1 dB under the limit fails, 0.1 dB over passes} -body {
    set l [spec::field psrr_100k_db limit]
    set a [failrows [fails_of [setfig [base_records] "pex fs 125 1.65 0" psrr_100k_db [expr {$l - 0.1}]]]]
    set b [fails_of [setfig [base_records] "pex fs 125 1.65 0" psrr_100k_db [expr {$l + 0.1}]]]
    list $a $b
} -result {psrr_100k_db {}}

test check-7 {the worst case is the max of a max row and the min of a min row, with its point} -body {
    set recs [base_records]
    # gain error: 0.2 x at one point, 0.9 x at another: worst 0.9 x (not the min)
    set recs [setfig $recs "sch tt 27 1.5 0" gain_error_pct [expr {0.2 * [spec::field gain_error_pct limit]}]]
    set recs [setfig $recs "sch ff -40 1.65 0" gain_error_pct [expr {0.9 * [spec::field gain_error_pct limit]}]]
    # PSRR: 80 dB at one point, 45 at another: worst 45 (not the max)
    set recs [setfig $recs "sch tt 27 1.5 0" psrr_100k_db 80]
    set recs [setfig $recs "pex sf -40 1.35 0" psrr_100k_db 45]
    set f [fails_of $recs]
    list $f [dict get $::V gain_error_pct worst] [dict get $::V gain_error_pct at] \
        [dict get $::V psrr_100k_db worst] [dict get $::V psrr_100k_db at]
} -result {{} 0.9 {sch ff -40C 1.65V} 45 {pex sf -40C 1.35V}}

test check-8 {a point of a set missing from the figures fails} -body {
    set recs [lsearch -all -inline -not -glob [base_records] {*bench sc_gain corner sf temp_c 125 vdd_v 1.5 *}]
    fails_of $recs
} -result {{plan sc_gain: point sch sf 125C 1.5V missing from the figures}}

test check-9 {a view missing fails (no extracted figures): once per extracted plan} -body {
    set f [fails_of [lmap r [base_records] {expr {[dict get $r view] eq "pex" ? [continue] : $r}}]]
    list [llength $f] [llength [spec::plan_select @pex]] [lsearch -inline -glob $f {plan pex_sc_gain:*}]
} -result {6 6 {plan pex_sc_gain: view pex (nominal, bench sc_gain) missing from the figures}}

test check-10 {a non-number in a figures file fails, with its place} -body {
    set files [write_case nan [base_records]]
    set f [lindex $files 0]
    set lines [split [spec::slurp $f] \n]
    lset lines 3 [regsub {,[^,]+$} [lindex $lines 3] {,nan}]
    spit $f [join $lines \n]
    spec::load $SPEC $CASES/unmet_empty.tcl
    lassign [check::run $files] text fails
    lindex $fails 0
} -match glob -result {*line 4: * = 'nan' is not a number*}

test check-11 {Monte Carlo seeds must be 1..M with M >= the plan's samples; a point twice fails} -body {
    set recs [base_records]
    set drop [lsearch -all -inline -not -glob $recs {*bench sc_gain corner ss temp_c -40 vdd_v 1.35 seed 40 *}]
    set gap [lsearch -all -inline -not -glob $recs {*bench sc_gain corner tt temp_c 27 vdd_v 1.5 seed 3 *}]
    set twice [concat $recs [lsearch -all -inline -glob $recs {*view pex bench sc_gain corner tt *}]]
    list [fails_of $drop] [fails_of $gap] [fails_of $twice]
} -result {{{plan mc_sc_gain: sch ss -40C 1.35V: 39 samples, the plan wants 40 at least}} {{plan mc_sc_gain: sch tt 27C 1.5V: seeds are not 1..39}} {{plan pex_sc_gain: pex tt 27C 1.5V: a point (or seed) twice}}}

test check-20 {a Monte Carlo seed gap with 40 or more samples left fails at that point alone: 41 seeds with seed 17 missing at one point} -body {
    set n [dict get [spec::plan mc_sc_gain] samples]
    set recs [base_records]
    # one more sample at every point of mc_sc_gain, so that a gap leaves n
    set extra {}
    foreach r $recs {
        if {[dict get $r plan] eq "mc_sc_gain" && [dict get $r seed] == $n} { dict set r seed [expr {$n + 1}]; lappend extra $r }
    }
    set recs [concat $recs $extra]
    set full [fails_of $recs]
    set gap [lsearch -all -inline -not -glob $recs {*bench sc_gain corner ss temp_c -40 vdd_v 1.35 seed 17 *}]
    list $n $full [fails_of $gap]
} -result {40 {} {{plan mc_sc_gain: sch ss -40C 1.35V: seeds are not 1..40}}}

test check-21 {a figure its bench owes, empty at one point only (one sample of one plan's file), fails naming that point first; the file is refused whole} -body {
    set files [write_case empty [base_records]]
    set f [lsearch -inline -glob $files */mc_sc_gain.csv]
    set lines [split [spec::slurp $f] \n]
    set col [lsearch [split [lindex $lines 0] ,] offset_mv]
    set i [lsearch -glob $lines {sch,sc_gain,sf,-40,1.35,23,*}]
    set cells [split [lindex $lines $i] ,]
    lset cells $col ""
    lset lines $i [join $cells ,]
    spit $f [join $lines \n]
    spec::load $SPEC $CASES/unmet_empty.tcl
    lassign [check::run $files] text fails
    # the file is refused whole: its plan is then missing, and the row it held
    list [expr {$i + 1}] [lindex $fails 0] [lrange $fails 1 end]
} -match glob -result {104 {*mc_sc_gain.csv line 104: offset_mv = '' is not a number (sch sf -40C 1.35V seed 23)} {{plan mc_sc_gain: view sch (Monte Carlo, bench sc_gain) missing from the figures} {offset_sigma_mv: not measured and not in the unmet list}}}

test check-22 {coverage held on records: a figure owed missing from one record only fails at that record alone} -body {
    spec::load $SPEC $CASES/unmet_empty.tcl
    set recs [lmap r [base_records] {dict remove $r plan}]
    set i [lsearch -glob $recs {*bench noise corner fs temp_c 125 vdd_v 1.65 seed 0 *}]
    set r [lindex $recs $i]
    dict unset r figures noise_ktc_in_uvrms
    list [spec::coverage $recs] [spec::coverage [lreplace $recs $i $i $r]]
} -result {{} {{plan noise: sch fs 125C 1.65V: bench noise ran but gave no figure noise_ktc_in_uvrms}}}

test check-12 {figures of a point outside every plan fail} -body {
    set extra [dict create plan pex_sc_gain view pex bench sc_gain corner ff temp_c 27 vdd_v 1.5 seed 0 \
        figures [dict get [lindex [base_records] 0] figures]]
    fails_of [concat [base_records] [list $extra]]
} -result {{plan pex_sc_gain: pex ff 27C 1.5V is not a point of corner set quick}}

test check-13 {a figure its bench owes, missing at a point, fails} -body {
    set recs [lmap r [base_records] {
        if {[dict get $r view] eq "pex" && [dict get $r bench] eq "sc_gain"} { dict unset r figures gain_error_pct }
        if {[dict get $r view] eq "pex" && [dict get $r bench] eq "loopgain"} { dict unset r figures lg_cm_pm_deg }
        set r
    }]
    set f [fails_of $recs]
    list [llength [lsearch -all -glob $f {plan pex_sc_gain: *gave no figure gain_error_pct}]] \
        [llength [lsearch -all -glob $f {plan pex_loopgain: *gave no figure lg_cm_pm_deg}]] [llength $f]
} -result {4 4 8}

test check-14 {the unmet list: a listed row met is stale; a listed miss at another point is out of date; the right point passes} -body {
    set d [runfolder check_unmet]
    set l [spec::field gain_error_pct limit]
    set recs [setfig [base_records] "sch sf -40 1.35 0" gain_error_pct [expr {3 * $l}]]
    set out {}
    foreach {name body} [list \
        right  "unmet gain_error_pct -worst [expr {3 * $l}] -at {sch sf -40C 1.35V} -why x" \
        point  "unmet gain_error_pct -worst [expr {3 * $l}] -at {sch ss -40C 1.35V} -why x" \
        value  "unmet gain_error_pct -worst [expr {2 * $l}] -at {sch sf -40C 1.35V} -why x" \
        none   "unmet gain_error_pct -worst none -at {} -why x" \
        stale  "unmet settle_0p1pct_ns -worst 3000 -at {sch sf -40C 1.35V} -why x\nunmet gain_error_pct -worst [expr {3 * $l}] -at {sch sf -40C 1.35V} -why x"] {
        spit $d/$name.tcl $body
        lappend out $name [lmap f [fails_of $recs $d/$name.tcl] {lindex [split $f :] 1}]
    }
    set out
} -result {right {} point {{ unmet list out of date}} value {{ unmet list out of date}} none {{ the unmet list says not measured; measured worst 3 % at sch sf -40C 1.35V}} stale {{ stale unmet list}}}

test check-15 {tcl/check.tcl exits 1 on a miss not listed and 0 on the passing case} -body {
    set good [write_case cli_good [base_records]]
    # the CLI reads the committed unmet list: hold the passing case against
    # an empty list by a scratch copy of the project
    set d [runfolder check_cli]
    file mkdir $d/p/spec $d/p/tcl $d/shared
    file copy $ROOT/spec/spec.tcl $ROOT/spec/deliverables.tcl $d/p/spec/
    file copy $CASES/unmet_empty.tcl $d/p/spec/unmet.tcl
    file copy [spec::document_file] $d/shared/
    foreach f {spec.tcl check.tcl} { file copy $ROOT/tcl/$f $d/p/tcl/ }
    lassign [run_script $d/p/tcl/check.tcl {*}$good] st1 out1
    set bad [write_case cli_bad [setfig [base_records] "sch fs 125 1.65 0" settle_0p1pct_ns 2100]]
    lassign [run_script $d/p/tcl/check.tcl {*}$bad] st2 out2
    list $st1 [lindex [split $out1 \n] end] $st2 [lsearch -inline -glob [split $out2 \n] FAIL*]
} -result {0 {check = pass} 1 {FAIL settle_0p1pct_ns: MISS 2100 ns (limit 2000 ns, at sch fs 125C 1.65V) and not in the unmet list}}

test check-16 {the unmet list's worst value: 25 % off the measured worst is the gate, on each side} -body {
    set d [runfolder check_unmet25]
    set w [expr {3 * [spec::field gain_error_pct limit]}]
    set recs [setfig [base_records] "sch sf -40 1.35 0" gain_error_pct $w]
    set out {}
    foreach k {1.26 1.24 0.76 0.74} {
        spit $d/u.tcl "unmet gain_error_pct -worst [expr {$k * $w}] -at {sch sf -40C 1.35V} -why x"
        lappend out $k [llength [fails_of $recs $d/u.tcl]]
    }
    set out
} -result {1.26 1 1.24 0 0.76 0 0.74 1}

test check-17 {stretch rows are printed and gate nothing: swing 0.99x its limit is printed MISS, CMFB recovery printed} -body {
    set l [spec::field swing_vppd limit]
    set recs [setfig [base_records] "sch ss -40 1.35 0" swing_vppd [expr {0.99 * $l}]]
    set recs [setfig $recs "sch ff 125 1.65 0" cmfb_recovery_ns 777]
    spec::load $::SPEC $::CASES/unmet_empty.tcl
    lassign [check::run [write_case stretch $recs]] text fails v
    list $fails [regexp {swing_vppd\s+stretch\s+MISS 1/\d+} $text] \
        [dict get $v swing_vppd at] [dict get $v cmfb_recovery_ns worst] [dict get $v cmfb_recovery_ns at]
} -result {{} 1 {sch ss -40C 1.35V} 777 {sch ff 125C 1.65V}}

test check-18 {PSRR on a Monte Carlo sample (the differential figure): 0.1 dB under fails at that sample, 0.1 dB over passes} -body {
    set l [spec::field psrr_100k_db limit]
    set a [fails_of [setfig [base_records] "sch sf -40 1.35 9" psrr_100k_db [expr {$l - 0.1}]]]
    set at [dict get $::V psrr_100k_db at]
    set b [fails_of [setfig [base_records] "sch sf -40 1.35 9" psrr_100k_db [expr {$l + 0.1}]]]
    list [failrows $a] $at $b
} -result {psrr_100k_db {sch sf -40C 1.35V seed 9} {}}

test check-19 {the unmet list's worst of a dB row: 1.94 dB (25 % in ratio) off the measured worst is the gate, on each side} -body {
    set d [runfolder check_unmetdb]
    set w 5.0
    set recs [setfig [base_records] "sch sf -40 1.35 7" psrr_100k_db $w]
    set out {}
    foreach k {-2.0 -1.9 1.9 2.0} {
        spit $d/u.tcl "unmet psrr_100k_db -worst [expr {$w + $k}] -at {sch sf -40C 1.35V seed 7} -why x"
        lappend out $k [llength [fails_of $recs $d/u.tcl]]
    }
    set out
} -result {-2.0 1 -1.9 0 1.9 0 2.0 1}

# The short form (ci) measures fewer points: a listed miss whose named point
# it did not measure is held only to missing there; the full form holds the
# named point. Each side alone, on one row's verdict.
test check-23 {short form: a listed row whose named point the form did not measure passes while it misses, fails once it is met; the full form fails the same verdict; a named point measured but met fails in both} -body {
    set d [runfolder check_ci_form]
    spit $d/unmet.tcl "unmet gain_error_pct -worst 50 -at {sch sf -40C 1.35V} -why {case}\n"
    spec::load $SPEC $d/unmet.tcl
    set elsewhere {sch tt 27C 1.5V}
    set miss [dict create gain_error_pct [dict create status miss worst 45 at $elsewhere where $elsewhere n 1 misses 1 missat [list $elsewhere] pts [list $elsewhere]]]
    set met [dict create gain_error_pct [dict create status met worst 0.5 at $elsewhere where $elsewhere n 1 misses 0 missat {} pts [list $elsewhere]]]
    set named {sch sf -40C 1.35V}
    set namedmet [dict create gain_error_pct [dict create status miss worst 45 at $elsewhere where $elsewhere n 2 misses 1 missat [list $elsewhere] pts [list $elsewhere $named]]]
    set out {}
    foreach f {ci full} {
        spec::set_form $f
        foreach v [list $miss $met $namedmet] { lappend out [llength [spec::gate $v]] }
    }
    spec::set_form full
    spec::load
    set out
} -result {0 1 1 1 1 1}

cleanupTests
