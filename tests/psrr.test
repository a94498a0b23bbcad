# psrr.test - the independent checks of the PSRR row as the running stage
# measures it (bench/sc_gain.spice): run R is the no-step run Z plus a
# ripple of arip at frel on VDD, the switch n-wells and the clock drivers'
# high level; d(k) = out_R(k) - out_Z(k) at each row's read instant, rows
# nrow/2 .. nrow-1 fitted by a cos + b sin + c at the ripple's phase;
# psrr = 20 log10(|gain_alt| arip / |a + jb|), common mode (every point) and
# differential (Monte Carlo samples); the row is CM at nominal points, the
# worse of both on Monte Carlo samples.
#
# Every run is a scratch copy of the bench (made here, in
# runs/test_psrr_decks) that prints, besides its figures, the per-row
# samples of R - Z ("psrr rows cm: ...", not `name = value`: the driver
# ignores them) and the differential figure at nominal points too. The
# steady-step run S is left out of every copy: it does not enter the PSRR
# (each run starts from a reset), and it costs a third of a nominal point.
# Copies: base (the bench's rows, ripple and frequency), rows (nrow0,
# nrow_max, nrow_mc doubled), half (arip halved), dft (frel = 17/32 of the
# row rate, 36 rows: 32 for the DFT after the 4 the ripple's start takes),
# quiet (clkrip = 0), fault (planted errors in the figures' code). All the
# runs go into one pool of 2 ngspice (the first test that needs a run
# starts it; run alone with -match, a test starts only its own).
source [file join [file dirname [info script]] common.tcl]

spec::load
set SC    [file join $ROOT bench sc_gain.spice]
set NOISE [file join $ROOT bench noise.spice]
set OTA   [file join $ROOT cells ota.spice]
set LIM   [spec::field psrr_100k_db limit]
# the requirements' tolerances (dB)
set TOL_ROWS 0.5
set TOL_AMP  0.2
set TOL_DFT  1.0
set TOL_HELD 1.0
set TOL_SYN  0.5
# the DFT: bin M of N rows, after START rows (the bench's own k0 = nrow_mc/2)
set DFT_M 17
set DFT_N 32
set DFT_START 4

# ---------------------------------------------------------------- decks
# a SPICE number with its scale suffix
proc spice_num {s} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $s -> m u]} {
        error "not a SPICE number: '$s'"
    }
    set sc [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    expr {$m * ([string length $u] ? [dict get $sc [string tolower $u]] : 1)}
}
# the value of NAME on the deck's .param lines (exactly one)
proc deck_param {txt name} {
    set v [regexp -all -inline -line "^\\.param\\s.*\\m${name}=(\\S+)" $txt]
    if {[llength $v] != 2} { error "deck: .param $name found [expr {[llength $v] / 2}] times" }
    lindex $v 1
}
# the deck with .param values set: PARAMS = {name value ...}; each name on
# exactly one .param line
proc set_params {txt params} {
    foreach {name val} $params {
        set lines [regexp -all -inline -line "^\\.param\\s.*\\m${name}=\\S+.*$" $txt]
        if {[llength $lines] != 1} { error "deck: .param $name found [llength $lines] times" }
        set old [lindex $lines 0]
        regsub "\\m${name}=\\S+" $old "${name}=$val" new
        set txt [edit_text $txt [list $old $new]]
    }
    return $txt
}
# the differential figure at nominal points too, and the per-row samples of
# R - Z (both outputs) of every point, before the row's line
set PRINT [list {  echo "psrr_100k_db = $&psrr_100k_db"} {  if mc = 0
    echo "psrr_dm_db = $&psrr_dm_db"
  end
  let psrr_rows_cm = r_cm[0, nr_a - 1] - a_cm[0, nr_a - 1]
  let psrr_rows_dm = r_dm[0, nr_a - 1] - a_dm[0, nr_a - 1]
  echo "psrr rows cm: $&psrr_rows_cm"
  echo "psrr rows dm: $&psrr_rows_dm"
  echo "psrr_100k_db = $&psrr_100k_db"}]
# no steady-step run (it does not enter the PSRR)
set NOS {{compose runs_n values 0 1 2 3} {compose runs_n values 0 1 3}}
# planted errors in the figures' code (run on the synthetic OTA): the CM
# figure's referral doubled, the DM figure's ratio upside down (its sign),
# the row's min taken as a max
set FAULTS {
    {let psrr_cm_db = 20 * log10(abs(gain_alt) * arip / amp)} {let psrr_cm_db = 20 * log10(2 * abs(gain_alt) * arip / amp)}
    {let psrr_dm_db = 20 * log10(abs(gain_alt) * arip / amp)} {let psrr_dm_db = 20 * log10(amp / (abs(gain_alt) * arip))}
    {if psrr_dm_db lt psrr_100k_db} {if psrr_dm_db gt psrr_100k_db}
}
# the synthetic OTA's set figures (dB) and its file
set SYN_CM 45.0
set SYN_DM 35.0
set SYN_G 4.0
# the copies, in DIR; returns name -> file (the bench's own values read
# from it, so that a bench that moves them moves the copies with it)
proc make_decks {dir} {
    global SC OTA PRINT NOS FAULTS DFT_M DFT_N DFT_START SYN_CM SYN_DM SYN_G CASES
    set txt [spec::slurp $SC]
    set base [edit_text $txt [concat $PRINT $NOS]]
    set p [dict create]
    foreach n {nrow0 nrow_max nrow_mc arip frel} { dict set p $n [deck_param $txt $n] }
    set ::BENCHP $p
    set out [dict create]
    dict set out base $base
    dict set out rows [set_params $base [list nrow0 [expr {2 * [dict get $p nrow0]}] \
        nrow_max [expr {2 * [dict get $p nrow_max]}] nrow_mc [expr {2 * [dict get $p nrow_mc]}]]]
    dict set out half [set_params $base [list arip [expr {[spice_num [dict get $p arip]] / 2}]]]
    set nd [expr {$DFT_N + $DFT_START}]
    dict set out dft [set_params $base [list frel "{$DFT_M/($DFT_N*tcyc)}" nrow0 $nd nrow_mc $nd nrow_max [expr {$nd + 8}]]]
    dict set out quiet [set_params $base {clkrip 0}]
    dict set out fault [edit_text $base $FAULTS]
    set files [dict create]
    dict for {n t} $out {
        dict set files $n [file join $dir $n.spice]
        spit [dict get $files $n] $t
    }
    # one output mirror device 10 % wider
    dict set files asym [scratch_edit $OTA {
        {XMNOP yp    ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2}
        {XMNOP yp    ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8.8 L=2}} [file join $dir ota_asym.spice]]
    # the synthetic OTA of set supply coupling (tests/cases/psrr_synth_ota.spice)
    set kcm [expr {$SYN_G / 10 ** ($SYN_CM / 20)}]
    set kdm [expr {$SYN_G / 10 ** ($SYN_DM / 20)}]
    dict set files syn [file join $dir ota_syn.spice]
    spit [dict get $files syn] ".param gsyn=$SYN_G tau_syn=200n kcm_syn=$kcm kdm_syn=$kdm\n[spec::slurp [file join $CASES psrr_synth_ota.spice]]"
    return $files
}

# ---------------------------------------------------------------- runs
# name -> {bench deck dut corner seed weight}: deck and dut name the
# copies of make_decks (or "bench", "ota"); weight: ngspice seconds
# measured, for the pool's order (longest first)
set JOBS [dict create]
foreach {n d dut c s w} {
    dft_tt  dft  ota  tt 0 66   dft_sf  dft  ota  sf 0 63   asym_tt base asym tt 0 30
    dft_tt1 dft  ota  tt 1 40   dft_sf1 dft  ota  sf 1 42
    rows_tt rows ota  tt 0 35   rows_sf rows ota  sf 0 37   base_tt base ota  tt 0 30
    base_sf base ota  sf 0 30   half_tt half ota  tt 0 31   half_sf half ota  sf 0 31
    rows_tt1 rows ota tt 1 22   rows_sf1 rows ota sf 1 25   base_tt1 base ota tt 1 15
    base_sf1 base ota sf 1 15   half_tt1 half ota tt 1 17   half_sf1 half ota sf 1 18
    quiet_tt1 quiet ota tt 1 17 syn_tt1 base syn  tt 1 13   fault_tt1 fault syn tt 1 13
} {
    dict set JOBS $n [list sc_gain $d $dut $c $s $w]
}
dict set JOBS held_tt1 [list noise bench ota tt 1 12]
set RES [dict create]
set DECKS ""

# Run the jobs NAMES not yet run (all of the file's when every test runs:
# one pool of 2 ngspice). Each job: dict ok 0/1, err, recs (the driver's
# records: sc_gain), raw (bench::parse of the output: noise), out (the
# ngspice output), secs.
proc psrr_runs {names} {
    global JOBS RES DECKS ROOT NOISE SC OTA
    if {[tcltest::configure -match] eq "*"} { set names [dict keys $JOBS] }
    set todo [lmap n $names { expr {[dict exists $RES $n] ? [continue] : $n} }]
    if {![llength $todo]} return
    if {$DECKS eq "" && [catch {make_decks [runfolder psrr_decks]} DECKS]} {
        set e $DECKS; set DECKS ""
        foreach n $todo { dict set RES $n [dict create ok 0 err "scratch copies: $e"] }
        return
    }
    set todo [lsort -command {apply {{a b} {
        expr {[lindex [dict get $::JOBS $b] 5] - [lindex [dict get $::JOBS $a] 5]}}}} $todo]
    set pool {}; set ctxs [dict create]
    foreach n $todo {
        lassign [dict get $JOBS $n] bench deck dut c s
        set opts [list -bench $bench -set quick -only $c -run [runfolder psrr_$n] -cores 2 \
            -dut [expr {$dut eq "ota" ? $OTA : [dict get $DECKS $dut]}]]
        if {$deck ne "bench"} { lappend opts -benchfile [dict get $DECKS $deck] }
        if {$s} { lappend opts -seeds $s }
        if {[catch {bench::prepare {*}$opts} ctx]} {
            dict set RES $n [dict create ok 0 err $ctx]; continue
        }
        dict set ctxs $n $ctx
        foreach j [dict get $ctx pool] { lassign $j jn jd cmd; lappend pool [list $n/$jn $jd $cmd] }
    }
    set t0 [clock milliseconds]
    set st [pool::run $pool 2]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set took [pool::times]
    set cpu 0.0
    dict for {n ctx} $ctxs {
        set mine [dict create]; set secs 0.0; set outs {}
        foreach j [dict get $ctx jobs] {
            set jn [lindex $j 0]
            dict set mine $jn [dict get $st $n/$jn]
            set secs [expr {$secs + [dict get $took $n/$jn]}]
            lappend outs [file join [dict get $ctx run] $jn $jn.out]
        }
        set cpu [expr {$cpu + $secs}]
        set r [dict create ok 1 err "" secs $secs out [lindex $outs 0] raw {} recs {}]
        if {[lindex [dict get $JOBS $n] 0] eq "sc_gain"} {
            if {[catch {bench::collect $ctx $mine} recs]} {
                dict set r ok 0; dict set r err $recs
            } else { dict set r recs $recs }
        } elseif {[dict get $mine [lindex [dict get $ctx jobs] 0 0]] != 0} {
            dict set r ok 0; dict set r err "ngspice exit: [bench::diagnose [lindex $outs 0]]"
        } else {
            dict set r raw [bench::parse [lindex $outs 0]]
        }
        dict set RES $n $r
    }
    puts [format "psrr runs: %d decks, %.1f s of ngspice in %.1f s on 2 ngspice at once" [dict size $ctxs] $cpu $wall]
    foreach n [lsort [dict keys $ctxs]] {
        puts [format "  %-10s %6.1f s%s" $n [dict get $RES $n secs] [expr {[dict get $RES $n ok] ? "" : "  FAILED"}]]
    }
}
# the figures of job N's one record (an error names the job and why)
proc figs {n} {
    psrr_runs [list $n]
    set r [dict get $::RES $n]
    if {![dict get $r ok]} { error "run $n: [dict get $r err]" }
    set recs [dict get $r recs]
    if {[llength $recs] != 1} { error "run $n: [llength $recs] records, want 1" }
    dict get [lindex $recs 0] figures
}
proc fig {n name} {
    set f [figs $n]
    if {![dict exists $f $name]} { error "run $n printed no $name" }
    dict get $f $name
}
# the per-row samples of R - Z of job N: {cm-list dm-list}
proc row_samples {n} {
    figs $n
    set cm ""; set dm ""
    foreach l [split [spec::slurp [dict get $::RES $n out]] \n] {
        regexp {psrr rows cm: ([^"]*)} $l -> cm
        regexp {psrr rows dm: ([^"]*)} $l -> dm
    }
    if {![llength $cm] || [llength $cm] != [llength $dm]} { error "run $n: no per-row samples of R - Z" }
    list $cm $dm
}
# amplitude of bin M of the last N samples of D: 2/N |sum d_k e^(-j 2 pi M k / N)|
proc dft_amp {d m n} {
    if {[llength $d] < $n} { error "DFT of $n rows, [llength $d] sampled" }
    set re 0.0; set im 0.0; set k 0
    foreach x [lrange $d end-[expr {$n - 1}] end] {
        set a [expr {2 * acos(-1) * $m * $k / $n}]
        set re [expr {$re + $x * cos($a)}]
        set im [expr {$im - $x * sin($a)}]
        incr k
    }
    expr {2.0 / $n * hypot($re, $im)}
}
# the old held-phase figures (tests/fixtures/psrr_held_old.txt): "ota corner
# temp vdd seed" -> {cm dm gain}
proc old_figures {} {
    set out [dict create]
    foreach l [split [spec::slurp [file join $::ROOT tests fixtures psrr_held_old.txt]] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        lassign $l ota c t v s cm dm g
        dict set out [list $ota $c $t $v $s] [list $cm $dm $g]
    }
    return $out
}
set POINT {tt {27 1.5} sf {-40 1.35}}
# "CM / DM" figures of two jobs and their difference; appends a failure to
# the caller's `bad` past TOL
proc compare {label a b names tol} {
    upvar bad bad
    foreach nm $names {
        set x [fig $a $nm]; set y [fig $b $nm]
        set d [expr {$y - $x}]
        set ok [expr {abs($d) < $tol}]
        puts [format "  %-26s %-11s %9.3f  %9.3f  %+7.3f dB %s" $label $nm $x $y $d [expr {$ok ? "" : "  > $tol dB"}]]
        if {!$ok} { lappend bad [format "%s %s: %.3f -> %.3f dB (%+.3f, limit %s)" $label $nm $x $y $d $tol] }
    }
}

# ---------------------------------------------------------------- the gate
# A figures set that meets every binding row (as tests/check.test makes
# it), covering every plan; PSRR then set at one point.
proc passing_records {} {
    set out {}
    foreach p [spec::plans] {
        set pl [spec::plan $p]
        set n [dict get $pl samples]
        set seeds 0
        if {$n} { set seeds {}; for {set i 1} {$i <= $n} {incr i} { lappend seeds $i } }
        foreach pt [spec::points [dict get $pl set]] {
            lassign $pt c t v
            foreach s $seeds {
                set f [dict create]
                foreach r [spec::owed [dict get $pl bench] [expr {$n > 0}]] {
                    set val 1.0
                    if {[spec::is_row $r]} {
                        set l [spec::field $r limit]
                        switch [spec::field $r dir] { min { set val [expr {$l + 20.0}] } max { set val [expr {0.5 * $l}] } }
                    }
                    dict set f $r $val
                }
                if {$s && [dict exists $f offset_mv]} { dict set f offset_mv [expr {$s % 2 ? 0.5 : -0.5}] }
                if {[dict exists $f vdd_applied_v]} { dict set f vdd_applied_v $v }
                lappend out [dict create plan $p view [dict get $pl view] bench [dict get $pl bench] \
                    corner $c temp_c $t vdd_v $v seed $s figures $f]
            }
        }
    }
    return $out
}
# check::run on RECORDS written one file per plan (an empty unmet list:
# a miss fails); returns {failure-lines verdicts}
proc check_case {records} {
    set d [runfolder psrr_gate]
    set files {}
    foreach p [spec::plans] {
        set mine [lmap r $records {expr {[dict get $r plan] eq $p ? [dict remove $r plan] : [continue]}}]
        if {![llength $mine]} continue
        spec::figures_write $d/$p.csv $mine
        lappend files $d/$p.csv
    }
    spec::load [file join $::ROOT spec spec.tcl] [file join $::CASES unmet_empty.tcl]
    lassign [check::run $files] text fails v
    spec::load
    list $fails $v
}

test psrr-1 {the row's gate just past its limit: one synthetic record at limit - 0.01 dB fails check::run and spec::verdicts, at limit + 0.01 dB passes; at a nominal point and on a Monte Carlo sample, each alone} -body {
    set out {}
    foreach {plan match} {sc_gain {sf -40 1.35 0} mc_sc_gain {sf -40 1.35 7}} {
        foreach dv {-0.01 0.01} {
            set recs [lmap r [passing_records] {
                if {[dict get $r plan] eq $plan && "[dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v] [dict get $r seed]" eq $match} {
                    dict set r figures psrr_100k_db [expr {$LIM + $dv}]
                }
                set r
            }]
            lassign [check_case $recs] fails v
            set pv [dict get $v psrr_100k_db]
            set rows [lsort -unique [lmap f $fails {lindex [split $f :] 0}]]
            puts [format "  %-10s %-16s psrr %.2f dB: %s, worst %s at %s" $plan $match [expr {$LIM + $dv}] \
                [dict get $pv status] [dict get $pv worst] [dict get $pv at]]
            lappend out [list $rows [dict get $pv status] [dict get $pv misses]]
        }
    }
    set out
} -result {{psrr_100k_db miss 1} {{} met 0} {psrr_100k_db miss 1} {{} met 0}}

test psrr-2 {rows by count: nrow0, nrow_max and nrow_mc doubled move each figure by less than 0.5 dB: nominal CM at tt 27 C 1.5 V and sf -40 C 1.35 V, CM and DM of Monte Carlo sample 1 at both (with the old held-phase figures beside them)} -body {
    kit_or_fail
    psrr_runs {base_tt rows_tt base_sf rows_sf base_tt1 rows_tt1 base_sf1 rows_sf1}
    set bad {}
    set old [old_figures]
    puts [format "  %-22s %-11s %9s  %9s" "" figure "bench" "rows x2"]
    foreach {c tv} $POINT {
        compare "$c $tv nominal" base_$c rows_$c psrr_cm_db $TOL_ROWS
        compare "$c $tv seed 1" base_${c}1 rows_${c}1 {psrr_cm_db psrr_dm_db} $TOL_ROWS
        # the copies ran the rows asked: nominal from 2 nrow0 on, a sample 2 nrow_mc
        set r0 [expr {2 * [dict get $BENCHP nrow0]}]; set rm [expr {2 * [dict get $BENCHP nrow_mc]}]
        if {[fig rows_$c rows_alt] < $r0} { lappend bad "rows_$c ran [fig rows_$c rows_alt] rows, want >= $r0" }
        if {[fig rows_${c}1 rows_alt] != $rm} { lappend bad "rows_${c}1 ran [fig rows_${c}1 rows_alt] rows, want $rm" }
    }
    puts "  the running stage (bench) against the held-phase .ac it replaced (tests/fixtures/psrr_held_old.txt):"
    foreach {c tv} $POINT {
        foreach s {0 1} {
            set n [expr {$s ? "base_${c}1" : "base_$c"}]
            lassign [dict get $old [list ota $c {*}$tv $s]] ocm odm og
            puts [format "    %-3s %-10s seed %d: held .ac cm %8s dm %8s gain %7s | running cm %8s dm %8s row %8s gain %s rows %s" \
                $c $tv $s $ocm $odm $og [fig $n psrr_cm_db] [fig $n psrr_dm_db] [fig $n psrr_100k_db] [fig $n gain_alt] [fig $n rows_alt]]
        }
    }
    set bad
} -result {}

test psrr-3 {the ripple's amplitude: arip halved moves each figure by less than 0.2 dB: nominal CM at tt 27 C 1.5 V and sf -40 C 1.35 V, CM and DM of Monte Carlo sample 1 at both} -body {
    kit_or_fail
    psrr_runs {base_tt half_tt base_sf half_sf base_tt1 half_tt1 base_sf1 half_sf1}
    set bad {}
    puts [format "  %-22s %-11s %9s  %9s" "" figure "bench" "arip / 2"]
    foreach {c tv} $POINT {
        compare "$c $tv nominal" base_$c half_$c psrr_cm_db $TOL_AMP
        compare "$c $tv seed 1" base_${c}1 half_${c}1 {psrr_cm_db psrr_dm_db} $TOL_AMP
    }
    set bad
} -result {}

# the DFT figure of job N, figure W (cm|dm): {dB |bin M| |bin M - N/2|}.
# Bin M - N/2 holds the ripple times the alternating input's sign (the
# previous row's residue, modulated by the supply through the reset
# switches): printed beside, since a fit over a few rows cannot tell it
# from the ripple, and the DFT of whole periods can.
proc dft_figure {n w} {
    global DFT_M DFT_N
    lassign [row_samples $n] cm dm
    set d [set $w]
    set a [dft_amp $d $DFT_M $DFT_N]
    set a1 [dft_amp $d [expr {abs($DFT_M - $DFT_N / 2)}] $DFT_N]
    set arip [spice_num [deck_param [spec::slurp [dict get $::DECKS dft]] arip]]
    list [expr {20 * log10(abs([fig $n gain_alt]) * $arip / $a)}] $a $a1
}

test psrr-4 {a second estimator on the same runs: frel = 17/32 of the row rate, 36 rows; the DFT of the last 32 rows of R - Z at bin 17 against the bench's own fit, within 1 dB: nominal CM at tt 27 C 1.5 V and sf -40 C 1.35 V, CM and DM of Monte Carlo sample 1 at both} -body {
    kit_or_fail
    psrr_runs {dft_tt dft_sf dft_tt1 dft_sf1}
    set bad {}
    # the copy's ripple sits on bin 17 of 32 rows: frel = 17 / (32 tcyc)
    set txt [spec::slurp [dict get $DECKS dft]]
    if {[deck_param $txt frel] ne "{$DFT_M/($DFT_N*tcyc)}"} { lappend bad "dft copy: frel [deck_param $txt frel]" }
    puts [format "  %-22s %-11s %9s  %9s  %8s   %s" "" figure "fit" "DFT" "fit-DFT" "|bin 17|, |bin 1| (ripple x the row's sign)"]
    foreach {c tv} $POINT {
        foreach {n what} [list dft_$c "nominal" dft_${c}1 "seed 1"] {
            set ws [expr {$what eq "nominal" ? "cm" : "cm dm"}]
            if {[fig $n rows_alt] < $DFT_N + $DFT_START} { lappend bad "$n: [fig $n rows_alt] rows" }
            foreach w $ws {
                lassign [dft_figure $n $w] db a a1
                set f [fig $n psrr_${w}_db]
                set ok [expr {abs($f - $db) < $TOL_DFT}]
                puts [format "  %-22s %-11s %9.3f  %9.3f  %+8.3f   %.3g V, %.3g V%s" "$c $tv $what" psrr_${w}_db $f $db \
                    [expr {$f - $db}] $a $a1 [expr {$ok ? "" : "  > $TOL_DFT dB"}]]
                if {!$ok} { lappend bad [format "%s %s %s: fit %.3f dB, DFT %.3f dB" $c $what $w $f $db] }
            }
        }
    }
    set bad
} -result {}

test psrr-5 {the row, from real records: the CM figure at nominal points (whatever the DM figure, printed there by the copies); min(CM, DM) on every Monte Carlo sample; a sample where DM is the smaller and one where CM is, by more than 1 dB (a max, or one term alone, would show)} -body {
    kit_or_fail
    psrr_runs [lmap n [dict keys $JOBS] {expr {[lrange [dict get $JOBS $n] 0 0] eq "sc_gain" && [lindex [dict get $JOBS $n] 2] eq "ota" ? $n : [continue]}}]
    set bad {}; set dm_sets {}; set cm_sets {}; set dm_nom {}
    foreach n [lsort [dict keys $JOBS]] {
        lassign [dict get $JOBS $n] bench deck dut c s
        if {$bench ne "sc_gain" || $dut ne "ota" || $deck eq "fault"} continue
        set cm [fig $n psrr_cm_db]; set dm [fig $n psrr_dm_db]; set row [fig $n psrr_100k_db]
        set want [expr {$s ? min($cm, $dm) : $cm}]
        if {$row != $want} { lappend bad "$n: row $row, cm $cm, dm $dm" }
        if {$s && $dm < $cm - 1} { lappend dm_sets $n }
        if {$s && $cm < $dm - 1} { lappend cm_sets $n }
        if {!$s && $dm < $cm - 1} { lappend dm_nom $n }
    }
    puts "  DM sets the row on samples: $dm_sets"
    puts "  CM sets the row on samples: $cm_sets"
    puts "  nominal, DM the smaller yet the row CM: $dm_nom"
    list $bad [expr {[llength $dm_sets] > 0}] [expr {[llength $cm_sets] > 0}]
} -result {{} 1 1}

test psrr-6 {planted asymmetry: XMNOP 10 % wider makes the nominal DM figure finite, 20 dB or more under the symmetric OTA's, which reads 50 dB or more by the bench and by the DFT (tt 27 C 1.5 V nominal)} -body {
    kit_or_fail
    psrr_runs {base_tt asym_tt dft_tt}
    set bad {}
    set fsym [fig base_tt psrr_dm_db]; set fasym [fig asym_tt psrr_dm_db]
    lassign [dft_figure dft_tt dm] sym
    lassign [dict get [old_figures] {asym tt 27 1.5 0}] ocm odm
    lassign [dict get [old_figures] {ota tt 27 1.5 0}] ocmsym osym
    puts [format "  symmetric: DM %.3f dB (DFT of the dft copy %.3f dB; held .ac %s); XMNOP +10 %%: DM %.3f dB (held .ac %s), CM %s dB" \
        $fsym $sym $osym $fasym $odm [fig asym_tt psrr_cm_db]]
    # symmetric: no differential ripple, only the numerical floor
    if {$sym < 50} { lappend bad "symmetric DM by DFT $sym dB, under 50" }
    if {$fsym < 50} { lappend bad "symmetric DM by the bench $fsym dB, under 50" }
    if {$fasym > $fsym - 20} { lappend bad "asymmetric DM $fasym dB, not 20 dB under the symmetric $fsym dB" }
    set bad
} -result {}

# the synthetic OTA's figures against the ones set; returns what failed:
# gain (off 4 by 0.1 %), cm, dm (off the set figure by TOL_SYN), row (not
# the smaller of the two)
proc syn_fails {n} {
    global SYN_CM SYN_DM SYN_G TOL_SYN
    set out {}
    set g [fig $n gain_alt]; set cm [fig $n psrr_cm_db]; set dm [fig $n psrr_dm_db]; set row [fig $n psrr_100k_db]
    # the hand figures from the set coupling and the measured gain
    set hcm [expr {20 * log10(abs($g) / ($SYN_G / 10 ** ($SYN_CM / 20)))}]
    set hdm [expr {20 * log10(abs($g) / ($SYN_G / 10 ** ($SYN_DM / 20)))}]
    puts [format "  %-10s gain %s; cm %s (set %.1f, hand %.4f); dm %s (set %.1f, hand %.4f); row %s" $n $g $cm $SYN_CM $hcm $dm $SYN_DM $hdm $row]
    if {abs($g / $SYN_G - 1) > 1e-3} { lappend out gain }
    if {abs($cm - $SYN_CM) > $TOL_SYN} { lappend out cm }
    if {abs($dm - $SYN_DM) > $TOL_SYN} { lappend out dm }
    if {$row != min($cm, $dm)} { lappend out row }
    return $out
}

test psrr-7 {a synthetic OTA of set supply coupling (tests/cases/psrr_synth_ota.spice: CM 45 dB, DM 35 dB) reads both within 0.5 dB through the running bench (Monte Carlo sample 1: the row the DM one); the same run with the CM referral doubled, the DM ratio upside down and the min taken as a max fails each of those} -body {
    kit_or_fail
    psrr_runs {syn_tt1 fault_tt1}
    list [syn_fails syn_tt1] [syn_fails fault_tt1]
} -result {{} {cm dm row}}

# the held .ac figure NAME of the noise bench at tt 27 C 1.5 V, seed S
proc held_figure {n name s} {
    psrr_runs [list $n]
    set r [dict get $::RES $n]
    if {![dict get $r ok]} { error "noise bench (held .ac): [dict get $r err]" }
    foreach rec [dict get $r raw] {
        if {[dict get $rec temp_c] == 27 && [dict get $rec vdd_v] == 1.5 && [dict get $rec seed] == $s} {
            if {![dict exists $rec figures $name] || ![spec::is_number [dict get $rec figures $name]]} {
                error "bench/noise.spice printed no $name at tt 27 C 1.5 V seed $s: the held .ac comparison waits for it"
            }
            return [dict get $rec figures $name]
        }
    }
    error "bench/noise.spice reported no point tt 27 C 1.5 V seed $s"
}

test psrr-8 {quiet clock levels (clkrip = 0): the sampled figures and the held .ac of the noise bench (psrr_held_cm_db, psrr_held_dm_db) agree within 1 dB at tt 27 C 1.5 V, Monte Carlo sample 1 (both figures)} -body {
    kit_or_fail
    psrr_runs {quiet_tt1 held_tt1}
    set bad {}
    foreach w {cm dm} {
        set f [fig quiet_tt1 psrr_${w}_db]
        set h [held_figure held_tt1 psrr_held_${w}_db 1]
        set ok [expr {abs($f - $h) < $TOL_HELD}]
        puts [format "  tt 27 1.5 seed 1 %s: sampled (quiet clocks) %.3f dB, held .ac %.3f dB%s" $w $f $h [expr {$ok ? "" : "  > $TOL_HELD dB"}]]
        if {!$ok} { lappend bad "$w: sampled $f, held $h" }
    }
    set bad
} -result {}

cleanupTests
