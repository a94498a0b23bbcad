# noise.test - the noise bench (bench/noise.spice) and the static
# transient-noise check (bench/noise_tran.spice), at tt 27 C 1.5 V: each
# figure against an independent calculation or simulation, and a planted
# edit that must move the figures the right way by the expected amount.
# About 90 s on 2 cores: the transients of noise-1 (25 s) and noise-6 (40 s)
# most of it.
source [file join [file dirname [info script]] common.tcl]

set OTA [file join $ROOT cells ota.spice]
set NOISE [file join $ROOT bench noise.spice]
spec::load

# the noise bench at tt 27 C 1.5 V (the only tt point of the quick set),
# run once for the tests that read it
proc noise_tt {} {
    if {![info exists ::NOISE_TT]} {
        kit_or_fail
        lassign [bench::run -bench noise -dut $::OTA -run [runfolder noise_tt] \
            -set quick -only tt -cores 2] recs
        set ::NOISE_TT [dict get [lindex $recs 0] figures]
        puts "noise at tt 27 C 1.5 V: $::NOISE_TT"
    }
    return $::NOISE_TT
}
proc fig {f name} { return [dict get $f $name] }
# a .param value of the noise bench (plain numbers)
proc noise_param {name} {
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" [spec::slurp $::NOISE] -> v]} {
        error "no .param $name in $::NOISE"
    }
    return $v
}

# Static check of the transient noise source: the held amplify phase with
# vtrn at trn_en_nv must give noise_ota_out_uvrms at the output. The
# transient's own statistics: 2.2 % (1 sigma, bench/noise_tran.spice) with a
# fixed seed; 10 % is 4.5 sigma and catches the sqrt(2) of a wrong amplitude
# law (NA^2 NT instead of 2 NA^2 NT) or a trn_en off by that much.
test noise-1 {static transient-noise check: vtrn sized from trn_en_nv gives noise_ota_out_uvrms within 10 %} -body {
    set f [noise_tt]
    set d [runfolder noise1]
    set en [fig $f trn_en_nv]
    set txt [spec::slurp [file join $ROOT bench noise_tran.spice]]
    set n [regsub -line {^\.param trn_en=\S+$} $txt ".param trn_en=${en}n" txt]
    spit $d/noise_tran.spice $txt
    lassign [bench::run -bench noise_tran -benchfile $d/noise_tran.spice -dut $OTA \
        -run $d/run -set quick -only tt -cores 2] recs
    set tr [dict get [lindex $recs 0] figures noise_tran_out_uvrms]
    set ref [fig $f noise_ota_out_uvrms]
    puts [format "noise-1: trn_en %s nV/rtHz: transient %.1f uVrms, .noise %.1f uVrms (%+.1f %%)" \
        $en $tr $ref [expr {($tr / $ref - 1) * 100}]]
    list $n [expr {abs($tr / $ref - 1) < 0.10}]
} -result {1 1}

# kT/C of the virtual-ground reset switches against the hand formula, the
# unit cap taken from the kit's model file (C = ca (w + dw) (l + dw), the
# nominal cap parameters every corner of the library includes). The
# simulated figure sits above the hand one by the node's parasitics (OTA
# gate, switch junctions: a few % of the 0.5 pF node) and by the low-
# frequency part of the switch noise that sees the node's capacitance
# Miller-multiplied by the OTA's open-loop gain into the output switches
# (+1.9 % at tt). 10 % catches the missing differential half (-29 %), a
# factor of 2 in the charge or in Cf_eff, and a single-ended node (x2).
test noise-2 {kT/C of the reset switches within 10 % of sqrt(2 kT (Cs + Cf)) / Cs; the bench's hand figure within 1 % of the model file's} -body {
    set f [noise_tt]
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
    set sim [fig $f noise_ktc_in_uvrms]
    set bh [fig $f noise_ktc_hand_uvrms]
    puts [format "noise-2: unit cap %.2f fF (model file); hand kT/C %.1f uVrms (bench %.1f); simulated %.1f uVrms (%+.1f %%)" \
        [expr {$cu * 1e15}] $hand $bh $sim [expr {($sim / $hand - 1) * 100}]]
    list [expr {abs($bh / $hand - 1) < 0.01}] [expr {abs($sim / $hand - 1) < 0.10}]
} -result {1 1}

# Referral: the gain is the .ac gain of bench/sc_gain_ac.spice (another deck
# of the same amplify phase), near Cs/Cf = 4 and positive; the input-referred
# OTA part times the gain is the output part; the row is the power sum of
# its two parts; the whole reset sample holds at least the switches' kT/C.
test noise-3 {referral: gain_noise = gain_ac of sc_gain_ac within 0.3 %, in 3.8..4.1; ota_in x gain = ota_out; noise_in = power sum of its parts; rst >= ktc} -body {
    set f [noise_tt]
    lassign [bench::run -bench sc_gain_ac -dut $OTA -run [runfolder noise3] -set quick -only tt -cores 2] recs
    set gac [dict get [lindex $recs 0] figures gain_ac]
    set g [fig $f gain_noise]
    set oin [fig $f noise_ota_in_uvrms]; set oout [fig $f noise_ota_out_uvrms]
    set rst [fig $f noise_rst_in_uvrms]; set ktc [fig $f noise_ktc_in_uvrms]
    set tot [fig $f noise_in_uvrms]
    puts [format "noise-3: gain_noise %.4f, gain_ac %.4f; ota in %.1f x gain = %.1f, ota out %.1f; sqrt(%.1f^2 + %.1f^2) = %.1f, noise_in %.1f; ktc %.1f" \
        $g $gac $oin [expr {$oin * $g}] $oout $oin $rst [expr {hypot($oin, $rst)}] $tot $ktc]
    list [expr {$g > 3.8 && $g < 4.1}] [expr {abs($g / $gac - 1) < 0.003}] \
        [expr {abs($oin * $g / $oout - 1) < 1e-3}] [expr {abs(hypot($oin, $rst) / $tot - 1) < 1e-3}] \
        [expr {$rst >= $ktc}]
} -result {1 1 1 1 1}

# Planted: two of the four Cs units removed on each side in a scratch copy
# of the column's cells (the noise bench's ncs left at 4: the hand figure is of the caps intended).
# Expected: gain 4 -> 2; the kT/C sqrt(2kT(Cs+Cf))/Cs rises by
# sqrt(3/5) x 2 = 1.549 (the parasitics, now a larger share, add some 4 %);
# the OTA part and the row rise; the hand figure stays.
test noise-4 {planted: Cs halved in a scratch copy: gain halves (3 %), the kT/C rises 1.549x (10 %), the row rises, the hand figure stays} -body {
    set f [noise_tt]
    set d [runfolder noise4]
    set map {}
    foreach u {a3 a4 b3 b4} {
        set side [expr {[string index $u 0] eq "a" ? "vina gn" : "vinb gp"}]
        lappend map "xcs$u $side sky130_fd_pr__cap_mim_m3_1 W=7 L=7\n" ""
    }
    set cells [scratch_cells $d/cells [list [list column $map]]]
    set n [expr {[llength $map] / 2}]
    lassign [bench::run -bench noise -cells $cells -dut $OTA -run $d/run \
        -set quick -only tt -cores 2] recs
    set p [dict get [lindex $recs 0] figures]
    set rg [expr {[fig $p gain_noise] / [fig $f gain_noise]}]
    set rk [expr {[fig $p noise_ktc_in_uvrms] / [fig $f noise_ktc_in_uvrms]}]
    puts [format "noise-4: Cs halved: gain x%.3f, kT/C x%.3f (expected 1.549), OTA in %.1f -> %.1f, row %.1f -> %.1f uVrms" \
        $rg $rk [fig $f noise_ota_in_uvrms] [fig $p noise_ota_in_uvrms] [fig $f noise_in_uvrms] [fig $p noise_in_uvrms]]
    list $n [expr {abs($rg / 0.5 - 1) < 0.03}] [expr {abs($rk / 1.549 - 1) < 0.10}] \
        [expr {[fig $p noise_ota_in_uvrms] > [fig $f noise_ota_in_uvrms]}] \
        [expr {[fig $p noise_in_uvrms] > [fig $f noise_in_uvrms]}] \
        [expr {[fig $p noise_ktc_hand_uvrms] == [fig $f noise_ktc_hand_uvrms]}]
} -result {4 1 1 1 1 1}

# The reset sample, by an independent simulation: bench/sc_gain.spice in
# periodic operation (no step, rows of 2.4 us: the flat window cut to 1 us)
# with white noise of density trn_en_nv at vtrn, its output sampled once a
# row (tests/cases/noise_rows.spice). .noise predicts the row-to-row rms
# from that source alone: sqrt(noise_ota_out^2 + R^2), R the charge it
# leaves on gn/gp when phi1e opens, over Cf_eff (a scratch copy of the noise
# bench prints it: the integral of |vtrn -> v(qint)|^2 of its reset .noise).
# Without the reset sample the rms would be noise_ota_out (38 % lower at tt).
# Statistics: 119 independent rows, a relative sigma of 6.5 % on the rms
# (row to row residue of the reset: under 1 % of the variance at tt); 20 %
# is 3 sigma, with a fixed seed.
test noise-6 {reset sample: row-to-row rms of a periodic transient with white vtrn noise within 20 % of .noise's sqrt(ota_out^2 + reset part^2)} -body {
    set f [noise_tt]
    set en [fig $f trn_en_nv]
    set d [runfolder noise6]
    # the noise bench, printing the reset part of the vtrn noise
    set txt [spec::slurp $NOISE]
    set at {  set q_sw_c = "$&q_sw"}
    set end {  echo "end point"}
    set n1 [expr {[string first $at $txt] >= 0}]
    set n2 [expr {[string first $end $txt] >= 0}]
    set txt [string map [list $at [join [list $at \
        {  setplot previous} \
        {  let hr2 = (onoise_spectrum / inoise_spectrum)^2} \
        {  let ihr2 = integ(hr2)} \
        {  let rst_trn = sqrt(ihr2[length(hr2) - 1]) * cint / $cf_eff * $en_v * 1e6} \
        {  set rst_trn_s = "$&rst_trn"}] \n] \
        $end "  echo \"rst_trn_out_uvrms = \$rst_trn_s\"\n$end"] $txt]
    spit $d/noise.spice $txt
    bench::run -bench noise -benchfile $d/noise.spice -dut $OTA -run $d/nrun -set quick -only tt -cores 2
    set r [dict get [lindex [bench::parse $d/nrun/tt/tt.out] 0] figures]
    set pred [expr {hypot([fig $r noise_ota_out_uvrms], [fig $r rst_trn_out_uvrms])}]
    # sc_gain cut before its control section, with the rows tail
    set sc [spec::slurp [file join $ROOT bench sc_gain.spice]]
    set sc [string range $sc 0 [expr {[string first "\n.control" $sc]}]]
    set m 0
    # white noise of density en at the OTA's inp pin: a Gaussian draw every
    # 20 ns of sigma en / sqrt(2 dt) (trrandom: one-sided density 2 sigma^2 dt)
    set na [expr {$en * 1e-9 / sqrt(2 * 20e-9)}]
    # the OTA the column calls: the DUT's, included inside, behind vtrn
    set wrap ".param trn_dt=20n\n.subckt ota inp inn outp outn vcmfb ibias vdd vss\n.include dut.inc\nvtrn inpo inp dc 0 trrandom(2 20n 0 $na 0)\nxdut inpo inn outp outn vcmfb ibias vdd vss ota\n.ends ota\nxcol "
    foreach {re to} [list {\mncyc=\d+} ncyc=120 {\mdvin0=\S+} dvin0=0 {\mdvin=\S+} dvin=0 {\mtwin=\S+} twin=1u \
                         {^\.include dut\.inc\n} "" {^xcol } $wrap] {
        incr m [regsub -line $re $sc $to sc]
    }
    spit $d/rows.spice "$sc[spec::slurp [file join $CASES noise_rows.spice]]"
    lassign [bench::run -bench noise_rows -benchfile $d/rows.spice -dut $OTA -run $d/rrun \
        -set quick -only tt -cores 2] recs
    set rows [dict get [lindex [bench::parse $d/rrun/tt/tt.out] 0] figures]
    set rms [fig $rows rows_rms_uvrms]
    puts [format "noise-6: %d rows: rms %.1f uVrms; .noise: amplify %.1f, reset %.1f, both %.1f uVrms (%+.1f %%)" \
        [fig $rows rows] $rms [fig $r noise_ota_out_uvrms] [fig $r rst_trn_out_uvrms] $pred [expr {($rms / $pred - 1) * 100}]]
    list $n1 $n2 $m [expr {abs($rms / $pred - 1) < 0.20}]
} -result {1 1 6 1}

# The sweep's transient benches carry no noise source: settling to 0.1 %
# is a deterministic figure (a 0.6 mV band against about 1.3 mVrms of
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

cleanupTests
