# hand.tcl - milestone 1's hand analysis (`make hand`). No simulation here:
# the device table (hand/device_table.tcl, `make devices`), the sizes of
# cells/ota.spice and the values of the benches are its only inputs; the
# sweep's figures (runs/<plan>/figures.csv, runs/headroom/headroom.csv) are
# read only to hold the hand figures against them.
#
#   tclsh hand/hand.tcl ?-runs DIR? ?-table FILE? ?-design FILE? ?-quotes FILE?
#     prints: the device table at the corners that bind; the as-built column
#     at all 45 points; per row, the hand figure at its worst point against
#     the simulated one at the same point, their ratio and the analysis's
#     stated model error (exit 1 when a row is outside it, or a figure is
#     missing); the proposed column: its sizing and every row at all 45
#     points. -design renders docs/design.md from hand/design.md.in with the
#     figures printed here (-quotes writes them as name = value lines).
#
# Library use (tests/hand.test): hand::asbuilt_all, hand::proposal_all,
# hand::compare RUNS, hand::quotes, hand::render TEMPLATE.

set _here [file dirname [file normalize [info script]]]
source [file join $_here ekv.tcl]
source [file join $_here netlist.tcl]
source [file join $_here asbuilt.tcl]
source [file join $_here proposal.tcl]
source [file join [file dirname $_here] tcl spec.tcl]
source [file join [file dirname $_here] tcl bench.tcl]
source [file join [file dirname $_here] tcl headroom.tcl]
unset _here

namespace eval hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Each compared figure: the plan and column of the sweep that measures
    # it, how the worst is taken, and the analysis's own model error:
    #   ratio X   hand / sim within [1/X, X]
    #   db X      |hand - sim| <= X dB
    #   mv X      |hand - sim| <= X mV
    # why: what the model leaves out, i.e. where its error comes from.
    variable checks {
        supply_current_ua {plan sc_gain col supply_current_ua worst max on sat tol {ratio 1.3}
            why "mirrors by W/L at their VDS (the table's VA); the paths' current from the battery balance"}
        headroom_mv {plan headroom col margin_mv worst min on all tol {mv 40}
            why "node voltages from the table's VGS with body and finger-width effects; a device short of room sits at VDS 0"}
        lg_dm_ugf_khz {plan loopgain col lg_dm_ugf_khz worst min on sat tol {ratio 1.5}
            why "UGF = beta 4 G/(2 pi C_eff), G the path's transconductance (body of M1, follower gain of M5); Cin and the output junctions left out"}
        settle_0p1pct_ns {plan sc_gain col settle_0p1pct_ns worst max on sat tol {ratio 1.5}
            why "single-pole settling tau ln 1000 at the hand UGF; no slewing, no doublet, no residue of the reset"}
        gain_error_pct {plan sc_gain col gain_error_pct worst max on sat tol {ratio 2}
            why "each output relaxing alone through the mid-rail TG (weak inversion: 20 mV of VT is 2x in R) for the reset time, one residue r for both histories (4/(1+r) alternating, 4/(1-r) steady); static error 1/T0"}
        noise_in_uvrms {plan noise col noise_in_uvrms worst max on {sat rst} tol {ratio 2}
            why "white noise only (4kT n gamma gm), single-pole bands; the reset part through the TG's R at vco; referred by the hand's running gain 4 (1 - 1/T0)/(1 + r); the OTA's 1/f noise (corner about 6 kHz at tt) and its coherent part in the reset charge and the sample, which the bench adds, left out"}
        offset_sigma_mv {plan mc_sc_gain col offset_mv worst max stat sigma on sat tol {ratio 1.5}
            why "the table's Pelgrom figures per device with the hand referrals; the reset's gain 4 G R_rst and residue"}
        psrr_100k_db {plan sc_gain col psrr_cm_db worst min on sat tol {db 10}
            why "one coupling path (the CMFB phi2 switches' channel charge into the CMFB node) with Cox W L / 2 per device: a factor of 3; the ripple the reset samples onto Cf and the CMFB caps as the stage runs left out"}
    }
}

proc hand::points {} { spec::load; return [spec::points full] }
proc hand::pname {c t v} { return "$c [spec::num $t]C [spec::num $v]V" }

proc hand::asbuilt_all {} {
    asbuilt::load
    set out {}
    foreach pt [points] { lassign $pt c t v; lappend out [asbuilt::point $c $t $v] }
    return $out
}
proc hand::proposal_all {des} {
    asbuilt::load
    set out {}
    foreach pt [points] { lassign $pt c t v; lappend out [proposal::point $des $c $t $v] }
    return $out
}

# the record of a list with the worst value of KEY (max or min)
proc hand::worst_of {recs key dir} {
    set best ""
    foreach r $recs {
        set v [dict get $r $key]
        if {$best eq "" || ($dir eq "max" ? $v > [dict get $best $key] : $v < [dict get $best $key])} { set best $r }
    }
    return $best
}

# ---------------------------------------------------------------- sweep
# the simulated figure at a point: nominal (seed 0) value, or the sigma of
# the Monte Carlo samples there
proc hand::sim_at {runs plan col c t v {stat nominal}} {
    if {$plan eq "headroom"} {
        set f [file join $runs headroom headroom.csv]
        if {![file readable $f]} { error "no $f: run make headroom (tcl/headroom.tcl)" }
        return [_headroom_min $f $c $t $v]
    }
    set f [file join $runs $plan figures.csv]
    if {![file readable $f]} { error "no $f: run make sweep (and make mc) first" }
    set vals {}
    foreach r [spec::figures_read $f] {
        if {[dict get $r corner] ne $c || [dict get $r temp_c] != $t || [dict get $r vdd_v] != $v} continue
        if {$stat eq "sigma" ? [dict get $r seed] == 0 : [dict get $r seed] != 0} continue
        lappend vals [dict get $r figures $col]
    }
    if {![llength $vals]} { error "$f has no $col at [pname $c $t $v]" }
    if {$stat eq "sigma"} { return [lindex [spec::mean_sigma $vals] 1] }
    return [lindex $vals 0]
}
proc hand::_headroom_min {f c t v} {
    set m ""
    foreach r [headroom::read $f] {
        if {[dict get $r corner] ne $c || [dict get $r temp_c] != $t || [dict get $r vdd_v] != $v} continue
        if {$m eq "" || [dict get $r margin_mv] < $m} { set m [dict get $r margin_mv] }
    }
    if {$m eq ""} { error "$f has no point [pname $c $t $v]" }
    return $m
}

# The point each compared figure is read at: the hand's worst among the
# points where its model holds. Returns {name {hand-record stat} ...}; a
# figure with no such point has an empty record.
proc hand::compare_points {recs recs_mc} {
    variable checks
    set out {}
    foreach {name d} $checks {
        set key [expr {$name eq "headroom_mv" ? "worst_mv" : $name}]
        set pool [expr {[dict exists $d stat] ? $recs_mc : $recs}]
        # the small-signal hand model holds where every device is saturated
        # (sat); the stationary noise where the output switch settles within
        # the reset (rst: the noise bench says its figure is a flag elsewhere)
        set on [dict get $d on]
        set pool [lmap r $pool {
            if {"sat" in $on && [dict get $r worst_mv] < 0} continue
            if {"rst" in $on && [dict get $r tau_sw_ns] * 1e-9 >= [dict get $r tres_s]} continue
            set r
        }]
        set w [expr {[llength $pool] ? [worst_of $pool $key [dict get $d worst]] : ""}]
        lappend out $name [list $w [expr {[dict exists $d stat] ? [dict get $d stat] : "nominal"}]]
    }
    return $out
}

# Hand against sweep, one line per compared figure. Returns {lines fails}.
proc hand::compare {runs recs recs_mc} {
    variable checks
    spec::load
    set lines {}; set fails {}
    lappend lines [format "%-18s %-22s %12s %12s %8s %-10s %s" figure "hand worst at" hand sim "hand/sim" tolerance verdict]
    foreach {name wp} [compare_points $recs $recs_mc] {
        set d [dict get $checks $name]
        lassign $wp w stat
        if {$w eq ""} { lappend fails "$name: no point where the hand model holds ([dict get $d on])"; continue }
        set key [expr {$name eq "headroom_mv" ? "worst_mv" : $name}]
        lassign [list [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]] c t v
        set h [dict get $w $key]
        if {[catch {sim_at $runs [dict get $d plan] [dict get $d col] $c $t $v $stat} s]} {
            lappend fails "$name: $s"
            lappend lines [format "%-18s %-22s %12s %12s" $name [pname $c $t $v] [spec::fmt $h] "missing"]
            continue
        }
        lassign [dict get $d tol] kind x
        switch -- $kind {
            ratio { set r [expr {$s == 0 ? Inf : $h / $s}]; set ok [expr {$r <= $x && $r >= 1.0 / $x}]; set rs [format %.3f $r] }
            db    { set r [expr {$h - $s}]; set ok [expr {abs($r) <= $x}]; set rs [format "%+.2f dB" $r] }
            mv    { set r [expr {$h - $s}]; set ok [expr {abs($r) <= $x}]; set rs [format "%+.1f mV" $r] }
        }
        lappend lines [format "%-18s %-22s %12s %12s %8s %-10s %s" $name [pname $c $t $v] [spec::fmt $h] [spec::fmt $s] $rs "$kind $x" [expr {$ok ? "ok" : "OUTSIDE"}]]
        if {!$ok} { lappend fails "$name: hand [spec::fmt $h] against sim [spec::fmt $s] at [pname $c $t $v] ($rs, tolerance $kind $x: [dict get $d why])" }
    }
    return [list $lines $fails]
}

# Run only the sweep the comparison reads: each plan at its compared points
# (a Monte Carlo plan at its set's points of that model corner; one ngspice
# per plan and corner, all in one pool), merged into RUNS/<plan>/figures.csv;
# the headroom bench at every point.
proc hand::sweep_for {runs recs recs_mc {cores ""} {extra {}}} {
    variable checks
    variable root
    spec::load
    if {$cores eq ""} { set cores [kit::cores] }
    # EXTRA: {plan {{corner temp vdd} ...} ...}, points a caller reads too
    set need [dict create]
    dict for {plan pts} $extra { foreach pt $pts { dict lappend need $plan $pt } }
    foreach {name wp} [compare_points $recs $recs_mc] {
        lassign $wp w stat
        if {$w eq ""} continue
        set plan [dict get $checks $name plan]
        if {$plan eq "headroom"} { dict set need headroom all 1; continue }
        # the plan's points at the compared point's model corner: the
        # point itself (a Monte Carlo plan: its set's points there)
        set pt [list [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]]
        if {![dict exists $need $plan] || $pt ni [dict get $need $plan]} {
            dict lappend need $plan $pt
        }
    }
    set pool {}; set ctxs {}
    dict for {plan pts} $need {
        if {$plan eq "headroom"} continue
        set pl [spec::plan $plan]
        foreach c [lsort -unique [lmap p $pts {lindex $p 0}]] {
            set mine [lmap p $pts {expr {[lindex $p 0] eq $c ? $p : [continue]}}]
            if {[dict get $pl samples]} { set mine [lmap p [spec::points [dict get $pl set]] {expr {[lindex $p 0] eq $c ? $p : [continue]}}] }
            set ctx [bench::prepare -bench [dict get $pl bench] -points $mine -view [dict get $pl view] \
                -samples [dict get $pl samples] -dut [file join $root cells ota.spice] \
                -run [file join $runs sims ${plan}_$c] -only $c -cores $cores]
            lappend ctxs [list $plan $ctx]
            foreach j [dict get $ctx pool] { lassign $j n dd cmd; lappend pool [list $plan/$c/$n $dd $cmd] }
        }
    }
    set st [pool::run $pool $cores]
    set byplan [dict create]
    foreach pc $ctxs {
        lassign $pc plan ctx
        set mine [dict create]
        set c [file tail [dict get $ctx run]]
        foreach j [dict get $ctx jobs] {
            set n [lindex $j 0]
            set corner [lindex $j 1]
            dict set mine $n [dict get $st $plan/$corner/$n]
        }
        dict lappend byplan $plan {*}[bench::collect $ctx $mine]
    }
    dict for {plan recsp} $byplan {
        file mkdir [file join $runs $plan]
        spec::figures_write [file join $runs $plan figures.csv] $recsp
    }
    if {[dict exists $need headroom]} {
        headroom::run -run [file join $runs headroom] -set full -cores $cores
    }
    return [dict keys $need]
}

# ---------------------------------------------------------------- printing
proc hand::table_asbuilt {recs} {
    set l [list [format "%-18s %7s %-6s %7s %8s %8s %8s %9s %8s %8s %7s" point I_uA worst VDS-sat UGF_kHz T0_dB gerr_% settle_ns noise_uV off_mV PSRR_dB]]
    foreach r $recs {
        lappend l [format "%-18s %7.3f %-6s %7.1f %8.1f %8.2f %8.3f %9.0f %8.1f %8.2f %7.1f" \
            [pname [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]] \
            [dict get $r supply_current_ua] [dict get $r worst_dev] [dict get $r worst_mv] \
            [dict get $r lg_dm_ugf_khz] [dict get $r lg_dm_dc_db] [dict get $r gain_error_pct] \
            [dict get $r settle_0p1pct_ns] [dict get $r noise_in_uvrms] [dict get $r offset_sigma_mv] \
            [dict get $r psrr_100k_db]]
    }
    return [join $l \n]
}
proc hand::table_proposal {recs} {
    set l [list [format "%-18s %7s %8s %-4s %7s %7s %8s %8s %8s %9s %8s %8s %6s %8s" point I_uA Ip_need dev VDS-sat sa_win UGF_kHz T0_dB gerr_% settle_ns noise_uV off_mV PSRR Ipk/Ip]]
    foreach r $recs {
        lappend l [format "%-18s %7.3f %8.3f %-4s %7.1f %7.0f %8.1f %8.2f %8.3f %9.0f %8.1f %8.4f %6.1f %8.1f" \
            [pname [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]] \
            [dict get $r supply_current_ua] [dict get $r ip_need_ua] [dict get $r worst_dev] [dict get $r worst_mv] [dict get $r sa_window_mv] \
            [dict get $r lg_dm_ugf_khz] [dict get $r lg_dm_dc_db] [dict get $r gain_error_pct] \
            [dict get $r settle_0p1pct_ns] [dict get $r noise_in_uvrms] [dict get $r offset_sigma_mv] [dict get $r psrr_100k_db] [dict get $r ipeak_ratio]]
    }
    return [join $l \n]
}

# every device's least VDS - VDSAT over the points, and where (VDS is the
# hand's, before a device short of room is put at 0)
proc hand::table_devices {recs} {
    set worst [dict create]
    foreach r $recs {
        dict for {d m} [dict get $r margins] {
            if {![dict exists $worst $d] || [lindex $m 0] < [lindex [dict get $worst $d] 0]} {
                dict set worst $d [list [lindex $m 0] [lindex $m 2] [pname [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]]]
            }
        }
    }
    set l [list [format "  %-6s %12s %10s  %s" device VDS-VDSAT_mV VDS_V "at"]]
    foreach d [lsort [dict keys $worst]] {
        lassign [dict get $worst $d] m v at
        lappend l [format "  %-6s %12.1f %10.3f  %s%s" $d $m $v $at [expr {$m < 0 ? "  TRIODE" : ($m < [proposal::knob headroom_mv] ? "  under 50 mV" : "")}]]
    }
    return [join $l \n]
}

# the proposal's rows: worst value, point and margin against the table
proc hand::rows_proposal {recs} {
    set out {}
    foreach row {supply_current_ua gain_error_pct settle_0p1pct_ns noise_in_uvrms offset_sigma_mv psrr_100k_db} {
        set dir [spec::field $row dir]
        set w [worst_of $recs $row $dir]
        set lim [spec::field $row limit]
        set v [dict get $w $row]
        # margin: limit over worst (max row), worst over limit (min row), in dB for a dB row
        set m [expr {[spec::field $row unit] eq "dB" ? $v - $lim : ($dir eq "max" ? $lim / $v : $v / $lim)}]
        lappend out [list $row $v [pname [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]] $m $lim [spec::field $row unit]]
    }
    return $out
}

# the sizing, step by step, with the numbers it used
proc hand::sizing_text {des} {
    set st [dict get $des settle]; set cp [dict get $des caps]
    set l {}
    lappend l [format "  knobs: %s" [dict get $proposal::knobs]]
    lappend l [format "  noise: limit %s uVrms / margin %s -> %.0f uVrms; kT/C may take half the power at 125 C: Cs >= %.0f fF (Cs = %s units of a %s um MIM: %.0f fF, Cf %.0f fF; today %.0f fF)" \
        [spec::field noise_in_uvrms limit] [proposal::knob noise_margin] [expr {[spec::field noise_in_uvrms limit] / [proposal::knob noise_margin]}] \
        [expr {[dict get $cp cs_min] * 1e15}] [spec::num [dict get $cp gain]] [spec::num [dict get $cp wu]] [expr {[dict get $cp cs] * 1e15}] [expr {[dict get $cp cf] * 1e15}] [expr {[dict get $cp cs_now] * 1e15}]]
    lappend l [format "  settling: limit %s ns / margin %s / ln 1000 -> tau %.0f ns, loop UGF >= %.0f kHz; beta = Cf/(Cs+Cf) %.3f; C_eff = CL + Cf(1-beta) + 2 C_cmfb = %.3f pF" \
        [spec::field settle_0p1pct_ns limit] [proposal::knob settle_margin] [expr {[dict get $st tau] * 1e9}] [expr {[dict get $st fu] * 1e-3}] [dict get $st beta] [expr {[dict get $st ceff] * 1e12}]]
    lappend l [format "  required: the series quad's transconductance per path G >= %.3g uS; the OTA's GBW = UGF / beta >= %.3g MHz" \
        [expr {[dict get $st gs_min] * 1e6}] [expr {[dict get $st fu] / [dict get $st beta] * 1e-6}]]
    set cg [proposal::_cgate $des MNF tt 27 [dict get $des ifix]]
    lappend l [format "  CMFB caps: %.0f fF each (a %s um MIM); their kT/C is common mode (the CMFB takes it, the differential output does not); they must dwarf the CMFB sinks' gate, %.1f fF: the sense divider passes %.3f" \
        [expr {[dict get $st cc] * 1e15}] [spec::num [dict get $st wc]] [expr {$cg * 1e15}] [expr {4 * [dict get $st cc] / (4 * [dict get $st cc] + 2 * $cg)}]]
    lappend l [format "  path current: Ip = %.4g uA (quarters of Iref %.4g uA), the least that gives the UGF at every point; the least UGF %.0f kHz at %s" \
        [expr {[dict get $des ip] * 1e6}] [expr {[dict get $des iref] * 1e6}] [dict get $des ugf_min_khz] [pname {*}[dict get $des ip_at]]]
    lappend l [format "  FVF loop current Ib %.4g uA; fixed sources and CMFB sinks %.4g uA; each output %.4g uA" \
        [expr {[dict get $des ib] * 1e6}] [expr {[dict get $des ifix] * 1e6}] [expr {[dict get $des itop] * 1e6}]]
    lappend l [format "  shift caps %.0f fF each (4); auto-zero TG nfet_01v8_lvt + pfet_01v8_lvt W %s L %s" \
        [expr {[dict get $des cshift] * 1e15}] [spec::num [dict get $des sw w]] [spec::num [dict get $des sw l]]]
    lappend l "  devices (W and L in um, W the total over nf fingers of about the table's 4 um; the OTA's are marked *):"
    dict for {r d} [dict get $des dev] {
        lassign $d dv w len nf
        lappend l [format "    %-5s %s %-15s W %-6s L %-4s nf %s" $r [expr {$r in [dict get $des ota_devs] ? "*" : " "}] $dv [spec::num $w] [spec::num $len] $nf]
    }
    return [join $l \n]
}

# The proposal's path current against vid (Castello & Gray, section 3.1.1) at the corners that
# bind, and its peak against a shift of the n gates' refresh level (the
# input common mode of the quad)
proc hand::peak_text {des recs} {
    set l {}
    foreach pt {{tt 27 1.5} {sf -40 1.35} {fs 125 1.35}} {
        lassign $pt c t v
        set r [_at $recs $c $t $v]
        set n [dict get $r nodes]
        set row [format "  %-18s I(vid) uA:" [pname $c $t $v]]
        foreach vd {0 0.05 0.1 0.15 0.2 0.3} {
            append row [format " %s:%.3g" $vd [expr {[proposal::path_i $des $c $t [dict get $n vbn] [dict get $n vgp] $vd] * 1e6}]]
        }
        append row [format "  peak %.3g uA" [dict get $r ipeak_ua]]
        lappend l $row
        set row [format "  %-18s peak against the n gates' level shift (V):" ""]
        foreach dv {-0.2 -0.1 0 0.1} {
            set x_t [dict get $n x_t]; set x_b [dict get $n x_b]
            append row [format " %+.1f:%.3g" $dv [expr {[proposal::_peak $des $c $t $v $x_t $x_b [expr {[dict get $n vbn] + $dv}] [dict get $n vgp]] * 1e6}]]
        }
        lappend l $row
    }
    return [join $l \n]
}

# ---------------------------------------------------------------- quotes
# Every number docs/design.md quotes, by name, formatted as printed.
# The model error each compared figure is held to, as a markdown table:
# docs/design.md quotes it, so a tolerance that changes shows there
proc hand::tolerance_table {} {
    variable checks
    set lines [list "| figure | sweep plan, column | worst taken | tolerance (hand against sweep) | what the model leaves out |" \
        "|---|---|---|---|---|"]
    foreach {name d} $checks {
        lassign [dict get $d tol] kind x
        set tol [switch -- $kind {
            ratio { format "hand/sim within 1/%s .. %s" $x $x }
            db    { format "abs(hand - sim) <= %s dB" $x }
            mv    { format "abs(hand - sim) <= %s mV" $x }
        }]
        set worst [dict get $d worst]
        if {[dict exists $d stat]} { append worst " of the Monte Carlo [dict get $d stat]" }
        lappend lines "| $name | [dict get $d plan], [dict get $d col] | $worst | $tol | [dict get $d why] |"
    }
    return [join $lines \n]
}

proc hand::quotes {ab pr des} {
    set q [dict create]
    dict set q hand_tolerances [tolerance_table]
    foreach row [spec::rows] {
        if {[spec::field $row kind] ne "binding"} continue
        dict set q lim_$row [spec::num [spec::field $row limit]]
    }
    # ---- as built ----
    set w [worst_of $ab worst_mv min]
    dict set q ab_worst_dev [dict get $w worst_dev]
    dict set q ab_worst_mv [format %.0f [dict get $w worst_mv]]
    dict set q ab_worst_short_mv [format %.0f [lindex [dict get $w margins [dict get $w worst_dev]] 4]]
    dict set q ab_worst_at [pname [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]]
    set short {}
    foreach r $ab { if {[dict get $r worst_mv] < 0} { lappend short "[pname [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]] ([dict get $r worst_dev])" } }
    dict set q ab_short_n [llength $short]
    dict set q ab_short_list [join $short ", "]
    set tt [_at $ab tt 27 1.5]
    set cold [_at $ab fs -40 1.35]
    set sf [_at $ab sf -40 1.35]
    foreach {k r} [list tt $tt cold $cold sf $sf] {
        dict set q ab_rsw_$k [format %.3g [dict get $r r_sw_mohm]]
        dict set q ab_tausw_$k [format %.3g [expr {[dict get $r tau_sw_ns] * 1e-3}]]
        dict set q ab_resid_$k [format %.0f [expr {[dict get $r resid] * 100}]]
        dict set q ab_gerr_$k [format %.3g [dict get $r gain_error_pct]]
        dict set q ab_i_$k [format %.3g [dict get $r supply_current_ua]]
        dict set q ab_ugf_$k [format %.0f [dict get $r lg_dm_ugf_khz]]
    }
    foreach {k c t v} {ss ss -40 1.35 sf sf -40 1.35 tt tt 27 1.35} {
        lassign [vic_window $c $t $v] w0 w5
        dict set q ab_win_$k [expr {[llength $w0] ? [format "%.2f to %.2f V" {*}$w0] : "none"}]
    }
    dict set q ab_vic_tt [format %.2f [dict get [net::params [file join $hand::root bench sc_gain.spice] 1.35] vic]]
    # figures of the built column at tt 27 C 1.5 V: quote name, key, format
    foreach {k key fmt} {ls_share noise_ls_share_pct %.0f out_share noise_out_share_pct %.0f
                         noise noise_in_uvrms %.0f noise_ota noise_ota_in_uvrms %.0f
                         noise_rst noise_rst_in_uvrms %.0f noise_ktc noise_ktc_in_uvrms %.0f
                         vos vos_ota_mv %.2f off offset_sigma_mv %.1f arst a_rst %.1f
                         offfactor offset_factor %.2f offstored offset_stored_mv %.2f t0 lg_dm_dc_db %.1f} {
        dict set q ab_${k}_tt [format $fmt [dict get $tt $key]]
    }
    # the lvt pfet's VSG spread (L 1 um, IC 1) over the corners
    set vmin 9; set vmax -9; set amin ""; set amax ""
    foreach pt [points] {
        lassign $pt c t v
        set x [dev::_interp [dev::rec pfet_01v8_lvt 1 $c $t] vgs_v 1]
        if {$x < $vmin} { set vmin $x; set amin "$c [spec::num $t]C" }
        if {$x > $vmax} { set vmax $x; set amax "$c [spec::num $t]C" }
    }
    dict set q vsgp_min [format %.3f $vmin]; dict set q vsgp_min_at $amin
    dict set q vsgp_max [format %.3f $vmax]; dict set q vsgp_max_at $amax
    # ---- proposal: sizing ----
    set st [dict get $des settle]; set cp [dict get $des caps]
    dict set q pr_tau_ns [format %.0f [expr {[dict get $st tau] * 1e9}]]
    dict set q pr_fu_khz [format %.0f [expr {[dict get $st fu] * 1e-3}]]
    dict set q pr_beta [format %.3f [dict get $st beta]]
    dict set q pr_ceff_pf [format %.3f [expr {[dict get $st ceff] * 1e12}]]
    dict set q pr_ip_ua [format %.4g [expr {[dict get $des ip] * 1e6}]]
    dict set q pr_ib_ua [format %.4g [expr {[dict get $des ib] * 1e6}]]
    dict set q pr_ifix_ua [format %.4g [expr {[dict get $des ifix] * 1e6}]]
    dict set q pr_iref_ua [format %.4g [expr {[dict get $des iref] * 1e6}]]
    dict set q pr_ip_at [pname {*}[dict get $des ip_at]]
    dict set q pr_ugfmin_khz [format %.0f [dict get $des ugf_min_khz]]
    dict set q pr_cs_ff [format %.0f [expr {[dict get $cp cs] * 1e15}]]
    dict set q pr_cf_ff [format %.0f [expr {[dict get $cp cf] * 1e15}]]
    dict set q pr_csmin_ff [format %.0f [expr {[dict get $cp cs_min] * 1e15}]]
    dict set q pr_csnow_ff [format %.0f [expr {[dict get $cp cs_now] * 1e15}]]
    dict set q pr_wu [spec::num [dict get $cp wu]]
    dict set q pr_ncs [spec::num [dict get $cp ncs]]
    dict set q ab_tres_us [format %.3g [expr {[dict get $tt tres_s] * 1e6}]]
    dict set q pr_cshift_ff [format %.0f [expr {[dict get $des cshift] * 1e15}]]
    dict set q pr_sw_w [spec::num [dict get $des sw w]]
    foreach k {settle_margin noise_margin headroom_mv room_mv ic_in_n ic_in_p ic_fvf ic_fvn ib_frac i_fix_frac} {
        dict set q knob_$k [spec::num [proposal::knob $k]]
    }
    foreach r [dict keys [dict get $des dev]] {
        lassign [dict get $des dev $r] d w l nf
        dict set q pr_dev_$r $d; dict set q pr_w_$r [spec::num $w]; dict set q pr_l_$r [spec::num $l]; dict set q pr_nf_$r $nf
    }
    # ---- proposal: worst per row and figure over the 45 points ----
    foreach {k key dir fmt} {
        i supply_current_ua max %.3g   g gain_error_pct max %.2g   s settle_0p1pct_ns max %.0f
        n noise_in_uvrms max %.0f      o offset_sigma_mv max %.2g  p psrr_100k_db min %.1f
        on offset_noaz_mv max %.2g     nn noise_noaz_uvrms max %.0f
        na noise_amp_uvrms max %.0f    naz noise_az_uvrms max %.0f nk noise_ktc_uvrms max %.0f
        oq offset_q_mv max %.2g        u lg_dm_ugf_khz min %.0f   t lg_dm_dc_db min %.1f
        cft cf_tau_ns max %.3g         ex noise_excess max %.2f
        h worst_mv min %.0f            hb bias_worst_mv min %.0f  w sa_window_mv min %.0f
        pk ipeak_ratio min %.0f        az az_sw_ratio max %.2f    cpl cpl min %.3f} {
        set w [worst_of $pr $key $dir]
        dict set q pr_$k [format $fmt [dict get $w $key]]
        dict set q pr_${k}_at [pname [dict get $w corner] [dict get $w temp_c] [dict get $w vdd_v]]
        if {$key eq "worst_mv"} { dict set q pr_h_dev [dict get $w worst_dev] }
        if {$key eq "bias_worst_mv"} { dict set q pr_hb_dev [dict get $w bias_worst_dev] }
    }
    foreach r [rows_proposal $pr] {
        lassign $r row v at m lim unit
        dict set q pr_margin_$row [expr {$unit eq "dB" ? [format "%+.1f dB" $m] : [format "x%.2f" $m]}]
    }
    return $q
}
# the built column's input common-mode windows at a point (saturated, 50 mV),
# each point's scan done once per device table
proc hand::vic_window {c t v} {
    variable windows
    set k [list $dev::file $c $t $v]
    if {![info exists windows($k)]} {
        set windows($k) [asbuilt::vic_window $c $t $v [proposal::knob headroom_mv]]
    }
    return $windows($k)
}
proc hand::_at {recs c t v} {
    foreach r $recs { if {[dict get $r corner] eq $c && [dict get $r temp_c] == $t && [dict get $r vdd_v] == $v} { return $r } }
    error "no point $c $t $v"
}
# a template with @name@ quotes: every name it quotes must be one the
# analysis prints (quotes the template leaves unused are printed only)
proc hand::render {template q} {
    set s [spec::slurp $template]
    set out [regsub -all {@([a-z0-9_A-Z]+)@} $s {[hand::_q {\1}]}]
    variable _q $q
    set out [subst -nobackslashes -novariables $out]
    return $out
}
proc hand::_q {k} {
    variable _q
    if {![dict exists $_q $k]} { error "docs template quotes @$k@, which the analysis does not print" }
    return [dict get $_q $k]
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set o {-runs runs -table "" -design "" -quotes "" -template ""}
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "unknown option $k (have [lsort [array names o]])"; exit 2 }
        set o($k) $v
    }
    if {$o(-template) eq ""} { set o(-template) [file join $hand::root hand design.md.in] }
    dev::load $o(-table)
    spec::load
    puts "== device table ([file tail $dev::file]): VT / n / Isq at the corners that bind, L = 0.5 um"
    foreach d {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach {c t} {tt 27 ss -40 sf -40 fs -40 ff 125} {
            puts [format "  %-14s %-3s %4s C  VT %.3f V  n %.3f  Isq %.1f nA" $d $c $t \
                [dev::get $d 0.5 $c $t vt_v] [dev::get $d 0.5 $c $t n] [dev::get $d 0.5 $c $t isq_na]]
        }
    }
    set ab [hand::asbuilt_all]
    puts "\n== as built (cells/ota.spice in bench/sc_gain.spice), hand figures at the 45 points"
    puts [hand::table_asbuilt $ab]
    # the Monte Carlo points of the offset row
    set mcpts [spec::points [dict get [spec::plan mc_sc_gain] set]]
    set ab_mc [lmap r $ab { expr {[list [dict get $r corner] [spec::num [dict get $r temp_c]] [spec::num [dict get $r vdd_v]]] in $mcpts ? $r : [continue]} }]
    # the sweep's figures: the full plans when they are there (make sweep,
    # make mc, make headroom), else only the points the comparison reads
    set src $o(-runs)
    set missing {}
    foreach {name d} $hand::checks {
        set plan [dict get $d plan]
        set f [expr {$plan eq "headroom" ? [file join $src headroom headroom.csv] : [file join $src $plan figures.csv]}]
        if {![file readable $f]} { lappend missing $f }
    }
    if {[llength $missing]} {
        set src [file join $o(-runs) hand_sweep]
        puts "\n(no [join [lsort -unique $missing] {, }]: running the points the comparison reads into $src)"
        hand::sweep_for $src $ab $ab_mc
    }
    lassign [hand::compare $src $ab $ab_mc] lines fails
    puts "\n== hand against the sweep (as built): the hand figure at its worst point, the simulated one there"
    puts [join $lines \n]
    set des [proposal::size]
    set pr [hand::proposal_all $des]
    puts "\n== proposed column: sizing"
    puts [hand::sizing_text $des]
    puts "\n== proposed column, hand figures at the 45 points"
    puts [hand::table_proposal $pr]
    puts "\n== proposed column: every row at its worst point"
    foreach r [hand::rows_proposal $pr] {
        lassign $r row w at m lim unit
        puts [format "  %-18s %10s %-6s at %-18s limit %s %s: margin %s" $row [spec::fmt $w] $unit $at $lim $unit \
            [expr {$unit eq "dB" ? [format "%+.1f dB" $m] : [format "x%.2f" $m]}]]
    }
    puts "\n== proposed column: every device's least VDS - VDSAT over the 45 points (OTA and bias replica)"
    puts [hand::table_devices $pr]
    puts "\n== proposed column: output common-mode window (every output device 50 mV), least and largest over the points"
    set lo [tcl::mathfunc::max {*}[lmap r $pr {dict get $r out_lo_v}]]
    set hi [tcl::mathfunc::min {*}[lmap r $pr {dict get $r out_hi_v}]]
    puts [format "  %.3f .. %.3f V at the tightest points; vco (VDD/2) %s" $lo $hi \
        [expr {[lsearch -not -exact [lmap r $pr {expr {[dict get $r vdd_v] / 2 >= [dict get $r out_lo_v] && [dict get $r vdd_v] / 2 <= [dict get $r out_hi_v]}}] 1] < 0 ? "inside it at every point" : "OUTSIDE it somewhere"}]]
    puts "\n== proposed column: peak class-A/B path current (Castello & Gray, section 3.1.1) against the differential input and the n gates' level"
    puts [hand::peak_text $des $pr]
    puts "\n== proposed column: noise excess (OTA white noise power over the quad's), Cf plate residue"
    foreach k {noise_excess cf_tau_ns} {
        set mx [hand::worst_of $pr $k max]
        puts [format "  %-14s largest %.4g at %s" $k [dict get $mx $k] [hand::pname [dict get $mx corner] [dict get $mx temp_c] [dict get $mx vdd_v]]]
    }
    puts "\n== as built: input common-mode window (vic with every device saturated / 50 mV), the bench's vic = VDD - 50 mV"
    foreach pt {{tt 27 1.5} {tt 27 1.35} {ss -40 1.35} {sf -40 1.35} {fs -40 1.35} {fs 125 1.35} {ff 125 1.65}} {
        lassign $pt c t v
        lassign [hand::vic_window $c $t $v] w0 w5
        puts [format "  %-18s saturated: %-16s 50 mV: %s" [hand::pname $c $t $v] \
            [expr {[llength $w0] ? [format "%.2f .. %.2f V" {*}$w0] : "none"}] [expr {[llength $w5] ? [format "%.2f .. %.2f V" {*}$w5] : "none"}]]
    }
    puts "\n== as built: every device's least VDS - VDSAT over the 45 points"
    puts [hand::table_devices $ab]
    set q [hand::quotes $ab $pr $des]
    if {$o(-quotes) ne ""} {
        set fh [open $o(-quotes) w]; dict for {k v} $q { puts $fh "$k = $v" }; close $fh
    }
    if {$o(-design) ne ""} {
        set fh [open $o(-design) w]; puts -nonewline $fh [hand::render $o(-template) $q]; close $fh
        puts "\nrendered $o(-design) from [file tail $o(-template)]"
    }
    if {[llength $fails]} {
        puts "\nhand = FAIL: [llength $fails] figure(s) outside the analysis's stated model error"
        foreach f $fails { puts "  $f" }
        exit 1
    }
    puts "\nhand = pass: every compared figure within the analysis's stated model error"
}
