# bench.test - the CDS bench (periodic operation) and its driver: set
# points, parsing, error reports, and the bench's own measurement code run
# on a synthetic waveform of known gain and time constant.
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

cleanupTests
