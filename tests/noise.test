# noise.test - the noise bench (bench/noise.spice: .noise at the periodic
# state's operating point, referred by the periodic gain) against
# independent simulations and hand figures, at tt 27 C 1.5 V and sf -40 C
# 1.35 V:
#   noise-6  a periodic transient of the column with transient noise
#            sources, one output sample a row (bench/noise_rows.spice)
#   noise-8  the DC transfer from the OTA input through both instants, and
#            the sign of the OTA's cross term, against that transient's
#   noise-1  the static transient-noise check (bench/noise_tran.spice)
#   noise-2  kT/C against the hand formula; noise-3 the referral and the
#            parts' arithmetic; noise-9 the held PSRR against a transient
#            ripple (tests/cases/noise_psrr_held.spice)
#   noise-4  a planted edit (Cs halved) moves the figures as expected
#   noise-10 every gate of this file, just past and just inside its limit
# Runs in two pools of 2 ngspice: the bench (tt, sf, Cs halved, Monte
# Carlo seed 1) then the checks (the two periodic noise transients, most of
# the file's time, with the rest beside them). About 4 minutes on 2 cores.
source [file join [file dirname [info script]] common.tcl]

set OTA [file join $ROOT cells ota.spice]
set NOISE [file join $ROOT bench noise.spice]
spec::load

# ---------------------------------------------------------------- gates
# Every comparison of this file is one of these (noise-10 plants each just
# past and just inside its limit).
# |meas / ref - 1| <= tol
proc rel_ok {meas ref tol} { expr {abs(double($meas) / $ref - 1) <= $tol} }
# |a - b| <= tol (dB)
proc db_ok {a b tol} { expr {abs(double($a) - $b) <= $tol} }
# the OTA's cross term of the two instants has the sign the DC transfers
# give it: the reset part (h0 - h0a) against the amplify part (h0a)
proc sign_ok {corr h0 h0a} { expr {$corr * $h0a * ($h0 - $h0a) > 0} }
# tolerances, each with its reason at its test
array set TOL {
    static 0.10  ktc 0.10  rows 0.15  dc 0.30  gain_tt 0.005  gain_sf 0.05
    held_ac 0.003  psrr_db 0.5  cs_gain 0.05  cs_ktc 0.10  arith 1e-3
}

# ---------------------------------------------------------------- runs
# Driver runs in one pool of 2 ngspice: RUNS = list of {name {bench::prepare
# options}}. Returns name -> list of records, each every figure its deck
# printed (bench::parse), each point held by the driver's own checks
# (bench::point_check: the planned point, numbers, the applied supply).
proc noise_runs {runs} {
    set pool {}; set ctxs [dict create]
    foreach r $runs {
        lassign $r name opts
        set ctx [bench::prepare -cores 2 {*}$opts]
        dict set ctxs $name $ctx
        foreach j [dict get $ctx pool] {
            lassign $j jn jd cmd
            lappend pool [list $name/$jn $jd $cmd]
        }
    }
    set t0 [clock milliseconds]
    set st [pool::run $pool 2]
    puts [format "pool of %d ngspice: %.1f s" [llength $pool] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set out [dict create]
    dict for {name ctx} $ctxs {
        set recs {}
        foreach j [dict get $ctx jobs] {
            lassign $j jn corner items
            set f [file join [dict get $ctx run] $jn $jn.out]
            if {[dict get $st $name/$jn]} { error "$name: ngspice exit [dict get $st $name/$jn]; [bench::diagnose $f]" }
            set got [bench::parse $f]
            if {[llength $got] != [llength $items]} { error "$name: [llength $items] points planned, [llength $got] reported; [bench::diagnose $f]" }
            foreach r $got it $items {
                lassign [bench::point_check $it $r {}] errs figs
                if {[llength $errs]} { error "$name: [join $errs {; }]; [bench::diagnose $f]" }
                lappend recs $figs
            }
        }
        dict set out $name $recs
    }
    return $out
}
proc fig {f name} { return [dict get $f $name] }
# a .param value of the noise bench (plain numbers)
proc noise_param {name} {
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" [spec::slurp $::NOISE] -> v]} {
        error "no .param $name in $::NOISE"
    }
    return $v
}
# TEXT with its .param line that starts with FIRST= replaced by LINE
proc set_params {txt first line} {
    if {[regsub -line "^\\.param $first=.*$" $txt $line txt] != 1} { error "no `.param $first=` line" }
    return $txt
}
# the held levels of a bench record as noise_tran's / the ripple deck's params
proc hold_params {f} {
    set l ".param"
    foreach n {gn gp op on cm} { append l " hold_$n=[fig $f hold_a_${n}_v]" }
    return $l
}

# Stage 1: the bench at tt and sf; Cs halved at tt (noise-4); Monte Carlo
# seed 1 at tt (noise-9's differential PSRR)
proc stage1 {} {
    if {[info exists ::S1]} return
    kit_or_fail
    set d [runfolder noise_s1]
    set map {}
    foreach u {a3 a4 b3 b4} {
        set side [expr {[string index $u 0] eq "a" ? "vina gn" : "vinb gp"}]
        lappend map "xcs$u $side sky130_fd_pr__cap_mim_m3_1 W=7 L=7\n" ""
    }
    set ::CS_EDITS [expr {[llength $map] / 2}]
    set cells [scratch_cells $d/cells [list [list column $map]]]
    set res [noise_runs [list \
        [list tt [list -bench noise -dut $::OTA -run $d/tt -set quick -only tt]] \
        [list sf [list -bench noise -dut $::OTA -run $d/sf -set quick -only sf]] \
        [list cs [list -bench noise -dut $::OTA -cells $cells -run $d/cs -set quick -only tt]] \
        [list mc [list -bench noise -dut $::OTA -run $d/mc -set quick -only tt -seeds 1]]]]
    set ::S1 [dict create]
    foreach k {tt sf cs mc} { dict set ::S1 $k [lindex [dict get $res $k] 0] }
    foreach k {tt sf} { puts "noise bench $k: [dict get $::S1 $k]" }
}
proc nb {k} { stage1; return [dict get $::S1 $k] }

# Stage 2, the checks: the periodic noise transient at tt and sf with the
# point's noise sizes; the static check at tt; the held PSRR's ripple
# transient (tt, nominal and seed 1); sc_gain_ac's gain at tt
proc stage2 {} {
    if {[info exists ::S2]} return
    stage1
    set d [runfolder noise_s2]
    set runs {}
    foreach c {tt sf} {
        set f [nb $c]
        set txt [spec::slurp [file join $::ROOT bench noise_rows.spice]]
        set txt [set_params $txt trn_ew [format ".param trn_ew=%gn trn_fc=%g trn_af=%g krw=%g krl=%g gsw_g=%gu gsw_o=%gu" \
            [fig $f trn_ew_nv] [fig $f trn_fc_hz] [fig $f trn_af] [fig $f trn_krw] [fig $f trn_krl] [fig $f gsw_g_us] [fig $f gsw_o_us]]]
        spit $d/rows_$c.spice $txt
        lappend runs [list rows_$c [list -bench noise_rows -benchfile $d/rows_$c.spice -dut $::OTA -run $d/rows_$c -set quick -only $c]]
    }
    set f [nb tt]
    set txt [spec::slurp [file join $::ROOT bench noise_tran.spice]]
    set txt [set_params $txt trn_en ".param trn_en=[fig $f trn_en_nv]n"]
    set txt [set_params $txt hold_gn [hold_params $f]]
    spit $d/noise_tran.spice $txt
    lappend runs [list tran [list -bench noise_tran -benchfile $d/noise_tran.spice -dut $::OTA -run $d/tran -set quick -only tt]]
    foreach k {tt mc} {
        set txt [set_params [spec::slurp [file join $::CASES noise_psrr_held.spice]] hold_gn [hold_params [nb $k]]]
        spit $d/psrr_$k.spice $txt
        set opts [list -bench noise_psrr_held -benchfile $d/psrr_$k.spice -dut $::OTA -run $d/psrr_$k -set quick -only tt]
        if {$k eq "mc"} { lappend opts -seeds 1 }
        lappend runs [list psrr_$k $opts]
    }
    lappend runs [list gac [list -bench sc_gain_ac -dut $::OTA -run $d/gac -set quick -only tt]]
    set res [noise_runs $runs]
    set ::S2 [dict create]
    dict for {k recs} $res { dict set ::S2 $k [lindex $recs 0] }
}
proc nc {k} { stage2; return [dict get $::S2 $k] }

# The part of the 1/f noise a record of N rows (mean removed) does not see:
# h^2 int S1(f) |D_N(f)|^2 df, D_N the N-row mean's window
# sin(pi f N T) / (N sin(pi f T)), S1 = ew^2 fc (1k/f)^(af - 1) / f the
# OTA's 1/f (the bench's fit), h its DC transfer to the row's output
# (the check's own: the amplify part plus the reset part scaled by krl).
# From 1 Hz (the bench's band) to half the row rate, 200 points a decade.
proc meanless_part {N T h ew fc af} {
    set I 0.0
    for {set i 0} {1} {incr i} {
        set fa [expr {10 ** ($i / 200.0)}]; set fb [expr {10 ** (($i + 1) / 200.0)}]
        set fm [expr {sqrt($fa * $fb)}]
        if {$fm > 0.5 / $T} break
        set x [expr {acos(-1) * $fm * $T}]
        set dn [expr {sin($N * $x) / ($N * sin($x))}]
        set I [expr {$I + $dn * $dn * $fm ** (1 - $af) * log($fb / $fa)}]
    }
    return [expr {$h * $h * $ew * $ew * $fc * 1000.0 ** ($af - 1) * $I}]
}

# ---------------------------------------------------------------- tests

# The periodic transient (bench/noise_rows.spice) against the bench, at tt
# 27 C 1.5 V and sf -40 C 1.35 V: the rms of 120 row samples, against
# noise_in_uvrms x gain_noise (the output) less what the check leaves out:
# the CMFB switches' part (noise_cmfb_in_uvrms, 0.01 % of the power at tt)
# and the 1/f below the record's reach (meanless_part: 9 % of the power at
# tt, 26 % at sf). 15 %: the record's own scatter is 7.6 % (1 sigma,
# seeds 1..3 at tt read -10.3, +3.2, -8.2 %: the 1/f makes the rows
# dependent) and its grid reads about 2 % low at tt (0.5 % at sf:
# bench/noise_rows.spice); a factor 2 in any part over a quarter of the
# power moves the rms by more (the reset charge is 70 % of it at tt, the
# amplify sample 25 %); the cross term's sign moves it by 5 % at tt and
# 19 % at sf (noise-8 holds that sign alone).
test noise-6 {periodic transient with noise sources, one sample a row: rms within 15 % of the bench's prediction at tt 27 C 1.5 V and sf -40 C 1.35 V} -body {
    set out {}
    foreach k {tt sf} {
        set f [nb $k]; set r [nc rows_$k]
        set g [fig $f gain_noise]
        set p [expr {([fig $f noise_in_uvrms] * 1e-6 * $g) ** 2}]
        set pc [expr {([fig $f noise_cmfb_in_uvrms] * 1e-6 * $g) ** 2}]
        set ha [fig $r noise_h0a_tran]
        set h [expr {$ha + [fig $f trn_krl] * ([fig $r noise_h0_tran] - $ha)}]
        set m [meanless_part [fig $r rows] 5.4e-6 $h [expr {[fig $f trn_ew_nv] * 1e-9}] [fig $f trn_fc_hz] [fig $f trn_af]]
        set pred [expr {sqrt($p - $pc - $m) * 1e6}]
        set rms [fig $r rows_rms_uvrms]
        puts [format "noise-6 %s: %d rows: rms %.1f uV at the output; bench %.1f uV x %.4f = %.1f uV, less 1/f the record misses (%.1f %% of the power) and CMFB switches: %.1f uV (%+.1f %%); input-referred bench %.1f, check %.1f uVrms" \
            $k [fig $r rows] $rms [fig $f noise_in_uvrms] $g [expr {sqrt($p) * 1e6}] [expr {100 * $m / $p}] $pred \
            [expr {($rms / $pred - 1) * 100}] [fig $f noise_in_uvrms] [expr {sqrt($rms ** 2 * 1e-12 + $m + $pc) / $g * 1e6}]]
        lappend out [rel_ok $rms $pred $::TOL(rows)] [expr {$m < 0.35 * $p}]
    }
    set out
} -result {1 1 1 1}

# The DC transfer from the OTA's input to the row's output (the limit of its
# 1/f), by the same transient without noise and an offset of 1 mV: in every
# phase (noise_h0_tran) and in the amplify phase only (noise_h0a_tran),
# against the bench's Re(H_a + H_r) and Re(H_a) at 100 Hz. The transient
# reads above the held model by the row-to-row residue of the reset (a row
# keeps part of the row before, which a held phase cannot see): +4 % (h0)
# and +9 % (h0a) at tt, +16 % and +24 % at sf -40 C 1.35 V. 30 % catches a
# factor 2 and a reset part of the wrong sign (tt 6.0 against 16.0, sf 2.4
# against 7.5). The OTA's cross term of the two instants has the sign of
# the transient's reset part times its amplify part (same sign: the 1/f
# adds). The runs without noise end within 1 % of their row before.
test noise-8 {DC transfer from the OTA input: bench within 30 % of the periodic transient, amplify part too; the cross term's sign as the transient's parts give it} -body {
    set out {}
    foreach k {tt sf} {
        set f [nb $k]; set r [nc rows_$k]
        puts [format "noise-8 %s: h0 bench %.3f transient %.3f (%+.1f %%); amplify part bench %.3f transient %.3f (%+.1f %%); cross term %.1f uVrms; last rows move %.3f %%" \
            $k [fig $f noise_h0] [fig $r noise_h0_tran] [expr {([fig $r noise_h0_tran] / [fig $f noise_h0] - 1) * 100}] \
            [fig $f noise_h0a] [fig $r noise_h0a_tran] [expr {([fig $r noise_h0a_tran] / [fig $f noise_h0a] - 1) * 100}] \
            [fig $f noise_corr_in_uvrms] [fig $r dc_resid_pct]]
        lappend out [rel_ok [fig $f noise_h0] [fig $r noise_h0_tran] $::TOL(dc)] \
            [rel_ok [fig $f noise_h0a] [fig $r noise_h0a_tran] $::TOL(dc)] \
            [sign_ok [fig $f noise_corr_in_uvrms] [fig $r noise_h0_tran] [fig $r noise_h0a_tran]] \
            [expr {[fig $r dc_resid_pct] < 1}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# Static check of the transient noise source: the held amplify phase at the
# periodic read levels with vtrn at trn_en_nv must give noise_ota_out_uvrms
# at the output. The transient's own statistics: 2.2 % (1 sigma,
# bench/noise_tran.spice) with a fixed seed; 10 % is 4.5 sigma and catches
# the sqrt(2) of a wrong amplitude law (NA^2 NT instead of 2 NA^2 NT) or a
# trn_en off by that much.
test noise-1 {static transient-noise check: vtrn sized from trn_en_nv gives noise_ota_out_uvrms within 10 %} -body {
    set f [nb tt]
    set tr [fig [nc tran] noise_tran_out_uvrms]
    set ref [fig $f noise_ota_out_uvrms]
    puts [format "noise-1: trn_en %s nV/rtHz: transient %.1f uVrms, .noise %.1f uVrms (%+.1f %%)" \
        [fig $f trn_en_nv] $tr $ref [expr {($tr / $ref - 1) * 100}]]
    rel_ok $tr $ref $::TOL(static)
} -result 1

# kT/C of the virtual-ground reset switches against the hand formula, the
# unit cap taken from the kit's model file (C = ca (w + dw) (l + dw), the
# nominal cap parameters every corner of the library includes), both at
# the output over the ideal gain Cs/Cf (the bench refers by the periodic
# gain, 8 % under Cs/Cf at tt). The simulated figure sits above the hand
# one by the node's parasitics (OTA gate, switch junctions: a few % of
# the 0.5 pF node) and the Miller-lifted low-frequency part (+3.7 % in
# all at tt). 10 % catches the missing differential half (-29 %), a factor
# of 2 in the charge or in Kq, and a single-ended node (x2).
test noise-2 {kT/C of the reset switches within 10 % of sqrt(2 kT (Cs + Cf)) / Cs (at the output over Cs/Cf); the bench's hand figure within 1 % of the model file's} -body {
    set f [nb tt]
    set par [spec::slurp [file join [kit::pdk] libs.tech combined continuous parameters_cap_nom.spice]]
    if {![regexp {sw_cap_mim_ca\s*=\s*\{([0-9.eE-]+)\+} $par -> ca] ||
        ![regexp {sw_cap_mim_dw\s*=\s*\{([0-9.eE-]+)\+} $par -> dw]} {
        error "no sw_cap_mim_ca / sw_cap_mim_dw in the kit's parameters_cap_nom.spice"
    }
    set wu [noise_param wu]; set ncs [noise_param ncs]; set ncf [noise_param ncf]
    # ca in F/um^2, dw in m, w and l in um
    set cu [expr {$ca * ($wu + $dw * 1e6) ** 2}]
    set kt [expr {1.380649e-23 * (27 + 273.15)}]
    set hand [expr {sqrt(2 * $kt * ($ncs + $ncf) * $cu) / ($ncs * $cu) * 1e6}]
    set sim [expr {[fig $f noise_ktc_in_uvrms] * [fig $f gain_noise] / ($ncs / double($ncf))}]
    set bh [fig $f noise_ktc_hand_uvrms]
    puts [format "noise-2: unit cap %.2f fF (model file); hand kT/C %.1f uVrms (bench %.1f); simulated %.1f uVrms over Cs/Cf (%+.1f %%)" \
        [expr {$cu * 1e15}] $hand $bh $sim [expr {($sim / $hand - 1) * 100}]]
    list [rel_ok $bh $hand 0.01] [rel_ok $sim $hand $::TOL(ktc)]
} -result {1 1}

# Referral and arithmetic. gain_noise against the same column's gain in the
# noise transient's deck (read at the read instant of its last two rows,
# not the window's mean): 0.5 % at tt; at sf -40 C 1.35 V the output still
# moves in the flat window, so the two read 3 % apart: 5 %. The held gain
# against bench/sc_gain_ac.spice's (another deck of the amplify phase, held
# at the ideal levels): 0.3 %. Then the parts: amplify in x gain = the
# amplify output; noise_in^2 = amp^2 + rst^2 + corr |corr|; the reset
# charge holds at least its switches' parts; the OTA part is in the row.
test noise-3 {referral: gain_noise = the transient's gain (tt 0.5 %, sf 5 %), gain_held = gain_ac (0.3 %); the parts add up} -body {
    set out {}
    foreach k {tt sf} {
        set f [nb $k]
        set tol [expr {$k eq "tt" ? $::TOL(gain_tt) : $::TOL(gain_sf)}]
        set amp [fig $f noise_amp_in_uvrms]; set rst [fig $f noise_rst_in_uvrms]
        set cr [fig $f noise_corr_in_uvrms]; set tot [fig $f noise_in_uvrms]
        puts [format "noise-3 %s: gain_noise %.4f, transient %.4f; amp %.1f x gain = %.1f, out %.1f; sqrt(%.1f^2 + %.1f^2 + %.1f|%.1f|) = %.1f, row %.1f; ktc %.1f osw %.1f ota %.1f" \
            $k [fig $f gain_noise] [fig [nc rows_$k] gain_rows] $amp [expr {$amp * [fig $f gain_noise]}] [fig $f noise_ota_out_uvrms] \
            $amp $rst $cr $cr [expr {sqrt($amp ** 2 + $rst ** 2 + $cr * abs($cr))}] $tot [fig $f noise_ktc_in_uvrms] [fig $f noise_osw_in_uvrms] [fig $f noise_ota_in_uvrms]]
        lappend out [rel_ok [fig $f gain_noise] [fig [nc rows_$k] gain_rows] $tol] \
            [rel_ok [expr {$amp * [fig $f gain_noise]}] [fig $f noise_ota_out_uvrms] $::TOL(arith)] \
            [rel_ok [expr {sqrt($amp ** 2 + $rst ** 2 + $cr * abs($cr))}] $tot $::TOL(arith)] \
            [expr {$rst ** 2 >= [fig $f noise_ktc_in_uvrms] ** 2 + [fig $f noise_osw_in_uvrms] ** 2}] \
            [expr {[fig $f noise_ota_in_uvrms] <= $tot}]
    }
    set gac [fig [nc gac] gain_ac]
    puts [format "noise-3: gain_held %.4f, sc_gain_ac %.4f" [fig [nb tt] gain_held] $gac]
    lappend out [rel_ok [fig [nb tt] gain_held] $gac $::TOL(held_ac)]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# The held PSRR (the amplify phase at the read levels, quiet clock levels,
# .ac) against the same held circuit in a transient with a 10 mV 100 kHz
# ripple on VDD (tests/cases/noise_psrr_held.spice), both referred by
# gain_noise: the common mode at tt, the differential output on Monte Carlo
# seed 1. 0.5 dB catches a factor of 2 (6 dB) and common mode for
# differential (tens of dB apart).
test noise-9 {held PSRR: .ac within 0.5 dB of a transient ripple of the same held phase, common mode (tt) and differential's amplify part (Monte Carlo seed 1)} -body {
    set f [nb tt]; set m [nb mc]
    set cm [expr {20 * log10([fig $f gain_noise] * [fig [nc psrr_tt] rip_vdd_uv] / [fig [nc psrr_tt] rip_cm_uv])}]
    set dm [expr {20 * log10([fig $m gain_noise] * [fig [nc psrr_mc] rip_vdd_uv] / [fig [nc psrr_mc] rip_dm_uv])}]
    # the held transient is the amplify phase alone: its part of the
    # differential figure (the row's diagnostic adds the reset's frozen ripple)
    puts [format "noise-9: common mode .ac %.2f dB, transient %.2f dB; differential (seed 1, amplify phase) .ac %.2f dB, transient %.2f dB" \
        [fig $f psrr_held_cm_db] $cm [fig $m psrr_held_dma_db] $dm]
    list [db_ok [fig $f psrr_held_cm_db] $cm $::TOL(psrr_db)] [db_ok [fig $m psrr_held_dma_db] $dm $::TOL(psrr_db)]
} -result {1 1}

# Planted: two of the four Cs units removed on each side in a scratch copy
# of the column's cells (the bench's ncs left at 4: the hand figure is of
# the caps intended). Expected: gain 4 -> 2 (x0.5); the kT/C at the output
# sqrt(2kT(Cs+Cf))/Cf falls by sqrt(3/5) = 0.775 (the parasitics, now a
# larger share, add some 4 %); the OTA part and the row rise; the hand
# figure stays.
test noise-4 {planted: Cs halved in a scratch copy: gain halves (5 %), the output kT/C x0.775 (10 %), the row rises, the hand figure stays} -body {
    set f [nb tt]; set p [nb cs]
    set rg [expr {[fig $p gain_noise] / [fig $f gain_noise]}]
    set rk [expr {([fig $p noise_ktc_in_uvrms] * [fig $p gain_noise]) / ([fig $f noise_ktc_in_uvrms] * [fig $f gain_noise])}]
    puts [format "noise-4: Cs halved: gain x%.3f, output kT/C x%.3f (expected 0.775), OTA in %.1f -> %.1f, row %.1f -> %.1f uVrms" \
        $rg $rk [fig $f noise_ota_in_uvrms] [fig $p noise_ota_in_uvrms] [fig $f noise_in_uvrms] [fig $p noise_in_uvrms]]
    list $::CS_EDITS [rel_ok $rg 0.5 $::TOL(cs_gain)] [rel_ok $rk [expr {sqrt(3.0 / 5)}] $::TOL(cs_ktc)] \
        [expr {[fig $p noise_ota_in_uvrms] > [fig $f noise_ota_in_uvrms]}] \
        [expr {[fig $p noise_in_uvrms] > [fig $f noise_in_uvrms]}] \
        [expr {[fig $p noise_ktc_hand_uvrms] == [fig $f noise_ktc_hand_uvrms]}]
} -result {4 1 1 1 1 1}

# The sweep's transient benches carry no noise source: settling to 0.1 %
# is a deterministic figure (a 0.6 mV band against about 1.5 mVrms of
# output noise at tt), the gain and offset are means; noise has its row.
test noise-5 {sc_gain: no noise source in the sweep's deck, the column as it is} -body {
    set txt [spec::slurp [file join $ROOT bench sc_gain.spice]]
    list [regexp -line {^vtrn } $txt] [regexp -line {^xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column$} $txt]
} -result {0 1}

# The noise bench's hand kT/C and its lone unit cap use the column's caps:
# the units it names are those of cells/column.spice
test noise-7 {noise bench: wu, ncs, ncf are the column's unit size and its units in Cs and Cf} -body {
    source [file join $ROOT hand netlist.tcl]
    set c [net::column_caps]
    list [expr {[noise_param wu] == [dict get $c wu]}] [expr {[noise_param ncs] == [dict get $c ncs]}] \
        [expr {[noise_param ncf] == [dict get $c ncf]}]
} -result {1 1 1}

# Every gate of this file just past its limit (fails) and just inside it
# (passes), both ways; the cross term's sign against each part's sign.
test noise-10 {gates: each tolerance 1 % past its limit fails and 1 % inside passes, both ways; the sign gate} -body {
    set out {}
    foreach k [lsort [array names TOL]] {
        set t $TOL($k)
        foreach s {1 -1} {
            lappend out [rel_ok [expr {1 + $s * $t * 1.01}] 1.0 $t] [rel_ok [expr {1 + $s * $t * 0.99}] 1.0 $t]
            lappend out [db_ok [expr {40 + $s * $t * 1.01}] 40.0 $t] [db_ok [expr {40 + $s * $t * 0.99}] 40.0 $t]
        }
    }
    set want [lrepeat [expr {[array size TOL] * 2}] 0 1 0 1]
    list [expr {$out eq [join $want]}] [sign_ok 94 16 5] [sign_ok -94 16 5] [sign_ok 94 -6 5] [sign_ok 94 6 -5] [sign_ok -94 6 -5]
} -result {1 1 0 0 0 1}

cleanupTests
