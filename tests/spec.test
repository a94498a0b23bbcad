# spec.test - the table against the specification (../shared/SPECIFICATION.md):
# its limits, units and corner sets; the rules of the table and of the
# unmet list.
source [file join [file dirname [info script]] common.tcl]

set SPEC  [file join $ROOT spec spec.tcl]
set UNMET [file join $ROOT spec unmet.tcl]
set DOC   [spec::document_file]

test spec-1 {every row of the specification is in the table, binding and stretch} -body {
    spec::load
    set out {}
    foreach r [spec::rows] { lappend out $r [spec::field $r kind] }
    set out
} -result {supply_current_ua binding gain_error_pct binding settle_0p1pct_ns binding noise_in_uvrms binding offset_sigma_mv binding psrr_100k_db binding swing_vppd stretch column_pitch_um stretch cmfb_recovery_ns stretch}

test spec-2 {the table's limits, directions and units are the specification's table, parsed from SPECIFICATION.md; every line of it is one binding row} -body {
    spec::load
    set doc [spec::document $DOC]
    set want [spec::document_limits $doc]
    set bad {}; set seen {}
    foreach r [spec::rows] {
        lassign [dict get $want $r] dir lim unit
        if {[spec::field $r dir] ne $dir} { lappend bad "$r: dir [spec::field $r dir], specification $dir" }
        if {![spec::same_limit [spec::field $r limit] $lim]} { lappend bad "$r: limit [spec::field $r limit], specification $lim" }
        if {[spec::field $r unit] ne $unit} { lappend bad "$r: unit [spec::field $r unit], specification $unit" }
        if {[spec::field $r spec_row] ne ""} {
            lappend seen [spec::field $r spec_row]
            if {[spec::field $r kind] ne "binding"} { lappend bad "$r: in the binding table, not binding" }
        } elseif {[spec::field $r kind] eq "binding"} { lappend bad "$r: binding but not in the specification's table" }
    }
    set lines [lmap b [dict get $doc binding] {lindex $b 0}]
    list [llength $lines] [expr {[lsort $seen] eq [lsort $lines]}] $bad
} -result {6 1 {}}

# a scratch copy of the specification with one edit
proc doc_edit {old new} {
    set d [runfolder spec_doc]
    set t [spec::slurp $::DOC]
    if {[string first $old $t] < 0} { error "doc_edit: '$old' not in the specification" }
    spit $d/SPECIFICATION.md [string map [list $old $new] $t]
    return $d/SPECIFICATION.md
}

test spec-20 {planted in a scratch copy of the specification: a figure changed (10 uA -> 10.1 uA, 2 us -> 2.02 us, 40 dB -> 40.1 dB) is seen as another limit; a row's text changed leaves a row unplaced} -body {
    spec::load
    set out {}
    foreach {old new row} {{<= 10 uA} {<= 10.1 uA} supply_current_ua {<= 2 us} {<= 2.02 us} settle_0p1pct_ns {>= 40 dB} {>= 40.1 dB} psrr_100k_db} {
        set lim [lindex [dict get [spec::document_limits [spec::document [doc_edit $old $new]]] $row] 1]
        lappend out $row [spec::same_limit [spec::field $row limit] $lim]
    }
    lappend out [catch {spec::document_limits [spec::document [doc_edit {| PSRR at 100 kHz |} {| PSRR at 1 kHz |}]]} e] $e
} -result {supply_current_ua 0 settle_0p1pct_ns 0 psrr_100k_db 0 1 {row psrr_100k_db: 'PSRR at 100 kHz' is 0 times in the specification's table}}

test spec-3 {the stretch rows are the specification's: swing 1.2 Vpp at THD <= -60 dB, pitch, CMFB recovery} -body {
    spec::load
    lassign [dict get [spec::document $DOC] swing] swing thd
    list $swing $thd [spec::field swing_vppd limit] [spec::field swing_vppd unit] [spec::field swing_vppd dir] \
        [string match "*THD <= $thd dB*" [spec::field swing_vppd what]] \
        [spec::field column_pitch_um dir] [spec::field cmfb_recovery_ns dir]
} -result {1.2 -60 1.2 Vppd min 1 none none}

test spec-4 {corner set full is the specification's 45 points; Monte Carlo 40 in CI, 500 by make mc} -body {
    spec::load
    set doc [spec::document $DOC]
    lassign [dict get $doc corners] cs ts vs
    set want {}
    foreach c $cs { foreach t $ts { foreach v $vs { lappend want [list $c $t $v] } } }
    lassign [dict get $doc mc] nci nmc
    regexp -line {^MC_N\s*\?=\s*(\d+)} [spec::slurp [file join $::ROOT Makefile]] -> mcn
    list [llength $want] [expr {[lsort $want] eq [lsort [spec::points full]]}] \
        [lsort -unique [lmap p [spec::plan_select @mc] {expr {[dict get [spec::plan $p] samples] == $nci}}]] \
        [expr {$mcn == $nmc}] \
        [lsort -unique [lmap p [spec::plan_select @sch] {dict get [spec::plan $p] set}]]
} -result {45 1 1 1 full}

test spec-5 {the quick and Monte Carlo sets; every bench at 45 points on the schematic and at the quick set extracted; the short form CI runs: the running-state benches (sc_gain, noise) at the quick set, the others at 45 points; Monte Carlo for offset, current and differential PSRR (sc_gain)} -body {
    spec::load
    set benches {sc_gain loopgain noise cmfb swing startup}
    set out [list [spec::points quick] [spec::points mc]]
    foreach {grp view set} {@sch sch full @pex pex quick} {
        set got [lmap p [spec::plan_select $grp] {
            set pl [spec::plan $p]
            expr {[dict get $pl view] eq $view && [dict get $pl set] eq $set ? [dict get $pl bench] : "$p?"}
        }]
        lappend out [expr {[lsort $got] eq [lsort $benches]}]
    }
    lappend out [lmap p [spec::plan_select @sch] {expr {[dict get [spec::plan $p] ci] eq "full" ? [continue] : "$p [dict get [spec::plan $p] ci]"}}]
    lappend out [lmap p [spec::plan_select @mc] {list [dict get [spec::plan $p] bench] [dict get [spec::plan $p] set] [dict get [spec::plan $p] ci]}]
    lappend out [spec::points mc_ci]
} -result {{{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}} {{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}} 1 1 {{sc_gain quick} {loopgain quick} {noise quick} {cmfb quick} {swing quick}} {{sc_gain mc mc_ci}} {{tt 27 1.5} {fs 125 1.65}}}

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
proc row_body {dir limit args} {
    return [list unit uA kind binding dir $dir limit $limit spec_row "" \
        bench "" stat each sample "" what "x" {*}$args]
}

test spec-6 {a row is its fields and no more: a revised-limit reason is refused; a limit is a number, a print-only row has none} -body {
    list [load_row [row_body max 10]] [load_row [row_body max 12 reason "why"]] \
        [load_row [row_body max ten]] [load_row [list {*}[row_body none 5] kind stretch]]
} -result {ok {spec row 'r': unknown field 'reason'} {spec row 'r': limit 'ten' is not a number} {spec row 'r': a print-only row (dir none) has no limit}}

test spec-12 {a row typed twice is refused} -body {
    spec::load $CASES/spec_twice.tcl $CASES/unmet_empty.tcl
} -returnCodes error -match glob -result {*typed twice*}

test spec-13 {the unmet list holds binding rows only} -body {
    spec::load $SPEC $CASES/unmet_stretch.tcl
} -returnCodes error -match glob -result {*stretch row 'swing_vppd'*}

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
