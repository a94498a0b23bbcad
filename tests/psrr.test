# psrr.test - the PSRR bench (bench/psrr.spice: .ac of the held amplify
# phase) against an independent simulation of the same circuit,
# bench/psrr_tran.spice (a 1 mV, 100 kHz sine on VDD in a transient, the
# 100 kHz component of the outputs by a DFT over whole periods). Both print
# the same figures, so the transient deck runs through the driver as
# `-benchfile bench/psrr_tran.spice -bench psrr`.
# Planted edits in scratch copies show that the comparisons see a factor of
# 2, min taken for max, and an asymmetric OTA. A synthetic OTA of set
# supply coupling puts each figure 0.1 dB either side of the row's limit.
source [file join [file dirname [info script]] common.tcl]

spec::load
set AC  [file join $ROOT bench psrr.spice]
set TR  [file join $ROOT bench psrr_tran.spice]
set OTA [file join $ROOT cells ota.spice]

# several runs of bench psrr in one pool of 2 ngspice (pool_runs): RUNS =
# list of {name deck dut dir {driver options}}; returns name -> (records by
# point, see by_point)
proc psrr_pool {runs} {
    set res [pool_runs [lmap r $runs {
        lassign $r name deck dut dir opts
        list $name [list -benchfile $deck -bench psrr -dut $dut -run $dir {*}$opts]
    }]]
    dict map {name -} $res { by_point [pool_records $res $name] }
}
# records as a dict "corner temp vdd seed" -> figures
proc by_point {recs} {
    set out [dict create]
    foreach r $recs {
        dict set out [list [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v] [dict get $r seed]] \
            [dict get $r figures]
    }
    return $out
}
proc fig {figs name} { expr {[dict exists $figs $name] ? [dict get $figs $name] : "none"} }
proc show {label pts} {
    dict for {k f} $pts {
        puts [format "  %-10s %-22s cm %8s  diff %8s  row %8s  gain %7s" $label $k \
            [fig $f psrr_cm_db] [fig $f psrr_diff_db] [fig $f psrr_100k_db] [fig $f psrr_gain_dm]]
    }
}
# lines of the sections of a deck between its DUT header and its probes
# header, comments and blank lines dropped
proc dut_lines {file} {
    set txt [spec::slurp $file]
    regexp {\* -+ DUT[^\n]*\n(.*)\n\* -+ probes} $txt -> body
    lmap l [split $body \n] { if {[regexp {^\s*(\*|$)} $l]} continue; set l }
}

test psrr-1 {both decks: VDD-level phase drivers tied to vdd, low levels to ground, quiet references; the same column and loads line for line (same mismatch draws per seed)} -body {
    set out {}
    foreach f [list $AC $TR] {
        set t [spec::slurp $f]
        # compose lines the driver can rewrite, sections in order
        bench::deck $f 27 1.5 0
        set order [lmap s {includes options parameters sources DUT probes} {string first "* ---------------- $s" $t}]
        lappend out [expr {-1 ni $order && $order eq [lsort -integer $order]}]
        lappend out [regexp -all -line {^vp2\s+phi2\s+vdd\s+0\s*$|^vp1b\s+phi1b\s+vdd\s+0\s*$|^vp1eb\s+phi1eb\s+vdd\s+0\s*$|^vp0b\s+phi0b\s+vdd\s+0\s*$} $t]
        lappend out [regexp -all -line {^vp1\s+phi1\s+0\s+0\s*$|^vp1e\s+phi1e\s+0\s+0\s*$|^vp2b\s+phi2b\s+0\s+0\s*$|^vp0\s+phi0\s+0\s+0\s*$} $t]
        lappend out [regexp -all -line {^vicm\s+vic\s+0\s|^vcom\s+vco\s+0\s|^ib\s+vdd\s+ibias\s+\{iref\}\s*$} $t]
        lappend out [regexp -line {^\.param frel=100k} $t]
    }
    set a [dut_lines $AC]; set b [dut_lines $TR]
    lappend out [expr {[lsearch -regexp $a {^xcol .* column$}] >= 0 && $a eq $b}]
} -result {1 4 4 3 1 1 4 4 3 1 1}

test psrr-2 {nominal, quick set: .ac and transient agree (CM within 1 dB, gain within 1 %); the row is the CM figure; gain near Cs/Cf at tt; the transient's dB from its own amplitudes} -body {
    kit_or_fail
    set d [runfolder psrr2]
    set res [psrr_pool [list [list tr $TR $OTA $d/tr {-set quick}] [list ac $AC $OTA $d/ac {-set quick}]]]
    set ac [dict get $res ac]; set tr [dict get $res tr]
    show .ac $ac; show tran $tr
    set out {}
    dict for {k fa} $ac {
        set ft [dict get $tr $k]
        set dcm [expr {[dict get $fa psrr_cm_db] - [dict get $ft psrr_cm_db]}]
        set dg [expr {[dict get $fa psrr_gain_dm] / [dict get $ft psrr_gain_dm] - 1}]
        puts [format "  %-22s cm .ac - tran %+.3f dB, gain .ac / tran - 1 %+.2e" $k $dcm $dg]
        lappend out [expr {abs($dcm) < 1 && abs($dg) < 0.01}]
        # nominal: no differential figure, the row is the CM one
        foreach f [list $fa $ft] {
            lappend out [expr {![dict exists $f psrr_diff_db] && [dict get $f psrr_100k_db] == [dict get $f psrr_cm_db]}]
        }
    }
    # hand: Cs/Cf = 4 at tt 27 C 1.5 V (finite loop gain and the switch
    # parasitics take well under 2 %)
    set g [dict get $ac {tt 27 1.5 0} psrr_gain_dm]
    lappend out [expr {abs($g / 4 - 1) < 0.02}]
    # the transient's figure from the amplitudes it printed: 20 log10(gain |vdd| / |vocm|),
    # and the ripple really applied is the 1 mV of the deck
    set o [spec::slurp $d/tr/tt/tt.out]
    regexp {ripple amplitudes \(V\): vdd (\S+) cm (\S+) od (\S+)} $o -> add acm aod
    set ft [dict get $tr {tt 27 1.5 0}]
    set hand [expr {20 * log10([dict get $ft psrr_gain_dm] * $add / $acm)}]
    puts "  tt tran: |vdd| $add V, |vocm| $acm V: hand [format %.3f $hand] dB, deck [dict get $ft psrr_cm_db] dB"
    lappend out [expr {abs($add / 1e-3 - 1) < 0.01}] [expr {abs($hand - [dict get $ft psrr_cm_db]) < 0.01}]
    set out
} -result [lrepeat 15 1]

test psrr-3 {Monte Carlo: .ac at every mc point (seeds 1, 2) and transient at sf -40 C 1.35 V: both figures agree within 1 dB (same draws per seed); the row is the min of the two on every line, and each figure is the smaller one somewhere (a max would show)} -body {
    kit_or_fail
    set d [runfolder psrr3]
    set res [psrr_pool [list [list tr $TR $OTA $d/tr {-set mc -only sf -seeds {1 2}}] \
                             [list ac $AC $OTA $d/ac {-set mc -samples 2}]]]
    set ac [dict get $res ac]; set tr [dict get $res tr]
    show .ac $ac; show tran $tr
    set out {}
    dict for {k ft} $tr {
        set fa [dict get $ac $k]
        foreach n {psrr_cm_db psrr_diff_db} {
            set dd [expr {[dict get $fa $n] - [dict get $ft $n]}]
            puts [format "  %-22s %-13s .ac - tran %+.3f dB" $k $n $dd]
            lappend out [expr {abs($dd) < 1}]
        }
    }
    set rowmin 1; set diff_worse 0; set cm_worse 0
    foreach pts [list $ac $tr] {
        dict for {k f} $pts {
            lassign [list [dict get $f psrr_cm_db] [dict get $f psrr_diff_db] [dict get $f psrr_100k_db]] cm df row
            if {$row != min($cm, $df)} { set rowmin 0 }
            if {$df < $cm - 1} { incr diff_worse }
            if {$cm < $df - 1} { incr cm_worse }
        }
    }
    lappend out [dict size $ac] [dict size $tr] $rowmin [expr {$diff_worse > 0}] [expr {$cm_worse > 0}]
} -result {1 1 1 1 8 2 1 1 1}

test psrr-5 {planted: the ripple doubled keeps the dB (linear, normalised by the ripple), the referral gain doubled moves it by +6.02 dB} -body {
    kit_or_fail
    set d [runfolder psrr5]
    set k {tt 27 1.5 0}
    set f2 [scratch_edit $TR {{arip=1m} {arip=2m}} $d/rip2.spice]
    set fg [scratch_edit $TR {{let psrr_gain_dm = } {let psrr_gain_dm = 2 * }} $d/gain2.spice]
    # the .ac deck: a supply ac magnitude of 2 gives the same figure
    set fa [scratch_edit $AC {{alter vdd acmag = 1} {alter vdd acmag = 2}} $d/ac2.spice]
    set runs {}
    foreach {name deck} [list base $TR rip2 $f2 gain2 $fg ac1 $AC ac2 $fa] {
        lappend runs [list $name $deck $::OTA $d/$name {-set quick -only tt}]
    }
    set res [psrr_pool $runs]
    foreach name {base rip2 gain2 ac1 ac2} { set $name [dict get $res $name $k psrr_cm_db] }
    regexp {ripple amplitudes \(V\): vdd (\S+)} [spec::slurp $d/rip2/tt/tt.out] -> add2
    puts "  tran: 1 mV $base dB, 2 mV ($add2 V applied) $rip2 dB, gain x2 $gain2 dB; .ac: ripple 1 $ac1 dB, ripple 2 $ac2 dB"
    list [expr {abs($rip2 - $base) < 0.1}] [expr {abs($add2 / 2e-3 - 1) < 0.01}] \
        [expr {abs($gain2 - $base - 20 * log10(2)) < 0.05}] [expr {abs($ac2 - $ac1) < 1e-3}]
} -result {1 1 1 1}

test psrr-6 {planted asymmetry: one output mirror device (XMNOP) 10 % wider makes the nominal differential figure finite, and .ac and transient agree on it within 1 dB; the symmetric OTA (tt) stays above 100 dB} -body {
    kit_or_fail
    set d [runfolder psrr6]
    set asym [scratch_edit $OTA {{XMNOP yp    ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2}
                            {XMNOP yp    ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8.8 L=2}} $d/ota_asym.spice]
    # print the differential figure at nominal points too
    set acn [scratch_edit $AC {{.param diff_nominal=0} {.param diff_nominal=1}} $d/psrr_dn.spice]
    set trn [scratch_edit $TR {{.param diff_nominal=0} {.param diff_nominal=1}} $d/psrr_tran_dn.spice]
    set res [psrr_pool [list [list tr $trn $asym $d/tr {-set quick}] [list ac $acn $asym $d/ac {-set quick}] \
                             [list sym $acn $::OTA $d/sym {-set quick -only tt}]]]
    set ac [dict get $res ac]; set tr [dict get $res tr]; set sym [dict get $res sym]
    show sym.ac $sym; show asym.ac $ac; show asym.tran $tr
    set out {}
    dict for {k fa} $ac {
        set ft [dict get $tr $k]
        set da [dict get $fa psrr_diff_db]
        set dd [expr {$da - [dict get $ft psrr_diff_db]}]
        puts [format "  %-22s asym diff .ac - tran %+.3f dB" $k $dd]
        lappend out [expr {$da < 85 && abs($dd) < 1 && [dict get $fa psrr_100k_db] == min($da, [dict get $fa psrr_cm_db])}]
    }
    lappend out [expr {[dict get $sym {tt 27 1.5 0} psrr_diff_db] > 100}]
} -result {1 1 1 1 1}

# The row against its limit, one figure at a time: a synthetic OTA
# (tests/cases/ota_synth_psrr.spice) whose common-mode and differential
# supply coupling are set, in the real deck on a Monte Carlo sample (seed
# 1: both figures printed). Its couplings are .param lines that hang on
# the deck's supply, so one run holds the three cases (-set full -only tt:
# each at three temperatures): target dB {cm diff} by supply.
set PSRR_CASES {
    1.35 {39.9 40.1}
    1.5  {40.1 39.9}
    1.65 {40.1 40.1}
}
test psrr-7 {the row just past its limit, each figure alone (synthetic OTA, real deck, Monte Carlo seed 1): CM 0.1 dB under 40 dB with the differential 0.1 dB over fails and the row is the CM figure; differential under, CM over fails and the row is the differential one; both 0.1 dB over passes; the CM figure is 20 log10(gain / kcm) as set} -body {
    kit_or_fail
    set d [runfolder psrr_limit]
    set lim [spec::field psrr_100k_db limit]
    # nominal gain Cs/Cf = 4: |vocm| = kcm, |vod| = 2 kd per volt of ripple
    set kc {}; set kd {}
    dict for {v t} $PSRR_CASES {
        lassign $t tc td
        lappend kc [format %.6g [expr {4 / 10 ** ($tc / 20.0)}]]
        lappend kd [format %.6g [expr {2 / 10 ** ($td / 20.0)}]]
    }
    set p {}
    foreach n {kcm_syn kd_syn} ks [list $kc $kd] {
        lassign $ks k1 k2 k3
        lappend p "$n={vddv < 1.4 ? $k1 : (vddv < 1.6 ? $k2 : $k3)}"
    }
    spit $d/dut.spice ".param [join $p { }] a_syn=1e6\n[spec::slurp $::CASES/ota_synth_psrr.spice]"
    lassign [bench::run -bench psrr -dut $d/dut.spice -run $d/run -set full -only tt -seeds 1 -cores 2] recs
    show synth [by_point $recs]
    set by [dict create]
    foreach r $recs {
        set f [dict get $r figures]
        set v [dict get $r vdd_v]
        lassign [dict get $PSRR_CASES $v] tc td
        set i [lsearch -exact [dict keys $PSRR_CASES] $v]
        lassign [lmap n {psrr_cm_db psrr_diff_db psrr_100k_db psrr_gain_dm} {dict get $f $n}] cm df row g
        set hand [expr {20 * log10($g / [lindex $kc $i])}]
        # landed where set; the deck's referral; the row the worse; its
        # verdict; the figures under the limit
        set ok [list [expr {abs($cm - $tc) < 0.02 && abs($df - $td) < 0.02}] [expr {abs($cm - $hand) < 1e-3}] \
            [expr {$row == min($cm, $df)}] [spec::meets psrr_100k_db $row] \
            [concat [expr {$cm < $lim ? "cm" : ""}] [expr {$df < $lim ? "diff" : ""}]]]
        puts [format "psrr-7 %s C %s V: set cm %.1f diff %.1f dB; read cm %s diff %s row %s (hand cm %.4f): %s" \
            [dict get $r temp_c] $v $tc $td $cm $df $row $hand $ok]
        dict lappend by $v $ok
    }
    set verdict [dict get [spec::verdicts $recs] psrr_100k_db]
    list [dict map {s oks} $by {lsort -unique $oks}] [dict get $verdict status] [dict get $verdict misses]
} -result {{1.35 {{1 1 1 0 cm}} 1.5 {{1 1 1 0 diff}} 1.65 {{1 1 1 1 {}}}} miss 6}

cleanupTests
