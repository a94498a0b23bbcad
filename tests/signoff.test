# signoff.test - the whole flow in one run folder laid out as `make
# signoff` lays out runs/, in the short form CI runs (spec::set_form ci: each
# plan at its ci corner set: the running-state benches sc_gain and noise at
# the quick set, the others at the 45 points): layout, DRC on both decks,
# LVS, RC extraction, every bench at the quick set on the extracted netlist,
# every bench on the schematic and the 40-sample Monte Carlo (offset,
# current, PSRR), figures against independent measurements, the check and
# the report. Each plan prints its seconds of ngspice.
source [file join [file dirname [info script]] common.tcl]

set SO [file join $ROOT signoff]
set D [file join $ROOT runs test_signoff]
set OTA [file join $ROOT cells ota.spice]
spec::load
spec::set_form ci
# each plan's seconds of ngspice, printed
proc plan_times {res} {
    dict for {p r} $res { puts [format "plan %-13s %7.1f s of ngspice" $p [lindex $r 2]] }
}

# figures of a CSV by point "corner temp vdd" (nominal) -> value of COL
proc by_point {file col} {
    set d [dict create]
    foreach r [spec::figures_read $file] {
        dict set d "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]" [dict get $r figures $col]
    }
    return $d
}

test signoff-1 {the layout script builds ota.mag and ota.gds in its run folder only} -body {
    kit_or_fail
    file delete -force $D; file mkdir $D
    lassign [run_script $SO/layout.tcl $D/layout] st out
    list $st [file exists $D/layout/ota.mag] [file exists $D/layout/ota.gds] \
        [llength [glob -nocomplain -directory [file join $ROOT layout] *.mag *.gds]]
} -result {0 1 1 0}

test signoff-2 {DRC: zero errors on Magic drc(full) and on KLayout sky130A_mr.drc} -body {
    kit_or_fail
    file mkdir $D/drc
    foreach f [glob $D/layout/*.mag $D/layout/ota.gds] { file copy -force $f $D/drc }
    lassign [run_script $SO/drc.tcl $D/drc] st out
    list $st [regexp -all -line -inline {^drc_\w+ = \S+} $out]
} -result {0 {{drc_magic_errors = 0} {drc_klayout_errors = 0}}}

test signoff-3 {LVS: unique match against cells/ota.spice, pins and sizes} -body {
    kit_or_fail
    file mkdir $D/lvs
    foreach f [glob $D/layout/*.mag] { file copy -force $f $D/lvs }
    lassign [run_script $SO/lvs.tcl $D/lvs $OTA] st out
    list $st [regexp -inline -line {^lvs = \S+} $out]
} -result {0 {{lvs = match}}}

test signoff-4 {PEX: RC extraction gives subckt ota with the schematic's pins} -body {
    kit_or_fail
    lassign [run_script $SO/pex.tcl $D/layout $D/pex] st out
    list $st [regexp -inline -line {^pex = \S+} $out] \
        [regexp -inline -line {^\.subckt ota .*$} [spec::slurp $D/pex/ota_pex.spice]]
} -result {0 {{pex = rc}} {{.subckt ota inp inn outp outn vcmfb ibias vdd vss}}}

# plan -> number of figures lines, and the header of one plan's file
proc plan_lines {res} {
    set out {}
    dict for {p r} $res { lappend out $p [llength [lindex $r 0]] }
    return $out
}

test signoff-5 {every bench on the extracted netlist in the short form, in one pool: the quick set, sc_gain and noise at tt (pex_ci)} -body {
    kit_or_fail
    set res [bench::plans @pex $D -form ci]
    plan_times $res
    list [plan_lines $res] [lindex [split [spec::slurp $D/pex_sc_gain/figures.csv] \n] 0]
} -result {{pex_sc_gain 1 pex_loopgain 4 pex_noise 1 pex_cmfb 4 pex_swing 4 pex_startup 4} view,bench,corner,temp_c,vdd_v,seed,supply_current_ua,gain_error_pct,settle_0p1pct_ns,psrr_100k_db,gain_alt,gain_steady,gain_converged,rows_alt,rows_zero,rows_steady,conv_alt_pct,conv_zero_pct,conv_steady_pct,settled,settle_residual_pct,vdd_applied_v,psrr_cm_db}

test signoff-6 {every bench on the schematic in the short form (the quick set; startup at the 45 points): one ngspice per model corner and bench; CDS figures positive} -body {
    kit_or_fail
    set res [bench::plans @sch $D -form ci]
    plan_times $res
    set njobs [llength [glob -directory $D/sc_gain -type d *]]
    set neg 0
    foreach r [lindex [dict get $res sc_gain] 0] {
        foreach k {supply_current_ua gain_error_pct settle_0p1pct_ns gain_alt gain_steady} {
            if {[dict get $r figures $k] <= 0} { incr neg }
        }
    }
    list [plan_lines $res] $njobs $neg
} -result {{sc_gain 4 loopgain 4 noise 4 cmfb 4 swing 4 startup 45} 4 0}

# a bench deck with its control section replaced by an operating point
# (tests/cases/CONTROL): the same circuit, the same sources' dc values
proc op_deck {dir bench control} {
    set txt [spec::slurp [file join $::ROOT bench $bench.spice]]
    set i [string first "\n.control" $txt]
    if {$i < 0} { error "no .control in bench $bench" }
    spit $dir/${bench}_op.spice "[string range $txt 0 $i][spec::slurp $::CASES/$control]"
    return $dir/${bench}_op.spice
}

test signoff-7 {supply current of the sweep against an .op of the same point: within 3 % at every point of the sweep} -body {
    kit_or_fail
    file mkdir $D/opcheck
    bench::run -benchfile [op_deck $D/opcheck sc_gain op_control.spice] -bench sc_gain_op -dut $OTA -run $D/opcheck/run -set [spec::plan_set sc_gain] -view sch
    set op [by_point $D/opcheck/run/figures.csv supply_current_ua]
    set tr [by_point $D/sc_gain/figures.csv supply_current_ua]
    set bad {}; set worst 0
    dict for {p i} $tr {
        set e [expr {abs($i / [dict get $op $p] - 1)}]
        if {$e > $worst} { set worst $e }
        if {$e > 0.03 || [dict get $op $p] <= 0} { lappend bad "$p: tran $i uA, op [dict get $op $p] uA" }
    }
    puts "supply current: worst |tran/op - 1| = [format %.2f [expr {100 * $worst}]] % over [dict size $tr] points"
    set bad
} -result {}

test signoff-8 {gain of the sweep against .ac of the amplify phase: where the two histories agree (the reset leaves no residue) their harmonic mean, the gain with the residue divided out, within 0.3 %; a residue lowers the alternating gain and raises the steady one} -body {
    kit_or_fail
    # the .ac at every point (a tenth of a second each): signoff-15 reads
    # the start-up points there too
    bench::run -bench sc_gain_ac -dut $OTA -run $D/accheck -set full -view sch
    set ac [by_point $D/accheck/figures.csv gain_ac]
    set ga [by_point $D/sc_gain/figures.csv gain_alt]
    set gs [by_point $D/sc_gain/figures.csv gain_steady]
    # a residue e of the previous row: alternating G/(1+e), steady G/(1-e);
    # where the two agree within 0.2 % (e under 0.1 %) their harmonic mean
    # 2 ga gs / (ga + gs) is G, the small-signal gain of the amplify phase
    set n 0; set near 1
    dict for {p a} $ga {
        set g [dict get $ac $p]; set s [dict get $gs $p]
        if {abs($a / $s - 1) > 0.002} continue
        incr n
        set hm [expr {2 * $a * $s / ($a + $s)}]
        puts [format "%s: alternating %.5f, steady %.5f, harmonic mean %.5f, .ac %.5f (%+.3f %%)" $p $a $s $hm $g [expr {($hm / $g - 1) * 100}]]
        if {abs($hm / $g - 1) > 0.003} { set near 0 }
    }
    # everywhere: the .ac gain is near Cs/Cf; a residue of the previous row
    # lowers the alternating history and raises the steady one
    set ok 1
    dict for {p g} $ac {
        if {$g < 3.9 || $g > 4.0} { set ok 0; puts "ac $p: $g" }
    }
    dict for {p a} $ga {
        set g [dict get $ac $p]
        if {$a > 1.003 * $g || [dict get $gs $p] < 0.997 * $g} {
            set ok 0; puts "ac $p: $g, alternating $a, steady [dict get $gs $p]"
        }
    }
    list [expr {$n >= 1}] $near $ok
} -result {1 1 1}

test signoff-15 {start-up at the 45 points: the row is the worst ramp; where the reset leaves no residue each ramp's first-row gain is the .ac gain (within 0.3 % points)} -body {
    kit_or_fail
    set st [dict create]
    foreach r [spec::figures_read $D/startup/figures.csv] {
        dict set st "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]" [dict get $r figures]
    }
    set ramps {100ns 10us 1ms}
    set worst_ok 1
    dict for {p f} $st {
        set g [lmap r $ramps {dict get $f startup_gerr_${r}_pct}]
        if {[dict get $f gain_error_pct] != [tcl::mathfunc::max {*}$g]} { set worst_ok 0; puts "$p: row [dict get $f gain_error_pct], ramps $g" }
    }
    # the .ac gain of signoff-8, |gain/4 - 1| compared in points of %
    set ac [by_point $D/accheck/figures.csv gain_ac]
    set out [list [dict size $st] $worst_ok]
    foreach p {{tt 27 1.65} {ff 125 1.65}} {
        set eac [expr {abs([dict get $ac $p] / 4 - 1) * 100}]
        set ok 1
        foreach r $ramps {
            set e [dict get $st $p startup_gerr_${r}_pct]
            puts [format "%s ramp %s: first-row gain error %.4f %%, .ac %.4f %%" $p $r $e $eac]
            if {abs($e - $eac) > 0.3} { set ok 0 }
        }
        lappend out $ok
    }
    set out
} -result {45 1 1 1}

test signoff-16 {start-up current at the end of the first reset against an .op of the powered circuit in reset: within 1 % at all 45 points} -body {
    kit_or_fail
    file mkdir $D/startup_op
    bench::run -benchfile [op_deck $D/startup_op startup startup_op_control.spice] -bench startup_op \
        -dut $OTA -run $D/startup_op/run -set full -view sch
    set op [by_point $D/startup_op/run/figures.csv startup_i_min_ua]
    set tr [by_point $D/startup/figures.csv startup_i_min_ua]
    set bad {}; set worst 0
    dict for {p i} $tr {
        set e [expr {abs($i / [dict get $op $p] - 1)}]
        if {$e > $worst} { set worst $e }
        if {$e > 0.01 || [dict get $op $p] <= 1} { lappend bad "$p: startup $i uA, op [dict get $op $p] uA" }
    }
    puts "startup current: worst |tran/op - 1| = [format %.3f [expr {100 * $worst}]] % over [dict size $tr] points"
    list [dict size $tr] $bad
} -result {45 {}}

test signoff-9 {Monte Carlo, 40 samples at the short form's mc points, offset, current and differential PSRR: mismatch really on (samples differ)} -body {
    kit_or_fail
    set n [dict get [spec::plan mc_sc_gain] samples]
    set res [bench::plans @mc $D -form ci]
    plan_times $res
    set recs [lindex [dict get $res mc_sc_gain] 0]
    set out [list [llength $recs]]
    foreach pt [spec::points [spec::plan_set mc_sc_gain]] {
        lassign $pt c t v
        set offs {}; set cur {}; set ps {}
        foreach r $recs {
            if {[dict get $r corner] eq $c} {
                lappend offs [dict get $r figures offset_mv]; lappend cur [dict get $r figures supply_current_ua]
                lappend ps [dict get $r figures psrr_dm_db]
            }
        }
        lappend out [llength [lsort -unique -real $offs]] [llength [lsort -unique -real $cur]] [llength [lsort -unique -real $ps]]
    }
    set out
} -result {80 40 40 40 40 40 40}

test signoff-10 {seed 7 run alone gives the figures of seed 7 inside the loop, byte for byte} -body {
    kit_or_fail
    bench::run -dut $OTA -run $D/seed7 -set [spec::plan_set mc_sc_gain] -view sch -seeds 7 -only fs
    set alone [lindex [split [spec::slurp $D/seed7/figures.csv] \n] 1]
    set loop [lsearch -inline -glob [split [spec::slurp $D/mc_sc_gain/figures.csv] \n] "sch,sc_gain,fs,125,1.65,7,*"]
    list [expr {$alone eq $loop}] [string match "sch,sc_gain,fs,125,1.65,7,*" $alone]
} -result {1 1}

# the list is true: every miss listed at a point that misses, its worst
# within 25 %, nothing listed that is met (spec::gate)
test signoff-11 {the check on every plan's figures passes with the committed unmet list} -body {
    kit_or_fail
    spec::load
    lassign [check::run [spec::plan_files $D]] text fails v
    puts $text
    set fails
} -result {}

test signoff-12 {the report: every check passes, the unmet list holds rows: not released, exit 2} -body {
    kit_or_fail
    spit $D/signoff.txt "signoff = pass (an old report)\n"
    lassign [run_script [file join $ROOT tcl report.tcl] $D -form ci] st out
    set n [llength [spec::unmet_rows]]
    list $st [lindex [split $out \n] end] [lindex [split [string trim [spec::slurp $D/signoff.txt]] \n] end]
} -match glob -result {2 {signoff = not released: * rows unmet, * items unbuilt} {signoff = not released: * rows unmet, * items unbuilt}}

test signoff-13 {a failed step leaves a FAIL report, never the old one} -body {
    kit_or_fail
    set d [runfolder signoff_fail]
    foreach f [concat [spec::plans] {layout drc lvs pex}] { file copy $D/$f $d/$f }
    spit $d/signoff.txt "signoff = pass (an old report)\n"
    spit $d/lvs/lvs.txt "lvs = mismatch\nreason: planted in the test\n"
    lassign [run_script [file join $ROOT tcl report.tcl] $d -form ci] st out
    list $st [lindex [split [string trim [spec::slurp $d/signoff.txt]] \n] end]
} -match glob -result {1 {signoff = FAIL (LVS mismatch*}}

test signoff-14 {make signoff removes the old report first: a run that fails early leaves none} -body {
    set d [runfolder signoff_make]
    spit $d/signoff.txt "signoff = pass (an old report)\n"
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/nokit
    set st [catch {exec make -C $ROOT --no-print-directory signoff RUNS=$d 2>@1} out]
    set ::env(PDK_ROOT) $saved
    list $st [file exists $d/signoff.txt] [regexp {nokit: } $out]
} -result {1 0 1}

cleanupTests
