# loopgain.test - bench/loopgain.spice, the Middlebrook/Tian probe at the
# OTA outputs: its figures on a linear gm-C stand-in (tests/cases/
# loopgain_gmc.spice) against the loop gain computed here by hand from the
# element values and the MIM capacitances (measured by a separate .ac), the
# probe with its sources flipped, the ends of the sweep, and the real OTA
# against an open-loop .ac times the feedback factor.
source [file join [file dirname [info script]] common.tcl]

set BENCH [file join $ROOT bench loopgain.spice]
set GMC [file join $CASES loopgain_gmc.spice]
spec::load

# a SPICE number (1p, 10g, 0.25u, 2meg) as a plain number
proc spice_num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkgt])?$} $s -> m suf]} { error "not a SPICE number: $s" }
    set mult [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    expr {double($m) * [dict get $mult [string tolower $suf]]}
}
# a plain-number .param of the bench
proc lg_param {name} {
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" [spec::slurp $::BENCH] -> v]} { error "no .param $name in the bench" }
    spice_num $v
}

# ngspice on a deck of this test's own, one thread, in DIR; returns its output
proc ngspice_in {dir deck} {
    spit $dir/.spiceinit "[spec::slurp [file join [kit::pdk] libs.tech combined spinit]]\nset num_threads=1\n"
    spit $dir/deck.spice $deck
    exec sh -c "cd '$dir' && ngspice -b deck.spice 2>&1"
}

# The MIM caps of the bench (unit wu x wu, CMFB wc x wc) at tt, by .ac:
# C = Im(I) / (2 pi f) at 1 V. Measured once, cached.
proc mim_caps {} {
    if {[info exists ::MIM]} { return $::MIM }
    set d [runfolder loopgain_mim]
    # the column's unit and CMFB cap sizes, from its cells
    source [file join $::ROOT hand netlist.tcl]
    set cc [net::column_caps]
    set wu [dict get $cc wu]; set wc [dict get $cc wc]
    set out [ngspice_in $d "* MIM unit caps\n.lib [file join [kit::pdk] libs.tech combined sky130.lib.spice] tt
vu u 0 dc 0 ac 1\nvc c 0 dc 0 ac 1
xu u 0 sky130_fd_pr__cap_mim_m3_1 W=$wu L=$wu\nxc c 0 sky130_fd_pr__cap_mim_m3_1 W=$wc L=$wc
.control\nac lin 1 1meg 1meg\nlet cu = -imag(i(vu)) / (2 * pi * 1e6)\nlet cc = -imag(i(vc)) / (2 * pi * 1e6)
echo \"cu = \$&cu\"\necho \"cc = \$&cc\"\nquit\n.endc\n.end\n"]
    if {![regexp {cu = (\S+)} $out -> cu] || ![regexp {cc = (\S+)} $out -> cc]} { error "MIM deck: $out" }
    puts "MIM at tt: unit [format %g $wu]x[format %g $wu] um [format %.2f [expr {$cu * 1e15}]] fF, CMFB [format %g $wc]x[format %g $wc] um [format %.2f [expr {$cc * 1e15}]] fF"
    set ::MIM [list $cu $cc]
}

# ---- the loop gain of the stand-in, by hand ----
# complex numbers as {re im}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
# T(f) = ab (prod_p 1 / (1 + j f/p) + k) / (1 + j f/fo)
proc t_gmc {ab poles k fo f} {
    set f [expr {double($f)}]
    set h {1.0 0.0}
    foreach p $poles { set h [cdiv $h [list 1.0 [expr {$f / $p}]]] }
    set t [cdiv [list [expr {[lindex $h 0] + $k}] [lindex $h 1]] [list 1.0 [expr {$f / $fo}]]]
    list [expr {[lindex $t 0] * $ab}] [expr {[lindex $t 1] * $ab}]
}
# The figures as the bench defines them (header of bench/loopgain.spice),
# from T on a grid of 1000 points a decade (the bench: 20), phase unwrapped
# point to point from fmin.
proc t_figures {ab poles k fo} {
    set fmin [lg_param fmin]; set fmax [lg_param fmax]; set fdc [lg_param fdc]
    set pi [expr {acos(-1)}]
    set n [expr {int(round(1000 * log10($fmax / $fmin)))}]
    set lf {}; set db {}; set ph {}
    for {set i 0} {$i <= $n} {incr i} {
        set l [expr {log10($fmin) + $i / 1000.0}]
        lassign [t_gmc $ab $poles $k $fo [expr {10 ** $l}]] re im
        set p [expr {atan2($im, $re) * 180 / $pi}]
        if {$i > 0} {
            set q [lindex $ph end]
            while {$p - $q > 180} { set p [expr {$p - 360}] }
            while {$p - $q < -180} { set p [expr {$p + 360}] }
        }
        lappend lf $l; lappend db [expr {10 * log10($re * $re + $im * $im)}]; lappend ph $p
    }
    lassign [t_gmc $ab $poles $k $fo $fdc] re im
    set out [dict create dc_db [expr {10 * log10($re * $re + $im * $im)}]]
    set fu ""; set gm ""
    for {set i 0} {$i < $n} {incr i} {
        lassign [lrange $db $i $i+1] d0 d1
        lassign [lrange $ph $i $i+1] p0 p1
        lassign [lrange $lf $i $i+1] l0 l1
        if {$fu eq "" && $d0 >= 0 && $d1 < 0} {
            set a [expr {$d0 / ($d0 - $d1)}]
            set fu [expr {10 ** ($l0 + $a * ($l1 - $l0))}]
            set pu [expr {$p0 + $a * ($p1 - $p0)}]
        }
        if {$gm eq "" && $p0 > -180 && $p1 <= -180} {
            set a [expr {($p0 + 180) / ($p0 - $p1)}]
            set gm [expr {-($d0 + $a * ($d1 - $d0))}]
        }
    }
    dict set out ugf_found [expr {$fu ne ""}]
    if {$fu eq ""} {
        if {[lindex $db end] >= 0} { set fu $fmax; set pu [lindex $ph end] } else { set fu $fmin; set pu [lindex $ph 0] }
    }
    dict set out ugf_khz [expr {$fu / 1e3}]
    dict set out pm_deg [expr {180 + $pu}]
    dict set out gm_found [expr {$gm ne ""}]
    if {$gm eq ""} { set gm [expr {-[lindex $db end]}] }
    dict set out gm_db $gm
    return $out
}

# The stand-in in the bench's network (amplify phase, tests/cases/
# loopgain_gmc.spice): Cs = 4 Cu, Cf = Cu, C1 = C1a = C2 = C2a = Cc, load
# cload per output; cin at each OTA input, cvc at vcmfb.
#   differential: beta = Cf / (Cf + Cs + cin); per output the load
#     cload + (C1 + C1a) (vcmfb still) + Cf in series with (Cs + cin);
#   common mode: beta = 2 (C1 + C1a) / (2 (C1 + C1a) + cvc); per output
#     cload + Cf in series with (Cs + cin) + (C1 + C1a) in series with cvc/2.
# Each loop: a beta (H(s) + k) / (1 + s ro C). Returns {dm FIGS cm FIGS}.
# top 1: the network at the top of the sweep, where C1a and C2a hang on
# two closed switches (about 20 kohm each, against 300 ohm of C1a at
# 10 GHz): C1, C2 alone sense the common mode.
proc gmc_expected {p {top 0}} {
    lassign [mim_caps] cu cc
    set cl [lg_param cload]
    dict with p {}
    set pi [expr {acos(-1)}]
    set c1 [expr {$top ? $cc : 2 * $cc}]
    set cfs [expr {$cu * (4 * $cu + $cin) / (5 * $cu + $cin)}]
    set bdm [expr {$cu / (5 * $cu + $cin)}]
    set cdm [expr {$cl + $c1 + $cfs}]
    set bcm [expr {2 * $c1 / (2 * $c1 + $cvc)}]
    set ccm [expr {$cl + $cfs + $c1 * ($cvc / 2) / ($c1 + $cvc / 2)}]
    dict create \
        dm [t_figures [expr {$a_dm * $bdm}] [list $fd1 $fd2] $kdm [expr {1 / (2 * $pi * $ro * $cdm)}]] \
        cm [t_figures [expr {$a_cm * $bcm}] [list $fc1] $kcm [expr {1 / (2 * $pi * $ro * $ccm)}]]
}

# The bench (or a scratch copy of it) on DUT at tt 27 C 1.5 V through the
# driver; returns the point's figures.
proc lg_run {name dut {benchfile ""}} {
    set d [runfolder $name]
    if {$benchfile eq ""} { set benchfile $::BENCH }
    lassign [bench::run -bench loopgain -benchfile $benchfile -dut $dut -run $d/run -set quick -only tt -cores 2] recs
    if {[llength $recs] != 1} { error "want one point, got [llength $recs]" }
    set r [lindex $recs 0]
    if {[dict get $r temp_c] != 27 || [dict get $r vdd_v] != 1.5} { error "not tt 27 1.5: $r" }
    return [dict get $r figures]
}
# the stand-in with the case's values written into its {expressions} (the
# bench includes the DUT inside its probe's `ota`, where ngspice takes no
# .param of the DUT's own)
proc gmc_dut {name p} {
    set d [runfolder ${name}_dut]
    set txt [spec::slurp $::GMC]; set out ""
    while {[regexp -indices {\{[^\}]*\}} $txt m]} {
        lassign $m i j
        set e [string range $txt $i $j]
        dict for {k v} $p { regsub -all "\\m$k\\M" $e $v e }
        append out [string range $txt 0 $i-1] $e
        set txt [string range $txt $j+1 end]
    }
    spit $d/dut.spice "$out$txt"
    return $d/dut.spice
}
# the stand-in, case A: differential three poles (fd1, fd2, ro with its
# load) at PM 45 deg with a phase crossing; common mode one pole and a zero
# (kcm), PM about 96 deg, no phase crossing. cin, cvc: see the case file.
# Both UGFs fall midway between points of the sweep (106 and 47 kHz), so
# that a reading which skips the interpolation is off by about 1.5 deg.
set CASE_A {a_dm 493e3 fd1 100 fd2 222e3 kdm 0 a_cm 2228 fc1 1e3 kcm 0.005 ro 440e3 cin 40e-12 cvc 10e-12}
# case B, the ends of the sweep: differential |T| between 0.6 and 0.3 (a
# flat path beside the poles): no unity gain, no phase crossing;
# common mode |T| from 30 to 10, 5 at the top where C1 alone senses (ro
# 1 ohm: no output pole in the sweep): no unity gain, no phase crossing
set CASE_B {a_dm 120 fd1 100 fd2 200e3 kdm 1 a_cm 1000 fc1 1e3 kcm 0.5 ro 1 cin 40e-12 cvc 10e-12}

proc case_a {} {
    if {![info exists ::FIG_A]} { set ::FIG_A [lg_run loopgain_a [gmc_dut loopgain_a $::CASE_A]] }
    return $::FIG_A
}
# measured against expected: one line printed per figure
proc show {tag figs exp lg names} {
    foreach n $names {
        puts [format "%-6s %-22s measured %12.5g  by hand %12.5g" $tag lg_${lg}_$n \
            [dict get $figs lg_${lg}_$n] [dict get $exp $lg $n]]
    }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc near_rel {a b tol} { expr {abs($a / $b - 1) <= $tol} }

test loopgain-1 {stand-in, differential loop, three poles: DC gain, UGF, PM of 45 deg and the gain margin by hand within 0.1 dB, 1 %, 1 deg} -body {
    kit_or_fail
    set f [case_a]
    set e [gmc_expected $::CASE_A]
    show caseA $f $e dm {dc_db ugf_khz pm_deg gm_db ugf_found gm_found}
    set x [dict get $e dm]
    list [near [dict get $f lg_dm_dc_db] [dict get $x dc_db] 0.1] \
         [near_rel [dict get $f lg_dm_ugf_khz] [dict get $x ugf_khz] 0.01] \
         [near [dict get $f lg_dm_pm_deg] [dict get $x pm_deg] 1.0] \
         [near [dict get $f lg_dm_pm_deg] 45 1.0] [near [dict get $x pm_deg] 45 0.5] \
         [near [dict get $f lg_dm_gm_db] [dict get $x gm_db] 0.1] \
         [dict get $f lg_dm_ugf_found] [dict get $f lg_dm_gm_found] [dict get $x gm_found]
} -result {1 1 1 1 1 1 1 1 1}

test loopgain-2 {stand-in, CMFB loop (sensed through the SC CMFB caps): DC gain, UGF, PM by hand; no phase crossing: the gain margin is -|T| at the top of the sweep, within 0.2 dB} -body {
    kit_or_fail
    set f [case_a]
    set e [gmc_expected $::CASE_A]
    show caseA $f $e cm {dc_db ugf_khz pm_deg gm_db ugf_found gm_found}
    set x [dict get $e cm]
    # the margin at the top: C1 alone senses there (about 5.5 dB more)
    set gm_top [dict get [gmc_expected $::CASE_A 1] cm gm_db]
    puts [format "caseA  lg_cm_gm_db at the top, C1 alone: by hand %.3f" $gm_top]
    list [near [dict get $f lg_cm_dc_db] [dict get $x dc_db] 0.1] \
         [near_rel [dict get $f lg_cm_ugf_khz] [dict get $x ugf_khz] 0.01] \
         [near [dict get $f lg_cm_pm_deg] [dict get $x pm_deg] 1.0] \
         [dict get $f lg_cm_ugf_found] [dict get $f lg_cm_gm_found] [dict get $x gm_found] \
         [near [dict get $f lg_cm_gm_db] $gm_top 0.2]
} -result {1 1 1 1 0 0 1}

test loopgain-3 {the two loops are told apart: the CM figures are not the DM ones (different DC gain, UGF and PM by hand)} -body {
    kit_or_fail
    set f [case_a]
    list [expr {abs([dict get $f lg_dm_dc_db] - [dict get $f lg_cm_dc_db]) > 20}] \
         [expr {[dict get $f lg_dm_ugf_khz] / [dict get $f lg_cm_ugf_khz] > 1.7}] \
         [expr {[dict get $f lg_cm_pm_deg] - [dict get $f lg_dm_pm_deg] > 40}]
} -result {1 1 1}

test loopgain-4 {both probe sources flipped in a scratch copy (vpr oa out, ipr out 0): the same figures} -body {
    kit_or_fail
    set d [runfolder loopgain_flip]
    set txt [spec::slurp $::BENCH]
    set n 0
    incr n [regsub -all -line {^vpr([pn]) out([pn]) oa([pn]) } $txt {vpr\1 oa\3 out\2 } txt]
    incr n [regsub -all -line {^ipr([pn]) 0 out([pn]) } $txt {ipr\1 out\2 0 } txt]
    spit $d/loopgain_flip.spice $txt
    set f [lg_run loopgain_flip_run [gmc_dut loopgain_flip $::CASE_A] $d/loopgain_flip.spice]
    set a [case_a]
    set same {}
    foreach lg {dm cm} {
        foreach n2 {dc_db ugf_khz pm_deg gm_db} {
            set k lg_${lg}_$n2
            puts [format "flip   %-22s %12.6g  as built %12.6g" $k [dict get $f $k] [dict get $a $k]]
            lappend same [expr {$n2 eq "ugf_khz" ? [near_rel [dict get $f $k] [dict get $a $k] 1e-4] : [near [dict get $f $k] [dict get $a $k] 1e-3]}]
        }
    }
    list $n [lsort -unique $same]
} -result {4 1}

test loopgain-5 {the ends of the sweep: |T| < 1 everywhere reads the bottom, |T| > 1 to the top reads the top, each with found = 0; the margin at the top} -body {
    kit_or_fail
    set f [lg_run loopgain_b [gmc_dut loopgain_b $::CASE_B]]
    set e [gmc_expected $::CASE_B]
    show caseB $f $e dm {dc_db ugf_khz gm_db ugf_found gm_found}
    show caseB $f $e cm {dc_db ugf_khz gm_db ugf_found gm_found}
    set gm_top [dict get [gmc_expected $::CASE_B 1] cm gm_db]
    puts [format "caseB  lg_cm_gm_db at the top, C1 alone: by hand %.3f" $gm_top]
    list [near [dict get $f lg_dm_dc_db] [dict get $e dm dc_db] 0.1] \
         [dict get $f lg_dm_ugf_found] [near_rel [dict get $f lg_dm_ugf_khz] [expr {[lg_param fmin] / 1e3}] 1e-6] \
         [dict get $f lg_dm_gm_found] [near [dict get $f lg_dm_gm_db] [dict get $e dm gm_db] 0.1] \
         [near [dict get $f lg_cm_dc_db] [dict get $e cm dc_db] 0.1] \
         [dict get $f lg_cm_ugf_found] [near_rel [dict get $f lg_cm_ugf_khz] [expr {[lg_param fmax] / 1e3}] 1e-6] \
         [dict get $f lg_cm_gm_found] [near [dict get $f lg_cm_gm_db] $gm_top 0.2] \
         [expr {[dict get $e dm ugf_found] + [dict get $e cm ugf_found] + [dict get $e dm gm_found] + [dict get $e cm gm_found]}]
} -result {1 0 1 0 1 1 0 1 0 1 0}

# the real OTA, kept for the next two tests
proc ota_figs {} {
    if {![info exists ::FIG_OTA]} { set ::FIG_OTA [lg_run loopgain_ota [file join $::ROOT cells ota.spice]] }
    return $::FIG_OTA
}

test loopgain-6 {real OTA, tt 27 C 1.5 V: differential loop gain at 10 Hz within 1.5 dB and UGF within 20 % of an open-loop .ac times Cf/(Cs + Cf); margins plausible} -body {
    kit_or_fail
    set f [ota_figs]
    lassign [mim_caps] cu cc
    set cl [lg_param cload]
    # open loop: inputs at the bench's common mode VDD - 50 mV, +-1/2;
    # outputs held at VDD/2 and vcmfb at the reference by 1e15 H; per
    # output the load the network puts there (cload, C1 + C1a, Cf in series
    # with Cs); T = A Cf / (Cf + Cs) (the OTA's input capacitance left out:
    # T a little high)
    set cload_eff [expr {$cl + 2 * $cc + $cu * 4 / 5.0}]
    set iref [lg_param iref]
    set d [runfolder loopgain_ol]
    set out [ngspice_in $d "* open-loop OTA\n.lib [file join [kit::pdk] libs.tech combined sky130.lib.spice] tt
.include [file join $::ROOT cells ota.spice]
vdd vdd 0 1.5\nib vdd ibias $iref\nvco vco 0 0.75
vip inp 0 dc 1.45 ac 0.5\nvin inn 0 dc 1.45 ac 0.5 180
xota inp inn outp outn vcmfb ibias vdd 0 ota
lop outp vco 1e15\nlon outn vco 1e15\nlcm vcmfb ibias 1e15
cla outp 0 $cload_eff\nclb outn 0 $cload_eff
.control\nac dec 50 1 100meg\nlet tdb = db((v(outp) - v(outn)) / 5)
meas ac t10 find tdb at=10\nmeas ac fu when tdb=0 fall=1\nquit\n.endc\n.end\n"]
    if {![regexp -line {^t10\s+=\s+(\S+)} $out -> t10] || ![regexp -line {^fu\s+=\s+(\S+)} $out -> fu]} { error "open-loop deck: $out" }
    set fu_khz [expr {$fu / 1e3}]
    puts [format "OTA    lg_dm_dc_db   %8.3f dB   open loop x 1/5 %8.3f dB (A = %.1f dB)" [dict get $f lg_dm_dc_db] $t10 [expr {$t10 + 20 * log10(5)}]]
    puts [format "OTA    lg_dm_ugf_khz %8.1f kHz  open loop x 1/5 %8.1f kHz" [dict get $f lg_dm_ugf_khz] $fu_khz]
    puts [format "OTA    lg_dm_pm_deg %.2f lg_dm_gm_db %.2f lg_cm_dc_db %.2f lg_cm_ugf_khz %.1f lg_cm_pm_deg %.2f lg_cm_gm_db %.2f" \
        [dict get $f lg_dm_pm_deg] [dict get $f lg_dm_gm_db] [dict get $f lg_cm_dc_db] [dict get $f lg_cm_ugf_khz] \
        [dict get $f lg_cm_pm_deg] [dict get $f lg_cm_gm_db]]
    list [near [dict get $f lg_dm_dc_db] $t10 1.5] [expr {abs(log([dict get $f lg_dm_ugf_khz] / $fu_khz)) < log(1.2)}] \
        [expr {[dict get $f lg_dm_pm_deg] > 0 && [dict get $f lg_dm_pm_deg] < 180}] \
        [expr {[dict get $f lg_cm_pm_deg] > 0 && [dict get $f lg_cm_pm_deg] < 180}] \
        [expr {[dict get $f lg_dm_gm_db] > 0 && [dict get $f lg_cm_gm_db] > 0}] \
        [dict get $f lg_dm_ugf_found] [dict get $f lg_cm_ugf_found]
} -result {1 1 1 1 1 1 1}

test loopgain-7 {the sweep: 20 points a decade read the real OTA's figures as 200 do (scratch copy), within 0.02 dB, 0.2 %, 0.1 deg} -body {
    kit_or_fail
    set d [runfolder loopgain_ppd]
    set ppd [lg_param ppd]
    set txt [spec::slurp $::BENCH]
    set n [regsub -line {^(\.param .*\mppd=)\S+} $txt {\1200} txt]
    spit $d/loopgain_ppd.spice $txt
    set fine [lg_run loopgain_ppd_run [file join $::ROOT cells ota.spice] $d/loopgain_ppd.spice]
    set f [ota_figs]
    set ok {}
    foreach lg {dm cm} {
        foreach n2 {dc_db ugf_khz pm_deg gm_db} {
            set k lg_${lg}_$n2
            puts [format "ppd    %-22s %3g/decade %12.6g  200/decade %12.6g" $k $ppd [dict get $f $k] [dict get $fine $k]]
            lappend ok [switch $n2 {
                ugf_khz { near_rel [dict get $f $k] [dict get $fine $k] 0.002 }
                pm_deg  { near [dict get $f $k] [dict get $fine $k] 0.1 }
                default { near [dict get $f $k] [dict get $fine $k] 0.02 }
            }]
        }
    }
    list $n [expr {$ppd <= 50}] [lsort -unique $ok]
} -result {1 1 1}

cleanupTests
