# stage.tcl - what the hand analyses of the built column (asbuilt.tcl) and
# of the proposed one (proposal.tcl) share: the closed CDS loop of a fully
# differential OTA whose paths give a current g_s vid each, its cascoded
# outputs, the white noise of the amplify phase and of kT/C, and the two
# small solvers the operating points use.

if {[info commands stage::loop] ne ""} return
namespace eval stage {}

proc stage::pi {} { return [expr {acos(-1)}] }
proc stage::par {a b} { return [expr {$a * $b / ($a + $b)}] }

# a cascoded output: gm_c ro_c (ro_1 || ro_2)
proc stage::r_cascode {gm_c ro_c ro_1 ro_2} { return [expr {$gm_c * $ro_c * [par $ro_1 $ro_2]}] }

# The amplify phase. Each output takes 2 g_s vid into Ro: vod = 4 g_s Ro
# vid; the caps feed back vid = -beta vod, beta = Cf / (Cs + Cf) (the OTA's
# input capacitance left out). Each output is loaded by CL, by Cf in series
# with the rest of the virtual ground, and by the CMFB sense cap and its phi2
# partner. Single pole: UGF = beta 4 g_s / (2 pi C_eff), settling to 0.1 %
# tau ln 1000.
proc stage::beta_ceff {cs cf cload cc} {
    set beta [expr {$cf / ($cs + $cf)}]
    return [list $beta [expr {$cload + $cf * (1 - $beta) + 2 * $cc}]]
}
proc stage::loop {g_s r_o cs cf cload cc} {
    lassign [beta_ceff $cs $cf $cload $cc] beta ceff
    set a0 [expr {4 * $g_s * $r_o}]
    set ugf [expr {$beta * 4 * $g_s / (2 * [pi] * $ceff)}]
    set tau [expr {1.0 / (2 * [pi] * $ugf)}]
    return [dict create beta $beta ceff $ceff a0 $a0 t0 [expr {$beta * $a0}] ugf $ugf tau $tau \
        settle [expr {$tau * log(1000.0)}]]
}

# One output sample of the amplify phase, referred to the CDS input: a white
# density S_vid (V^2/Hz at the OTA's input) times the noise gain 1/beta,
# through the single-pole band pi/2 UGF, over the gain Cs/Cf.
proc stage::v_amp {s_vid beta ugf cs cf} {
    return [expr {sqrt($s_vid / $beta ** 2 * [pi] / 2 * $ugf) / ($cs / $cf)}]
}
# kT/C of the virtual-ground reset, referred to the CDS input
proc stage::v_ktc {kt cs cf} { return [expr {sqrt(2 * $kt * ($cs + $cf)) / $cs}] }

# x = F(x) by fixed-point iteration from X0 (F a command prefix called with
# x; the body-effect loops converge, |dF/dx| < 1)
proc stage::fixpoint {x0 f} {
    set x $x0
    for {set i 0} {$i < 60} {incr i} {
        set xn [{*}$f $x]
        if {abs($xn - $x) < 1e-7} { return $xn }
        set x $xn
    }
    return $x
}

# the current where F(I) changes sign, F falling with I: N bisections of
# [LO, HI] in log I (F a command prefix called with I)
proc stage::solve_log {lo hi n f} {
    for {set i 0} {$i < $n} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[{*}$f $m] > 0} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo * $hi)}]
}
