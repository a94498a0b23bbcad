# asbuilt.tcl - hand analysis of the column as it is built today: the OTA of
# cells/ota.spice (Castello & Gray's cross-coupled stage with source-follower
# level shifters, Castello & Gray, "Low-Power Low-Voltage High Performance Switched-Capacitor Filter",
# section 3.1; fixed-bias cascodes) in the CDS
# bench of bench/sc_gain.spice (mid-rail transmission-gate reset of the
# outputs, virtual grounds reset to vic, no offset storage). Sizes and bench
# values are read from those files; device figures from the device table.
#
#   asbuilt::point CORNER T VDD  -> dict of every hand figure at that point
#
# Model (written out so that a reviewer can redo it on paper):
# - currents: mirrors scale by W/L, each side at its own VDS (the table's
#   VA); the paths' current Ip solves VGS1(Ip, VSB = sa) + VSG4(Ip) =
#   vic - gpa (path A: M1's gate at vic, M4's gate at gpa = lsa - VSG8,
#   lsa = vic - VGS5(Ils, VSB = lsa)); VDS of the pass before, five passes.
# - node voltages: diodes at their VGS; sources at gate - VGS with the
#   table's body effect; every device's VDS - VDSAT from those (a stack
#   short of room puts a device at VDS 0, in triode).
# - gain: the paths' transconductance g_s (M1's body, M5's follower gain)
#   into the cascoded outputs, the loop of stage.tcl.

if {[info commands asbuilt::point] ne ""} return
set _here_ab [file dirname [file normalize [info script]]]
source [file join $_here_ab ekv.tcl]
source [file join $_here_ab netlist.tcl]
source [file join $_here_ab stage.tcl]
unset _here_ab

namespace eval asbuilt {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable net        ;# OTA devices
    variable tg         ;# the bench's transmission gate devices
    variable need {XMB0 XMB1 XMB2 XMB3 XMB4 XMB5 XMB6 XM5 XM8 XMB7 XM6 XM7 XMB8
        XMPA XM1 XM4 XMNA XMPB XM2 XM3 XMNB XMPOP XMPFP XMPCP XMNCP XMNOP XMNFP
        XMPON XMPFN XMPCN XMNCN XMNON XMNFN}
}

proc asbuilt::load {{ota ""} {bench ""}} {
    variable net; variable tg; variable need; variable root
    if {$ota eq ""} { set ota [file join $root cells ota.spice] }
    if {$bench eq ""} { set bench [file join $root bench sc_gain.spice] }
    set net [net::devices $ota ota]
    foreach d $need {
        if {![dict exists $net $d]} {
            error "the as-built analysis knows the OTA with source-follower level shifters: $ota has no $d"
        }
    }
    set tg [net::devices [file join $root cells tg.spice] tg]
    variable benchfile $bench
}

# device figures by instance name
proc asbuilt::_a {inst} { variable net; set d [dict get $net $inst]; return [list [dict get $d dev] [dict get $d w] [dict get $d l] [dict get $d nf]] }
proc asbuilt::wl {inst} { lassign [_a $inst] - w l; return [expr {double($w) / $l}] }
proc asbuilt::ratio {a b} { return [expr {[wl $a] / [wl $b]}] }
proc asbuilt::vgs {inst c t id {vsb 0} {vds ""}} { lassign [_a $inst] d w l nf; return [dev::vgs $d $w $l $c $t $id $vsb $vds $nf] }
# a mirror's output current: W/L ratio, each side at its own VDS (VA)
proc asbuilt::mirror {out in i_in c t vds} {
    lassign [_a $out] d w l; lassign [_a $in] di wi li
    set i0 [expr {$i_in * [ratio $out $in]}]
    return [expr {$i0 * [dev::vds_factor $d $w $l $c $t $i0 [dict get $vds $out]] / [dev::vds_factor $di $wi $li $c $t $i_in [dict get $vds $in]]}]
}
proc asbuilt::f {what inst c t id} { lassign [_a $inst] d w l; return [dev::$what $d $w $l $c $t $id] }

# the source of INST (an nfet) carrying ID with its gate at VG:
# VS = VG - VGS(ID, VSB = VS, VDS)
proc asbuilt::source_of {inst c t id vg vds} {
    return [stage::fixpoint [expr {$vg - 0.4}] [list apply {{inst c t id vg vds x} {
        expr {$vg - [asbuilt::vgs $inst $c $t $id $x $vds]}
    }} $inst $c $t $id $vg $vds]]
}

proc asbuilt::point {c t vdd {vic_at ""} {full 1}} {
    variable net; variable tg; variable benchfile
    set p [net::params $benchfile $vdd]
    set iref [dict get $p iref]; set vic [dict get $p vic]; set vco [dict get $p vco]
    if {$vic_at ne ""} { set vic $vic_at }
    # The operating point by iteration: currents from the mirrors with the
    # VDS of the pass before (the table's VA), node voltages from the
    # currents; the fifth pass moves nothing by more than 0.1 mV.
    set vds [dict create]
    foreach inst [dict keys $net] { dict set vds $inst "" }
    for {set pass 0} {$pass < 5} {incr pass} {
        # ---- bias ----
        set v_ibias [vgs XMB0 $c $t $iref 0 [dict get $vds XMB0]]
        set i_b1 [mirror XMB1 XMB0 $iref $c $t $vds]
        set vbp [expr {$vdd - [vgs XMB2 $c $t $i_b1 0 [dict get $vds XMB2]]}]
        set i_b3 [mirror XMB3 XMB2 $i_b1 $c $t $vds]
        set vbnc [vgs XMB4 $c $t $i_b3 0 [dict get $vds XMB4]]
        set i_b5 [mirror XMB5 XMB0 $iref $c $t $vds]
        set vbpc [expr {$vdd - [vgs XMB6 $c $t $i_b5 0 [dict get $vds XMB6]]}]
        # ---- level shifters (batteries) ----
        set i_ls [mirror XMB7 XMB0 $iref $c $t $vds]
        set d5 [dict get $vds XM5]
        set lsa [source_of XM5 $c $t $i_ls $vic $d5]
        set gpa [expr {$lsa - [vgs XM8 $c $t $i_ls 0 [dict get $vds XM8]]}]
        # ---- paths: VGS1(Ip, sa, VDS1) + VSG4(Ip, VSD4) = vic - gpa ----
        set drive [expr {$vic - $gpa}]
        set d1 [dict get $vds XM1]; set d4 [dict get $vds XM4]
        set ip [stage::solve_log 1e-12 1e-3 45 [list apply {{c t vic drive d1 d4 I} {
            set sa [asbuilt::source_of XM1 $c $t $I $vic $d1]
            expr {$drive - ($vic - $sa) - [asbuilt::vgs XM4 $c $t $I 0 $d4]}
        }} $c $t $vic $drive $d1 $d4]]
        set sa [source_of XM1 $c $t $ip $vic $d1]
        set pda [expr {$vdd - [vgs XMPA $c $t $ip 0 [dict get $vds XMPA]]}]
        set nda [vgs XMNA $c $t $ip 0 [dict get $vds XMNA]]
        # ---- outputs (at vco, the reset level) ----
        set i_fix [mirror XMPFP XMB2 $i_b1 $c $t $vds]
        set i_pop [mirror XMPOP XMPA $ip $c $t $vds]
        set i_top [expr {$i_pop + $i_fix}]
        set i_mir [mirror XMNOP XMNB $ip $c $t $vds]
        set i_cm [expr {$i_top - $i_mir}]
        set dpc [dict get $vds XMPCP]; set dnc [dict get $vds XMNCP]
        # the pfet cascode's source: xp = vbpc + VSG(VBS = VDD - xp)
        set xp [stage::fixpoint [expr {$vbpc + 0.4}] [list apply {{c t vdd vbpc id vds x} {
            expr {$vbpc + [asbuilt::vgs XMPCP $c $t $id [expr {$vdd - $x}] $vds]}
        }} $c $t $vdd $vbpc $i_top $dpc]]
        set yp [source_of XMNCP $c $t $i_top $vbnc $dnc]
        set vcmfb [expr {$i_cm > 0 ? [vgs XMNFP $c $t $i_cm 0 [dict get $vds XMNFP]] : 0.0}]
        # the VDS of every device for the next pass (both halves alike)
        foreach {a b v} [list XMB0 - $v_ibias XMB1 - $vbp XMB2 - [expr {$vdd - $vbp}] XMB3 - [expr {$vdd - $vbnc}] \
                XMB4 - $vbnc XMB5 - $vbpc XMB6 - [expr {$vdd - $vbpc}] XM5 XM6 [expr {$vdd - $lsa}] \
                XM8 XM7 [expr {$lsa - $gpa}] XMB7 XMB8 $gpa XMPA XMPB [expr {$vdd - $pda}] XM1 XM2 [expr {$pda - $sa}] \
                XM4 XM3 [expr {$sa - $nda}] XMNA XMNB $nda XMPOP XMPON [expr {$vdd - $xp}] XMPFP XMPFN [expr {$vdd - $xp}] \
                XMPCP XMPCN [expr {$xp - $vco}] XMNCP XMNCN [expr {$vco - $yp}] XMNOP XMNON $yp XMNFP XMNFN $yp] {
            dict set vds $a $v
            if {$b ne "-"} { dict set vds $b $v }
        }
    }
    # ---- VDS - VDSAT of every device ----
    set ids [dict create XMB0 $iref XMB1 $i_b1 XMB2 $i_b1 XMB3 $i_b3 XMB4 $i_b3 XMB5 $i_b5 XMB6 $i_b5 \
        XM5 $i_ls XM6 $i_ls XM8 $i_ls XM7 $i_ls XMB7 $i_ls XMB8 $i_ls \
        XMPA $ip XMPB $ip XM1 $ip XM2 $ip XM4 $ip XM3 $ip XMNA $ip XMNB $ip \
        XMPOP $i_pop XMPON $i_pop XMPFP $i_fix XMPFN $i_fix XMPCP $i_top XMPCN $i_top \
        XMNCP $i_top XMNCN $i_top XMNOP $i_mir XMNON $i_mir XMNFP $i_cm XMNFN $i_cm]
    set ops [dict create]
    dict for {inst id} $ids { dict set ops $inst [list $id [dict get $vds $inst]] }
    set margins [dict create]
    set worst ""; set wm 1e9
    dict for {inst op} $ops {
        lassign $op id vds
        set vdsat [f vdsat $inst $c $t $id]
        # a stack short of room puts a device in triode: 0 <= VDS < VDSAT; a
        # hand VDS under 0 says how short the stack is, the device sits near 0
        set m [expr {(max($vds, 0.0) - $vdsat) * 1e3}]
        set short [expr {min($vds, 0.0) * 1e3}]
        dict set margins $inst [list $m $id $vds $vdsat $short]
        if {$m < $wm} { set wm $m; set worst $inst }
    }
    if {!$full} { return [dict create worst_mv $wm worst_dev $worst] }
    # ---- supply current: reference, bias branches, batteries, paths, outputs ----
    set i_sup [expr {$iref + $i_b1 + $i_b3 + $i_b5 + 2 * $i_ls + 2 * $ip + 2 * $i_top}]
    # ---- small signal of the amplify phase ----
    # path A's current per vid: M1's gate moves +vid/2, M4's gate (gpa) -k vid/2
    # with k the level shifter's follower gain gm5/(gm5 + gmb5); M1's source
    # sa moves, so its body counts (gmb = gm dVT/dVSB, the table's body points)
    set gm1 [f gm XM1 $c $t $ip]; set gm4 [f gm XM4 $c $t $ip]
    set gmb1 [expr {$gm1 * [dev::body_slope nfet_01v8_lvt [lindex [_a XM1] 2] $c $t $sa]}]
    set gm5 [f gm XM5 $c $t $i_ls]
    set gmb5 [expr {$gm5 * [dev::body_slope nfet_01v8_lvt [lindex [_a XM5] 2] $c $t $lsa]}]
    set k_ls [expr {$gm5 / ($gm5 + $gmb5)}]
    set g_s [expr {$gm4 * ($gm1 * 0.5 + ($gm1 + $gmb1) * 0.5 * $k_ls) / ($gm1 + $gmb1 + $gm4)}]
    set ro [dict create]
    foreach {inst id} [list XMPOP $i_pop XMPFP $i_fix XMPCP $i_top XMNCP $i_top XMNOP $i_mir XMNFP $i_cm] {
        dict set ro $inst [expr {[f va $inst $c $t $id] / $id}]
    }
    set r_top [stage::r_cascode [f gm XMPCP $c $t $i_top] [dict get $ro XMPCP] [dict get $ro XMPOP] [dict get $ro XMPFP]]
    set r_bot [stage::r_cascode [f gm XMNCP $c $t $i_top] [dict get $ro XMNCP] [dict get $ro XMNOP] [dict get $ro XMNFP]]
    set r_o [stage::par $r_top $r_bot]
    # caps of the bench: Cs = ncs units, Cf = ncf units, CMFB caps
    set np [net::column_caps]
    set cu [net::mim [dict get $np wu] [dict get $np wu]]
    set cs [expr {[dict get $np ncs] * $cu}]; set cf [expr {[dict get $np ncf] * $cu}]
    set cc [net::mim [dict get $np wc] [dict get $np wc]]
    set cload [dict get $p cload]
    set lp [stage::loop $g_s $r_o $cs $cf $cload $cc]
    dict with lp {}
    set c_eff $ceff
    set twin [dict get $p twin]
    set settled [expr {$settle < $twin}]
    if {!$settled} { set settle $twin }
    # ---- periodic operation: the output reset switch (TG to vco) ----
    set tres [dict get $p tres]
    set r_sw [_tg_r $c $t $vdd $vco]
    set r_rst [stage::par $r_sw $r_o]
    set c_rst [expr {$cload + $cf + $cc}]
    set tau_sw [expr {$r_rst * $c_rst}]
    # each output relaxes from vco +- vod/2 through the TG, whose conductance
    # depends on the voltage: C dv/dt = -g(v) (v - vco), integrated over tres
    set vod0 [expr {[dict get $np ncs] / double([dict get $np ncf]) * [dict get $p dvin]}]
    set resid [expr {[_relax $c $t $vdd $vco $vod0 $c_rst $tres] / $vod0}]
    # each row keeps resid of the one before: alternating steps read the
    # gain 4/(1+r), a steady step 4/(1-r); the row is the worse history
    set gerr_resid [expr {$resid / (1 + $resid)}]
    set gerr_static [expr {1.0 / (1 + $t0)}]
    set gerr_alt [expr {(1 - (1 - $gerr_static) / (1 + $resid)) * 100}]
    set gerr_steady [expr {abs((1 - $gerr_static) / (1 - min($resid, 0.999)) - 1) * 100}]
    set gerr [expr {max($gerr_alt, $gerr_steady)}]
    # ---- noise ----
    set noise [_noise $c $t $ip $i_ls $i_top $i_fix $i_mir $i_cm $g_s $gm1 $gm4 \
        $beta $ugf $cs $cf $c_rst $r_rst $gmb1 $gmb5]
    # the noise bench refers by the gain the stage runs at (its alternating
    # history), not by Cs/Cf: 4 (1 - 1/T0) / (1 + r) by hand
    set to_run [expr {(1 + $resid) / (1 - $gerr_static)}]
    # (the switches' kT/C stays the formula's, sqrt(2 kT (Cs + Cf)) / Cs)
    foreach k {noise_in_uvrms noise_ota_in_uvrms noise_rst_in_uvrms} {
        dict set noise $k [expr {[dict get $noise $k] * $to_run}]
    }
    # ---- offset ----
    set off [_offset $c $t $ip $i_ls $i_top $i_fix $i_mir $i_cm $g_s $r_rst $resid $p $gm1 $gm4 $gmb1 $gmb5]
    # ---- PSRR ----
    set psrr [_psrr $c $t $vdd $i_cm $c_eff]
    return [dict create corner $c temp_c $t vdd_v $vdd \
        supply_current_ua [expr {$i_sup * 1e6}] ip_ua [expr {$ip * 1e6}] i_ls_ua [expr {$i_ls * 1e6}] \
        i_top_ua [expr {$i_top * 1e6}] i_cm_ua [expr {$i_cm * 1e6}] \
        nodes [dict create vibias $v_ibias vbp $vbp vbnc $vbnc vbpc $vbpc lsa $lsa gpa $gpa sa $sa pda $pda nda $nda xp $xp yp $yp vcmfb $vcmfb] \
        margins $margins worst_dev $worst worst_mv $wm \
        gm1_us [expr {$gm1 * 1e6}] gm4_us [expr {$gm4 * 1e6}] g_s_us [expr {$g_s * 1e6}] \
        ro_mohm [expr {$r_o * 1e-6}] a0_db [expr {20 * log10($a0)}] lg_dm_dc_db [expr {20 * log10($t0)}] \
        beta $beta c_eff_pf [expr {$c_eff * 1e12}] lg_dm_ugf_khz [expr {$ugf * 1e-3}] \
        settle_0p1pct_ns [expr {$settle * 1e9}] settled $settled \
        r_sw_mohm [expr {$r_sw * 1e-6}] tau_sw_ns [expr {$tau_sw * 1e9}] resid $resid tres_s $tres \
        gain_error_pct $gerr gerr_static_pct [expr {$gerr_static * 100}] \
        {*}$noise {*}$off {*}$psrr]
}


# the bench's TG (nfet_01v8 + pfet_01v8, gates at VDD and 0) at node voltage
# v, both plates at v: channel resistance at VDS = 0
proc asbuilt::_tg_r {c t vdd v} {
    variable tg
    set g 0.0
    dict for {inst d} $tg {
        set dv [dict get $d dev]
        # nfet: gate at VDD, bulk at 0; pfet: gate at 0, bulk at VDD
        set vgs [expr {[string match n* $dv] ? $vdd - $v : $v}]
        set vsb [expr {[string match n* $dv] ? $v : $vdd - $v}]
        set g [expr {$g + [dev::gds0 $dv [dict get $d w] [dict get $d l] $c $t $vgs $vsb [dict get $d nf]]}]
    }
    return [expr {1.0 / $g}]
}

# The differential output left after T of reset: each output relaxes from
# vco +- vod0/2 through its TG, whose conductance g(v) depends on the
# voltage (weak inversion at mid-rail): C dv/dt = -g(vco + v) v (RK2, 400
# steps). The CMFB's pull on the common mode is left out.
proc asbuilt::_relax {c t vdd vco vod0 cap tt} {
    set nst 400; set h [expr {$tt / $nst}]
    set out 0.0
    foreach d0 [list [expr {$vod0 / 2}] [expr {-$vod0 / 2}]] {
        set d $d0
        for {set i 0} {$i < $nst} {incr i} {
            set k1 [expr {-$d / ([_tg_r $c $t $vdd [expr {$vco + $d}]] * $cap)}]
            set dm [expr {$d + $h / 2 * $k1}]
            set d [expr {$d + $h * -$dm / ([_tg_r $c $t $vdd [expr {$vco + $dm}]] * $cap)}]
        }
        set out [expr {$out + abs($d)}]
    }
    return $out
}

# White noise (thermal, 4kT n gamma gm per device; the 1/f part is left out,
# see docs/design.md). Referred to the OTA's differential input vid:
#  - quad M1..M4: a device's drain noise moves its path by gm_other/(gm1+gm4)
#    of it; referred: S/(4 gm^2) each (Castello & Gray, section 3.2.1: power / 4);
#  - level shifters: M5, M8 move gpa by i/gm; the sink MB7 by i (1/gm5 + 1/gm8);
#    referred: / 2 in voltage;
#  - output devices: a current at one output is vid = i / (4 g_s);
#    the diodes XMPA/XMNB are mirrored 1:1 into the outputs.
# Amplify phase: vod = vid / beta below the loop's UGF, single pole:
#   vod^2 = S_vid / beta^2 * pi/2 * UGF; referred to the CDS input / (Cs/Cf).
# Reset phase, charge frozen on the virtual grounds: switch kT/C,
#   sqrt(2 kT (Cs + Cf)) / Cs, plus the outputs' noise held through the
#   output switch (R = Rsw || Ro into c_rst): the OTA's output current noise
#   S_Iod R / (4 C) + the switch's own 2 kT / C, times Cf / Cs.
proc asbuilt::_noise {c t ip i_ls i_top i_fix i_mir i_cm g_s gm1 gm4 beta ugf cs cf c_rst r_rst gmb1 gmb5} {
    set kt [dev::kt $t]
    # a path's current moves by a quad device's noise current times the
    # other device's share; a gpa move dv moves it by gm4 (gm1 + gmb1)/sum dv;
    # referred to vid: / (2 g_s) per path
    set sum [expr {$gm1 + $gmb1 + $gm4}]
    set s_quad [expr {2 * ([f sid XM1 $c $t $ip] * ($gm4 / $sum) ** 2 + [f sid XM4 $c $t $ip] * (($gm1 + $gmb1) / $sum) ** 2) / (4 * $g_s ** 2)}]
    set g_gpa [expr {$gm4 * ($gm1 + $gmb1) / $sum}]
    set gm5 [expr {[f gm XM5 $c $t $i_ls] + $gmb5}]; set gm8 [f gm XM8 $c $t $i_ls]
    set s_ls 0.0
    foreach side {{XM5 XM8 XMB7} {XM6 XM7 XMB8}} {
        lassign $side m5 m8 mb
        set s_ls [expr {$s_ls + ([f sid $m5 $c $t $i_ls] / $gm5 ** 2 + [f sid $m8 $c $t $i_ls] / $gm8 ** 2 \
            + [f sid $mb $c $t $i_ls] * (1 / $gm5 + 1 / $gm8) ** 2) * $g_gpa ** 2 / (4 * $g_s ** 2)}]
    }
    set s_iout 0.0
    foreach {inst id} [list XMPOP [expr {$i_top - $i_fix}] XMPA $ip XMNOP $i_mir XMNB $ip XMPFP $i_fix XMNFP $i_cm] {
        set s_iout [expr {$s_iout + 2 * [f sid $inst $c $t $id]}]
    }
    set s_out [expr {$s_iout / (16 * $g_s ** 2)}]
    set s_vid [expr {$s_quad + $s_ls + $s_out}]
    set v_amp [stage::v_amp $s_vid $beta $ugf $cs $cf]
    set v_ktc [stage::v_ktc $kt $cs $cf]
    set s_iod [expr {$s_vid * (4 * $g_s) ** 2}]
    set vod_rst2 [expr {$s_iod * $r_rst / (4 * $c_rst) + 2 * $kt / $c_rst}]
    set v_rst [expr {sqrt($v_ktc ** 2 + $vod_rst2 * ($cf / $cs) ** 2)}]
    return [dict create noise_in_uvrms [expr {sqrt($v_amp ** 2 + $v_rst ** 2) * 1e6}] \
        noise_ota_in_uvrms [expr {$v_amp * 1e6}] noise_ktc_in_uvrms [expr {$v_ktc * 1e6}] \
        noise_rst_in_uvrms [expr {$v_rst * 1e6}] \
        noise_ls_share_pct [expr {100 * $s_ls / $s_vid}] noise_quad_share_pct [expr {100 * $s_quad / $s_vid}] \
        noise_out_share_pct [expr {100 * $s_out / $s_vid}] \
        en_vid_nv [expr {sqrt($s_vid) * 1e9}]]
}

# Offset (Pelgrom, table figures): referred to vid like the noise, each
# device's own sigma (VGS for the quad and level shifters, current for the
# mirrors and sources; the mirror's two devices each count). No offset
# storage: the CDS output holds (Cs + Cf)/Cf Vos from the amplify phase plus
# what the reset leaves: the OTA's offset current into the output switch,
# A_rst Vos with A_rst = 4 g_s R_rst, relaxed by the residue r each row;
# the bench runs ncyc_off rows and refers by the row's gain 4/(1+r).
proc asbuilt::_offset {c t ip i_ls i_top i_fix i_mir i_cm g_s r_rst resid p gm1 gm4 gmb1 gmb5} {
    # a VT step dV of a quad device moves its path by gm_dev dV times the
    # other's share; of a level-shifter device, gpa by dV (M5: gm5/(gm5+gmb5));
    # each referred to vid by / (2 g_s)
    set sum [expr {$gm1 + $gmb1 + $gm4}]
    set g_gpa [expr {$gm4 * ($gm1 + $gmb1) / $sum}]
    set v2 [expr {2 * (([f sigma_vgs XM1 $c $t $ip] * $gm1 * $gm4 / $sum) ** 2 \
        + ([f sigma_vgs XM4 $c $t $ip] * $gm4 * ($gm1 + $gmb1) / $sum) ** 2) / (2 * $g_s) ** 2}]
    set gm5 [expr {[f gm XM5 $c $t $i_ls] + $gmb5}]; set gm8 [f gm XM8 $c $t $i_ls]
    set k5 [expr {[f gm XM5 $c $t $i_ls] / $gm5}]
    foreach side {{XM5 XM8 XMB7} {XM6 XM7 XMB8}} {
        lassign $side m5 m8 mb
        set v2 [expr {$v2 + (([f sigma_vgs $m5 $c $t $i_ls] * $k5) ** 2 + [f sigma_vgs $m8 $c $t $i_ls] ** 2 \
            + ([f sigma_i $mb $c $t $i_ls] * $i_ls * (1 / $gm5 + 1 / $gm8)) ** 2) * ($g_gpa / (2 * $g_s)) ** 2}]
    }
    foreach {inst id} [list XMPOP [expr {$i_top - $i_fix}] XMPA $ip XMNOP $i_mir XMNB $ip XMPFP $i_fix XMNFP $i_cm \
                          XMPON [expr {$i_top - $i_fix}] XMPB $ip XMNON $i_mir XMNA $ip XMPFN $i_fix XMNFN $i_cm] {
        set v2 [expr {$v2 + ([f sigma_i $inst $c $t $id] * $id / (4 * $g_s)) ** 2}]
    }
    set vos [expr {sqrt($v2)}]
    set a_rst [expr {4 * $g_s * $r_rst}]
    # the Monte Carlo sample's no-step run: nrow_mc rows
    set n [dict get $p nrow_mc]
    set acc 0.0
    for {set k 0} {$k < $n} {incr k} { set acc [expr {$acc + $resid ** $k}] }
    set out [expr {(5 + $a_rst * (1 - $resid)) * $acc}]
    set factor [expr {$out * (1 + $resid) / 4.0}]
    return [dict create vos_ota_mv [expr {$vos * 1e3}] a_rst $a_rst offset_factor $factor \
        offset_sigma_mv [expr {$vos * $factor * 1e3}] offset_stored_mv [expr {$vos * 1.25e3}]]
}

# PSRR at 100 kHz, the common-mode figure: the ripple reaches the output
# common mode through the phi2 switches of the CMFB (their gates are at the
# clock high level, which ripples), by the charge their channels couple into
# the CMFB node: dv = dVDD Cch / C_node, Cch = Cox W L / 2 per device side;
# the CMFB sinks turn it into a CM current gm_cm dv, the CM loop holds the
# output CM at dv gm_cm / (gm_cm + j w C). Referred by the differential gain.
proc asbuilt::_psrr {c t vdd i_cm c_eff} {
    set gm_cm [expr {2 * [f gm XMNFP $c $t $i_cm]}]
    set db [psrr_cm $c $t $vdd $gm_cm $c_eff]
    return [dict create psrr_cm_db $db psrr_100k_db $db]
}
# The CM model for any OTA in the bench's SC network: GM_CM the CMFB sinks'
# transconductance (both), C_EFF the load per output
proc asbuilt::psrr_cm {c t vdd gm_cm c_eff} {
    variable tg; variable benchfile
    set p [net::params $benchfile $vdd]
    set cch 0.0
    dict for {inst d} $tg {
        if {[string match n* [dict get $d dev]]} {
            set cch [expr {$cch + [dev::cox] * [dict get $d w] * [dict get $d l] * 1e-12 / 2}]
        }
    }
    set cc [net::mim [dict get [net::column_caps] wc] [dict get [net::column_caps] wc]]
    # the CMFB node in phi2: C1, C2, C1a, C2a; two phi2 switch channels on it
    set c_node [expr {4 * $cc}]
    set dv [expr {2 * $cch / $c_node}]
    set w [expr {2 * acos(-1) * [dict get [net::params $benchfile $vdd] frel]}]
    set vcm [expr {$dv * $gm_cm / hypot($gm_cm, $w * 2 * $c_eff)}]
    set np [net::column_caps]
    set gain [expr {double([dict get $np ncs]) / [dict get $np ncf]}]
    return [expr {20 * log10($gain / $vcm)}]
}


# The input common-mode window at a point: the ranges of vic (20 mV steps
# from VDD - 0.6 V to VDD) over which every device keeps 0 and MIN mV of
# VDS - VDSAT. Returns {{lo hi} {lo hi}}, {} for a window that is empty.
proc asbuilt::vic_window {c t vdd min} {
    set w0 {}; set w1 {}
    for {set k 0} {$k <= 30} {incr k} {
        set v [expr {$vdd - 0.6 + $k * 0.02}]
        set m [dict get [point $c $t $vdd $v 0] worst_mv]
        if {$m >= 0} { set w0 [expr {[llength $w0] ? [list [lindex $w0 0] $v] : [list $v $v]}] }
        if {$m >= $min} { set w1 [expr {[llength $w1] ? [list [lindex $w1 0] $v] : [list $v $v]}] }
    }
    return [list $w0 $w1]
}
