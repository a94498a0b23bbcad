# swing.test - bench/swing.spice, the output swing at THD <= -60 dB: its
# measurement code run through the driver on a synthetic OTA whose
# differential output is a known polynomial of the CDS input
# (tests/cases/swing_synth.spice), against the harmonics worked out by hand:
# the -60 dB amplitude of a cubic, THD over harmonics 2..N (not the
# fundamental), the largest passing amplitude (not the smallest), the
# simulator's floor on a linear stage, the ends of the grid.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench swing.spice]
spec::load

# a parameter of the bench file, as a plain number
proc bench_param {name} {
    set txt [spec::slurp $::BENCH]
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" $txt -> v]} { error "no .param $name in the bench" }
    return [string map {k e3 n e-9 u e-6} $v]
}
set A1 [bench_param gnom]
set LIM [bench_param thd_lim]
set TOP [expr {[bench_param vppd_lo] + ([bench_param na] - 1) * [bench_param vppd_step]}]

# Hand harmonics of vod = a1 x + a2 x^2 + a3 x^3 - d3 sin(3 theta) for
# x = A sin(theta) (tests/cases/swing_synth.spice)
proc h1 {p A} { dict with p { expr {$a1 * $A + 0.75 * $a3 * $A ** 3} } }
proc thd_db {p A} {
    dict with p {
        set h2 [expr {$a2 * $A ** 2 / 2.0}]
        set h3 [expr {$a3 * $A ** 3 / 4.0 + $d3}]
    }
    expr {20 * log10(hypot($h2, $h3) / [h1 $p $A])}
}
proc vppd {p A} { expr {2 * [h1 $p $A]} }
# the input peak that gives an output of v Vppd (h1 rises with A)
proc a_for {p v} {
    set lo 0.0; set hi 1.0
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[vppd $p $m] < $v} { set lo $m } else { set hi $m }
    }
    return $lo
}
# the largest output (Vppd, up to the top of the grid) with THD <= the limit:
# scan down from the top, then bisect the crossing
proc swing_want {p} {
    set a [a_for $p $::TOP]
    if {[thd_db $p $a] <= $::LIM} { return [vppd $p $a] }
    set step [expr {$a / 2000}]
    while {$a > $step && [thd_db $p $a] > $::LIM} { set a [expr {$a - $step}] }
    set lo $a; set hi [expr {$a + $step}]
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[thd_db $p $m] <= $::LIM} { set lo $m } else { set hi $m }
    }
    return [vppd $p $lo]
}

# the bench on the synthetic OTA at tt 27 C 1.5 V; its figures
proc swsynth {name p} {
    set d [runfolder $name]
    set pl [join [lmap {k v} $p {format "syn_%s=%s" $k $v}]]
    spit $d/dut.spice ".param $pl\n[spec::slurp $::CASES/swing_synth.spice]"
    lassign [bench::run -bench swing -dut $d/dut.spice -run $d/run -set quick -only tt -cores 1] recs
    set f [dict get [lindex $recs 0] figures]
    puts "$name ($pl): $f"
    return $f
}
proc near {x want tol} { expr {abs($x - $want) <= $tol * abs($want)} }
# a3 that puts -60 dB of third harmonic at an output of v Vppd (a1 = gnom)
proc a3_for {v} {
    set ho [expr {$v / 2.0}]
    set h3 [expr {$ho * 10 ** ($::LIM / 20.0)}]
    set A [expr {($ho - 3 * $h3) / $::A1}]
    expr {4 * $h3 / $A ** 3}
}

test swing-1 {bench shape: the grid holds 1.2 Vppd and reaches 1.5x it, harmonics to at least 5, whole periods, the column instantiated, no noise source} -body {
    set txt [spec::slurp $BENCH]
    set lo [bench_param vppd_lo]; set st [bench_param vppd_step]
    set k [expr {([bench_param vppd_ref] - $lo) / $st}]
    list [expr {abs($k - round($k)) < 1e-9}] [expr {$TOP >= 1.5 * [bench_param vppd_ref]}] \
        [expr {[bench_param nharm] >= 5}] [expr {$LIM == -60}] \
        [regexp -line {^\s*let i1 = i0 \+ nlin - 1$} $txt] \
        [regexp -line {^xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column$} $txt] \
        [expr {![regexp -line {^vtrn } $txt]}]
} -result {1 1 1 1 1 1 1}

test swing-2 {a known cubic: the -60 dB amplitude within 1 % of (a3/a1) A^2/4 = 1e-3, THD at 1.2 Vppd within 0.3 dB} -body {
    kit_or_fail
    set p [dict create a1 $A1 a2 0 a3 [a3_for 1.5] d3 0]
    set f [swsynth swing2 $p]
    set want [swing_want $p]
    set t12 [thd_db $p [a_for $p 1.2]]
    puts "swing-2: want swing $want Vppd, THD at 1.2 Vppd $t12 dB"
    list [near [dict get $f swing_vppd] $want 0.01] [expr {abs([dict get $f swing_thd_1p2_db] - $t12) < 0.3}] \
        [dict get $f swing_capped]
} -result {1 1 0}

test swing-3 {THD is over harmonics 2..N, not the fundamental: HD2 = HD3 at 1.2 Vppd reads their sum (3 dB over either)} -body {
    kit_or_fail
    # HD3 -66 dB at 1.2 Vppd; a2 so that HD2 is as large there
    set a3 [a3_for 1.2]
    set p [dict create a1 $A1 a2 0 a3 $a3 d3 0]
    set A [a_for $p 1.2]
    set a3 [expr {$a3 / 2}]
    dict set p a3 $a3
    set A [a_for $p 1.2]
    dict set p a2 [expr {2 * $a3 * $A ** 3 / 4.0 / $A ** 2}]
    set f [swsynth swing3 $p]
    set t12 [thd_db $p [a_for $p 1.2]]
    puts "swing-3: want THD at 1.2 Vppd $t12 dB, swing [swing_want $p] Vppd"
    list [expr {abs([dict get $f swing_thd_1p2_db] - $t12) < 0.3}] [near [dict get $f swing_vppd] [swing_want $p] 0.01]
} -result {1 1}

test swing-4 {the largest passing amplitude, not the smallest: a fixed third harmonic fails the smallest amplitudes, the cubic the largest} -body {
    kit_or_fail
    set p [dict create a1 $A1 a2 0 a3 [a3_for 1.5] d3 1.5e-4]
    set f [swsynth swing4 $p]
    set want [swing_want $p]
    # the lowest grid amplitude fails
    set low [thd_db $p [a_for $p [bench_param vppd_lo]]]
    puts "swing-4: want swing $want Vppd (THD at the lowest amplitude $low dB)"
    list [expr {$low > $LIM}] [near [dict get $f swing_vppd] $want 0.01] [dict get $f swing_capped]
} -result {1 1 0}

test swing-5 {the floor: a linear stage reads far below -60 dB and every amplitude passes: the top of the grid, capped} -body {
    kit_or_fail
    set f [swsynth swing5 [dict create a1 $A1 a2 0 a3 0 d3 0]]
    list [expr {[dict get $f swing_thd_1p2_db] < -150}] [near [dict get $f swing_vppd] $TOP 0.005] \
        [dict get $f swing_capped]
} -result {1 1 1}

test swing-6 {no amplitude of the grid passes: the swing reads 0, a miss} -body {
    kit_or_fail
    # -60 dB at 0.15 Vppd: the whole grid (from 0.2 Vppd) fails
    set f [swsynth swing6 [dict create a1 $A1 a2 0 a3 [a3_for 0.15] d3 0]]
    list [dict get $f swing_vppd] [spec::meets swing_vppd [dict get $f swing_vppd]] [dict get $f swing_capped]
} -result {0 0 0}

# The real column: the bench's own DFT against ngspice's `fourier` of the
# same waveform (another algorithm: its own grid and interpolation, nine
# harmonics). A scratch copy of the bench holds two amplitudes, 1.4 and
# 1.6 Vppd, the run ending where the last sine ends (tend = 0), so that
# `fourier` (the last period of the run) sees the window the bench reads.
test swing-7 {real column, tt 27 C 1.5 V, 1.6 Vppd: the bench's THD and amplitude against ngspice's fourier of the same run, within 0.5 dB and 0.5 %} -body {
    kit_or_fail
    set d [runfolder swing7]
    set s [spec::slurp $::BENCH]
    set n 0
    incr n [regsub -line {^\.param fsin=10k gnom=4 vppd_lo=\S+ vppd_step=\S+ na=\S+$} $s \
        {.param fsin=10k gnom=4 vppd_lo=1.4 vppd_step=0.2 na=2} s]
    incr n [regsub -line {tend=\S+} $s {tend=0} s]
    set tran "  tran \$&dt \$&t_stop 0 \$&dt\n"
    if {[string first $tran $s] >= 0} {
        set s [string map [list $tran "$tran  let vodf = v(outp) - v(outn)\n  fourier \$&fsin vodf\n"] $s]
        incr n
    }
    if {$n != 3} { error "scratch copy: $n of 3 edits" }
    spit $d/swing_four.spice $s
    bench::run -benchfile $d/swing_four.spice -bench swing -dut [file join $::ROOT cells ota.spice] \
        -run $d/run -set quick -only tt -cores 1
    set out [spec::slurp $d/run/tt/tt.out]
    regexp {THD: ([0-9.eE+-]+) %} $out -> thd_pct
    regexp -line {^\s*1\s+10000\s+(\S+)} $out -> h1
    regexp -line {^swing_seg 1 vppd (\S+) thd_db (\S+)} $out -> vppd thd_db
    set four_db [expr {20 * log10($thd_pct / 100)}]
    set four_vppd [expr {2 * $h1}]
    puts "swing-7: bench [format %.3f $thd_db] dB at [format %.4f $vppd] Vppd; fourier [format %.3f $four_db] dB at [format %.4f $four_vppd] Vppd"
    list [expr {abs($thd_db - $four_db) < 0.5}] [expr {abs($vppd / $four_vppd - 1) < 0.005}]
} -result {1 1}

cleanupTests
