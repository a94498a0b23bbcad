# hand.test - milestone 1's hand analysis (hand/hand.tcl): it runs, it
# renders docs/design.md as committed, its figures stay within the model
# error it states against the sweep, its gates fail just past their limits,
# and a planted error in the device table changes its headroom verdict.
source [file join [file dirname [info script]] common.tcl]
source [file join $ROOT hand hand.tcl]

dev::load
spec::load
set AB [hand::asbuilt_all]
set MCPTS [spec::points [dict get [spec::plan mc_sc_gain] set]]
set AB_MC [lmap r $AB { expr {[list [dict get $r corner] [spec::num [dict get $r temp_c]] [spec::num [dict get $r vdd_v]]] in $MCPTS ? $r : [continue]} }]
set DES [proposal::size]
set PR [hand::proposal_all $DES]

test hand-1 {docs/design.md is the rendering of hand/design.md.in with the figures the analysis prints (no typed number drifts)} -body {
    set q [hand::quotes $AB $PR $DES]
    set want [hand::render [file join $ROOT hand design.md.in] $q]
    expr {$want eq [spec::slurp [file join $ROOT docs design.md]]}
} -result 1

test hand-2 {a template quoting a figure the analysis does not print is refused} -body {
    set d [runfolder hand_tpl]
    spit $d/t.md.in "noise @pr_n@ and @pr_nokit@\n"
    hand::render $d/t.md.in [hand::quotes $AB $PR $DES]
} -returnCodes error -match glob -result {*@pr_nokit@*}

test hand-14 {planted in a scratch copy of hand/hand.tcl: every tolerance of hand::checks doubled (ratio 1.3 -> 2.6, 40 mV -> 80 mV, ...) changes docs/design.md's rendering; one tolerance alone does too} -body {
    set txt [spec::slurp [file join $ROOT hand hand.tcl]]
    regexp {\n    variable checks \{.*?\n    \}\n} $txt block
    set saved $hand::checks
    set out {}
    foreach which {all one} {
        set n 0
        set edited [regsub -all {tol \{(ratio|db|mv) ([0-9.]+)\}} $block "tol {\\1 \[expr {2 * \\2}\]}" new]
        if {$which eq "one"} {
            set edited [regsub {tol \{ratio 1\.3\}} $block {tol {ratio 1.31}} new]
        }
        namespace eval hand [subst -nobackslashes -novariables $new]
        set q [hand::quotes $AB $PR $DES]
        set hand::checks $saved
        lappend out $edited [expr {[hand::render [file join $ROOT hand design.md.in] $q] eq [spec::slurp [file join $ROOT docs design.md]]}]
    }
    set out
} -result {8 0 1 0}

# the sweep the comparison reads, run here at the model corners it needs
kit_or_fail
set RUNS [runfolder hand_sweep]
hand::sweep_for $RUNS $AB $AB_MC "" {noise {{tt 27 1.5}}}

test hand-3 {as built: every compared figure within the model error the analysis states for it} -body {
    lassign [hand::compare $RUNS $AB $AB_MC] lines fails
    puts [join $lines \n]
    set fails
} -result {}

test hand-4 {the compared figures are the rows of the table plus the loop's UGF and the headroom} -body {
    lsort [dict keys $hand::checks]
} -result {gain_error_pct headroom_mv lg_dm_ugf_khz noise_in_uvrms offset_sigma_mv psrr_100k_db settle_0p1pct_ns supply_current_ua}

# A copy of the sweep with one simulated figure set so that the hand figure
# sits a factor K (ratio), or D dB / mV (db, mv), from it; returns the
# comparison's failures for that figure.
proc planted {name how x} {
    set d [runfolder hand_gate]
    file copy -force {*}[glob $::RUNS/*] $d
    set pts [hand::compare_points $::AB $::AB_MC]
    lassign [dict get $pts $name] w stat
    set chk [dict get $hand::checks $name]
    set key [expr {$name eq "headroom_mv" ? "worst_mv" : $name}]
    set h [dict get $w $key]
    switch -- $how {
        ratio { set s [expr {$h / $x}] }
        db - mv { set s [expr {$h - $x}] }
    }
    set plan [dict get $chk plan]; set col [dict get $chk col]
    lassign [list [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]] c t v
    if {$plan eq "headroom"} {
        # every device of that point at the planted margin
        set f $d/headroom/headroom.csv
        set lines [split [string trim [spec::slurp $f]] \n]
        set hdr [split [lindex $lines 0] ,]; set mi [lsearch $hdr margin_mv]
        set out [list [lindex $lines 0]]
        foreach l [lrange $lines 1 end] {
            set x [split $l ,]
            if {[lindex $x 0] eq $c && [lindex $x 1] == $t && [lindex $x 2] == $v} { lset x $mi $s }
            lappend out [join $x ,]
        }
        spit $f "[join $out \n]\n"
    } else {
        set f $d/$plan/figures.csv
        set recs [spec::figures_read $f]
        set new {}
        foreach r $recs {
            if {[dict get $r corner] eq $c && [dict get $r temp_c] == $t && [dict get $r vdd_v] == $v && [dict get $r seed] == 0} {
                dict set r figures $col $s
            }
            lappend new $r
        }
        spec::figures_write $f $new
    }
    lassign [hand::compare $d $::AB $::AB_MC] lines fails
    return [lsearch -all -inline -glob $fails "$name:*"]
}

test hand-5 {ratio gate, both sides: hand/sim 1 % past the tolerance fails, 1 % inside passes} -body {
    set tol [lindex [dict get $hand::checks supply_current_ua tol] 1]
    list [llength [planted supply_current_ua ratio [expr {$tol * 1.01}]]] \
         [llength [planted supply_current_ua ratio [expr {$tol * 0.99}]]] \
         [llength [planted supply_current_ua ratio [expr {1 / ($tol * 1.01)}]]] \
         [llength [planted supply_current_ua ratio [expr {1 / ($tol * 0.99)}]]]
} -result {1 0 1 0}

test hand-6 {dB and mV gates, both sides: 1 % past fails, 1 % inside passes} -body {
    set tp [lindex [dict get $hand::checks psrr_100k_db tol] 1]
    set th [lindex [dict get $hand::checks headroom_mv tol] 1]
    list [llength [planted psrr_100k_db db [expr {$tp * 1.01}]]] [llength [planted psrr_100k_db db [expr {$tp * 0.99}]]] \
         [llength [planted psrr_100k_db db [expr {-$tp * 1.01}]]] [llength [planted psrr_100k_db db [expr {-$tp * 0.99}]]] \
         [llength [planted headroom_mv mv [expr {$th * 1.01}]]] [llength [planted headroom_mv mv [expr {$th * 0.99}]]] \
         [llength [planted headroom_mv mv [expr {-$th * 1.01}]]] [llength [planted headroom_mv mv [expr {-$th * 0.99}]]]
} -result {1 0 1 0 1 0 1 0}

test hand-7 {a figure the sweep does not hold is a failure, never skipped} -body {
    set d [runfolder hand_missing]
    lassign [hand::compare $d $AB $AB_MC] lines fails
    llength $fails
} -result 8

test hand-8 {min taken for max: the UGF row is read at the hand's least UGF, the current row at its largest} -body {
    set pts [hand::compare_points $AB $AB_MC]
    set u [lindex [dict get $pts lg_dm_ugf_khz] 0]; set i [lindex [dict get $pts supply_current_ua] 0]
    set umin 1e9; set imax 0
    foreach r $AB {
        if {[dict get $r worst_mv] < 0} continue
        set umin [expr {min($umin, [dict get $r lg_dm_ugf_khz])}]
        set imax [expr {max($imax, [dict get $r supply_current_ua])}]
    }
    list [expr {[dict get $u lg_dm_ugf_khz] == $umin}] [expr {[dict get $i supply_current_ua] == $imax}]
} -result {1 1}

test hand-9 {independent: the hand kT/C of the caps in use against the noise bench's own (its measured unit cap), within 5 %} -body {
    set r [hand::_at $AB tt 27 1.5]
    set s [hand::sim_at $RUNS noise noise_ktc_hand_uvrms tt 27 1.5]
    set x [expr {[dict get $r noise_ktc_in_uvrms] / $s}]
    expr {$x > 0.95 && $x < 1.05 ? "ok" : "hand [dict get $r noise_ktc_in_uvrms] sim $s"}
} -result ok

test hand-10 {the proposed column meets every binding row with margin at all 45 points, every OTA device keeps 50 mV} -body {
    set out {}
    foreach r [hand::rows_proposal $PR] {
        lassign $r row v at m lim unit
        if {($unit eq "dB" && $m <= 0) || ($unit ne "dB" && $m <= 1)} { lappend out "$row $v at $at (margin $m)" }
    }
    set hm [proposal::knob headroom_mv]
    foreach r $PR { if {[dict get $r worst_mv] < $hm || [dict get $r bias_worst_mv] < $hm} { lappend out "headroom at [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]" } }
    set out
} -result {}

# the device table with the lvt pfet's VT (every VGS of it) 100 mV higher
proc shifted_table {} {
    set d [runfolder hand_vt]
    set out {}
    foreach l [split [spec::slurp $dev::deffile] \n] {
        if {[regexp {^dev pfet_01v8_lvt (\S+) (\S+) (\S+) (\{.*\})$} $l -> L c t body]} {
            set body [lindex $body 0]
            foreach k {vt_v vt_vsb_v vt_w_v vgs_v} {
                dict set body $k [lmap x [dict get $body $k] {expr {$x + 0.1}}]
            }
            set l "dev pfet_01v8_lvt $L $c $t [list $body]"
        }
        lappend out $l
    }
    spit $d/device_table.tcl [join $out \n]
    return $d/device_table.tcl
}

test hand-11 {planted: the lvt pfet's VT 100 mV higher in the device table turns the proposal's headroom verdict at sf -40 C 1.35 V from pass to fail} -body {
    set hm [proposal::knob headroom_mv]
    set before [hand::_at $PR sf -40 1.35]
    set ok_before [expr {[dict get $before worst_mv] >= $hm && [dict get $before bias_worst_mv] >= $hm}]
    dev::load [shifted_table]
    set after [proposal::point $DES sf -40 1.35 0]
    set ok_after [expr {[dict get $after worst_mv] >= $hm && [dict get $after bias_worst_mv] >= $hm}]
    dev::load
    list $ok_before $ok_after
} -result {1 0}

test hand-12 {planted: the same table error moves the as-built headroom at sf -40 C 1.35 V by more than the comparison's tolerance} -body {
    set before [dict get [hand::_at $AB sf -40 1.35] margins XM1]
    dev::load [shifted_table]
    set after [dict get [asbuilt::point sf -40 1.35] margins XM1]
    dev::load
    # XM1's drain sits a pfet VSG under VDD: 100 mV more takes about that
    # much from its VDS (index 2 of a margin record)
    expr {[lindex $after 2] < [lindex $before 2] - 0.05}
} -result 1

# the headroom bench with the OTA's input common mode at V (a scratch copy
# of bench/headroom.spice); the least margin at tt 27 C 1.35 V
proc headroom_at_vic {name v} {
    set d [runfolder hand_vic_$name]
    set text [spec::slurp [file join $::ROOT bench headroom.spice]]
    if {![regsub -line {^\.param vic=.*$} $text ".param vic=$v" text]} { error "bench/headroom.spice: no .param vic line" }
    spit $d/headroom.spice $text
    set recs [headroom::run -benchfile $d/headroom.spice -run $d/run -set full -only tt]
    set m 1e9
    foreach r $recs {
        if {[dict get $r temp_c] == 27 && [dict get $r vdd_v] == 1.35} { set m [expr {min($m, [dict get $r margin_mv])}] }
    }
    return $m
}

test hand-13 {independent: the as-built input common-mode window's low edge at tt 27 C 1.35 V against the headroom bench: 60 mV under it a device is in triode, 60 mV over it none is} -body {
    lassign [hand::vic_window tt 27 1.35] w0 w5
    set lo [lindex $w0 0]
    set under [headroom_at_vic under [expr {$lo - 0.06}]]
    set over [headroom_at_vic over [expr {$lo + 0.06}]]
    list [expr {$under < 0}] [expr {$over >= 0}]
} -result {1 1}

cleanupTests
