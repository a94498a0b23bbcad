# cmfb.test - bench/cmfb.spice, the common-mode step: its measurement code
# run through the driver on a synthetic OTA of known common-mode time
# constants and error (tests/cases/cmfb_synth.spice): recovery tau ln(100)
# for each polarity, the row the worse of the two, the error with its sign,
# the step against the injected charge, a recovery that never ends.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench cmfb.spice]
spec::load

# a parameter of the bench file, in seconds / plain numbers
proc bench_param {name} {
    set txt [spec::slurp $::BENCH]
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" $txt -> v]} { error "no .param $name in the bench" }
    return [string map {f e-15 p e-12 n e-9 u e-6} $v]
}

# Hand figures of the synthetic stage. An output node holds syn_c plus the
# bench's own load: cload (1 pF) and Cf in series with Cs (1 and 4 unit MIM
# caps of about 0.1 pF: 0.08 pF), the switches' junctions a few fF more.
set CSYN 4e-12
set COUT [expr {$CSYN + [bench_param cload] + 0.09e-12}]
# the charge goes in over a trapezoid of tie + tinj + tie: counted from the
# pulse start, the band is left about tie + tinj later than from an impulse
# at the pulse start (centroid tie + tinj/2, peak tinj/2 below Q/C)
set TQ [expr {[bench_param tie] + [bench_param tinj]}]
proc rec_want_ns {tau} { expr {($tau * log(100) + $::TQ) * 1e9} }
proc r_for {tau} { expr {$tau / $::COUT} }

# the bench on the synthetic OTA at tt 27 C 1.5 V; its figures
proc cmsynth {name tau_up tau_dn err} {
    set d [runfolder $name]
    spit $d/dut.spice ".param syn_c=$::CSYN syn_rup=[r_for $tau_up] syn_rdn=[r_for $tau_dn] syn_err=$err\n[spec::slurp $::CASES/cmfb_synth.spice]"
    lassign [bench::run -bench cmfb -dut $d/dut.spice -run $d/run -set quick -only tt -cores 1] recs
    set f [dict get [lindex $recs 0] figures]
    puts "$name (tau up [expr {$tau_up * 1e9}] ns, down [expr {$tau_dn * 1e9}] ns, err [expr {$err * 1e3}] mV): $f"
    return $f
}
proc near {x want tol} { expr {abs($x - $want) <= $tol * abs($want)} }

test cmfb-1 {bench shape: the pulse is in the amplify phase of the last row, the flat window ends before the next reset, 1 % band, the column instantiated, no noise source} -body {
    set txt [spec::slurp $BENCH]
    set tres [bench_param tres]; set tsig [bench_param tsig]; set twin [bench_param twin]
    set tno [bench_param tno]; set tedge [bench_param tedge]
    set tcyc [expr {$tres + $tsig + $twin + 0.1e-6}]
    list [regexp -line {^\.param tcyc=\{tres\+tsig\+twin\+0\.1u\}$} $txt] \
        [expr {$tsig > 2 * ($tedge + $tno)}] \
        [expr {$tres + $tsig + $twin <= $tcyc - $tno - $tedge}] \
        [regexp -line {^\s*let band = abs\(step\) \* 0\.01$} $txt] \
        [regexp -all -line {^x(up|dn|ref) +vina vinb outp_\1 +outn_\1 +phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b$} $txt] \
        [expr {![regexp -line {^vtrn } $txt]}] [expr {[bench_param ncyc] >= 4}]
} -result {1 1 1 1 3 1 1}

test cmfb-2 {a CM time constant of 300 ns: recovery tau ln(100) within 2 % for either polarity; the error and the step by hand} -body {
    kit_or_fail
    set tau 300e-9
    set f [cmsynth cmfb2 $tau $tau 25e-3]
    set want [rec_want_ns $tau]
    set step_want [expr {[bench_param qinj] / $COUT * 1e3}]
    puts "cmfb-2: want recovery $want ns, error 25 mV, step $step_want mV"
    list [near [dict get $f cmfb_recovery_ns] $want 0.02] \
        [near [dict get $f cmfb_recovery_up_ns] $want 0.02] \
        [near [dict get $f cmfb_recovery_dn_ns] $want 0.02] \
        [dict get $f cmfb_recovered] \
        [expr {abs([dict get $f cmfb_error_mv] - 25) < 0.25}] \
        [near [dict get $f cmfb_step_mv] $step_want 0.03] \
        [expr {[dict get $f cmfb_residual_pct] < 1}]
} -result {1 1 1 1 1 1 1}

test cmfb-3 {the error keeps its sign: -25 mV reads -25 mV} -body {
    kit_or_fail
    set f [cmsynth cmfb3 300e-9 300e-9 -25e-3]
    expr {abs([dict get $f cmfb_error_mv] + 25) < 0.25}
} -result 1

test cmfb-4 {polarities: a step up decays with the up time constant, a step down with the down one; the row is the worse (max), not the better} -body {
    kit_or_fail
    set up 250e-9; set dn 500e-9
    set f [cmsynth cmfb4 $up $dn 0]
    puts "cmfb-4: want up [rec_want_ns $up] ns, down [rec_want_ns $dn] ns"
    list [near [dict get $f cmfb_recovery_up_ns] [rec_want_ns $up] 0.02] \
        [near [dict get $f cmfb_recovery_dn_ns] [rec_want_ns $dn] 0.02] \
        [near [dict get $f cmfb_recovery_ns] [rec_want_ns $dn] 0.02] \
        [dict get $f cmfb_recovered]
} -result {1 1 1 1}

test cmfb-5 {a recovery that has not ended in the window reads as not recovered: the window, a flag, the residual} -body {
    kit_or_fail
    # tau ln(100) = 9.2 us against a 4 us window
    set f [cmsynth cmfb5 2e-6 2e-6 0]
    list [dict get $f cmfb_recovered] \
        [expr {[dict get $f cmfb_recovery_ns] == [bench_param twin] * 1e9}] \
        [expr {[dict get $f cmfb_residual_pct] > 1}]
} -result {0 1 1}

# The real column at tt 27 C 1.5 V: its CMFB loop is near single-pole (the
# loop-gain bench reads 85-90 deg of phase margin), so a small CM step
# recovers to 1 % in about ln(100) / (2 pi UGF_cm). Two benches, two
# methods (a transient step against a Tian probe in .ac): within 30 %,
# which a factor of 2 or an edge taken for the other cannot meet.
test cmfb-6 {the real column at tt 27 C 1.5 V: CMFB recovery against ln(100) / (2 pi UGF) of the CMFB loop (bench loopgain) within 30 %} -body {
    kit_or_fail
    set d [runfolder cmfb6]
    set ota [file join $::ROOT cells ota.spice]
    lassign [bench::run -bench cmfb -dut $ota -run $d/cmfb -set quick -only tt -cores 1] rc
    lassign [bench::run -bench loopgain -dut $ota -run $d/lg -set quick -only tt -cores 1] rl
    set rec [dict get [lindex $rc 0] figures cmfb_recovery_ns]
    set ugf [dict get [lindex $rl 0] figures lg_cm_ugf_khz]
    set want [expr {log(100) / (2 * acos(-1) * $ugf * 1e3) * 1e9}]
    puts "cmfb-6: recovery $rec ns, CM loop UGF $ugf kHz -> ln(100)/(2 pi UGF) = [format %.0f $want] ns"
    list [expr {abs($rec / $want - 1) < 0.3}] [dict get [lindex $rc 0] figures cmfb_recovered] \
        [dict get [lindex $rl 0] figures lg_cm_ugf_found]
} -result {1 1 1}

cleanupTests
