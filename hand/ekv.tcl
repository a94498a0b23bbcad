# ekv.tcl - the device table (hand/device_table.tcl, made by `make devices`)
# and the EKV relations the hand analysis sizes with. No simulation here.
#
#   dev::load ?FILE?                      read the table
#   dev::ic DEV W L CORNER T ID           inversion coefficient Id / (Isq W/L)
#   dev::vgs DEV W L CORNER T ID ?VSB?    |VGS| at that current (body effect
#                                         (n - 1) VSB, EKV)
#   dev::gm / dev::vdsat / dev::va        at that current
#   dev::gds0 DEV W L CORNER T VGB VSB    channel conductance at VDS = 0 (a
#                                         switch), EKV, from VT, n, Isq
#   dev::sigma_vgs DEV W L CORNER T ID    one device's VGS sigma (VT and beta)
#   dev::sigma_i DEV W L CORNER T ID      one device's relative current sigma
#   dev::ut T                             kT/q
# Magnitudes throughout: for a pfet VGS means VSG, VSB means VBS.

if {[info commands dev::load] ne ""} return

namespace eval dev {
    variable tab         ;# {dev L corner temp} -> dict of the dev line
    variable mm          ;# {dev L corner temp} -> dict of the mm line
    variable file ""
    # the committed table beside this file
    variable deffile [file join [file dirname [file normalize [info script]]] device_table.tcl]
    variable k_b 1.380649e-23
    variable q_e 1.602176634e-19
}

proc dev::ut {t} { variable k_b; variable q_e; return [expr {$k_b * ($t + 273.15) / $q_e}] }
proc dev::kt {t} { variable k_b; return [expr {$k_b * ($t + 273.15)}] }

proc dev::load {{f ""}} {
    variable tab; variable mm; variable file; variable deffile
    if {$f eq ""} { set f $deffile }
    if {![file readable $f]} { error "no device table $f: run `make devices`" }
    array unset tab; array unset mm
    set i [interp create -safe]
    $i alias dev dev::_dev
    $i alias mm dev::_mm
    set fh [open $f]; set s [read $fh]; close $fh
    $i eval $s
    interp delete $i
    set file $f
    if {![array size tab]} { error "device table $f has no dev line" }
    variable vds_char; variable wdev
    if {![regexp {\|VDS\| = ([0-9.]+) V} $s -> vds_char]} { error "device table $f: its header does not say |VDS| = X V" }
    if {![regexp {Devices: W = ([0-9.]+) um} $s -> wdev]} { error "device table $f: its header does not say W = X um" }
    return [array size tab]
}
proc dev::_key {d l c t} { return [list $d [expr {double($l)}] $c [expr {double($t)}]] }
proc dev::_dev {d l c t body} {
    variable tab
    foreach k {vt_v n isq_na ic vgs_v gmid_pv vdsat_v va_v} {
        if {![dict exists $body $k]} { error "device table: dev $d L=$l $c ${t}C has no $k" }
    }
    set tab([_key $d $l $c $t]) $body
}
proc dev::_mm {d l c t body} { variable mm; set mm([_key $d $l $c $t]) $body }

# the table's record of a device class; a missing one is an error that
# says what to do, never a guess from a neighbour
proc dev::rec {d l c t} {
    variable tab; variable file
    set k [_key $d $l $c $t]
    if {![info exists tab($k)]} {
        error "device table [file tail $file] has no $d L=$l um at $c ${t} C (add the L to hand/devices.spice and run make devices)"
    }
    return $tab($k)
}
proc dev::get {d l c t key} { return [dict get [rec $d $l $c $t] $key] }
proc dev::pelgrom {d l c t} {
    variable mm; variable file
    set k [_key $d $l $c $t]
    if {![info exists mm($k)]} { error "device table [file tail $file] has no mismatch (mm) line for $d L=$l um at $c ${t} C" }
    return $mm($k)
}

# EKV: IC = F(v), v = (VP - VS) / UT; F(v) = ln^2(1 + e^(v/2))
proc dev::F {v} {
    set x [expr {$v / 2.0}]
    if {$x > 40} { return [expr {$x * $x}] }
    set l [expr {log(1.0 + exp($x))}]
    return [expr {$l * $l}]
}
proc dev::Finv {ic} {
    set s [expr {sqrt($ic)}]
    if {$s > 40} { return [expr {2.0 * $s}] }
    return [expr {2.0 * log(exp($s) - 1.0)}]
}

proc dev::ic {d w l c t id} {
    set isq [expr {[get $d $l $c $t isq_na] * 1e-9}]
    return [expr {abs($id) / ($isq * $w / $l)}]
}

# a table list at IC, interpolated in log IC; outside the grid: the end value
proc dev::_interp {rec key ic} {
    set xs [dict get $rec ic]; set ys [dict get $rec $key]
    if {$ic <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$ic >= [lindex $xs end]} { return [lindex $ys end] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$ic <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
            set f [expr {log($ic / $x0) / log($x1 / $x0)}]
            return [expr {$y0 + $f * ($y1 - $y0)}]
        }
    }
}

# The table's devices are characterised at |VDS| = vds_char (its header
# says so). At another VDS a saturated device carries
# Id(VDS) = Id(vds_char) (1 + (VDS - vds_char)/VA): DIBL and channel-length
# modulation as the table's own Early voltage.
proc dev::vds_factor {d w l c t id vds} {
    variable vds_char
    if {$vds eq ""} { return 1.0 }
    set va [_interp [rec $d $l $c $t] va_v [ic $d $w $l $c $t $id]]
    return [expr {max(0.2, 1.0 + ($vds - $vds_char) / $va)}]
}

# |VGS| at |Id| (and |VDS|, "" = the table's): the table inside its IC
# grid, EKV outside it (weak inversion below: n UT ln; strong above: n UT
# Finv), plus the body effect of VSB (dev::dvt_body)
proc dev::vgs {d w l c t id {vsb 0} {vds ""} {nf 1}} {
    set r [rec $d $l $c $t]
    set id [expr {abs($id) / [vds_factor $d $w $l $c $t $id $vds]}]
    set ic [ic $d $w $l $c $t $id]
    set n [dict get $r n]; set ut [ut $t]
    set xs [dict get $r ic]; set ys [dict get $r vgs_v]
    if {$ic < [lindex $xs 0]} {
        set v [expr {[lindex $ys 0] + $n * $ut * ([Finv $ic] - [Finv [lindex $xs 0]])}]
    } elseif {$ic > [lindex $xs end]} {
        set v [expr {[lindex $ys end] + $n * $ut * ([Finv $ic] - [Finv [lindex $xs end]])}]
    } else {
        set v [_interp $r vgs_v $ic]
    }
    return [expr {$v + [dvt_body $d $l $c $t $vsb] + [dvt_width $d $l $c $t [expr {double($w) / $nf}]]}]
}

# VGS shift of one finger of width WF against the table's finger (wdev):
# the table's vt_w_v at its w_v points (the model steps at its width bins:
# points on both sides of wdev), interpolated in ln W, flat beyond them
proc dev::dvt_width {d l c t wf} {
    variable wdev
    set r [rec $d $l $c $t]
    if {![dict exists $r w_v]} { error "device table: $d L=$l $c ${t}C has no width points (w_v, vt_w_v): make devices" }
    set vt0 [dict get $r vt_v]
    set pts [list [list $wdev 0.0]]
    foreach w [dict get $r w_v] v [dict get $r vt_w_v] { lappend pts [list $w [expr {$v - $vt0}]] }
    set pts [lsort -real -index 0 $pts]
    if {$wf <= [lindex $pts 0 0]} { return [lindex $pts 0 1] }
    if {$wf >= [lindex $pts end 0]} { return [lindex $pts end 1] }
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a xa ya; lassign $b xb yb
        if {$wf <= $xb} { return [expr {$ya + log($wf / $xa) / log($xb / $xa) * ($yb - $ya)}] }
    }
}

# VT shift with VSB: the table's VT at VSB = 0 and at its vsb_v points
# (vt_vsb_v), interpolated linearly, extrapolated from the last two
proc dev::dvt_body {d l c t vsb} {
    if {$vsb == 0} { return 0.0 }
    set r [rec $d $l $c $t]
    if {![dict exists $r vsb_v]} { error "device table: $d L=$l $c ${t}C has no body-effect points (vsb_v, vt_vsb_v): make devices" }
    set xs [concat 0.0 [dict get $r vsb_v]]
    set ys [concat [dict get $r vt_v] [dict get $r vt_vsb_v]]
    set vt0 [dict get $r vt_v]
    set k [expr {[llength $xs] - 1}]
    for {set i 1} {$i < [llength $xs]} {incr i} { if {$vsb <= [lindex $xs $i]} { set k $i; break } }
    set x0 [lindex $xs [expr {$k - 1}]]; set x1 [lindex $xs $k]
    set y0 [lindex $ys [expr {$k - 1}]]; set y1 [lindex $ys $k]
    return [expr {$y0 + ($vsb - $x0) * ($y1 - $y0) / ($x1 - $x0) - $vt0}]
}
proc dev::gmid {d w l c t id} {
    set r [rec $d $l $c $t]
    set ic [ic $d $w $l $c $t $id]
    set xs [dict get $r ic]
    if {$ic > [lindex $xs end]} {
        # strong inversion beyond the grid: EKV's 1/(n UT (0.5 + sqrt(0.25 + IC)))
        set g0 [lindex [dict get $r gmid_pv] end]; set i0 [lindex $xs end]
        return [expr {$g0 * (0.5 + sqrt(0.25 + $i0)) / (0.5 + sqrt(0.25 + $ic))}]
    }
    return [_interp $r gmid_pv $ic]
}
proc dev::gm {d w l c t id} { return [expr {abs($id) * [gmid $d $w $l $c $t $id]}] }
proc dev::vdsat {d w l c t id} { return [_interp [rec $d $l $c $t] vdsat_v [ic $d $w $l $c $t $id]] }
proc dev::va {d w l c t id} { return [_interp [rec $d $l $c $t] va_v [ic $d $w $l $c $t $id]] }

# Channel conductance at VDS = 0 of a switch with |VGS| and |VSB| (its
# source at VSB from the bulk): the forward IC where the table's VGS plus
# its body effect equals VGS; EKV: g = Isq W/L / UT * sqrt(IC) (1 - e^-sqrt(IC)).
proc dev::gds0 {d w l c t vgs vsb {nf 1}} {
    set isq [expr {[get $d $l $c $t isq_na] * 1e-9}]
    set ic [ic_at_vgs $d $w $l $c $t [expr {$vgs - [dvt_body $d $l $c $t $vsb]}] $nf]
    set s [expr {sqrt($ic)}]
    return [expr {$isq * $w / $l / [ut $t] * $s * (1.0 - exp(-$s))}]
}
# the IC at which the table's device (VSB = 0, the table's VDS) has |VGS|
proc dev::ic_at_vgs {d w l c t vgs {nf 1}} {
    set r [rec $d $l $c $t]
    set vgs [expr {$vgs - [dvt_width $d $l $c $t [expr {double($w) / $nf}]]}]
    set xs [dict get $r ic]; set ys [dict get $r vgs_v]
    set n [dict get $r n]; set ut [ut $t]
    if {$vgs <= [lindex $ys 0]} {
        return [F [expr {[Finv [lindex $xs 0]] + ($vgs - [lindex $ys 0]) / ($n * $ut)}]]
    }
    if {$vgs >= [lindex $ys end]} {
        return [F [expr {[Finv [lindex $xs end]] + ($vgs - [lindex $ys end]) / ($n * $ut)}]]
    }
    for {set i 1} {$i < [llength $ys]} {incr i} {
        if {$vgs <= [lindex $ys $i]} {
            set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
            set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
            return [expr {$x0 * exp(log($x1 / $x0) * ($vgs - $y0) / ($y1 - $y0))}]
        }
    }
}
# dVT/dVSB at VSB (the table's body-effect points): gmb = gm * this
proc dev::body_slope {d l c t vsb} {
    set h 0.02
    set a [expr {max(0.0, $vsb - $h)}]
    return [expr {([dvt_body $d $l $c $t [expr {$a + 2 * $h}]] - [dvt_body $d $l $c $t $a]) / (2 * $h)}]
}

# Mismatch of ONE device (the table's Pelgrom figures are for a pair
# difference: one device is 1/sqrt(2) of it). sigma of VGS at fixed current:
# sqrt(sVT^2 + (sbeta / (gm/Id))^2); of the current at fixed VGS:
# sqrt((gm/Id sVT)^2 + sbeta^2).
proc dev::_svt_sb {d w l c t} {
    set p [pelgrom $d $l $c $t]
    set a [expr {sqrt(2.0 * $w * $l)}]
    return [list [expr {[dict get $p avt_mvum] * 1e-3 / $a}] [expr {[dict get $p abeta_pctum] * 1e-2 / $a}]]
}
proc dev::sigma_vgs {d w l c t id} {
    lassign [_svt_sb $d $w $l $c $t] svt sb
    set g [gmid $d $w $l $c $t $id]
    return [expr {sqrt($svt * $svt + ($sb / $g) ** 2)}]
}
proc dev::sigma_i {d w l c t id} {
    lassign [_svt_sb $d $w $l $c $t] svt sb
    set g [gmid $d $w $l $c $t $id]
    return [expr {sqrt(($g * $svt) ** 2 + $sb * $sb)}]
}

# Thermal noise current density of a saturated device, A^2/Hz:
# 4 k T n gamma gm, gamma from 1/2 (weak) to 2/3 (strong inversion), EKV
proc dev::sid {d w l c t id} {
    set ic [ic $d $w $l $c $t $id]
    set n [get $d $l $c $t n]
    set gamma [expr {(0.5 + 2.0 / 3.0 * $ic) / (1.0 + $ic)}]
    return [expr {4.0 * [kt $t] * $n * $gamma * [gm $d $w $l $c $t $id]}]
}

# Gate oxide capacitance per area, F/m^2: SiO2 over the nominal TOXE of the
# kit's 1.8 V nfet (read from its tt model file, not typed)
proc dev::cox {} {
    variable cox
    if {[info exists cox]} { return $cox }
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__nfet_01v8__tt.pm3.spice]
    set fh [open $f]; set s [read $fh]; close $fh
    if {![regexp {toxe\s*=\s*\{?\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)} $s -> tox]} { error "$f: no toxe" }
    set cox [expr {3.9 * 8.854187817e-12 / $tox}]
    return $cox
}
