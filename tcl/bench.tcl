# bench.tcl - run one ngspice bench over a corner set, one model load per
# corner, one run folder per corner, one thread per ngspice, workers sized
# from nproc. Reads the `name = value` lines the bench's control section
# prints; writes result records for tcl/check.tcl.
#
# tclsh tcl/bench.tcl -dut NETLIST -run DIR ?-bench sc_gain? ?-corners ci?
#                     ?-view sch? ?-only CORNER?
#   -dut      netlist holding `.subckt ota` (schematic or extracted)
#   -run      run folder (made fresh; results in DIR/results.tcl)

# sourced twice is sourced once
if {[info commands bench::run] ne ""} return

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here kit.tcl]
source [file join $here pool.tcl]

namespace eval bench {}

proc bench::deck {benchfile temps vdds} {
    set fh [open $benchfile]; set text [read $fh]; close $fh
    # negative numbers in parentheses: ngspice reads "27 -40" as 27-40
    set tl {}; foreach t $temps { lappend tl ($t) }
    set vl {}; foreach v $vdds { lappend vl ($v) }
    set n 0; set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*compose\s+temps_c\s+values\s} $line]} {
            set line "compose temps_c values [join $tl]"; incr n
        } elseif {[regexp {^\s*compose\s+vdds_v\s+values\s} $line]} {
            set line "compose vdds_v values [join $vl]"; incr n
        }
        lappend out $line
    }
    if {$n != 2} {
        error "$benchfile: want exactly one `compose temps_c values` and one `compose vdds_v values` line, found $n"
    }
    return [join $out \n]
}

# Parse ngspice output: "point temp_c = T vdd_v = V" opens a record,
# "name = number" lines fill it, "end point" closes it.
proc bench::parse {outfile} {
    set fh [open $outfile]; set text [read $fh]; close $fh
    set recs {}; set cur ""
    foreach line [split $text \n] {
        if {[regexp {^point temp_c = (\S+) vdd_v = (\S+)} $line -> t v]} {
            set cur [dict create temp_c $t vdd_v $v figures {}]
        } elseif {[string trim $line] eq "end point" && $cur ne ""} {
            lappend recs $cur; set cur ""
        } elseif {$cur ne "" && [regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k val]} {
            if {[string is double -strict $val]} { dict set cur figures $k $val }
        }
    }
    return $recs
}

proc bench::tail {file n} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    return [join [lrange $lines end-$n end] \n]
}

proc bench::run {args} {
    array set o {-bench sc_gain -corners ci -view sch -only "" -dut "" -run ""}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "unknown option $k (have [array names o])" }
        set o($k) $v
    }
    if {$o(-dut) eq "" || $o(-run) eq ""} { error "need -dut NETLIST and -run DIR" }
    set miss [kit::missing]
    if {[llength $miss]} { error "nokit: [join $miss {; }]" }
    set root $spec::root
    set benchfile [file join $root bench $o(-bench).spice]
    if {![file readable $benchfile]} { error "no bench $benchfile" }
    set dut [file normalize $o(-dut)]
    if {![file readable $dut]} { error "no DUT netlist $dut" }
    spec::load
    set rows [spec::bench_rows $o(-bench)]
    set run [file normalize $o(-run)]
    file delete -force $run
    file mkdir $run
    set pdk [kit::pdk]
    set jobs {}; set plan {}
    foreach c [spec::corners $o(-corners)] {
        lassign $c corner temps vdds
        if {$o(-only) ne "" && $corner ne $o(-only)} continue
        set d [file join $run $corner]
        file mkdir $d
        file copy -force [file join $pdk libs.tech combined spinit] [file join $d .spiceinit]
        _write [file join $d corner.inc] ".lib [file join $pdk libs.tech combined sky130.lib.spice] $corner\n"
        _write [file join $d dut.inc] ".include $dut\n"
        _write [file join $d $o(-bench).spice] [deck $benchfile $temps $vdds]
        lappend jobs [list $corner $d "OMP_NUM_THREADS=1 ngspice -b $o(-bench).spice"]
        lappend plan $corner $d [llength $temps]
    }
    if {![llength $jobs]} { error "no corner selected" }
    set t0 [clock milliseconds]
    set st [pool::run $jobs [kit::cores]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set records {}; set errs {}
    foreach {corner d npts} $plan {
        set out [file join $d $corner.out]
        if {[dict get $st $corner] != 0} {
            lappend errs "$corner: ngspice exit [dict get $st $corner]\n[tail $out 15]"
            continue
        }
        set recs [parse $out]
        if {[llength $recs] != $npts} {
            lappend errs "$corner: $npts set points planned, [llength $recs] reported\n[tail $out 15]"
            continue
        }
        foreach r $recs {
            # the supply the deck really applied must be the one asked for
            set va [expr {[dict exists $r figures vdd_applied_v] ? [dict get $r figures vdd_applied_v] : "none"}]
            if {$va eq "none" || abs($va - [dict get $r vdd_v]) > 1e-3} {
                lappend errs "$corner: asked for [dict get $r vdd_v] V, deck applied $va V"
            }
            foreach row $rows {
                if {![dict exists $r figures $row]} {
                    lappend errs "$corner [dict get $r temp_c]C: no figure $row\n[tail $out 15]"
                }
            }
            lappend records [dict create view $o(-view) corner $corner \
                temp_c [dict get $r temp_c] vdd_v [dict get $r vdd_v] \
                figures [dict get $r figures]]
        }
    }
    if {[llength $errs]} { error "bench $o(-bench) failed:\n[join $errs \n]" }
    spec::results_write [file join $run results.tcl] $records
    return [list $records $secs]
}

proc bench::_write {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh }

proc bench::table {records rows} {
    set hdr [format "%-5s %-6s %-7s %6s %6s" view corner temp_C vdd_V ""]
    foreach r $rows { append hdr [format " %18s" $r] }
    set lines [list $hdr]
    foreach rec $records {
        set l [format "%-5s %-6s %-7s %6s %6s" [dict get $rec view] [dict get $rec corner] \
            [dict get $rec temp_c] [dict get $rec vdd_v] ""]
        foreach r $rows {
            set v [expr {[dict exists $rec figures $r] ? [spec::fmt [dict get $rec figures $r]] : "-"}]
            set mark [expr {$v ne "-" && ![spec::meets $r [dict get $rec figures $r]] ? " MISS" : ""}]
            append l [format " %18s" "$v$mark"]
        }
        lappend lines $l
    }
    set l [format "%-5s %-6s %-7s %6s %6s" limit "" "" "" ""]
    foreach r $rows { append l [format " %18s" [spec::limit_text $r]] }
    lappend lines $l
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::run {*}$argv} res]} {
        puts stderr $res
        exit 1
    }
    lassign $res records secs
    array set o {-bench sc_gain}; array set o $argv
    puts [bench::table $records [spec::bench_rows $o(-bench)]]
    puts [format "bench %s: %d points in %.1f s" $o(-bench) [llength $records] $secs]
}
