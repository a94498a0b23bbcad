# spec.test - the specification table against the brief, and the rules of
# the table and of the unmet list.
source [file join [file dirname [info script]] common.tcl]

set SPEC  [file join $ROOT spec spec.tcl]
set UNMET [file join $ROOT spec unmet.tcl]
set BRIEF [file normalize [file join $ROOT .. shared BRIEF.md]]

# the brief's binding table: list of {text op value unit}
proc brief_table {} {
    if {![file readable $::BRIEF]} { error "no $::BRIEF beside the project" }
    set out {}
    foreach line [split [spec::slurp $::BRIEF] \n] {
        if {[regexp {^\|\s*([^|]+?)\s*\|\s*(<=|>=)\s*([-0-9.]+)\s*(\S+)\s*\|$} $line -> text op v unit]} {
            lappend out [list $text $op $v $unit]
        }
    }
    if {[llength $out] < 6} { error "brief table not found in $::BRIEF ([llength $out] rows parsed)" }
    return $out
}
# the brief's units against the table's: factor from brief unit to table unit
set UNITS {us {ns 1000} ns {ns 1} uA {uA 1} % {% 1} uVrms {uVrms 1} mV {mV 1} dB {dB 1}}

test spec-1 {every row of the brief is in the table, binding and stretch} -body {
    spec::load
    set out {}
    foreach r [spec::rows] { lappend out $r [spec::field $r kind] }
    set out
} -result {supply_current_ua binding gain_error_pct binding settle_0p1pct_ns binding noise_in_uvrms binding offset_sigma_mv binding psrr_100k_db binding swing_vppd stretch column_pitch_um stretch cmfb_recovery_ns stretch}

test spec-2 {the table's brief figures, directions and units are the brief's table, parsed from BRIEF.md} -body {
    spec::load
    set bad {}; set seen {}
    foreach b [brief_table] {
        lassign $b text op v unit
        set rows [lmap r [spec::rows] {expr {[spec::field $r brief_row] eq $text ? $r : [continue]}}]
        if {[llength $rows] != 1} { lappend bad "brief row '$text': [llength $rows] table rows"; continue }
        set r [lindex $rows 0]; lappend seen $r
        if {![dict exists $::UNITS $unit]} { lappend bad "$r: unknown brief unit $unit"; continue }
        lassign [dict get $::UNITS $unit] tu k
        if {[spec::field $r unit] ne $tu} { lappend bad "$r: unit [spec::field $r unit], brief $unit" }
        if {abs([spec::field $r brief] - $v * $k) > 1e-9 * abs($v * $k)} { lappend bad "$r: brief [spec::field $r brief], BRIEF.md $v $unit" }
        if {[spec::field $r dir] ne [expr {$op eq "<=" ? "max" : "min"}]} { lappend bad "$r: dir [spec::field $r dir], brief $op" }
        if {[spec::field $r kind] ne "binding"} { lappend bad "$r: not binding" }
    }
    foreach r [spec::rows] {
        if {[spec::field $r kind] eq "binding" && $r ni $seen} { lappend bad "$r: binding but not in the brief's table" }
    }
    list [llength $seen] $bad
} -result {6 {}}

test spec-3 {the stretch rows are the brief's: swing 1.2 Vpp at THD <= -60 dB, pitch, CMFB recovery} -body {
    spec::load
    set txt [regsub -all {\s+} [spec::slurp $::BRIEF] " "]
    regexp {Stretch[^:]*: ([0-9.]+) Vpp differential swing at THD <= (-?\d+) dB; column pitch; CMFB recovery time} $txt -> swing thd
    list $swing $thd [spec::field swing_vppd brief] [spec::field swing_vppd unit] [spec::field swing_vppd dir] \
        [string match "*THD <= $thd dB*" [spec::field swing_vppd what]]
} -result {1.2 -60 1.2 Vppd min 1}

test spec-4 {corner set full is the brief's 45 points; Monte Carlo 40 in CI, 500 by make mc} -body {
    spec::load
    set txt [regsub -all {\s+} [spec::slurp $::BRIEF] " "]
    regexp {corners ([a-z ]+?) x ([-0-9/]+) °C x ([0-9./]+) V} $txt -> cs ts vs
    set want {}
    foreach c $cs { foreach t [split $ts /] { foreach v [split $vs /] { lappend want [list $c $t $v] } } }
    regexp {Monte Carlo: (\d+) fixed-seed samples in CI, (\d+) by `make mc`} $txt -> nci nmc
    regexp -line {^MC_N\s*\?=\s*(\d+)} [spec::slurp [file join $::ROOT Makefile]] -> mcn
    list [llength $want] [expr {[lsort $want] eq [lsort [spec::points full]]}] \
        [lsort -unique [lmap p [spec::plan_select @mc] {expr {[dict get [spec::plan $p] samples] == $nci}}]] \
        [expr {$mcn == $nmc}] \
        [lsort -unique [lmap p [spec::plan_select @sch] {dict get [spec::plan $p] set}]]
} -result {45 1 1 1 full}

test spec-5 {the quick and Monte Carlo sets; every bench at 45 points on the schematic and at the quick set extracted; Monte Carlo for offset and differential PSRR} -body {
    spec::load
    set benches {sc_gain loopgain noise psrr cmfb swing startup}
    set out [list [spec::points quick] [spec::points mc]]
    foreach {grp view set} {@sch sch full @pex pex quick} {
        set got [lmap p [spec::plan_select $grp] {
            set pl [spec::plan $p]
            expr {[dict get $pl view] eq $view && [dict get $pl set] eq $set ? [dict get $pl bench] : "$p?"}
        }]
        lappend out [expr {[lsort $got] eq [lsort $benches]}]
    }
    lappend out [lmap p [spec::plan_select @mc] {list [dict get [spec::plan $p] bench] [dict get [spec::plan $p] set]}]
} -result {{{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}} {{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}} 1 1 {{sc_gain mc} {psrr mc}}}

test spec-18 {every row of the table is measured by a bench that exists; every bench a plan names exists} -body {
    spec::load
    set out {}
    foreach r [spec::rows] {
        if {[spec::field $r dir] eq "none" && $r eq "column_pitch_um"} continue
        foreach b [spec::field $r bench] {
            if {![file exists [file join $::ROOT bench $b.spice]]} { lappend out "$r: no bench/$b.spice" }
        }
        if {[spec::field $r bench] eq ""} { lappend out "$r: no bench" }
    }
    foreach p [spec::plans] {
        set b [dict get [spec::plan $p] bench]
        if {![file exists [file join $::ROOT bench $b.spice]]} { lappend out "plan $p: no bench/$b.spice" }
    }
    set out
} -result {}

test spec-19 {plan groups: @sch, @pex, @mc cover every plan once; an unknown group is refused} -body {
    spec::load
    set all [concat [spec::plan_select @sch] [spec::plan_select @pex] [spec::plan_select @mc]]
    list [expr {[lsort $all] eq [lsort [spec::plans]]}] [catch {spec::plan_select @nokit} e] $e
} -result {1 1 {no plan group '@nokit' (have @sch, @pex, @mc)}}

# load a one-row table written here; returns "ok" or the error
proc load_row {body} {
    set d [runfolder spec_row]
    set fh [open $d/spec.tcl w]; puts $fh [list row r $body]; close $fh
    if {[catch {spec::load $d/spec.tcl $::CASES/unmet_empty.tcl} err]} { return $err }
    return ok
}
proc row_body {unit brief limit reason} {
    return [list unit $unit kind binding dir max brief $brief limit $limit reason $reason \
        bench "" stat each sample "" brief_row "" what "x"]
}

test spec-6 {a limit equal to the brief needs no reason; a different one needs one} -body {
    list [load_row [row_body uA 10 10 ""]] [load_row [row_body uA 10 12 ""]] [load_row [row_body uA 10 12 "why"]]
} -match glob -result {ok {*differs from brief 10 without a reason} ok}

test spec-7 {a limit moves by a factor of 2 at most: boundaries both ways} -body {
    lmap l {20 20.2 5 4.95} { string match ok [load_row [row_body uA 10 $l "why"]] }
} -result {1 0 1 0}

test spec-8 {a dB limit moves by 6 dB at most, a degree limit by 10 deg} -body {
    list {*}[lmap l {34 46 33.9 46.1} { string match ok [load_row [row_body dB 40 $l "why"]] }] \
         {*}[lmap l {50 70 49.5 70.5} { string match ok [load_row [row_body deg 60 $l "why"]] }]
} -result {1 1 0 0 1 1 0 0}

test spec-9 {a limit moved more than a factor of 2 is refused (case file)} -body {
    spec::load $CASES/spec_moved_too_far.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*moves more than allowed*}

test spec-10 {a limit moved without a written reason is refused (case file)} -body {
    spec::load $CASES/spec_no_reason.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*without a reason*}

test spec-11 {dB limits move by 6 dB at most (case file)} -body {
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

test spec-15 {an unmet entry names its worst value and point, or says not measured} -body {
    set d [runfolder spec_unmet]
    set out {}
    foreach body {
        {unmet gain_error_pct -worst 3.1 -at "sch ss -40C 1.35V" -why x}
        {unmet gain_error_pct -worst 3.1 -why x}
        {unmet gain_error_pct -worst big -at "" -why x}
        {unmet gain_error_pct -worst none -at "" -why x}
    } {
        set fh [open $d/unmet.tcl w]; puts $fh $body; close $fh
        lappend out [expr {[catch {spec::load $SPEC $d/unmet.tcl} err] ? [lindex [split $err :] 0] : "ok"}]
    }
    set out
} -result {ok {unmet gain_error_pct} {unmet gain_error_pct} ok}

test spec-16 {the committed table and list pass their own rules; every listed row is binding} -body {
    spec::load
    lmap r [spec::unmet_rows] { spec::field $r kind }
} -match regexp -result {^(binding ?)*$}

test spec-17 {a sigma row names its per-sample figure, declared with figure} -body {
    spec::load
    list [spec::field offset_sigma_mv stat] [spec::field offset_sigma_mv sample] \
        [spec::is_figure offset_mv] [spec::figure_field offset_mv unit]
} -result {sigma offset_mv 1 mV}

cleanupTests
