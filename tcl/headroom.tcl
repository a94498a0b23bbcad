# headroom.tcl - drain headroom of every MOSFET of the OTA at the operating
# point of the held amplify phase (bench/headroom.spice): margin = |VDS| -
# |VDSAT| per device per point, gated at -min-mv.
#
# tclsh tcl/headroom.tcl ?-dut cells/ota.spice? ?-set full? ?-run runs/headroom?
#                        ?-min-mv 50? ?-cores N? ?-only CORNER? ?-reuse 0|1?
#   prints one line per point (its worst device, margin, id, vds, vdsat, the
#   count of devices under -min-mv), then the overall worst; writes
#   RUN/headroom.csv. Exit 0: every device at every point at or above
#   -min-mv; 1: some device under it (named); 2: the run failed or a point
#   or device is missing (names the corner and ngspice's first error line).
#   -only     one model corner of the set
#   -reuse 1  read the ngspice outputs of a finished run in -run DIR and
#             simulate nothing (re-gate it at another -min-mv)
#   -benchfile PATH  a scratch copy of the bench (tests)
#
# Library: headroom::run ?options? -> records (dicts, keys as the CSV's
#          columns); headroom::read CSV -> the same records;
#          headroom::gate RECORDS MIN -> the records under MIN mV;
#          headroom::table RECORDS MIN -> the printed table.
#
# CSV columns: corner temp_c vdd_v device (instance under xota, lower
# case) pol (n/p) model (kit device) id_ua vgs_v vds_v vdsat_v margin_mv
# vth_v gm_us gds_us; one line per point x device, points in set order,
# devices by name.
# Signs: ngspice gives vgs, vds, id of a pfet as type x (vg - vs), type x
# (vd - vs), ... with type = -1: positive when it conducts forwards (an off
# pfet switch reads vgs < 0); vdsat is positive for both. The columns keep
# ngspice's values, the margin takes magnitudes. vds is the device's own,
# inside its diffusion resistances (nrd, nrs of the kit cells): the node
# voltages differ by I x R, under 0.02 mV here (tests/headroom.test holds
# both polarities against @m...[vds] and the node voltages).

# sourced twice is sourced once
if {[info commands headroom::run] ne ""} return

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval headroom {
    variable columns {corner temp_c vdd_v device pol model id_ua vgs_v vds_v vdsat_v margin_mv vth_v gm_us gds_us}
    # what bench/headroom.spice asks `show` for, per device
    variable params {id vgs vds vdsat vth gm gds}
    # seconds and ngspice count of the last headroom::run
    variable last {}
}

proc headroom::_options {args} {
    array set o [list -dut [file join $spec::root cells ota.spice] -set full \
        -run [file join $spec::root runs headroom] -min-mv 50 -cores "" -only "" \
        -reuse 0 -benchfile ""]
    if {[llength $args] % 2} { error "options come in pairs (-name value): $args" }
    foreach {k v} $args {
        if {![info exists o($k)]} { error "unknown option $k (have [lsort [array names o]])" }
        set o($k) $v
    }
    if {![string is double -strict $o(-min-mv)]} { error "-min-mv wants a number of mV, not '$o(-min-mv)'" }
    if {$o(-reuse) ni {0 1}} { error "-reuse 0|1, not '$o(-reuse)'" }
    if {$o(-cores) eq ""} { set o(-cores) [kit::cores] }
    return [array get o]
}

# One ngspice output: a list of points, each a dict temp_c vdd_v seed
# vdd_applied_v devices {instance -> {bin MODEL id .. vgs .. ...}}, every
# MOSFET of the deck as `show` printed it (full instance names).
proc headroom::parse {outfile} {
    set pts {}; set cur ""; set inst ""
    foreach line [split [spec::slurp $outfile] \n] {
        if {[regexp {^point temp_c = (\S+) vdd_v = (\S+) seed = (\S+)} $line -> t v s]} {
            set cur [dict create temp_c $t vdd_v $v seed $s devices {}]; set inst ""
        } elseif {$cur eq ""} {
            continue
        } elseif {[string trim $line] eq "end point"} {
            lappend pts $cur; set cur ""; set inst ""
        } elseif {[regexp {^vdd_applied_v = (\S+)} $line -> v]} {
            dict set cur vdd_applied_v $v
        } elseif {[regexp {^(m\.\S+):$} $line -> inst]} {
            dict set cur devices $inst {}
        } elseif {$inst ne "" && [regexp {^\s+model\s+=\s+(\S+)} $line -> bin]} {
            dict set cur devices $inst bin $bin
        } elseif {$inst ne "" && [regexp {^\s+(\w+)\s+(\S+)\s*$} $line -> k val]} {
            dict set cur devices $inst $k $val
        }
    }
    return $pts
}

# m.xcol.xota.<device>.m<kit device> -> {device model pol}; "" when not
# under the column's OTA. <device> keeps any hierarchy below xota (xdp.xm1). n/p from the kit
# device's name (sky130_fd_pr__nfet_...), else from its model bin
# (xota.xm1:nlowvt_model.27).
proc headroom::split_name {inst bin} {
    if {![regexp {^m\.xcol\.xota\.(.+)$} $inst -> rest]} { return "" }
    if {![regexp {^(.+)\.m(sky130_\w+)$} $rest -> dev model]} {
        set dev $rest
        set model [lindex [split $bin :] end]
    }
    if {![regexp {(?:^|_)([np])fet} $model -> pol] && ![regexp {:([np])} $bin -> pol]} {
        error "cannot tell nfet from pfet: $inst (model $bin)"
    }
    return [list $dev $model $pol]
}

# The records of one parsed point (devices sorted by name).
proc headroom::records {corner pt} {
    variable params
    set recs {}
    dict for {inst vals} [dict get $pt devices] {
        set bin [expr {[dict exists $vals bin] ? [dict get $vals bin] : ""}]
        set sp [split_name $inst $bin]
        if {$sp eq ""} continue
        lassign $sp dev model pol
        foreach p $params {
            if {![dict exists $vals $p]} { error "$inst: no $p in the op table" }
            if {![spec::is_number [dict get $vals $p]]} { error "$inst: $p = '[dict get $vals $p]' is not a number" }
        }
        set g [lmap p $params {dict get $vals $p}]
        lassign $g id vgs vds vdsat vth gm gds
        lappend recs [dict create corner $corner temp_c [dict get $pt temp_c] vdd_v [dict get $pt vdd_v] \
            device $dev pol $pol model $model \
            id_ua [format %.6g [expr {$id * 1e6}]] vgs_v $vgs vds_v $vds vdsat_v $vdsat \
            margin_mv [format %.4f [expr {(abs($vds) - abs($vdsat)) * 1000}]] \
            vth_v $vth gm_us [format %.6g [expr {$gm * 1e6}]] gds_us [format %.6g [expr {$gds * 1e6}]]]
    }
    set keyed [lmap r $recs {list [dict get $r device] $r}]
    return [lmap k [lsort -dictionary -index 0 $keyed] {lindex $k 1}]
}

# The points of a set, grouped as bench::prepare runs them: one ngspice
# (job) per model corner, its points in set order.
proc headroom::plan {set only} {
    set work [dict create]
    foreach pt [spec::points $set] {
        lassign $pt corner t v
        if {$only ne "" && $corner ne $only} continue
        dict lappend work $corner [list $t $v]
    }
    if {![dict size $work]} { error "no point selected (set $set, only '$only')" }
    return $work
}

# Read every job's output, hold it against the plan; records in set order.
# ST: job -> exit status ("" when reused: not known).
proc headroom::collect {run set only st} {
    set work [plan $set $only]
    set byc [dict create]; set errs {}; set devs ""
    dict for {corner items} $work {
        set out [file join $run $corner $corner.out]
        set rc [expr {[dict exists $st $corner] ? [dict get $st $corner] : ""}]
        if {$rc ne "" && $rc != 0} {
            lappend errs "corner $corner: ngspice exit $rc; [bench::diagnose $out]"
            continue
        }
        if {![file readable $out]} { lappend errs "corner $corner: no ngspice output $out"; continue }
        set pts [parse $out]
        set i 0
        foreach it $items {
            lassign $it t v
            set pt [lindex $pts $i]
            if {$pt eq "" || [dict get $pt temp_c] != $t || [dict get $pt vdd_v] != $v} {
                lappend errs "corner $corner: point $t C $v V missing ([llength $pts] of [llength $items] points reported); [bench::diagnose $out]"
                break
            }
            incr i
            if {![dict exists $pt vdd_applied_v] || ![spec::is_number [dict get $pt vdd_applied_v]]
                || abs([dict get $pt vdd_applied_v] - $v) > 1e-3} {
                lappend errs "corner $corner $t C $v V: deck applied [expr {[dict exists $pt vdd_applied_v] ? [dict get $pt vdd_applied_v] : {no supply}}]"
                continue
            }
            if {[catch {records $corner $pt} recs]} {
                lappend errs "corner $corner $t C $v V: $recs"; continue
            }
            set names [lmap r $recs {dict get $r device}]
            if {![llength $names]} {
                lappend errs "corner $corner $t C $v V: no MOSFET under xota in the op table; [bench::diagnose $out]"
                continue
            }
            # every point holds the same devices
            if {$devs eq ""} {
                set devs $names; set first "$corner $t C $v V"
            } elseif {$names ne $devs} {
                set miss [lmap d $devs {expr {$d in $names ? [continue] : $d}}]
                set more [lmap d $names {expr {$d in $devs ? [continue] : $d}}]
                lappend errs "corner $corner $t C $v V: devices differ from $first (missing: $miss; extra: $more)"
                continue
            }
            dict set byc [list $corner $t $v] $recs
        }
        if {$i == [llength $items] && [llength $pts] > $i} {
            lappend errs "corner $corner: [llength $pts] points reported, [llength $items] planned"
        }
    }
    if {[llength $errs]} { error "headroom failed:\n[join $errs \n]" }
    set records {}
    foreach pt [spec::points $set] {
        if {[dict exists $byc $pt]} { lappend records {*}[dict get $byc $pt] }
    }
    return $records
}

proc headroom::write {file records} {
    variable columns
    set fh [open $file w]
    puts $fh [join $columns ,]
    foreach r $records { puts $fh [join [lmap c $columns {dict get $r $c}] ,] }
    close $fh
}

proc headroom::read {file} {
    variable columns
    set lines [split [string trim [spec::slurp $file]] \n]
    set hdr [split [lindex $lines 0] ,]
    if {$hdr ne $columns} { error "$file: header '[join $hdr ,]' is not '[join $columns ,]'" }
    set recs {}
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != [llength $columns]} { error "$file: a line of [llength $f] fields: $l" }
        set r [dict create]
        foreach c $columns v $f { dict set r $c $v }
        lappend recs $r
    }
    return $recs
}

# The bench over a corner set; returns the records and writes RUN/headroom.csv.
proc headroom::run {args} {
    variable last
    array set o [_options {*}$args]
    spec::load
    set run [file normalize $o(-run)]
    set t0 [clock milliseconds]
    if {$o(-reuse)} {
        if {![file isdirectory $run]} { error "-reuse 1: no run folder $run" }
        set st [dict create]; set njobs 0
    } else {
        set popt [list -bench headroom -dut $o(-dut) -run $run -set $o(-set) -cores $o(-cores)]
        if {$o(-only) ne ""} { lappend popt -only $o(-only) }
        if {$o(-benchfile) ne ""} { lappend popt -benchfile $o(-benchfile) }
        set ctx [bench::prepare {*}$popt]
        set st [pool::run [dict get $ctx pool] $o(-cores)]
        set njobs [llength [dict get $ctx jobs]]
    }
    set recs [collect $run $o(-set) $o(-only) $st]
    write [file join $run headroom.csv] $recs
    set last [dict create seconds [expr {([clock milliseconds] - $t0) / 1000.0}] njobs $njobs \
        cores $o(-cores) run $run]
    return $recs
}

# the records under MIN mV
proc headroom::gate {records min} {
    return [lmap r $records {expr {[dict get $r margin_mv] < $min ? $r : [continue]}}]
}

proc headroom::_where {r} { return "[dict get $r corner] [dict get $r temp_c] C [dict get $r vdd_v] V" }

# the worst (smallest margin) record of a list
proc headroom::worst {records} {
    set w ""
    foreach r $records {
        if {$w eq "" || [dict get $r margin_mv] < [dict get $w margin_mv]} { set w $r }
    }
    return $w
}

# One line per point: worst device, margin, id, vds, vdsat, count under MIN;
# the overall worst; the devices under MIN, each with its worst point.
proc headroom::table {records min} {
    set bypt [dict create]
    foreach r $records {
        dict lappend bypt [list [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]] $r
    }
    set minlab "under_[format %g $min]mV"
    set lines [list [format "%-6s %6s %6s  %-12s %4s %10s %9s %9s %9s %6s %s" \
        corner temp_C vdd_V worst pol margin_mV id_uA vds_V vdsat_V ndev $minlab]]
    dict for {pt recs} $bypt {
        lassign $pt c t v
        set w [worst $recs]
        lappend lines [format "%-6s %6s %6s  %-12s %4s %10.1f %9.4g %9.4g %9.4g %6d %d" $c $t $v \
            [dict get $w device] [dict get $w pol] [dict get $w margin_mv] [dict get $w id_ua] \
            [dict get $w vds_v] [dict get $w vdsat_v] [llength $recs] [llength [gate $recs $min]]]
    }
    set w [worst $records]
    lappend lines "" [format "overall worst: %s (%sfet %s) at %s: %.1f mV (id %s uA, vds %s V, vdsat %s V)" \
        [dict get $w device] [dict get $w pol] [dict get $w model] [_where $w] [dict get $w margin_mv] \
        [dict get $w id_ua] [dict get $w vds_v] [dict get $w vdsat_v]]
    set under [gate $records $min]
    if {[llength $under]} {
        # each device under the limit once, with its worst point
        set bydev [dict create]
        foreach r $under { dict lappend bydev [dict get $r device] $r }
        lappend lines "headroom FAIL: [llength $under] device-points under [format %g $min] mV, [dict size $bydev] devices:"
        dict for {d rs} $bydev {
            set dw [worst $rs]
            lappend lines [format "  %-12s under at %2d points, worst %.1f mV at %s" $d [llength $rs] \
                [dict get $dw margin_mv] [_where $dw]]
        }
    } else {
        lappend lines "headroom pass: every device at every point at or above [format %g $min] mV"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        array set o [headroom::_options {*}$argv]
        set recs [headroom::run {*}$argv]
    } res]} {
        puts stderr $res
        exit 2
    }
    puts [headroom::table $recs $o(-min-mv)]
    set npts [llength [lsort -unique [lmap r $recs {headroom::_where $r}]]]
    puts [format "headroom: %d points x %d devices -> %s in %.1f s (%d ngspice, %d at once)" \
        $npts [expr {[llength $recs] / $npts}] [file join [dict get $headroom::last run] headroom.csv] \
        [dict get $headroom::last seconds] [dict get $headroom::last njobs] [dict get $headroom::last cores]]
    exit [expr {[llength [headroom::gate $recs $o(-min-mv)]] > 0}]
}
