# proposal.tcl - the column on paper. Castello & Gray's cross-coupled
# class-A/B stage (Castello & Gray, "Low-Power Low-Voltage High Performance Switched-Capacitor Filter", section 3.1) kept, with three changes that the
# device table forces at 1.35 V (docs/design.md says why, with the numbers
# this file prints):
#  - capacitor level shifters on all four gates of the quad instead of the
#    source-follower batteries: in the first part of reset (phi1a) the n
#    gates are refreshed to vbn, the p gates to vgp, from a replica;
#  - auto-zero in the rest of reset (phi1b): each output tied to its virtual
#    ground, the OTA in unity feedback through the shift caps, Cf's output
#    plate held at vco; offset and 1/f noise stay on the virtual grounds;
#  - low-voltage mirrors: flipped-voltage-follower (FVF) inputs hold the
#    paths' top node at VDD - (VDSAT + room) and the bottom node at VDSAT +
#    room whatever the diode's VSG (the lvt pfet's VSG spans 0.0 to 0.7 V
#    over the corners); the output cascodes share the FVF cascode bias.
# The Senderowicz SC CMFB (Castello & Gray, section 3.3) stays.
#
#   proposal::size                 the sizing, from the spec table and the
#                                  device table: a design dict
#   proposal::point DESIGN C T VDD every hand figure of the design at a point
#
# Knobs (design choices, printed by make hand; each with its reason):
#   settle_margin  the settling limit over the designed settling time
#   headroom_mv    the least VDS - VDSAT any device may have (issue 7)
#   noise_margin   the noise limit over the designed noise
#   ic_in_n/_p     the quad's inversion coefficients at tt 27 C, below
#                  threshold (Castello & Gray, section 3.2: Iq about Ist/2); the nfet deeper
#                  (it is small: the nfet's Isq is 7x the pfet's) so that
#                  VGS1 + VSG4 fits between the refresh levels at 1.35 V, the
#                  pfet shallower so that its gate cap stays well under the
#                  shift cap's
#   ic_fvf         the FVF mirror devices at tt 27 C: strong enough that at
#                  fs 125 C (lvt pfet VT near 0) VSG > 2 VDSAT + room
#   room_mv        the FVF and output cascodes hold the mirror devices this
#                  far above VDSAT
#   ib_frac        the FVF loop current, a fraction of the path current
#   i_fix_frac     the fixed sources and CMFB sinks, a fraction of Ip
#   p_mirror       the top mirrors' device: the standard-VT pfet_01v8, whose
#                  VSG (0.76-1.14 V at IC 1) leaves the FVF cascode room at
#                  fs 125 C where the lvt pfet's VT is near 0
#   sw_w           the auto-zero TG's width (nfet_01v8_lvt + pfet_01v8_lvt,
#                  L 0.5): at mid-rail and 1.35 V the standard-VT pair is off
#                  (VT 0.7 and 1.1 V cold), the lvt pair conducts
#   l_*            lengths: quad 0.5 um (>= 0.35, short for the doublet),
#                  nfet mirrors 2 um (gain, noise), pfet_01v8 mirrors 0.5 um
#                  (the table's switch length), cascodes 0.5 um

if {[info commands proposal::size] ne ""} return
set _here_pr [file dirname [file normalize [info script]]]
source [file join $_here_pr ekv.tcl]
source [file join $_here_pr netlist.tcl]
source [file join $_here_pr asbuilt.tcl]
source [file join $_here_pr stage.tcl]
source [file join [file dirname $_here_pr] tcl spec.tcl]
unset _here_pr

namespace eval proposal {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable knobs [dict create \
        settle_margin 1.5 headroom_mv 50 noise_margin 1.25 \
        ic_in_n 0.03 ic_in_p 0.3 ic_fvf 1 ic_fvn 3 ic_cas 0.3 ic_bias 1 room_mv 100 ib_frac 0.25 i_fix_frac 0.25 \
        l_in 0.5 l_pm 0.5 l_nm 2 l_cas 0.5 p_mirror pfet_01v8 sw_w 8]
}

proc proposal::knob {k} { variable knobs; return [dict get $knobs $k] }

# the spec table's limit of a row (spec/spec.tcl), never typed here
proc proposal::limit {row} { spec::load; return [spec::field $row limit] }

# device by role in a design: {dev w l}
proc proposal::_d {des role} { return [dict get $des dev $role] }
proc proposal::vgs {des role c t id {vsb 0}} { lassign [_d $des $role] d w l nf; return [dev::vgs $d $w $l $c $t $id $vsb "" $nf] }
proc proposal::f {what des role c t id} { lassign [_d $des $role] d w l; return [dev::$what $d $w $l $c $t $id] }

# W for an inversion coefficient at tt 27 C, rounded up to 0.1 um
proc proposal::w_for {dev l id ic} {
    set isq [expr {[dev::get $dev $l tt 27 isq_na] * 1e-9}]
    set w [expr {$id / ($ic * $isq) * $l}]
    return [expr {max(0.42, ceil($w * 10) / 10.0)}]
}

proc proposal::size {} {
    variable root
    asbuilt::load
    set sc [file join $root bench sc_gain.spice]
    set p [net::params $sc 1.5]
    set np [net::column_caps]
    set iref [dict get $p iref]; set cload [dict get $p cload]
    set pts [spec::points full]
    set des [dict create iref $iref cload $cload]
    # ---- caps: kT/C from the noise row (worst at the hottest point) ----
    # the noise row shared: kT/C of the sampling takes at most half of the
    # designed noise power (the other half: the OTA, amplify + auto-zero)
    set noise_t [expr {[limit noise_in_uvrms] * 1e-6 / [knob noise_margin]}]
    set tmax -1e9; foreach pt $pts { set tmax [expr {max($tmax, [lindex $pt 1])}] }
    set ktmax [dev::kt $tmax]
    set gain [expr {double([dict get $np ncs]) / [dict get $np ncf]}]
    # sqrt(2 kT (Cs + Cf)) / Cs <= noise_t / sqrt(2), Cs = gain Cf
    set cs_min [expr {4 * $ktmax * (1 + 1 / $gain) / $noise_t ** 2}]
    set wu_now [dict get $np wu]
    set cu_now [net::mim $wu_now $wu_now]
    # the unit cap: the square MIM whose gain units make Cs_min, 0.5 um steps
    set wu $wu_now
    while {$gain * [net::mim $wu $wu] < $cs_min} { set wu [expr {$wu + 0.5}] }
    set cu [net::mim $wu $wu]
    set cf [expr {[dict get $np ncf] * $cu}]; set cs [expr {$gain * $cf}]
    dict set des caps [dict create wu $wu cs $cs cf $cf cs_min $cs_min wu_now $wu_now cs_now [expr {$gain * $cu_now}] gain $gain \
        ncs [dict get $np ncs] ncf [dict get $np ncf]]
    # ---- settling: tau, beta, GBW, g_s ----
    set tlim [expr {[limit settle_0p1pct_ns] * 1e-9}]
    set tau [expr {$tlim / [knob settle_margin] / log(1000.0)}]
    set fu [expr {1.0 / (2 * [stage::pi] * $tau)}]
    set wc [dict get $np wc]
    set cc [net::mim $wc $wc]
    lassign [stage::beta_ceff $cs $cf $cload $cc] beta ceff
    set gs_min [expr {2 * [stage::pi] * $ceff * $fu / (4 * $beta)}]
    dict set des settle [dict create tau $tau fu $fu beta $beta ceff $ceff gs_min $gs_min cc $cc wc $wc]
    # ---- input devices: L, W for IC at tt 27 C; Ip from the worst point ----
    # Ip in quarters of Iref, raised until the design's own loop UGF (the
    # series quad with its body effect and the gates' cap coupling, see
    # point) reaches fu at every one of the 45 points
    set lin [knob l_in]
    set ip $iref
    for {set it 0} {$it < 40} {incr it} {
        dict set des ip $ip
        _devices des $ip
        set umin 1e99; set at ""
        foreach pt $pts {
            lassign $pt c t v
            set u [dict get [point $des $c $t $v 0] lg_dm_ugf_khz]
            if {$u < $umin} { set umin $u; set at $pt }
        }
        if {$umin * 1e3 >= $fu} break
        set ip [expr {$ip + $iref / 4.0}]
    }
    dict set des ip_at $at
    dict set des ugf_min_khz $umin
    return $des
}

# the devices of the design for path current IP (sizes by inversion
# coefficient at tt 27 C, lengths and devices from the knobs)
proc proposal::_devices {desvar ip} {
    upvar 1 $desvar des
    set iref [dict get $des iref]
    set lin [knob l_in]
    set w1 [w_for nfet_01v8_lvt $lin $ip [knob ic_in_n]]
    set w4 [w_for pfet_01v8_lvt $lin $ip [knob ic_in_p]]
    set ifix [expr {[knob i_fix_frac] * $ip}]
    dict set des ifix $ifix
    set cu [dict get $des caps cf]
    # ---- every device: {dev w l} ----
    set lpm [knob l_pm]; set lnm [knob l_nm]; set lcas [knob l_cas]
    set ib [expr {[knob ib_frac] * $ip}]
    dict set des ib $ib
    set ifv [expr {$ip + $ib}]
    # outputs mirror the FVF devices 1:1 (Ip + Ib); the fixed sources and
    # CMFB sinks balance the CM
    set itop [expr {$ifv + $ifix}]
    dict set des itop $itop
    set pm [knob p_mirror]
    set wpa [w_for $pm $lpm $ifv [knob ic_fvf]]
    set wna [w_for nfet_01v8_lvt $lnm $ifv [knob ic_fvn]]
    set wpf [w_for $pm $lpm $ifix [knob ic_fvf]]
    set wnf [w_for nfet_01v8_lvt $lnm $ifix [knob ic_fvn]]
    set wpc [w_for pfet_01v8_lvt $lcas $itop [knob ic_cas]]
    set wnc [w_for nfet_01v8_lvt $lcas $itop [knob ic_cas]]
    set wfc [w_for pfet_01v8_lvt $lcas $ib [knob ic_cas]]
    set wfn [w_for nfet_01v8_lvt $lcas $ib [knob ic_cas]]
    set wbn [w_for nfet_01v8_lvt $lnm $ib [knob ic_bias]]
    set wbp [w_for pfet_01v8_lvt $lnm $ib [knob ic_bias]]
    # replica at Iref: the quad's density (M1r, M4r), the FVF's (MPAr, MNAr)
    set k [expr {$iref / $ip}]
    dict set des dev [dict create \
        M1 [list nfet_01v8_lvt $w1 $lin] M4 [list pfet_01v8_lvt $w4 $lin] \
        MPA [list $pm $wpa $lpm] MPAC [list pfet_01v8_lvt $wfc $lcas] MNIB [list nfet_01v8_lvt $wbn $lnm] \
        MNA [list nfet_01v8_lvt $wna $lnm] MNAC [list nfet_01v8_lvt $wfn $lcas] MPIB [list pfet_01v8_lvt $wbp $lnm] \
        MPO [list $pm $wpa $lpm] MNO [list nfet_01v8_lvt $wna $lnm] \
        MPF [list $pm $wpf $lpm] MNF [list nfet_01v8_lvt $wnf $lnm] \
        MPC [list pfet_01v8_lvt $wpc $lcas] MNC [list nfet_01v8_lvt $wnc $lcas] \
        M1R [list nfet_01v8_lvt [_r1 [expr {$w1 * $k}]] $lin] M4R [list pfet_01v8_lvt [_r1 [expr {$w4 * $k}]] $lin] \
        MPOR [list $pm [_r1 [expr {$wpa * $k}]] $lpm] \
        MRS [list nfet_01v8_lvt [w_for nfet_01v8_lvt $lnm $iref [knob ic_bias]] $lnm] \
        MR0 [list nfet_01v8_lvt [w_for nfet_01v8_lvt $lnm $iref [knob ic_bias]] $lnm]]
    # fingers of about the table's width (4 um): nf = W / 4 rounded, at least 1
    set devs [dict get $des dev]
    dict for {r d} $devs {
        lassign $d dv w len
        dict set devs $r [list $dv $w $len [expr {max(1, int(round($w / 4.0)))}]]
    }
    dict set des dev $devs
    # which devices are the OTA's (the 50 mV rule) and which the column bias's
    dict set des ota_devs {M1 M4 MPA MPAC MNIB MNA MNAC MPIB MPO MPF MPC MNC MNO MNF}
    # ---- shift caps: two units each; the gate's share of the coupling ----
    dict set des cshift [expr {2 * $cu}]
    # ---- switches (L 0.5 um: at 125 C a 0.15 um switch leaks): the
    # auto-zero TG between each output and its virtual ground sits at vco,
    # mid-rail; it closes the phi1b loop, so its R C_vg must stay under a
    # fifth of that loop's time constant at every point (sized in point)
    dict set des sw [dict create l 0.5 w [knob sw_w]]

}

# Figures of the design at one point. Nodes: the FVF mirrors hold x_t =
# VDD - VDSAT(MPA) - room and x_b = VDSAT(MNA) + room. The replica is one
# path scaled to Iref with the same FVF mirrors: M1r's gate on its FVF top
# node (so vbn = x_t and M1's VDS = VGS1), M4r's gate on node vgp, where its
# top mirror's copy (MPOR) meets the sink MRS at Iref: that loop sets vgp so
# that the replica path carries Iref at the very VDS of the main path. The
# p gates are refreshed to vgp = sa - VSG4; sa = x_t - VGS1; M4 takes the
# rest, sa - x_b.
proc proposal::point {des c t vdd {peak 1}} {
    variable root
    set p [net::params [file join $root bench sc_gain.spice] $vdd]
    set vco [dict get $p vco]
    set iref [dict get $des iref]; set ip [dict get $des ip]; set ib [dict get $des ib]
    set ifix [dict get $des ifix]; set itop [dict get $des itop]
    set ifv [expr {$ip + $ib}]
    set hm [expr {[knob headroom_mv] * 1e-3}]
    set room [expr {[knob room_mv] * 1e-3}]
    # ---- FVF mirrors ----
    set vsgpa [vgs $des MPA $c $t $ifv]
    set x_t [expr {$vdd - [f vdsat $des MPA $c $t $ifv] - $room}]
    set gpa [expr {$vdd - $vsgpa}]
    set vgsna [vgs $des MNA $c $t $ifv]
    set x_b [expr {[f vdsat $des MNA $c $t $ifv] + $room}]
    # FVF cascodes: gate at x_t - VSG(MPAC) (body: source x_t, bulk VDD)
    set vbpc [expr {$x_t - [vgs $des MPAC $c $t $ib [expr {$vdd - $x_t}]]}]
    set vbnc [expr {$x_b + [vgs $des MNAC $c $t $ib $x_b]}]
    # ---- quad ----
    # M1's bulk is its source (an isolated p-well in deep n-well): no body
    # effect, VGS1 at VSB = 0
    set vgs1 [vgs $des M1 $c $t $ip 0]
    set sa [expr {$x_t - $vgs1}]
    set vsg4 [vgs $des M4 $c $t $ip]
    set vbn $x_t
    set vgp [expr {$sa - $vsg4}]
    # ---- outputs at vco: cascodes on the FVF cascode biases ----
    set xp [expr {$vbpc + [vgs $des MPC $c $t $itop [expr {$vdd - $x_t}]]}]
    set yp [expr {$vbnc - [vgs $des MNC $c $t $itop $x_b]}]
    # ---- VDS - VDSAT of every device {role id vds} ----
    set ops [dict create \
        MPA [list $ifv [expr {$vdd - $x_t}]] MPAC [list $ib [expr {$x_t - $gpa}]] MNIB [list $ib $gpa] \
        MNA [list $ifv $x_b] MNAC [list $ib [expr {$vgsna - $x_b}]] MPIB [list $ib [expr {$vdd - $vgsna}]] \
        M1 [list $ip [expr {$x_t - $sa}]] M4 [list $ip [expr {$sa - $x_b}]] \
        MPO [list $ifv [expr {$vdd - $xp}]] MPF [list $ifix [expr {$vdd - $xp}]] MPC [list $itop [expr {$xp - $vco}]] \
        MNC [list $itop [expr {$vco - $yp}]] MNO [list $ifv $yp] MNF [list $ifix $yp] \
        M1R [list $iref [expr {$x_t - $sa}]] M4R [list $iref [expr {$sa - $x_b}]] \
        MPOR [list $iref [expr {$vdd - $vgp}]] MRS [list $iref $vgp] \
        MR0 [list $iref [vgs $des MR0 $c $t $iref]]]
    set margins [dict create]; set worst ""; set wm 1e9; set bworst ""; set bwm 1e9
    dict for {r op} $ops {
        lassign $op id vds
        set m [expr {(max($vds, 0.0) - [f vdsat $des $r $c $t $id]) * 1e3}]
        dict set margins $r [list $m $id $vds]
        if {$r in [dict get $des ota_devs]} {
            if {$m < $wm} { set wm $m; set worst $r }
        } elseif {$m < $bwm} { set bwm $m; set bworst $r }
    }
    # ---- windows ----
    # sa: between M4's floor (and the p-gate refresh over its sink) and M1's
    # ceiling (and the n-gate refresh under the replica's FVF top)
    set sa_hi [expr {$x_t - [f vdsat $des M1 $c $t $ip] - $hm}]
    set sa_lo [expr {max($x_b + [f vdsat $des M4 $c $t $ip], $vsg4 + [f vdsat $des MRS $c $t $iref]) + $hm}]
    set out_hi [expr {$xp - [f vdsat $des MPC $c $t $itop] - $hm}]
    set out_lo [expr {$yp + [f vdsat $des MNC $c $t $itop] + $hm}]
    # ---- supply current: reference and replica (two branches at Iref), the
    #      cascode bias branches (two at Ib), paths with their FVF loops,
    #      outputs ----
    set i_sup [expr {3 * $iref + 2 * $ib + 2 * ($ip + 2 * $ib) + 2 * $itop}]
    # ---- small signal ----
    set gm1 [f gm $des M1 $c $t $ip]; set gm4 [f gm $des M4 $c $t $ip]
    # each gate sees the virtual ground through its shift cap: the share
    # Cshift / (Cshift + Cgate) of the signal (n and p gates apart)
    set cpl_n [expr {[dict get $des cshift] / ([dict get $des cshift] + [_cgate $des M1 $c $t $ip])}]
    set cpl_p [expr {[dict get $des cshift] / ([dict get $des cshift] + [_cgate $des M4 $c $t $ip])}]
    set cpl [expr {($cpl_n + $cpl_p) / 2}]
    set gmb1 0.0
    set sum [expr {$gm1 + $gmb1 + $gm4}]
    set g_s [expr {$gm4 * ($gm1 * 0.5 * $cpl_n + ($gm1 + $gmb1) * 0.5 * $cpl_p) / $sum}]
    set ro [dict create]
    foreach {r id} [list MPO $ifv MPF $ifix MPC $itop MNC $itop MNO $ifv MNF $ifix] {
        dict set ro $r [expr {[f va $des $r $c $t $id] / $id}]
    }
    set r_top [stage::r_cascode [f gm $des MPC $c $t $itop] [dict get $ro MPC] [dict get $ro MPO] [dict get $ro MPF]]
    set r_bot [stage::r_cascode [f gm $des MNC $c $t $itop] [dict get $ro MNC] [dict get $ro MNO] [dict get $ro MNF]]
    set r_o [stage::par $r_top $r_bot]
    set caps [dict get $des caps]; set st [dict get $des settle]
    set cs [dict get $caps cs]; set cf [dict get $caps cf]
    set lp [stage::loop $g_s $r_o $cs $cf [dict get $des cload] [dict get $st cc]]
    dict with lp {}
    # auto-zero: no residue of the row before (the outputs are driven to the
    # virtual grounds by the OTA itself); the static error 1/T0 is left
    set gerr [expr {100.0 / (1 + $t0)}]
    # ---- noise: white; quad, FVF devices and their loop currents, outputs ----
    set s_quad [expr {2 * ([f sid $des M1 $c $t $ip] * ($gm4 / $sum) ** 2 \
        + [f sid $des M4 $c $t $ip] * (($gm1 + $gmb1) / $sum) ** 2) / (2 * $g_s) ** 2}]
    set s_iout 0.0
    foreach {r id} [list MPO $ifv MPA $ifv MNIB $ib MNO $ifv MNA $ifv MPIB $ib MPF $ifix MNF $ifix] {
        set s_iout [expr {$s_iout + 2 * [f sid $des $r $c $t $id]}]
    }
    set s_vid [expr {$s_quad + $s_iout / (16 * $g_s ** 2)}]
    set v_amp [stage::v_amp $s_vid $beta $ugf $cs $cf]
    # the auto-zero sample: unity feedback (through the coupling cpl) into
    # CL + Cs + Cf + the CMFB caps
    set c_az [expr {[dict get $des cload] + $cs + $cf + 2 * [dict get $st cc]}]
    set f_az [expr {$cpl * 4 * $g_s / (2 * [stage::pi] * $c_az)}]
    set v_az [expr {sqrt($s_vid * [stage::pi] / 2 * $f_az) * ($cs + $cf) / $cs}]
    set kt [dev::kt $t]
    set v_ktc [stage::v_ktc $kt $cs $cf]
    set noise [expr {sqrt($v_amp ** 2 + $v_az ** 2 + $v_ktc ** 2)}]
    # without auto-zero the shift caps' refresh kT/C stays on the gates:
    # per side sqrt(kT/C) on the n gate and on the p gate, referred / 2 each
    set v_sh [expr {sqrt(2 * 2 * $kt / [dict get $des cshift]) / 2 * ($cs + $cf) / $cs}]
    set noise_noaz [expr {sqrt($v_amp ** 2 + $v_sh ** 2 + $v_ktc ** 2)}]
    # ---- offset: Pelgrom without storage; with auto-zero what is left ----
    set v2 [expr {2 * (([f sigma_vgs $des M1 $c $t $ip] * $gm1 * $gm4 / $sum) ** 2 \
        + ([f sigma_vgs $des M4 $c $t $ip] * $gm4 * ($gm1 + $gmb1) / $sum) ** 2) / (2 * $g_s / $cpl) ** 2}]
    foreach {r id} [list MPO $ifv MPA $ifv MNIB $ib MNO $ifv MNA $ifv MPIB $ib MPF $ifix MNF $ifix] {
        set v2 [expr {$v2 + 2 * ([f sigma_i $des $r $c $t $id] * $id / (4 * $g_s)) ** 2}]
    }
    set vos [expr {sqrt($v2)}]
    set off_noaz [expr {$vos * ($cs + $cf) / $cs}]
    # auto-zero holds Vos / (1 + T_az) (T_az the phi1b loop gain); the
    # charge the opening S_az leaves on the virtual grounds is issue 8's
    set t_az [expr {$cpl * $a0}]
    # the auto-zero TG: R at vco (both devices, EKV triode, table body and
    # width effects) against the phi1b loop's time constant; its channel
    # charge mismatch when it opens stays on the virtual ground: sigma of
    # the difference of the two sides' charge, Cox W L sigma_VT per device
    set sw [dict get $des sw]
    set r_az [expr {1.0 / ([dev::gds0 nfet_01v8_lvt [dict get $sw w] [dict get $sw l] $c $t [expr {$vdd - $vco}] $vco] \
                          + [dev::gds0 pfet_01v8_lvt [dict get $sw w] [dict get $sw l] $c $t $vco [expr {$vdd - $vco}]])}]
    set c_vg [expr {$cs + $cf + 2 * [dict get $des cshift] * $cpl}]
    set az_ratio [expr {$r_az * $c_vg * 2 * [stage::pi] * $f_az}]
    set qd 0.0
    foreach d {nfet_01v8_lvt pfet_01v8_lvt} {
        set svt [lindex [dev::_svt_sb $d [dict get $sw w] [dict get $sw l] $c $t] 0]
        set qd [expr {$qd + 2 * ([dev::cox] * [dict get $sw w] * [dict get $sw l] * 1e-12 * $svt) ** 2}]
    }
    set off_q [expr {sqrt($qd) / $cs}]
    set off_az [expr {sqrt(($off_noaz / (1 + $t_az)) ** 2 + $off_q ** 2)}]
    # Cf's output plate goes to vco in reset through the same lvt TG: what
    # of the row before it leaves on Cf is exp(-tres / (R Cf))
    set tres [dict get $p tres]
    set cf_resid [expr {exp(-$tres / ($r_az * $cf))}]
    # the OTA's white noise power over its input quad's alone
    set excess [expr {$s_vid / $s_quad}]
    # ---- PSRR at 100 kHz, the CM path of the as-built model (the same SC
    #      CMFB and switches) with this design's CMFB sinks and load ----
    set psrr [asbuilt::psrr_cm $c $t $vdd [expr {2 * [f gm $des MNF $c $t $ifix]}] $ceff]
    # ---- peak class-A/B current ----
    set ipk [expr {$peak ? [_peak $des $c $t $vdd $x_t $x_b $vbn $vgp] : $ip}]
    return [dict create corner $c temp_c $t vdd_v $vdd \
        supply_current_ua [expr {$i_sup * 1e6}] \
        nodes [dict create x_t $x_t x_b $x_b sa $sa vbn $vbn vgp $vgp xp $xp yp $yp vbpc $vbpc vbnc $vbnc gpa $gpa vgsna $vgsna] \
        margins $margins worst_dev $worst worst_mv $wm bias_worst_dev $bworst bias_worst_mv $bwm \
        sa_window_mv [expr {($sa_hi - $sa_lo) * 1e3}] sa_pos_mv [expr {($sa - $sa_lo) * 1e3}] \
        out_lo_v $out_lo out_hi_v $out_hi cpl $cpl \
        g_s_us [expr {$g_s * 1e6}] a0_db [expr {20 * log10($a0)}] lg_dm_dc_db [expr {20 * log10($t0)}] \
        lg_dm_ugf_khz [expr {$ugf * 1e-3}] settle_0p1pct_ns [expr {$settle * 1e9}] gain_error_pct $gerr \
        noise_in_uvrms [expr {$noise * 1e6}] noise_amp_uvrms [expr {$v_amp * 1e6}] \
        noise_az_uvrms [expr {$v_az * 1e6}] noise_ktc_uvrms [expr {$v_ktc * 1e6}] \
        noise_noaz_uvrms [expr {$noise_noaz * 1e6}] noise_sh_uvrms [expr {$v_sh * 1e6}] \
        vos_ota_mv [expr {$vos * 1e3}] offset_noaz_mv [expr {$off_noaz * 1e3}] offset_sigma_mv [expr {$off_az * 1e3}] \
        offset_q_mv [expr {$off_q * 1e3}] cf_resid $cf_resid cf_tau_ns [expr {$r_az * $cf * 1e9}] noise_excess $excess \
        ip_need_ua [expr {$ip * 1e6 * [dict get $st fu] / $ugf}] r_az_kohm [expr {$r_az * 1e-3}] az_sw_ratio $az_ratio f_az_khz [expr {$f_az * 1e-3}] \
        ipeak_ua [expr {$ipk * 1e6}] ipeak_ratio [expr {$ipk / $ip}] psrr_100k_db $psrr]
}

proc proposal::_r1 {w} { return [expr {max(0.42, ceil($w * 10) / 10.0)}] }

# gate capacitance of a weak-inversion device: Cox W L (n - 1)/n plus the
# overlap, taken as a tenth of Cox W L
proc proposal::_cgate {des r c t id} {
    lassign [_d $des $r] d w l
    set n [dev::get $d $l $c $t n]
    set cox [dev::cox]
    return [expr {$cox * $w * $l * 1e-12 * (($n - 1) / $n + 0.1)}]
}

# path A's current with the n gate at VBN + vid/2 and the p gate at VGP - vid/2
# (M1's bulk on its source: no body effect)
proc proposal::path_i {des c t vbn vgp vd} {
    set ip [dict get $des ip]
    return [stage::solve_log [expr {$ip * 1e-3}] [expr {$ip * 1e4}] 50 [list apply {{des c t g1 g4 I} {
        set sa [expr {$g4 + [proposal::vgs $des M4 $c $t $I]}]
        expr {$g1 - $sa - [proposal::vgs $des M1 $c $t $I]}
    }} $des $c $t [expr {$vbn + $vd / 2}] [expr {$vgp - $vd / 2}]]]
}

# Peak current of path A for a large vid (Castello & Gray, section 3.1.1): the n gate rises by
# vid/2 and the p gate falls by vid/2 from the refreshed levels; the path
# current grows until M1 (drain at x_t, held by the FVF) or M4 (drain at
# x_b) leaves saturation. Returned: the largest current with both saturated.
proc proposal::_peak {des c t vdd x_t x_b vbn vgp} {
    set best [dict get $des ip]
    for {set k 1} {$k <= 60} {incr k} {
        set i [path_i $des $c $t $vbn $vgp [expr {$k * 0.01}]]
        set sa [expr {$vgp - $k * 0.005 + [vgs $des M4 $c $t $i]}]
        if {$x_t - $sa < [f vdsat $des M1 $c $t $i] || $sa - $x_b < [f vdsat $des M4 $c $t $i]} break
        set best $i
    }
    return $best
}
