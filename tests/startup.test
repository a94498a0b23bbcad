# startup.test - the start-up bench (bench/startup.spice): the CDS stage
# powered up by supply ramps of 100 ns, 10 us and 1 ms, its first CDS row
# and its current at the end of the first reset: the bench's measurement
# code on a synthetic OTA of known gain and current, a bias with no
# start-up path planted in a copy of the OTA, and the ramps read back from
# the deck's own supply waveform; each ramp alone just past and just
# inside the gain-error row's limit. The real column's 45 points are held
# against .ac and .op in tests/signoff.test (signoff-15, -16), on the
# sweep that file runs anyway.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench startup.spice]
set OTA [file join $ROOT cells ota.spice]
spec::load

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

test startup-1 {the deck: three set-point lines, the three ramps in figure order, the column instantiated, no noise source} -body {
    set txt [spec::slurp $BENCH]
    set d [bench::deck $BENCH {27 -40} {1.5 1.35} {0 0}]
    list [regexp -all -line {^compose (temps_c|vdds_v|seeds) } $d] \
        [regexp -line {^compose tramps values 100n 10u 1m$} $txt] \
        [regexp -line {^xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column$} $txt] \
        [expr {![regexp -line {^vtrn } $txt]}] \
        [lsort [spec::owed startup 0]]
} -result {3 1 1 1 {gain_error_pct startup_gerr_100ns_pct startup_gerr_10us_pct startup_gerr_1ms_pct startup_i_min_ua vdd_applied_v}}

# The bench's measurement code on a waveform of known gain and current
# (tests/cases/ota_synth_startup.spice): each ramp its own gain and current,
# one of them inverted, so that a factor of 2, a lost sign, swapped ramp
# labels and min taken for max each show.
test startup-2 {measurement code on a synthetic OTA: each ramp's gain error, the worst of three, the smallest current} -body {
    kit_or_fail
    set d [runfolder startup_synth]
    spit $d/dut.spice ".param gsyn_a=3.99 gsyn_b=-3.96 gsyn_c=3.92 isyn_a=5u isyn_b=4u isyn_c=6u tau_syn=200n\n[spec::slurp $::CASES/ota_synth_startup.spice]"
    lassign [bench::run -bench startup -dut $d/dut.spice -run $d/run -set quick -only tt -cores 2] recs
    set f [dict get [lindex $recs 0] figures]
    puts "synthetic: [dict filter $f key startup_* gain_error_pct]"
    # |g/4 - 1|: 0.25 %, 199 %, 2 %; current 4 uA + the 0.25 uA reference
    set iref 0.25
    list [near [dict get $f startup_gerr_100ns_pct] 0.25 1e-3] \
         [near [dict get $f startup_gerr_10us_pct] 199.0 1e-3] \
         [near [dict get $f startup_gerr_1ms_pct] 2.0 1e-3] \
         [near [dict get $f gain_error_pct] 199.0 1e-3] \
         [near [dict get $f startup_i_min_ua] [expr {4 + $iref}] 1e-3] \
         [near [dict get $f vdd_applied_v] 1.5 1e-4]
} -result {1 1 1 1 1 1}

# (c) a bias with no start-up path: the reference diode XMB0 fed through
# an nfet gated by vbnc, which only rises once the reference runs (the
# vbp chain XMB1 -> XMB2 -> XMB3 -> XMB4 hangs on the same diode)
proc plant_no_startup {src dst} {
    set t [spec::slurp $src]
    set n [regsub -line {^XMB0\s+ibias\s+ibias\s+vss\s+vss\s+(\S+)\s+(.*)$} $t \
        "XMST  ibias vbnc  ibi  vss  \\1 W=2 L=0.5\nXMB0  ibi   ibi   vss  vss  \\1 \\2" t]
    foreach m {XMB1 XMB5 XMB7 XMB8} {
        incr n [regsub -line "^($m\\s+\\S+\\s+)ibias\\M" $t {\1ibi} t]
    }
    if {$n != 5} { error "fault not planted: $n of 5 edits" }
    spit $dst $t
}

test startup-5 {planted fault, a bias with no start-up path: current near 0, gain error far over the row's limit} -body {
    kit_or_fail
    set d [runfolder startup_fault]
    plant_no_startup $OTA $d/ota_nostart.spice
    lassign [bench::run -bench startup -dut $d/ota_nostart.spice -run $d/run -set quick -cores 2] recs
    # the nominal column at the same points, for its current
    lassign [bench::run -bench startup -dut $OTA -run $d/nominal -set quick -cores 2] nrecs
    set st [dict create]
    foreach r $nrecs { dict set st "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]" [dict get $r figures] }
    set lim [spec::field gain_error_pct limit]
    set out {}
    foreach r $recs {
        set p "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]"
        set f [dict get $r figures]
        set inom [dict get [dict get $st $p] startup_i_min_ua]
        puts "fault $p: startup_i_min_ua [dict get $f startup_i_min_ua] (nominal $inom), gain_error_pct [dict get $f gain_error_pct]"
        lappend out [expr {abs([dict get $f startup_i_min_ua]) < 0.1 * $inom && [dict get $f gain_error_pct] > 10 * $lim}]
    }
    set out
} -result {1 1 1 1}

# (d) the ramps read back from the deck: a scratch copy that measures, in
# each ramp's transient, the 10-90 % rise of v(vdd) (0.8 tramp for a
# linear ramp), phi1 halfway up the ramp (the clock drivers follow the
# supply) and the time phi1 falls (the reset is held through the ramp)
test startup-6 {the ramps really are 100 ns, 10 us and 1 ms; reset held through each ramp, clocks follow the supply} -body {
    kit_or_fail
    set d [runfolder startup_ramps]
    set txt [spec::slurp $BENCH]
    set n [regsub -line {^\.save (.*)$} $txt {.save \1 v(phi1)} txt]
    # after each ramp's transient (tr_now: the ramp the control section set)
    set probe {    let vod = v(outp) - v(outn)
    let v_10 = 0.1 * $vnow
    let v_50 = 0.5 * $vnow
    let v_90 = 0.9 * $vnow
    let t_half = tr_now / 2
    meas tran t_10 when v(vdd)=$&v_10 rise=1
    meas tran t_90 when v(vdd)=$&v_90 rise=1
    meas tran t_open when v(phi1)=$&v_50 fall=1
    meas tran phi1_half find v(phi1) at=$&t_half
    meas tran vdd_half find v(vdd) at=$&t_half
    let rise_s = t_90 - t_10
    let phi1_ratio = phi1_half / vdd_half
    echo "ramp_probe j $&j rise_s $&rise_s phi1_ratio $&phi1_ratio t_open $&t_open"}
    # regsub: & and \ in the replacement are literal here
    incr n [regsub -line {^    let vod = v\(outp\) - v\(outn\)$} $txt [string map {& \\& \\ \\\\} $probe] txt]
    if {$n != 2} { error "probe not inserted: $n of 2 edits" }
    spit $d/startup_ramps.spice $txt
    bench::run -benchfile $d/startup_ramps.spice -bench startup -dut $OTA -run $d/run -set quick -only tt -cores 2
    set lines [regexp -all -line -inline {^ramp_probe .*$} [spec::slurp $d/run/tt/tt.out]]
    set out [llength $lines]
    foreach l $lines want {100e-9 10e-6 1e-3} {
        lassign $l - - j - rise - ratio - topen
        set thold [expr {$topen - $want}]
        puts [format "ramp %g s: 10-90 %% rise %.5g s (0.8 tramp = %.5g s), phi1/vdd halfway up %.4f, reset opens %.4g s after the ramp" \
            $want $rise [expr {0.8 * $want}] $ratio $thold]
        lappend out [near $rise [expr {0.8 * $want}] 0.01] [near $ratio 1.0 0.01] [expr {$thold > 0 && $thold < 2e-6}]
    }
    set out
} -result {3 1 1 1 1 1 1 1 1 1}

# One ramp just past the gain-error row's limit, the other two inside it:
# the row is the worst ramp's figure, held as a miss; the same ramp just
# inside passes. The synthetic OTA's per-ramp gains are .param lines that
# hang on the deck's supply, so one ngspice holds three cases: at 1.35 V
# the 100 ns ramp is the one off, at 1.5 V the 10 us ramp, at 1.65 V the
# 1 ms ramp (-set full -only tt: each case at three temperatures). Signed
# gain errors in %, per supply {100ns 10us 1ms}; both signs of g - 4 are
# met, the passing ramps sit at 0.97..0.99 % (a row that took the wrong
# ramp, or the mean, would show).
set LIMIT_CASES {
    past {
        1.35 {1.01 -0.99 0.98}
        1.5  {0.99 -1.01 -0.98}
        1.65 {-0.99 0.98 1.01}
    }
    inside {
        1.35 {-0.99 0.98 -0.97}
        1.5  {-0.98 0.99 0.97}
        1.65 {0.97 -0.98 -0.99}
    }
}
# the .param line of a case: gsyn_X = 4 (1 + e/100) by supply
proc limit_params {bysup} {
    set p {}
    foreach x {a b c} k {0 1 2} {
        lassign [lmap v [dict keys $bysup] {format %.6g [expr {4 * (1 + [lindex [dict get $bysup $v] $k] / 100.0)}]}] g1 g2 g3
        lappend p "gsyn_$x={vddv < 1.4 ? $g1 : (vddv < 1.6 ? $g2 : $g3)}"
    }
    return ".param [join $p { }] isyn_a=5u isyn_b=5u isyn_c=5u tau_syn=200n"
}
# several runs of the bench in one pool of 2 ngspice (pool_runs): RUNS =
# list of {name dut dir {driver options}}; returns name -> records
proc startup_pool {runs} {
    set res [pool_runs [lmap r $runs {
        lassign $r name dut dir opts
        list $name [list -bench startup -dut $dut -run $dir {*}$opts]
    }]]
    dict map {name -} $res { pool_records $res $name }
}

test startup-7 {one ramp past the gain-error row's limit: each ramp in turn 1.01 % off (the other two at 0.98-0.99 %) makes the row that ramp's figure, a miss by the check rules; the same ramp 0.99 % off (the others under it) makes it that figure, met} -body {
    kit_or_fail
    set d [runfolder startup_limit]
    set runs {}
    dict for {side bysup} $LIMIT_CASES {
        spit $d/$side.spice "[limit_params $bysup]\n[spec::slurp $::CASES/ota_synth_startup.spice]"
        lappend runs [list $side $d/$side.spice $d/$side {-set full -only tt}]
    }
    set res [startup_pool $runs]
    set lim [spec::field gain_error_pct limit]
    set ramps {startup_gerr_100ns_pct startup_gerr_10us_pct startup_gerr_1ms_pct}
    set out {}
    dict for {side bysup} $LIMIT_CASES {
        set recs [dict get $res $side]
        set bad {}
        foreach r $recs {
            set f [dict get $r figures]
            set want [lmap e [dict get $bysup [dict get $r vdd_v]] {expr {abs($e)}}]
            set got [lmap n $ramps {dict get $f $n}]
            set row [dict get $f gain_error_pct]
            # the ramp the case puts off
            set k [lsearch -exact -real $want [tcl::mathfunc::max {*}$want]]
            puts [format "startup-7 %-6s %s C %s V: ramps %s %%, row %s %%, meets %d" $side \
                [dict get $r temp_c] [dict get $r vdd_v] $got $row [spec::meets gain_error_pct $row]]
            foreach g $got w $want { if {abs($g - $w) > 1e-3} { lappend bad "[dict get $r vdd_v] V: read $got, set $want" } }
            if {$row != [lindex $got $k]} { lappend bad "[dict get $r vdd_v] V: row $row, not ramp $k ([lindex $got $k])" }
            if {[spec::meets gain_error_pct $row] != ($side eq "inside")} { lappend bad "[dict get $r vdd_v] V: row $row against $lim" }
            foreach g $got i {0 1 2} {
                if {$i != $k && ![spec::meets gain_error_pct $g]} { lappend bad "[dict get $r vdd_v] V: ramp $i $g misses too" }
            }
        }
        set v [dict get [spec::verdicts $recs] gain_error_pct]
        lappend out [llength $recs] [dict get $v status] [dict get $v misses] $bad
    }
    set out
} -result {9 miss 9 {} 9 met 0 {}}

cleanupTests
