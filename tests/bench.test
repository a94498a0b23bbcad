# bench.test - the CDS bench (periodic operation) and its driver: set
# points, parsing, error reports, and the bench's own measurement code run
# on a synthetic waveform of known gain and time constant; the driver's
# per-point checks (bench::point_check), each with one bad point planted:
# a Monte Carlo offset run on another mismatch draw than its gain run, a
# supply applied 1.01 mV off (0.99 mV passes), a point reported at another
# temperature or supply, a figure that is not a number, an owed row missing.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench sc_gain.spice]
spec::load

# a parameter of the bench file, in seconds / plain numbers
proc bench_param {name} {
    set txt [spec::slurp $::BENCH]
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" $txt -> v]} { error "no .param $name in the bench" }
    return [string map {u e-6 n e-9} $v]
}

test bench-1 {set points are written per corner, negative temperatures in parentheses, seeds} -body {
    set d [bench::deck $BENCH {27 -40} {1.5 1.35} {0 7}]
    regexp -all -line -inline {^compose .*$} $d
} -result {{compose temps_c values (27) (-40)} {compose vdds_v values (1.5) (1.35)} {compose seeds values 0 7}}

test bench-2 {a bench without its set-point lines is refused} -body {
    set f [file join [runfolder bench2] nocompose.spice]
    spit $f "* no control\n.end\n"
    bench::deck $f 27 1.5 0
} -returnCodes error -match glob -result {*want exactly one*}

test bench-3 {the driver reads name = value lines per set point (ngspice output fixture)} -body {
    set r [lindex [bench::parse [file join $ROOT tests fixtures sc_gain_tt.txt]] 0]
    list [dict get $r temp_c] [dict get $r vdd_v] [dict get $r seed] \
        [expr {[dict get $r figures supply_current_ua] > 0}] \
        [dict exists $r figures gain_error_pct] [dict exists $r figures settle_0p1pct_ns] \
        [dict get $r figures vdd_applied_v]
} -result {27 1.5 0 1 1 1 1.500000e+00}

test bench-4 {periodic operation: at least 4 rows; the flat window ends at least 2x the settling limit after the step} -body {
    set twin [bench_param twin]; set tflat [bench_param tflat]
    list [expr {[bench_param ncyc] >= 4}] [expr {$twin * 1e9 >= 2 * [spec::field settle_0p1pct_ns limit]}] \
        [expr {$tflat < $twin / 4}]
} -result {1 1 1}

test bench-5 {an ngspice that fails prints its first error line (an unknown subcircuit), not only a tail} -body {
    kit_or_fail
    set d [runfolder bench5]
    spit $d/bad.spice ".subckt ota inp inn outp outn vcmfb ibias vdd vss\nx1 inp inn nokit_amp\n.ends ota\n"
    catch {bench::run -dut $d/bad.spice -run $d/run -set quick -only tt} err
    list [regexp {first error: [^\n]*nokit_amp} $err] [regexp {last lines:} $err]
} -result {1 1}

test bench-14 {-samples N and -seeds LIST together are refused} -body {
    kit_or_fail
    bench::run -dut [file join $ROOT cells ota.spice] -run [runfolder bench14] -set mc -samples 3 -seeds 7
} -returnCodes error -result {-samples N or -seeds LIST, not both}

test bench-6 {chunks: contiguous, near-equal, never empty} -body {
    list [bench::chunks {1 2 3 4 5} 2] [bench::chunks {1 2} 8] [llength [bench::chunks [lrepeat 40 x] 8]]
} -result {{{1 2 3} {4 5}} {1 2} 8}

# the synthetic OTA (tests/cases/ota_synth.spice) with its parameters
proc synth {dir gsyn tau isyn {osyn 0} {samples 0}} {
    file mkdir $dir
    spit $dir/dut.spice ".param gsyn=$gsyn tau_syn=$tau isyn=$isyn osyn=$osyn\n[spec::slurp $::CASES/ota_synth.spice]"
    lassign [bench::run -dut $dir/dut.spice -run $dir/run -set quick -only tt -samples $samples] recs
    return [dict get [lindex $recs 0] figures]
}

test bench-7 {the bench's own measurement code on a synthetic waveform: settling tau*ln(1000) within 1 %, gain, current} -body {
    kit_or_fail
    set d [runfolder bench7]
    set tau 300e-9
    set f [synth $d 3.96 $tau 5u]
    set want_ns [expr {$tau * log(1000) * 1e9}]
    set iref [expr {[bench_param iref] * 1e6}]
    list [expr {abs([dict get $f settle_0p1pct_ns] / $want_ns - 1) < 0.01}] \
         [expr {abs([dict get $f gain] / 3.96 - 1) < 1e-3}] \
         [expr {abs([dict get $f gain_error_pct] - 1.0) < 0.01}] \
         [expr {abs([dict get $f supply_current_ua] / (5 + $iref) - 1) < 0.01}] \
         [dict get $f settled]
} -result {1 1 1 1 1}

test bench-8 {signs: a current drawn is positive, an inverted stage is a 200 % gain error} -body {
    kit_or_fail
    set d [runfolder bench8]
    set f [synth $d -4 200n 5u]
    list [expr {[dict get $f supply_current_ua] > 0}] [expr {[dict get $f gain] < 0}] \
        [expr {abs([dict get $f gain_error_pct] - 200) < 0.5}] [expr {[dict get $f settle_0p1pct_ns] > 0}]
} -result {1 1 1 1}

test bench-9 {settling just past its limit: 1.01x fails, 0.99x passes, through the bench's code} -body {
    kit_or_fail
    set l [spec::field settle_0p1pct_ns limit]
    set out {}
    foreach k {1.01 0.99} {
        set tau [expr {$k * $l * 1e-9 / log(1000)}]
        set f [synth [runfolder bench9_$k] 4 $tau 5u]
        lappend out [spec::meets settle_0p1pct_ns [dict get $f settle_0p1pct_ns]]
    }
    set out
} -result {0 1}

test bench-10 {a waveform not settled in the flat window is a miss with its residual, never a passing number} -body {
    kit_or_fail
    set f [synth [runfolder bench10] 4 1.5u 5u]
    list [dict get $f settled] [expr {[dict get $f settle_0p1pct_ns] == [bench_param twin] * 1e9}] \
        [spec::meets settle_0p1pct_ns [dict get $f settle_0p1pct_ns]] [expr {[dict get $f settle_residual_pct] > 0.1}]
} -result {0 1 0 1}

test bench-13 {the offset run: an output offset reads as offset / gain at the input, with its sign; the gain ignores it} -body {
    kit_or_fail
    set out {}
    foreach o {8m -8m} want {2.0 -2.0} {
        set f [synth [runfolder bench13] 4 200n 5u $o 1]
        lappend out [expr {abs([dict get $f offset_mv] / $want - 1) < 0.01}] [expr {abs([dict get $f gain] / 4 - 1) < 1e-3}]
    }
    set out
} -result {1 1 1 1}

test bench-11 {one ngspice per model corner, one thread each (.spiceinit), nominal models} -body {
    kit_or_fail
    set d [runfolder bench11]
    spit $d/dut.spice ".param gsyn=4 tau_syn=200n isyn=5u osyn=0\n[spec::slurp $::CASES/ota_synth.spice]"
    lassign [bench::run -dut $d/dut.spice -run $d/run -set quick] recs secs njobs
    set dirs [lsort [glob -tails -directory $d/run -type d *]]
    set thr [lmap x $dirs {regexp -line {^set num_threads=1$} [spec::slurp $d/run/$x/.spiceinit]}]
    list $njobs $dirs $thr [string trim [spec::slurp $d/run/ss/corner.inc]]
} -match glob -result {4 {fs sf ss tt} {1 1 1 1} {.lib */sky130.lib.spice ss}}

test bench-12 {Monte Carlo: one ngspice per corner per worker, the mismatch (_mm) models, seeds 1..N in order} -body {
    kit_or_fail
    set d [runfolder bench12]
    spit $d/dut.spice ".param gsyn=4 tau_syn=200n isyn=5u osyn=0\n[spec::slurp $::CASES/ota_synth.spice]"
    lassign [bench::run -dut $d/dut.spice -run $d/run -set mc -samples 3 -cores 2] recs secs njobs
    list $njobs [lmap r $recs {dict get $r seed}] [string trim [spec::slurp $d/run/fs_1/corner.inc]] \
        [regexp -line {^compose seeds values 1 2$} [spec::slurp $d/run/fs_1/sc_gain.spice]]
} -match glob -result {8 {1 2 3 1 2 3 1 2 3 1 2 3} {.lib */sky130.lib.spice fs_mm} 1}

# ---------------------------------------------------------------- the driver's per-point checks
set OTA   [file join $ROOT cells ota.spice]
set PSRR  [file join $ROOT bench psrr.spice]

# the points an error of the driver names ("tt 27C 1.65V seed 0"), once each
proc named {err} {
    lsort -unique [regexp -all -inline {[a-z]+ -?[0-9.]+C [0-9.]+V seed [0-9]+(?=: )} $err]
}
# how many per-point findings an error holds (one line each)
proc findings {err} { regexp -all -line {^\S+: [a-z]+ -?[0-9.]+C [0-9.]+V seed [0-9]+: } $err }

# Several driver runs in one pool of 2 ngspice (pool_runs): RUNS = list
# of {name bench deck dir {driver options}} on the OTA; returns name -> {0
# records} or {1 error of the driver}
proc gate_pool {runs} {
    pool_runs [lmap r $runs {
        lassign $r name bench deck dir opts
        list $name [list -benchfile $deck -bench $bench -dut $::OTA -run $dir {*}$opts]
    }]
}
# bench/psrr.spice with the supply of single set points moved after the
# deck's own set-up: CASES = {temp vdd applied ...}; the other points untouched
proc psrr_vdd {out cases} {
    set ins ""
    foreach {t v a} $cases { append ins "  if t_now = $t and v_now = $v\n    alter vdd dc = $a\n  end\n" }
    scratch_edit $::PSRR [list "  option temp = \$tnow\n  op\n" "  option temp = \$tnow\n$ins  op\n"] $out
}
# The planted decks of the draw and supply checks, in one pool of 2 (five
# ngspice), run once for the tests that read them:
#   draw_same   bench/sc_gain.spice, seed 1 at tt 27 C 1.5 V
#   draw_other  the same with the offset run's `setseed` removed: its reset
#               draws the next sample
#   vdd_plus    psrr, 9 tt points, the supply 1.01 mV high at 27 C 1.65 V only
#   vdd_minus   1.01 mV low at 125 C 1.35 V only
#   vdd_inside  0.99 mV high at 27 C 1.65 V and 0.99 mV low at 125 C 1.35 V
proc gate_runs {} {
    global GATES
    if {[info exists GATES]} { return $GATES }
    set d [runfolder bench_gates]
    set other [scratch_edit $::BENCH [list "    alterparam dvin = 0\n    setseed \$snow\n    reset\n" \
        "    alterparam dvin = 0\n    reset\n"] $d/sc_gain_other.spice]
    set mc {-set quick -only tt -seeds {1}}
    set full {-set full -only tt}
    set GATES [gate_pool [list \
        [list draw_same  sc_gain $::BENCH $d/draw_same $mc] \
        [list draw_other sc_gain $other   $d/draw_other $mc] \
        [list vdd_plus   psrr [psrr_vdd $d/psrr_plus.spice {27 1.65 1.65101}] $d/vdd_plus $full] \
        [list vdd_minus  psrr [psrr_vdd $d/psrr_minus.spice {125 1.35 1.34899}] $d/vdd_minus $full] \
        [list vdd_inside psrr [psrr_vdd $d/psrr_inside.spice {27 1.65 1.65099 125 1.35 1.34901}] $d/vdd_inside $full]]]
    return $GATES
}

test bench-15 {Monte Carlo: the offset run of the real deck sees the draw of its gain run (seed 1, tt 27 C 1.5 V): offset_draw_ppm within the tolerance, the sample accepted} -body {
    kit_or_fail
    lassign [dict get [gate_runs] draw_same] code res
    if {$code} { return $res }
    set f [dict get [lindex $res 0] figures]
    puts "  same draw: offset_draw_ppm = [dict get $f offset_draw_ppm] (tolerance $bench::draw_tol_ppm ppm), offset_mv = [dict get $f offset_mv]"
    list [llength $res] [dict get [lindex $res 0] seed] \
        [expr {abs([dict get $f offset_draw_ppm]) <= $bench::draw_tol_ppm}] [spec::is_number [dict get $f offset_mv]]
} -result {1 1 1 1}

test bench-16 {Monte Carlo: an offset run on another draw (a scratch deck without its second setseed) is refused, naming the point and the seed, by the draw check alone} -body {
    kit_or_fail
    lassign [dict get [gate_runs] draw_other] code res
    set ppm [expr {[regexp {another mismatch draw than the gain run \(offset_draw_ppm = (\S+),} $res -> x] ? $x : "none"}]
    puts "  other draw: offset_draw_ppm = $ppm"
    list $code [named $res] [findings $res] [expr {$ppm ne "none" && abs($ppm) > 100 * $bench::draw_tol_ppm}]
} -result {1 {{tt 27C 1.5V seed 1}} 1 1}

test bench-17 {the draw check at its tolerance: |offset_draw_ppm| 1.01x refused, 0.99x accepted, each sign} -body {
    set tol $bench::draw_tol_ppm
    set owed [spec::owed sc_gain 1]
    set out {}
    foreach k {1.01 -1.01 0.99 -0.99} {
        set f [dict create]
        foreach o $owed { dict set f $o 1.0 }
        dict set f vdd_applied_v 1.5
        dict set f offset_draw_ppm [expr {$k * $tol}]
        lassign [bench::point_check {tt 27 1.5 1} [dict create temp_c 27 vdd_v 1.5 seed 1 figures $f] $owed] errs
        lappend out [named [join $errs \n]]
    }
    list [expr {"offset_draw_ppm" in $owed}] {*}$out
} -result {1 {{tt 27C 1.5V seed 1}} {{tt 27C 1.5V seed 1}} {} {}}

test bench-18 {a deck that applies 1.01 mV more than asked at one point (psrr, 9 tt points in one ngspice) is refused naming only that point} -body {
    kit_or_fail
    lassign [dict get [gate_runs] vdd_plus] code res
    list $code [named $res] [findings $res] [regexp {tt 27C 1.65V seed 0: asked for 1.65 V, the deck applied 1.65101 V} $res]
} -result {1 {{tt 27C 1.65V seed 0}} 1 1}

test bench-19 {a deck that applies 1.01 mV less than asked at one point is refused naming only that point} -body {
    kit_or_fail
    lassign [dict get [gate_runs] vdd_minus] code res
    list $code [named $res] [findings $res] [regexp {tt 125C 1.35V seed 0: asked for 1.35 V, the deck applied 1.34899 V} $res]
} -result {1 {{tt 125C 1.35V seed 0}} 1 1}

test bench-20 {a supply 0.99 mV off, high at one point and low at another, is accepted; the figures carry the offsets applied} -body {
    kit_or_fail
    lassign [dict get [gate_runs] vdd_inside] code res
    if {$code} { return $res }
    lmap r $res {
        expr {round(([dict get $r figures vdd_applied_v] - [dict get $r vdd_v]) * 1e5)}
    }
} -result {0 0 0 0 0 99 -99 0 0}

# bench::collect on an ngspice output written here (tests/cases): the tt
# points of the full set of bench psrr as the driver plans them, MAP
# planted in a scratch copy; no ngspice. Returns {0 records} or {1 error}.
proc collect_case {name map} {
    set d [runfolder bench_collect_$name]
    set items {}
    foreach p [spec::points full] {
        lassign $p c t v
        if {$c eq "tt"} { lappend items [list $c $t $v 0] }
    }
    file mkdir $d/tt
    scratch_edit $::CASES/collect_psrr_tt.txt $map $d/tt/tt.out
    set ctx [dict create opts {-bench psrr -samples 0 -view sch -set full -only tt} run $d \
        jobs [list [list tt tt $items]] pool {}]
    list [catch {bench::collect $ctx {tt 0}} res] $res
}

test bench-21 {the crafted psrr output as printed: all 9 points accepted} -body {
    lassign [collect_case clean {}] code res
    if {$code} { return $res }
    list [llength $res] [lsort -unique [lmap r $res {dict size [dict get $r figures]}]]
} -result {9 4}

test bench-22 {a point reported at another temperature than planned (125.01 for 125 C) is refused, naming only that point} -body {
    lassign [collect_case temp {"point temp_c = 125 vdd_v = 1.5 seed = 0" "point temp_c = 125.01 vdd_v = 1.5 seed = 0"}] code res
    list $code [named $res] [findings $res] [regexp {planned, ngspice reported 125.01C 1.5V seed 0} $res]
} -result {1 {{tt 125C 1.5V seed 0}} 1 1}

test bench-23 {a point reported at another supply than planned (1.349 for 1.35 V) is refused, naming only that point} -body {
    lassign [collect_case supply {"point temp_c = -40 vdd_v = 1.35 seed = 0" "point temp_c = -40 vdd_v = 1.349 seed = 0"}] code res
    list $code [named $res] [findings $res] [regexp {planned, ngspice reported -40C 1.349V seed 0} $res]
} -result {1 {{tt -40C 1.35V seed 0}} 1 1}

test bench-24 {a figure that is not a number at one point is refused, naming only that point} -body {
    lassign [collect_case nan {"psrr_cm_db = 60.2009\n" "psrr_cm_db = nan\n"}] code res
    list $code [named $res] [findings $res] [regexp {tt 27C 1.5V seed 0: psrr_cm_db = 'nan' is not a number} $res]
} -result {1 {{tt 27C 1.5V seed 0}} 1 1}

test bench-25 {an owed row missing at one point is refused, naming only that point} -body {
    lassign [collect_case missing {"psrr_100k_db = 59.1305\n" ""}] code res
    list $code [named $res] [findings $res] [regexp {tt -40C 1.65V seed 0: no figure psrr_100k_db} $res]
} -result {1 {{tt -40C 1.65V seed 0}} 1 1}

cleanupTests
