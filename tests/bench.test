# bench.test - the CDS bench (bench/sc_gain.spice: the stage as it runs,
# rows by count to the converged periodic state) and its driver: set
# points, parsing, error reports; the bench's own measurement code run on a
# synthetic stage of known gain, reset residue, time constant, drift and
# current (tests/cases/ota_synth.spice): settling, both gains of both input
# histories against the hand answer, the flat window of an output still
# moving, the offset and the row counts; the gain-error row's gates, each
# alone just past and just inside (a run not converged at the row limit,
# the worse of the two input histories on each side of 4, 1 % through the
# check); the real column's gain against the same bench run twice as long
# (tt 27 C 1.5 V, sf -40 C 1.35 V); the driver's per-point checks
# (bench::point_check), each with one bad point planted: a Monte Carlo
# offset run on another mismatch draw than its gain run, a supply applied
# 1.01 mV off (0.99 mV passes), a point reported at another temperature or
# supply, a figure that is not a number, an owed row missing. Every ngspice
# of the file runs in one pool of 2 (below).
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench sc_gain.spice]
set OTA   [file join $ROOT cells ota.spice]
spec::load

# a parameter of the bench file, in seconds / plain numbers
proc bench_param {name} {
    set txt [spec::slurp $::BENCH]
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" $txt -> v]} { error "no .param $name in the bench" }
    return [string map {u e-6 n e-9} $v]
}
# the bench's row counts and read-out window, as its control section uses them
foreach {v p} {DVIN dvin TWIN twin TFLAT tflat NROW0 nrow0 NROW_MAX nrow_max CONV conv NROW_MC nrow_mc IREF iref} {
    set $v [bench_param $p]
}
# the no-step run's first check: a count, or nr_a (A's rows)
if {![regexp {\n\s*if run = 1\n\s*let nr = (\d+|nr_a)\n} [spec::slurp $BENCH] -> ZROW0]} { error "bench: no start row of the no-step run" }

test bench-1 {set points are written per corner, negative temperatures in parentheses, seeds} -body {
    set d [bench::deck $BENCH {27 -40} {1.5 1.35} {0 7}]
    regexp -all -line -inline {^compose .*$} $d
} -result {{compose temps_c values (27) (-40)} {compose vdds_v values (1.5) (1.35)} {compose seeds values 0 7}}

test bench-2 {a bench without its set-point lines is refused} -body {
    set f [file join [runfolder bench2] nocompose.spice]
    spit $f "* no control\n.end\n"
    bench::deck $f 27 1.5 0
} -returnCodes error -match glob -result {*want exactly one*}

test bench-3 {the driver reads name = value lines per set point (ngspice output of the bench at tt 27 C 1.5 V, fixture)} -body {
    set r [lindex [bench::parse [file join $ROOT tests fixtures sc_gain_tt.txt]] 0]
    set f [dict get $r figures]
    list [dict get $r temp_c] [dict get $r vdd_v] [dict get $r seed] \
        [expr {[dict get $f supply_current_ua] > 0}] [dict get $f vdd_applied_v] \
        [lmap k {gain_error_pct settle_0p1pct_ns gain_alt gain_steady psrr_100k_db} {spec::is_number [dict get $f $k]}] \
        [dict get $f gain_converged] [dict get $f rows_alt] [dict get $f rows_steady] [dict get $f rows_zero]
} -result {27 1.5 0 1 1.5 {1 1 1 1 1} 1 12 12 12}

test bench-4 {periodic operation: rows by count (the first check after at least 4 rows, a limit past it, two rows agree within the table's 0.01 %); the flat window ends at least 2x the settling limit after the step} -body {
    regexp {within ([0-9.]+) % of the step} [spec::field gain_error_pct what] -> pct
    list [expr {$NROW0 >= 4}] [expr {$NROW_MAX > $NROW0}] [expr {abs($CONV * 100 / $pct - 1) < 1e-9}] \
        [expr {$TWIN * 1e9 >= 2 * [spec::field settle_0p1pct_ns limit]}] [expr {$TFLAT < $TWIN / 4}]
} -result {1 1 1 1 1}

test bench-14 {-samples N and -seeds LIST together are refused} -body {
    kit_or_fail
    bench::run -dut [file join $ROOT cells ota.spice] -run [runfolder bench14] -set mc -samples 3 -seeds 7
} -returnCodes error -result {-samples N or -seeds LIST, not both}

test bench-6 {chunks: contiguous, near-equal, never empty} -body {
    list [bench::chunks {1 2 3 4 5} 2] [bench::chunks {1 2} 8] [llength [bench::chunks [lrepeat 40 x] 8]]
} -result {{{1 2 3} {4 5}} {1 2} 8}

# ---------------------------------------------------------------- every ngspice run of this file
# A case: NAME -> a command that makes its run folder and returns its
# driver options (bench::prepare). The cases of the tests tcltest runs go
# into one pool of 2 ngspice (pool_runs) when the first test asks for one;
# the twice-as-long decks wait for the rows of the bench's own run at their
# point: those two run first (they take the same time), then the rest,
# the longest first (the twice-as-long decks, then the real Monte Carlo
# runs, then the synthetic ones).
set CASE [dict create]
set USES [dict create]
proc case {name cmd} { dict set ::CASE $name $cmd }
proc uses {test args} { dict set ::USES $test $args }
proc selected {test} {
    set m 0
    foreach p [tcltest::configure -match] { if {[string match $p $test]} { set m 1 } }
    foreach p [tcltest::configure -skip] { if {[string match $p $test]} { set m 0 } }
    return $m
}
# name -> {0 records} or {1 the driver's error}
proc results {name} {
    global RES
    if {![info exists RES]} {
        set RES [dict create]
        set want {}
        dict for {t names} $::USES { if {[selected $t]} { lappend want {*}$names } }
        set want [lsort -unique $want]
        set first {}
        foreach pt {tt sf} { if {"twice_$pt" in $want || "base_$pt" in $want} { lappend first base_$pt } }
        set rest [lmap n $want {expr {$n in $first ? [continue] : $n}}]
        # the longest first: both cores stay busy to the end
        set rank {twice_* 0 draw_* 1 syn_conv_* 2 drv_* 3 vdd_* 4 * 5}
        set rest [lsort -command [list apply {{rank a b} {
            expr {[lindex [lmap {p r} $rank {if {[string match $p $a]} { set r } else continue}] 0]
                - [lindex [lmap {p r} $rank {if {[string match $p $b]} { set r } else continue}] 0]}
        }} $rank] $rest]
        foreach names [list $first $rest] {
            # a case that cannot be made (a planted edit that misses) fails alone
            set runs {}
            foreach n $names {
                if {[catch {eval [dict get $::CASE $n]} opts]} { dict set RES $n [list 1 $opts]; continue }
                lappend runs [list $n $opts]
            }
            if {![llength $runs]} continue
            set t0 [clock milliseconds]
            set RES [dict merge $RES [pool_runs $runs]]
            set took [pool::times]
            set cpu 0.0
            dict for {j s} $took { set cpu [expr {$cpu + $s}] }
            puts [format "  pool of 2: %d ngspice in %.1f s (%.1f s of ngspice): %s" [dict size $took] \
                [expr {([clock milliseconds] - $t0) / 1000.0}] $cpu [join [lmap {j s} $took {format "%s %.1f" $j $s}] {, }]]
        }
    }
    if {![dict exists $RES $name]} { error "case $name was not run (is it in the uses of its test?)" }
    return [dict get $RES $name]
}
# the figures of a one-point case; an error of the driver fails the test
proc figs {name} {
    lassign [results $name] code res
    if {$code} { error $res }
    return [dict get [lindex $res 0] figures]
}
# the check's verdict on the gain-error row of a case's points (tcl/check.tcl:
# spec::verdicts, the worst case of the row): met or miss
proc verdict {name} {
    lassign [results $name] code res
    if {$code} { error $res }
    dict get [dict get [spec::verdicts $res] gain_error_pct] status
}

# ---------------------------------------------------------------- the synthetic stage
# tests/cases/ota_synth.spice with its parameters (defaults: no residue,
# no drift, no offset; supply coupling to keep the PSRR figures finite), in
# the column's own cells with ideal stand-ins for the kit's devices
# (tests/cases/ota_synth_cells.spice: the switch and the MIM capacitor) and
# a scratch copy of the bench without its model library (`.include
# corner.inc`; the driver still writes the file): the forced outputs do not
# see the network, and the model load was 8 of a synthetic run's 9 s here.
set SYN0 [dict create gsyn 4 esyn 0 tau_syn 200e-9 isyn 5e-6 osyn 0 wa_syn 0 ws_syn 0 wz_syn 0 \
    qw_syn 0.7 kcm_syn 0.01 kdm_syn 0.001]
proc syn_params {args} { dict merge $::SYN0 $args }
proc ideal_cells {} {
    global IDEAL
    if {[info exists IDEAL]} { return $IDEAL }
    set d [runfolder bench_cells]
    foreach f [glob [file join $::ROOT cells *.spice]] { file copy -force $f $d }
    file copy -force $::CASES/ota_synth_cells.spice $d/tg.spice
    scratch_edit $::BENCH [list ".include corner.inc\n" "* (no model library: the synthetic runs use no kit device)\n"] $d/sc_gain_synth.spice
    return [set IDEAL $d]
}
proc synth_bench {} { return [ideal_cells]/sc_gain_synth.spice }
# a synthetic case: P its parameters; OPTS: driver options besides the
# default nominal tt 27 C 1.5 V
proc synth_opts {name p {opts {}}} {
    set d [runfolder bench_$name]
    set s ""
    dict for {k v} $p { append s ".param $k=$v\n" }
    spit $d/dut.spice "$s[spec::slurp $::CASES/ota_synth.spice]"
    return [concat [list -benchfile [synth_bench] -dut $d/dut.spice -cells [ideal_cells] -run $d/run -set quick -only tt] $opts]
}
proc synth_case {name p {opts {}}} { case $name [list synth_opts $name $p $opts] }

# The synthetic stage by hand (its header): settled output of row k
#   y(k) = g in(k) + e y(k-1), y(-1) = 0
# summed here row by row (the spice file uses the closed form); the bench
# reads a row's flat-window mean: y(k) - g in(k) delta, delta the part of
# the row's step not yet settled, averaged over the window,
#   delta = (tau/tflat) (exp(-(twin - tflat)/tau) - exp(-twin/tau)),
# plus the run's drift w q^k and the offset. Runs: A (+d even rows, -d odd),
# S (+d every row), Z (none).
proc syn_in {run j} {
    switch $run { A { expr {$j % 2 ? -$::DVIN : $::DVIN} } S { set ::DVIN } Z { expr 0.0 } }
}
proc syn_m {p run k} {
    dict with p {}
    set y 0.0
    for {set j 0} {$j <= $k} {incr j} { set y [expr {$gsyn * [syn_in $run $j] + $esyn * $y}] }
    set delta [expr {$tau_syn / $::TFLAT * (exp(-($::TWIN - $::TFLAT) / $tau_syn) - exp(-$::TWIN / $tau_syn))}]
    set w [dict get {A wa_syn S ws_syn Z wz_syn} $run]
    return [expr {$y - $gsyn * [syn_in $run $k] * $delta + [set $w] * pow($qw_syn, $k) + $osyn}]
}
# The bench's convergence as its header defines it, on the hand model:
# after NR rows (last row k = NR-1) A compares rows k-2 and k, S and Z rows
# k-1 and k, each in units of the step: half A's swing of its last two rows
# (NA: A's rows).
proc syn_resid {p run nr na} {
    set k [expr {$nr - 1}]
    set ka [expr {$run eq "A" ? $k : $na - 1}]
    set st [expr {abs([syn_m $p A $ka] - [syn_m $p A [expr {$ka - 1}]]) / 2}]
    set back [expr {$run eq "A" ? 2 : 1}]
    return [expr {abs([syn_m $p $run $k] - [syn_m $p $run [expr {$k - $back}]]) / $st}]
}
# rows: A and S from nrow0, Z from its start (a count, or A's rows), 2 more
# until converged or at nrow_max; returns {rows residual}
proc syn_rows {p run na} {
    set nr [expr {$run ne "Z" ? $::NROW0 : ($::ZROW0 eq "nr_a" ? $na : $::ZROW0)}]
    while 1 {
        set r [syn_resid $p $run $nr $na]
        if {$r <= $::CONV || $nr >= $::NROW_MAX} break
        incr nr 2
    }
    list $nr $r
}
# every figure of the gain row the bench should print for P (nominal point)
proc syn_expect {p} {
    lassign [syn_rows $p A 0] na ra
    lassign [syn_rows $p Z $na] nz rz
    lassign [syn_rows $p S $na] ns rs
    set ka [expr {$na - 1}]
    set ga [expr {([syn_m $p A $ka] - [syn_m $p A [expr {$ka - 1}]]) / (2 * [syn_in A $ka])}]
    set gs [expr {([syn_m $p S [expr {$ns - 1}]] - [syn_m $p Z [expr {$nz - 1}]]) / $::DVIN}]
    set ok [expr {$ra <= $::CONV && $rz <= $::CONV && $rs <= $::CONV}]
    set ge [expr {$ok ? 100 * max(abs($ga / 4 - 1), abs($gs / 4 - 1)) : 100.0}]
    dict create rows_alt $na rows_zero $nz rows_steady $ns conv_alt_pct [expr {100 * $ra}] \
        conv_zero_pct [expr {100 * $rz}] conv_steady_pct [expr {100 * $rs}] gain_alt $ga gain_steady $gs \
        gain_converged $ok gain_error_pct $ge
}
# the drift amplitude of RUN that leaves its rows TARGET apart (in steps)
# at nrow_max (bisection on the hand model; the other drifts of P kept)
proc syn_drift {p run target} {
    set key [dict get {A wa_syn S ws_syn Z wz_syn} $run]
    set na [lindex [syn_rows $p A 0] 0]
    set lo 0.0; set hi 1.0
    while {[syn_resid [dict replace $p $key $hi] $run $::NROW_MAX $na] < $target} { set hi [expr {2 * $hi}] }
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[syn_resid [dict replace $p $key $mid] $run $::NROW_MAX $na] < $target} { set lo $mid } else { set hi $mid }
    }
    return [dict replace $p $key $lo]
}
# a figure within TOL (absolute) of the expected
proc near {f name want tol} { expr {abs([dict get $f $name] - $want) <= $tol} }
proc rel {f name want tol} { expr {abs([dict get $f $name] / $want - 1) <= $tol} }
proc show {name f keys} { puts "  $name: [join [lmap k $keys {format "%s %s" $k [dict get $f $k]}] {, }]" }

# The slow case (tau 1.5 us, no residue): the step g d (1 - exp(-x/tau))
# still moves by g d (exp(-(twin - tflat)/tau) - exp(-twin/tau)) in the flat
# window; the bench divides by the step to its final value, the window
# mean g d (1 - delta): settle_residual_pct, in %
proc slow_residual {} {
    set tau 1.5e-6
    set mv [expr {exp(-($::TWIN - $::TFLAT) / $tau) - exp(-$::TWIN / $tau)}]
    expr {100 * $mv / ([dict get [syn_expect [syn_params tau_syn $tau]] gain_alt] / 4)}
}
# A stage whose gain errors of the two histories are A (alternating) and
# S (steady), as fractions: with the residue e and the gain g,
#   gain_alt / 4 = (g/4) / (1 + e) = 1 + A,  gain_steady / 4 = (g/4) / (1 - e) = 1 + S
#   =>  (1 + e) / (1 - e) = (1 + S) / (1 + A),  e = (S - A) / (2 + S + A),  g = 4 (1 + A)(1 + e)
proc syn_errors {a s} {
    set e [expr {($s - $a) / (2.0 + $s + $a)}]
    syn_params gsyn [expr {4 * (1 + $a) * (1 + $e)}] esyn $e
}

synth_case syn_basic   [syn_params gsyn 3.96 tau_syn 300e-9]
synth_case syn_inv     [syn_params gsyn -4]
synth_case syn_residue [syn_params esyn 0.05]
synth_case syn_residue_mc [syn_params esyn 0.05] {-seeds 1}
foreach k {1.01 0.99} {
    synth_case syn_settle_$k [syn_params tau_syn [expr {$k * [spec::field settle_0p1pct_ns limit] * 1e-9 / log(1000)}]]
}
synth_case syn_slow [syn_params tau_syn 1.5e-6]
foreach o {8e-3 -8e-3} { synth_case syn_offset_$o [syn_params osyn $o] {-seeds 1} }
# the worse history gates: one history just past 1 % (each side of 4),
# the other well inside; both just inside
set HIST {
    alt_low     -0.0101  0.005
    steady_high -0.005   0.0101
    alt_high     0.0101 -0.005
    steady_low   0.005  -0.0101
    inside_pos  -0.0099  0.0099
    inside_neg   0.0099 -0.0099
}
foreach {n a s} $HIST { synth_case syn_hist_$n [syn_errors $a $s] }
# convergence: each run alone with rows 1.01x the 0.01 % apart at
# nrow_max; all three at 0.99x in one stage
foreach run {A S Z} { synth_case syn_conv_$run [syn_drift [syn_params] $run [expr {1.01 * $CONV}]] }
set p [syn_drift [syn_params] A [expr {0.99 * $CONV}]]
set p [syn_drift $p S [expr {0.99 * $CONV}]]
synth_case syn_conv_inside [syn_drift $p Z [expr {0.99 * $CONV}]]

uses bench-7  syn_basic
uses bench-8  syn_inv
uses bench-9  syn_settle_1.01 syn_settle_0.99
uses bench-10 syn_slow
uses bench-32 syn_slow
uses bench-13 syn_offset_8e-3 syn_offset_-8e-3
uses bench-26 syn_residue
uses bench-31 syn_residue_mc
uses bench-27 {*}[lmap {n a s} $HIST {set n syn_hist_$n}]
uses bench-28 syn_conv_A syn_conv_S syn_conv_Z
uses bench-29 syn_conv_inside

# ---------------------------------------------------------------- the real column, twice as long
# The bench at tt 27 C 1.5 V and sf -40 C 1.35 V, then a scratch copy
# whose runs take twice the rows the bench took there (A, S and Z each
# start at 2x their rows; nrow_max the largest).
proc twice_opts {pt} {
    set f [figs base_$pt]
    set na [expr {2 * [dict get $f rows_alt]}]
    set nz [expr {2 * [dict get $f rows_zero]}]
    set ns [expr {2 * [dict get $f rows_steady]}]
    set nmax [expr {max($na, $nz, $ns)}]
    set d [runfolder bench_twice_$pt]
    set deck [scratch_edit $::BENCH [list \
        "nrow_max=$::NROW_MAX " "nrow_max=$nmax " \
        "    let nr = nrow0\n    if run = 1\n      let nr = $::ZROW0\n    end\n" \
        "    let nr = $na\n    if run = 1\n      let nr = $nz\n    end\n    if run = 2\n      let nr = $ns\n    end\n"] \
        $d/sc_gain_twice.spice]
    list -benchfile $deck -dut $::OTA -run $d/run -set quick -only $pt
}
case base_tt  [list list -benchfile $BENCH -dut $OTA -run $ROOT/runs/test_bench_base_tt -set quick -only tt]
case base_sf  [list list -benchfile $BENCH -dut $OTA -run $ROOT/runs/test_bench_base_sf -set quick -only sf]
case twice_tt {twice_opts tt}
case twice_sf {twice_opts sf}
uses bench-30 base_tt base_sf twice_tt twice_sf

# ---------------------------------------------------------------- the driver
# the synthetic stage at the quick set: one ngspice per model corner
case drv_corners [list synth_opts drv_corners $SYN0 {-set quick -only ""}]
# Monte Carlo: 3 seeds at the mc set on 2 workers
case drv_mc [list synth_opts drv_mc $SYN0 {-set mc -only "" -samples 3 -cores 2}]
# an OTA netlist that fails in ngspice
proc bad_opts {} {
    set d [runfolder bench5]
    spit $d/bad.spice ".subckt ota inp inn outp outn vcmfb ibias vdd vss\nx1 inp inn nokit_amp\n.ends ota\n"
    list -benchfile [synth_bench] -dut $d/bad.spice -cells [ideal_cells] -run $d/run -set quick -only tt
}
case drv_bad bad_opts
uses bench-5 drv_bad
uses bench-11 drv_corners
uses bench-12 drv_mc

# ---------------------------------------------------------------- the driver's per-point checks
# the points an error of the driver names ("tt 27C 1.65V seed 0"), once each
proc named {err} {
    lsort -unique [regexp -all -inline {[a-z]+ -?[0-9.]+C [0-9.]+V seed [0-9]+(?=: )} $err]
}
# how many per-point findings an error holds (one line each)
proc findings {err} { regexp -all -line {^\S+: [a-z]+ -?[0-9.]+C [0-9.]+V seed [0-9]+: } $err }

# The planted decks of the draw and supply checks:
#   draw_same   bench/sc_gain.spice on the OTA, seed 1 at tt 27 C 1.5 V
#   draw_other  the same with `setseed` left out of the no-step (offset)
#               run: its reset draws the next sample
#   vdd_plus    sc_gain on the synthetic stage at the 9 tt points (one
#               ngspice), the supply 1.01 mV high at 27 C 1.65 V only
#   vdd_minus   1.01 mV low at 125 C 1.35 V only
#   vdd_inside  0.99 mV high at 27 C 1.65 V and 0.99 mV low at 125 C 1.35 V
#   drv_full    the same deck unplanted: the output bench-21..25 plant into
proc gate_opts {name bench deck opts} { concat [list -benchfile $deck -bench $bench -dut $::OTA -run [runfolder bench_gates_$name]] $opts }
proc draw_other_deck {} {
    set d [runfolder bench_gates_decks]
    scratch_edit $::BENCH [list "    if s_now > 0\n      setseed \$snow\n    end\n    reset\n" \
        "    if s_now > 0 and run ne 1\n      setseed \$snow\n    end\n    reset\n"] $d/sc_gain_other.spice
}
# the supply of single set points moved after the deck's own set-up, for
# every run of the point: CASES = {temp vdd applied ...}
proc supply_opts {name cases} {
    set opts [synth_opts $name $::SYN0 {-set full -only tt}]
    set ins ""
    foreach {t v a} $cases { append ins "    if t_now = $t and v_now = $v\n      alterparam vddv = $a\n    end\n" }
    set deck [scratch_edit [synth_bench] [list "    alterparam vddv = \$vnow\n" "    alterparam vddv = \$vnow\n$ins"] \
        [file dirname [dict get $opts -run]]/sc_gain_vdd.spice]
    concat $opts [list -benchfile $deck]
}
case draw_same  [list gate_opts draw_same sc_gain $BENCH {-set quick -only tt -seeds 1}]
case draw_other {gate_opts draw_other sc_gain [draw_other_deck] {-set quick -only tt -seeds 1}}
case vdd_plus   {supply_opts vdd_plus {27 1.65 1.65101}}
case vdd_minus  {supply_opts vdd_minus {125 1.35 1.34899}}
case vdd_inside {supply_opts vdd_inside {27 1.65 1.65099 125 1.35 1.34901}}
case drv_full   [list synth_opts drv_full $SYN0 {-set full -only tt}]
uses bench-15 draw_same
uses bench-16 draw_other
uses bench-18 vdd_plus
uses bench-19 vdd_minus
uses bench-20 vdd_inside
uses bench-21 drv_full
uses bench-22 drv_full
uses bench-23 drv_full
uses bench-24 drv_full
uses bench-25 drv_full

# ---------------------------------------------------------------- the tests of the synthetic stage
test bench-7 {the bench's own code on a synthetic stage without residue: settling tau ln(1000) within 1 %, both gains g (1 - delta) within 1e-5, error, current, converged at once, PSRR of its known coupling} -body {
    kit_or_fail
    set f [figs syn_basic]
    set p [syn_params gsyn 3.96 tau_syn 300e-9]
    set e [syn_expect $p]
    show syn_basic $f {gain_alt gain_steady gain_error_pct settle_0p1pct_ns supply_current_ua rows_alt rows_zero rows_steady psrr_cm_db}
    set want_ns [expr {300e-9 * log(1000) * 1e9}]
    list [expr {abs([dict get $f settle_0p1pct_ns] / $want_ns - 1) < 0.01}] \
         [rel $f gain_alt [dict get $e gain_alt] 1e-5] [rel $f gain_steady [dict get $e gain_steady] 1e-5] \
         [rel $f gain_alt 3.96 1e-4] [near $f gain_error_pct 1.0 1e-3] \
         [rel $f supply_current_ua [expr {(5e-6 + $IREF) * 1e6}] 1e-3] [dict get $f settled] \
         [dict get $f gain_converged] [lmap k {rows_alt rows_zero rows_steady} {expr {[dict get $f $k] == [dict get $e $k]}}] \
         [near $f psrr_cm_db [expr {20 * log10([dict get $f gain_alt] / 0.01)}] 0.05]
} -result {1 1 1 1 1 1 1 1 {1 1 1} 1}

test bench-8 {signs: a current drawn is positive, an inverted stage reads -4 in both histories, a 200 % gain error} -body {
    kit_or_fail
    set f [figs syn_inv]
    show syn_inv $f {gain_alt gain_steady gain_error_pct supply_current_ua}
    list [expr {[dict get $f supply_current_ua] > 0}] [rel $f gain_alt -4 1e-5] [rel $f gain_steady -4 1e-5] \
        [near $f gain_error_pct 200 1e-3] [expr {[dict get $f settle_0p1pct_ns] > 0}] [dict get $f gain_converged]
} -result {1 1 1 1 1 1}

test bench-9 {settling just past its limit: 1.01x fails, 0.99x passes, through the bench's code} -body {
    kit_or_fail
    lmap k {1.01 0.99} { spec::meets settle_0p1pct_ns [dict get [figs syn_settle_$k] settle_0p1pct_ns] }
} -result {0 1}

test bench-10 {a waveform not settled in the flat window is a miss with its residual (how far it still moves, within 5 % of the waveform's), never a passing number} -body {
    kit_or_fail
    set f [figs syn_slow]
    show syn_slow $f {settled settle_0p1pct_ns settle_residual_pct gain_alt gain_steady rows_alt rows_zero rows_steady}
    list [dict get $f settled] [expr {[dict get $f settle_0p1pct_ns] == $TWIN * 1e9}] \
        [spec::meets settle_0p1pct_ns [dict get $f settle_0p1pct_ns]] [rel $f settle_residual_pct [slow_residual] 0.05]
} -result {0 1 0 1}

test bench-32 {an output still moving in the flat window (tau 1.5 us): the window's mean and extremes are the waveform's, so both gains read g (1 - delta) within 1e-5, the residual within 1e-3, and the periodic waveform converges at the first check} -body {
    kit_or_fail
    set f [figs syn_slow]
    set e [syn_expect [syn_params tau_syn 1.5e-6]]
    set bad {}
    foreach k {gain_alt gain_steady} { if {![rel $f $k [dict get $e $k] 1e-5]} { lappend bad "$k [dict get $f $k] (want [format %.6g [dict get $e $k]])" } }
    if {![rel $f settle_residual_pct [slow_residual] 1e-3]} { lappend bad "settle_residual_pct [dict get $f settle_residual_pct] (want [format %.6g [slow_residual]])" }
    foreach k {rows_alt rows_zero rows_steady} { if {[dict get $f $k] != [dict get $e $k]} { lappend bad "$k [dict get $f $k] (want [dict get $e $k])" } }
    set bad
} -result {}

test bench-13 {Monte Carlo: the no-step run reads an output offset as offset / gain_alt at the input, with its sign; the gain ignores it; nrow_mc rows, the draw check passes, the differential PSRR of its coupling, no steady history} -body {
    kit_or_fail
    set out {}
    foreach o {8e-3 -8e-3} want {2.0 -2.0} {
        set f [figs syn_offset_$o]
        show syn_offset_$o $f {offset_mv gain_alt rows_alt offset_draw_ppm psrr_dm_db}
        lappend out [rel $f offset_mv $want 1e-4] [rel $f gain_alt 4 1e-5] [expr {[dict get $f rows_alt] == $NROW_MC}] \
            [expr {[dict get $f offset_draw_ppm] == 0}] [near $f psrr_dm_db [expr {20 * log10(4 / 0.001)}] 0.05] \
            [dict exists $f gain_steady]
    }
    set out
} -result {1 1 1 1 1 0 1 1 1 1 1 0}

test bench-31 {Monte Carlo: a sample's gain error is the alternating history's alone (fixed rows): residue e = 0.05 reads 100 (1 - 1/1.05) = 4.762 %, not the steady 5.263 %} -body {
    kit_or_fail
    set f [figs syn_residue_mc]
    show syn_residue_mc $f {gain_alt gain_error_pct rows_alt}
    list [rel $f gain_alt [expr {4 / 1.05}] 1e-5] [near $f gain_error_pct [expr {100 * (1 - 1 / 1.05)}] 1e-3] \
        [expr {[dict get $f rows_alt] == $NROW_MC}]
} -result {1 1 1}

# The reset leaves the fraction e of a row's output in the next
# (y(k) = g in(k) + e y(k-1): the charge left on Cf adds to the next row
# with its own sign, the physically right model of an incomplete reset).
# Converged alternating steps +d, -d: y+ = g d - e y+  => y+ = g d/(1 + e),
# y- = -y+: gain_alt = (y+ - y-)/(2 d) = g/(1 + e), low for e > 0. Steady
# step: yS = g d + e yS => yS = g d/(1 - e) against yZ = 0: gain_steady =
# g/(1 - e), high. g = 4, e = 0.05: 3.809524 (-4.76 %) and 4.210526
# (+5.26 %); the error row is the worse, the steady one's 5.263 %.
test bench-26 {a reset residue e = 0.05 of a gain-4 stage: the alternating history reads g/(1 + e), low, the steady g/(1 - e), high, within 1e-5; the worse of the two is the error} -body {
    kit_or_fail
    set f [figs syn_residue]
    show syn_residue $f {gain_alt gain_steady gain_error_pct rows_alt rows_steady conv_alt_pct conv_steady_pct}
    list [rel $f gain_alt [expr {4 / 1.05}] 1e-5] [rel $f gain_steady [expr {4 / 0.95}] 1e-5] \
        [expr {[dict get $f gain_alt] < 4 && [dict get $f gain_steady] > 4}] \
        [near $f gain_error_pct [expr {100 * (1 / 0.95 - 1)}] 1e-3] [dict get $f gain_converged]
} -result {1 1 1 1 1}

test bench-27 {the worse history gates, each alone: one history 1.01 % off (each side of 4) and the other 0.5 % fails; both 0.99 % pass; the gains as the residue and gain predict, the row's verdict through the check} -body {
    kit_or_fail
    set out {}
    foreach {n a s} $HIST {
        set f [figs syn_hist_$n]
        show syn_hist_$n $f {gain_alt gain_steady gain_error_pct}
        set ok [expr {[rel $f gain_alt [expr {4 * (1 + $a)}] 1e-5] && [rel $f gain_steady [expr {4 * (1 + $s)}] 1e-5]
            && [near $f gain_error_pct [expr {100 * max(abs($a), abs($s))}] 1e-3]}]
        lappend out $n $ok [verdict syn_hist_$n]
    }
    set out
} -result {alt_low 1 miss steady_high 1 miss alt_high 1 miss steady_low 1 miss inside_pos 1 met inside_neg 1 met}

test bench-28 {not converged: one run alone (alternating, steady, no step) whose rows still differ by 1.01x the 0.01 % at the row limit is gain_converged 0 and a 100 % miss, with its residual and rows} -body {
    kit_or_fail
    set out {}
    foreach run {A S Z} name {alt steady zero} {
        set p [syn_drift [syn_params] $run [expr {1.01 * $CONV}]]
        set e [syn_expect $p]
        set f [figs syn_conv_$run]
        show syn_conv_$run $f {gain_converged gain_error_pct rows_alt rows_zero rows_steady conv_alt_pct conv_zero_pct conv_steady_pct}
        set same [lmap k {rows_alt rows_zero rows_steady} {expr {[dict get $f $k] == [dict get $e $k] ? [continue] : $k}}]
        foreach k {conv_alt_pct conv_zero_pct conv_steady_pct} { if {![near $f $k [dict get $e $k] 1e-4]} { lappend same $k } }
        lappend out $run [dict get $f gain_converged] [dict get $f gain_error_pct] [dict get $f rows_$name] \
            [verdict syn_conv_$run] $same
    }
    set out
} -result [list A 0 100 $NROW_MAX miss {} S 0 100 $NROW_MAX miss {} Z 0 100 $NROW_MAX miss {}]

test bench-29 {converged at the row limit: every run's rows 0.99x the 0.01 % apart at nrow_max is gain_converged 1, the gain error its own} -body {
    kit_or_fail
    set p [syn_drift [syn_params] A [expr {0.99 * $CONV}]]
    set p [syn_drift $p S [expr {0.99 * $CONV}]]
    set p [syn_drift $p Z [expr {0.99 * $CONV}]]
    set e [syn_expect $p]
    set f [figs syn_conv_inside]
    show syn_conv_inside $f {gain_converged gain_error_pct gain_alt gain_steady rows_alt rows_zero rows_steady conv_alt_pct conv_zero_pct conv_steady_pct}
    set bad {}
    foreach k {rows_alt rows_zero rows_steady gain_converged} { if {[dict get $f $k] != [dict get $e $k]} { lappend bad $k } }
    foreach k {conv_alt_pct conv_zero_pct conv_steady_pct} { if {![near $f $k [dict get $e $k] 1e-4]} { lappend bad $k } }
    foreach k {gain_alt gain_steady} { if {![rel $f $k [dict get $e $k] 1e-5]} { lappend bad $k } }
    if {![near $f gain_error_pct [dict get $e gain_error_pct] 1e-3]} { lappend bad gain_error_pct }
    list [dict get $f gain_converged] [dict get $f rows_alt] [dict get $f rows_steady] [dict get $f rows_zero] \
        [verdict syn_conv_inside] $bad
} -result [list 1 $NROW_MAX $NROW_MAX $NROW_MAX met {}]

# ---------------------------------------------------------------- the real column
test bench-30 {the converged gain against the same bench run twice as long, within 0.01 % (tt 27 C 1.5 V, sf -40 C 1.35 V); the row is the worse history of the printed gains} -body {
    kit_or_fail
    set out {}
    foreach pt {tt sf} {
        set a [figs base_$pt]; set b [figs twice_$pt]
        show base_$pt $a {gain_alt gain_steady gain_error_pct gain_converged rows_alt rows_zero rows_steady conv_alt_pct conv_zero_pct conv_steady_pct}
        show twice_$pt $b {gain_alt gain_steady gain_error_pct gain_converged rows_alt rows_zero rows_steady conv_alt_pct conv_zero_pct conv_steady_pct}
        set worse [expr {100 * max(abs([dict get $a gain_alt] / 4 - 1), abs([dict get $a gain_steady] / 4 - 1))}]
        lappend out $pt [dict get $a gain_converged] \
            [lmap k {rows_alt rows_zero rows_steady} {expr {[dict get $b $k] == 2 * [dict get $a $k]}}] \
            [rel $b gain_alt [dict get $a gain_alt] 1e-4] [rel $b gain_steady [dict get $a gain_steady] 1e-4] \
            [near $a gain_error_pct $worse 1e-3]
    }
    set out
} -result {tt 1 {1 1 1} 1 1 1 sf 1 {1 1 1} 1 1 1}

# ---------------------------------------------------------------- the driver
test bench-5 {an ngspice that fails prints its first error line (an unknown subcircuit), not only a tail} -body {
    kit_or_fail
    lassign [results drv_bad] code err
    list $code [regexp {first error: [^\n]*nokit_amp} $err] [regexp {last lines:} $err]
} -result {1 1 1}

test bench-11 {one ngspice per model corner, one thread each (.spiceinit), nominal models} -body {
    kit_or_fail
    lassign [results drv_corners] code recs
    if {$code} { return $recs }
    set d $ROOT/runs/test_bench_drv_corners/run
    set dirs [lsort [glob -tails -directory $d -type d *]]
    set thr [lmap x $dirs {regexp -line {^set num_threads=1$} [spec::slurp $d/$x/.spiceinit]}]
    list [llength $recs] $dirs $thr [string trim [spec::slurp $d/ss/corner.inc]]
} -match glob -result {4 {fs sf ss tt} {1 1 1 1} {.lib */sky130.lib.spice ss}}

test bench-12 {Monte Carlo: one ngspice per corner per worker, the mismatch (_mm) models, seeds 1..N in order} -body {
    kit_or_fail
    lassign [results drv_mc] code recs
    if {$code} { return $recs }
    set d $ROOT/runs/test_bench_drv_mc/run
    list [llength [glob -tails -directory $d -type d *]] [lmap r $recs {dict get $r seed}] [string trim [spec::slurp $d/fs_1/corner.inc]] \
        [regexp -line {^compose seeds values 1 2$} [spec::slurp $d/fs_1/sc_gain.spice]]
} -match glob -result {8 {1 2 3 1 2 3 1 2 3 1 2 3} {.lib */sky130.lib.spice fs_mm} 1}

# ---------------------------------------------------------------- the driver's per-point checks
test bench-15 {Monte Carlo: the offset run of the real deck sees the draw of its gain run (seed 1, tt 27 C 1.5 V): offset_draw_ppm within the tolerance, the sample accepted} -body {
    kit_or_fail
    lassign [results draw_same] code res
    if {$code} { return $res }
    set f [dict get [lindex $res 0] figures]
    puts "  same draw: offset_draw_ppm = [dict get $f offset_draw_ppm] (tolerance $bench::draw_tol_ppm ppm), offset_mv = [dict get $f offset_mv]"
    list [llength $res] [dict get [lindex $res 0] seed] \
        [expr {abs([dict get $f offset_draw_ppm]) <= $bench::draw_tol_ppm}] [spec::is_number [dict get $f offset_mv]]
} -result {1 1 1 1}

test bench-16 {Monte Carlo: an offset run on another draw (a scratch deck whose no-step run resets without its setseed) is refused, naming the point and the seed, by the draw check alone} -body {
    kit_or_fail
    lassign [results draw_other] code res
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

test bench-18 {a deck that applies 1.01 mV more than asked at one point (sc_gain on the synthetic stage, 9 tt points in one ngspice) is refused naming only that point} -body {
    kit_or_fail
    lassign [results vdd_plus] code res
    list $code [named $res] [findings $res] [regexp {tt 27C 1.65V seed 0: asked for 1.65 V, the deck applied 1.65101 V} $res]
} -result {1 {{tt 27C 1.65V seed 0}} 1 1}

test bench-19 {a deck that applies 1.01 mV less than asked at one point is refused naming only that point} -body {
    kit_or_fail
    lassign [results vdd_minus] code res
    list $code [named $res] [findings $res] [regexp {tt 125C 1.35V seed 0: asked for 1.35 V, the deck applied 1.34899 V} $res]
} -result {1 {{tt 125C 1.35V seed 0}} 1 1}

test bench-20 {a supply 0.99 mV off, high at one point and low at another, is accepted; the figures carry the offsets applied} -body {
    kit_or_fail
    lassign [results vdd_inside] code res
    if {$code} { return $res }
    lmap r $res {
        expr {round(([dict get $r figures vdd_applied_v] - [dict get $r vdd_v]) * 1e5)}
    }
} -result {0 0 0 0 0 99 -99 0 0}

# bench::collect on the output of drv_full (bench/sc_gain.spice on the
# synthetic stage, the 9 tt points of the full set), planted in a scratch
# copy within one point's record: EDITS = {regexp replacement ...}, each
# matching exactly one line of the record of point PT ({temp vdd}); no
# ngspice. Returns {0 records} or {1 error}.
proc collect_case {name pt edits} {
    set d [runfolder bench_collect_$name]
    set items {}
    foreach p [spec::points full] {
        lassign $p c t v
        if {$c eq "tt"} { lappend items [list $c $t $v 0] }
    }
    lassign [results drv_full] code res
    if {$code} { error $res }
    set txt [spec::slurp $::ROOT/runs/test_bench_drv_full/run/tt/tt.out]
    lassign $pt t v
    set head "point temp_c = $t vdd_v = $v seed = 0\n"
    set i [string first $head $txt]
    set j [string first "end point\n" $txt $i]
    if {$i < 0 || $j < 0} { error "no record of $t C $v V in the output" }
    set rec [string range $txt $i [expr {$j - 1}]]
    foreach {re new} $edits {
        if {[regsub -all -line $re $rec $new rec] != 1} { error "planted: '$re' not once in the record of $t C $v V" }
    }
    file mkdir $d/tt
    spit $d/tt/tt.out "[string range $txt 0 [expr {$i - 1}]]$rec[string range $txt $j end]"
    set ctx [dict create opts {-bench sc_gain -samples 0 -view sch -set full -only tt} run $d \
        jobs [list [list tt tt $items]] pool {}]
    list [catch {bench::collect $ctx {tt 0}} res] $res
}

test bench-21 {the output as printed: all 9 points accepted, each with exactly the figures sc_gain owes} -body {
    kit_or_fail
    lassign [collect_case clean {27 1.5} {}] code res
    if {$code} { return $res }
    set owed [lsort [spec::owed sc_gain 0]]
    list [llength $res] [lsort -unique [lmap r $res {expr {[lsort [dict keys [dict get $r figures]]] eq $owed}}]]
} -result {9 1}

test bench-22 {a point reported at another temperature than planned (125.01 for 125 C) is refused, naming only that point} -body {
    kit_or_fail
    lassign [collect_case temp {125 1.5} {{^point temp_c = 125 } {point temp_c = 125.01 }}] code res
    list $code [named $res] [findings $res] [regexp {planned, ngspice reported 125.01C 1.5V seed 0} $res]
} -result {1 {{tt 125C 1.5V seed 0}} 1 1}

test bench-23 {a point reported at another supply than planned (1.349 for 1.35 V) is refused, naming only that point} -body {
    kit_or_fail
    lassign [collect_case supply {-40 1.35} {{ vdd_v = 1.35 } { vdd_v = 1.349 }}] code res
    list $code [named $res] [findings $res] [regexp {planned, ngspice reported -40C 1.349V seed 0} $res]
} -result {1 {{tt -40C 1.35V seed 0}} 1 1}

test bench-24 {a figure that is not a number at one point is refused, naming only that point} -body {
    kit_or_fail
    lassign [collect_case nan {27 1.5} {{^gain_steady = \S+$} {gain_steady = nan}}] code res
    list $code [named $res] [findings $res] [regexp {tt 27C 1.5V seed 0: gain_steady = 'nan' is not a number} $res]
} -result {1 {{tt 27C 1.5V seed 0}} 1 1}

test bench-25 {an owed row missing at one point is refused, naming only that point} -body {
    kit_or_fail
    lassign [collect_case missing {-40 1.65} {{^gain_error_pct = \S+\n} {}}] code res
    list $code [named $res] [findings $res] [regexp {tt -40C 1.65V seed 0: no figure gain_error_pct} $res]
} -result {1 {{tt -40C 1.65V seed 0}} 1 1}

cleanupTests
