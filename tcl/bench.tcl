# bench.tcl - run one ngspice bench over a corner set of spec/spec.tcl:
# one model load per model corner (its ngspice loops over the corner's
# points, and over Monte Carlo seeds), one run folder per ngspice, one
# thread inside each ngspice (`set num_threads=1` in .spiceinit), as many
# ngspice at once as nproc. Reads the `name = value` lines of the bench's
# control section; writes RUN/figures.csv for tcl/check.tcl.
#
# tclsh tcl/bench.tcl -plans {PLAN ...} -runs DIR ?-samples N? ?-cores N?
#   the plans of spec/spec.tcl in one pool: RUNS/PLAN/figures.csv each;
#   @sch, @pex, @mc name every nominal schematic, extracted, Monte Carlo plan
# tclsh tcl/bench.tcl -dut NETLIST -run DIR ?-bench sc_gain? ?-set full?
#                     ?-view sch? ?-samples 0? ?-split corner|point? ?-only CORNER?
#   -dut      netlist holding `.subckt ota` (schematic or extracted)
#   -cells    folder holding the column's other cells, one per file:
#             tg.spice, cmfb.spice, column.spice (default cells/; a test
#             points it at a scratch copy with one edit)
#   -run      run folder (made fresh; figures in DIR/figures.csv)
#   -set      corner set of spec/spec.tcl (full, quick, mc, ...)
#   -points   {{corner temp vdd} ...}: these points instead of a set (the
#             hand analysis runs only the points it compares)
#   -samples  0: the nominal circuit; N: Monte Carlo seeds 1..N at every
#             point (the _mm model sections), each model corner's seeds
#             split over up to nproc ngspice (one per corner per worker)
#   -benchfile  PATH: run this file as bench -bench (a scratch copy of one)
#   -seeds    LIST: these Monte Carlo seeds only (a sample rerun alone)
#   -split    point: one ngspice per point instead (bench-speed only)
#   -cores    N: at most N ngspice at once (default: nproc)

# sourced twice is sourced once
if {[info commands bench::run] ne ""} return

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here kit.tcl]
source [file join $here pool.tcl]

namespace eval bench {}

# The bench text with its three set-point lines rewritten.
proc bench::deck {benchfile temps vdds seeds} {
    set text [spec::slurp $benchfile]
    # negative numbers in parentheses: ngspice reads "27 -40" as 27-40
    set new [dict create \
        temps_c "compose temps_c values [join [lmap t $temps {expr {"($t)"}}]]" \
        vdds_v  "compose vdds_v values [join [lmap v $vdds {expr {"($v)"}}]]" \
        seeds   "compose seeds values [join $seeds]"]
    set n 0; set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*compose\s+(temps_c|vdds_v|seeds)\s+values\s} $line -> k]} {
            set line [dict get $new $k]; incr n
        }
        lappend out $line
    }
    if {$n != 3} {
        error "$benchfile: want exactly one `compose temps_c values`, one `compose vdds_v values` and one `compose seeds values` line, found $n"
    }
    return [join $out \n]
}

# Parse ngspice output: "point temp_c = T vdd_v = V seed = S" opens a
# record, "name = number" lines fill it, "end point" closes it.
proc bench::parse {outfile} {
    set recs {}; set cur ""
    foreach line [split [spec::slurp $outfile] \n] {
        if {[regexp {^point temp_c = (\S+) vdd_v = (\S+) seed = (\S+)} $line -> t v s]} {
            set cur [dict create temp_c $t vdd_v $v seed $s figures {}]
        } elseif {[string trim $line] eq "end point" && $cur ne ""} {
            lappend recs $cur; set cur ""
        } elseif {$cur ne "" && [regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k val]} {
            # a non-number (nan, an empty meas) stays as printed: the check refuses it
            if {$val ne ""} { dict set cur figures $k $val }
        }
    }
    return $recs
}

# What went wrong in an ngspice output: its first error line, then the tail.
proc bench::diagnose {outfile {n 8}} {
    if {![file exists $outfile]} { return "(no output file $outfile)" }
    set lines [split [spec::slurp $outfile] \n]
    set first ""
    foreach l $lines {
        if {[regexp -nocase {error|unknown subckt|could not find|fatal|singular|timestep too small|not found} $l]} {
            set first [string trim $l]; break
        }
    }
    set s [expr {$first eq "" ? "no error line in the output" : "first error: $first"}]
    return "$s\n  last lines:\n    [join [lrange $lines end-$n end] "\n    "]"
}

proc bench::_write {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh }

# A run folder for one ngspice of model corner CORNER (LIB: "" or "_mm"):
# .spiceinit with one thread (ngspice ignores OMP_NUM_THREADS) and corner.inc
proc bench::corner_folder {d corner {lib ""}} {
    set pdk [kit::pdk]
    file mkdir $d
    _write [file join $d .spiceinit] "[spec::slurp [file join $pdk libs.tech combined spinit]]\nset num_threads=1\n"
    _write [file join $d corner.inc] ".lib [file join $pdk libs.tech combined sky130.lib.spice] $corner$lib\n"
}

# split a list into at most n contiguous chunks of near-equal length
proc bench::chunks {list n} {
    set len [llength $list]
    if {$n > $len} { set n $len }
    set out {}; set i 0
    for {set k 0} {$k < $n} {incr k} {
        set m [expr {($len - $i) / ($n - $k) + ((($len - $i) % ($n - $k)) ? 1 : 0)}]
        lappend out [lrange $list $i [expr {$i + $m - 1}]]
        incr i $m
    }
    return $out
}

# Options of bench::run and bench::prepare
proc bench::_options {args} {
    array set o {-benchfile "" -bench sc_gain -set quick -points "" -view sch -samples 0 -seeds "" -split corner -only "" -dut "" -cells "" -run "" -cores ""}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "unknown option $k (have [lsort [array names o]])" }
        set o($k) $v
    }
    if {$o(-dut) eq "" || $o(-run) eq ""} { error "need -dut NETLIST and -run DIR" }
    if {$o(-split) ni {corner point}} { error "-split corner|point, not '$o(-split)'" }
    if {![string is integer -strict $o(-samples)] || $o(-samples) < 0} {
        error "-samples wants an integer >= 0, not '$o(-samples)'"
    }
    if {$o(-cores) eq ""} { set o(-cores) [kit::cores] }
    if {$o(-cells) eq ""} { set o(-cells) [file join $spec::root cells] }
    return [array get o]
}

# The column's cells besides the OTA, in the order a bench includes them.
namespace eval bench { variable cells {tg cmfb column} }

# cell -> normalized path of DIR/<cell>.spice; each must hold its subckt
proc bench::cell_files {dir} {
    variable cells
    set out [dict create]
    foreach c $cells {
        set f [file normalize [file join $dir $c.spice]]
        if {![file readable $f]} { error "no cell $c: $f" }
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" [spec::slurp $f]]} {
            error "$f has no `.subckt $c`"
        }
        dict set out $c $f
    }
    return $out
}

# Write the run folder of one bench over one corner set: one sub-folder per
# ngspice (.spiceinit with one thread, corner.inc, dut.inc (the OTA),
# tg.inc, cmfb.inc, column.inc (the column's other cells), the deck).
# Returns a context dict for bench::collect, with its pool jobs.
proc bench::prepare {args} {
    array set o [_options {*}$args]
    set miss [kit::missing]
    if {[llength $miss]} { error "nokit: [join $miss {; }]" }
    set root $spec::root
    set benchfile [file join $root bench $o(-bench).spice]
    if {$o(-benchfile) ne ""} { set benchfile [file normalize $o(-benchfile)] }
    if {![file readable $benchfile]} { error "no bench $benchfile" }
    set dut [file normalize $o(-dut)]
    if {![file readable $dut]} { error "no DUT netlist $dut" }
    if {![regexp -nocase -line {^\s*\.subckt\s+ota\s} [spec::slurp $dut]]} {
        error "DUT netlist $dut has no `.subckt ota`"
    }
    set cellf [cell_files $o(-cells)]
    spec::load
    set cores $o(-cores)
    # the seeds: 0 (nominal), 1..N, or the ones -seeds names
    if {$o(-seeds) ne ""} {
        if {$o(-samples)} { error "-samples N or -seeds LIST, not both" }
        foreach s $o(-seeds) {
            if {![string is integer -strict $s] || $s < 1} { error "-seeds wants integers >= 1, not '$s'" }
        }
        set seeds $o(-seeds)
        set o(-samples) [llength $seeds]
    } elseif {$o(-samples)} {
        set seeds {}
        for {set i 1} {$i <= $o(-samples)} {incr i} { lappend seeds $i }
    } else {
        set seeds 0
    }
    # the work: {corner temp vdd seed} in set order, seeds inner
    set work [dict create]
    set pts [expr {[llength $o(-points)] ? $o(-points) : [spec::points $o(-set)]}]
    foreach pt $pts {
        lassign $pt corner t v
        if {$o(-only) ne "" && $corner ne $o(-only)} continue
        foreach s $seeds { dict lappend work $corner [list $corner $t $v $s] }
    }
    if {![dict size $work]} { error "no point selected (set $o(-set), only '$o(-only)')" }
    # jobs: one per model corner; Monte Carlo: one per corner per worker
    set jobs {}
    dict for {corner items} $work {
        if {$o(-split) eq "point"} {
            set parts [lmap it $items {list $it}]
        } elseif {$o(-samples)} {
            set parts [chunks $items $cores]
        } else {
            set parts [list $items]
        }
        set k 0
        foreach p $parts {
            lappend jobs [list [expr {[llength $parts] > 1 ? "${corner}_[incr k]" : $corner}] $corner $p]
        }
    }
    set run [file normalize $o(-run)]
    file delete -force $run
    file mkdir $run
    set lib [expr {$o(-samples) ? "_mm" : ""}]
    set pool {}
    foreach j $jobs {
        lassign $j name corner items
        set d [file join $run $name]
        corner_folder $d $corner $lib
        _write [file join $d dut.inc] ".include $dut\n"
        dict for {c f} $cellf { _write [file join $d $c.inc] ".include $f\n" }
        _write [file join $d $o(-bench).spice] [deck $benchfile \
            [lmap it $items {lindex $it 1}] [lmap it $items {lindex $it 2}] [lmap it $items {lindex $it 3}]]
        lappend pool [list $name $d "ngspice -b $o(-bench).spice"]
    }
    return [dict create opts [array get o] run $run jobs $jobs pool $pool]
}

# offset_draw_ppm (bench/sc_gain.spice): the mean supply current of the
# first reset, before any pixel step, in the offset run of a Monte Carlo
# sample against its gain run. Measured at the 4 mc points, seeds 1-6: the
# same draw reads 0 exactly (24 of 24: the first reset is the same
# simulation bit for bit); the offset run on the next draw (the second
# setseed left out) reads |34 000| to |150 000| ppm, rms 83 000 (that
# current's sample-to-sample sigma is 7-12 %; the no-step run Z against the
# alternating run A of today's deck, next draw, tt seed 1: 17 900 ppm). 10
# ppm is 1800x under the smallest of those; a different draw lands inside
# it about once in 10^4.
namespace eval bench { variable draw_tol_ppm 10 }

# The driver's checks of one reported point, in one place: reported at the
# planned temperature, supply and seed; every figure a number; the supply
# the deck applied (vdd_applied_v) within 1 mV of the one asked; every
# figure the bench owes present; a Monte Carlo offset run on the mismatch
# draw of its gain run (|offset_draw_ppm| <= draw_tol_ppm).
# PT: the planned {corner temp vdd seed}; REC: the record bench::parse read;
# OWED: the figures owed here. Returns {errors figures}: each error names
# the point; the figures that are numbers.
proc bench::point_check {pt rec owed} {
    variable draw_tol_ppm
    lassign $pt c t v s
    set at "$c ${t}C ${v}V seed $s"
    set rt [dict get $rec temp_c]; set rv [dict get $rec vdd_v]; set rs [dict get $rec seed]
    if {![spec::is_number $rt] || ![spec::is_number $rv] || ![string is integer -strict $rs]
        || $rt != $t || $rv != $v || $rs != $s} {
        return [list [list "$at: planned, ngspice reported ${rt}C ${rv}V seed $rs"] {}]
    }
    set errs {}
    set figs [dict get $rec figures]
    dict for {k val} $figs {
        if {![spec::is_number $val]} {
            lappend errs "$at: $k = '$val' is not a number"
            dict unset figs $k
        }
    }
    # the applied supply is owed by every deck, whatever the table declares
    if {"vdd_applied_v" ni $owed} { lappend owed vdd_applied_v }
    foreach f $owed {
        if {![dict exists [dict get $rec figures] $f]} { lappend errs "$at: no figure $f" }
    }
    # the supply the deck really applied must be the one asked for
    if {[dict exists $figs vdd_applied_v] && abs([dict get $figs vdd_applied_v] - $v) > 1e-3} {
        lappend errs "$at: asked for $v V, the deck applied [dict get $figs vdd_applied_v] V"
    }
    # the offset run must see the draw the gain run saw
    if {[dict exists $figs offset_draw_ppm] && abs([dict get $figs offset_draw_ppm]) > $draw_tol_ppm} {
        lappend errs "$at: the offset run saw another mismatch draw than the gain run (offset_draw_ppm = [dict get $figs offset_draw_ppm], more than $draw_tol_ppm)"
    }
    return [list $errs $figs]
}

# Read the ngspice outputs of a prepared run (ST: pool status by job
# name), hold each point against what was planned (bench::point_check),
# write RUN/figures.csv.
# Returns the records; an error lists every job and point that went wrong.
proc bench::collect {ctx st} {
    array set o [dict get $ctx opts]
    set run [dict get $ctx run]
    set jobs [dict get $ctx jobs]
    set rows [spec::owed $o(-bench) [expr {$o(-samples) > 0}]]
    set known [spec::bench_named $o(-bench)]
    set byjob {}; set errs {}
    foreach j $jobs {
        lassign $j name corner items
        set out [file join $run $name $name.out]
        if {[dict get $st $name] != 0} {
            lappend errs "$name: ngspice exit [dict get $st $name]; [diagnose $out]"
            continue
        }
        set recs [parse $out]
        if {[llength $recs] != [llength $items]} {
            lappend errs "$name: [llength $items] points planned, [llength $recs] reported; [diagnose $out]"
            continue
        }
        set bad 0
        foreach r $recs it $items {
            lassign $it c t v s
            lassign [point_check $it $r $rows] perr figs
            if {[llength $perr]} {
                foreach e $perr { lappend errs "$name: $e" }
                set bad 1
                continue
            }
            # keep what the table knows of this bench: its rows and figures;
            # of a check bench the table does not name (a scratch .op deck),
            # every row and figure it prints
            set keep [dict create]
            dict for {k val} $figs {
                if {!$known && ([spec::is_row $k] || [spec::is_figure $k])
                    || ([spec::is_row $k] && $o(-bench) in [spec::field $k bench])
                    || ([spec::is_figure $k] && [spec::figure_field $k bench] in [list $o(-bench) *])} {
                    dict set keep $k $val
                }
            }
            lappend byjob [dict create view $o(-view) bench $o(-bench) corner $c \
                temp_c $t vdd_v $v seed $s figures $keep]
        }
        # what ngspice said, once per job
        if {$bad} { lappend errs "$name: [diagnose $out]" }
    }
    if {[llength $errs]} { error "bench $o(-bench) failed:\n[join $errs \n]" }
    # set order, seeds ascending: the same file whatever the split
    set records {}
    foreach pt [expr {[info exists o(-points)] && [llength $o(-points)] ? $o(-points) : [spec::points $o(-set)]}] {
        lassign $pt c t v
        foreach r $byjob {
            if {[dict get $r corner] eq $c && [dict get $r temp_c] == $t && [dict get $r vdd_v] == $v} {
                lappend records $r
            }
        }
    }
    spec::figures_write [file join $run figures.csv] $records
    return $records
}

# One bench over one corner set. Returns {records seconds njobs}.
proc bench::run {args} {
    set ctx [prepare {*}$args]
    set t0 [clock milliseconds]
    set st [pool::run [dict get $ctx pool] [dict get $ctx opts -cores]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list [collect $ctx $st] $secs [llength [dict get $ctx jobs]]]
}

# Several plans of spec/spec.tcl in one pool of ngspice (every core busy
# across plans): plan P -> RUNS/P/figures.csv. The DUT by view: sch
# cells/ota.spice, pex RUNS/pex/ota_pex.spice. -samples N overrides the
# samples of Monte Carlo plans (make mc MC_N=500). -form ci runs each
# plan at its ci corner set (the short form CI runs), full (default) at its
# set. Returns a dict plan -> {records seconds ngspice-seconds} (the pool's
# wall time; the sum of the plan's own ngspice run times); an error names
# every plan that failed.
proc bench::plans {plans runs args} {
    array set o {-samples "" -cores "" -form full}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "unknown option $k (have [lsort [array names o]])" }
        set o($k) $v
    }
    spec::load
    spec::set_form $o(-form)
    set plans [spec::plan_select $plans]
    if {![llength $plans]} { error "no plan given (have: [join [spec::plans] {, }])" }
    set cores [expr {$o(-cores) eq "" ? [kit::cores] : $o(-cores)}]
    set dut [dict create sch [file join $spec::root cells ota.spice] \
        pex [file join [file normalize $runs] pex ota_pex.spice]]
    set pool {}; set ctxs [dict create]
    foreach p $plans {
        set pl [spec::plan $p]
        set view [dict get $pl view]
        if {![dict exists $dut $view]} { error "plan $p: no DUT for view '$view' (have sch, pex)" }
        set n [dict get $pl samples]
        if {$n && $o(-samples) ne ""} { set n $o(-samples) }
        set ctx [prepare -bench [dict get $pl bench] -set [spec::plan_set $p] -view $view \
            -samples $n -dut [dict get $dut $view] -run [file join $runs $p] -cores $cores]
        dict set ctxs $p $ctx
        # job names unique across plans: plan/corner
        foreach j [dict get $ctx pool] {
            lassign $j name d cmd
            lappend pool [list $p/$name $d $cmd]
        }
    }
    set t0 [clock milliseconds]
    set st [pool::run $pool $cores]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out [dict create]; set errs {}
    set took [pool::times]
    dict for {p ctx} $ctxs {
        set mine [dict create]; set cpu 0.0
        foreach j [dict get $ctx jobs] {
            set name [lindex $j 0]
            dict set mine $name [dict get $st $p/$name]
            set cpu [expr {$cpu + [dict get $took $p/$name]}]
        }
        if {[catch {collect $ctx $mine} recs]} { lappend errs "plan $p: $recs"; continue }
        dict set out $p [list $recs $secs $cpu]
    }
    if {[llength $errs]} { error [join $errs \n] }
    return $out
}

# One line per record (nominal) or per Monte Carlo point (mean, sigma).
proc bench::table {records {cols ""}} {
    if {$cols eq ""} {
        foreach r [concat [spec::rows] [spec::figures]] {
            if {$r in {vdd_applied_v settled}} continue
            foreach rec $records { if {[dict exists $rec figures $r]} { lappend cols $r; break } }
        }
    }
    set hdr [format "%-5s %-6s %7s %6s %5s" view corner temp_C vdd_V seed]
    foreach c $cols { append hdr [format " %20s" $c] }
    set lines [list $hdr]
    set mc [spec::mc_groups $records]
    foreach rec $records {
        if {[dict get $rec seed] > 0} continue
        set l [format "%-5s %-6s %7s %6s %5s" [dict get $rec view] [dict get $rec corner] \
            [dict get $rec temp_c] [dict get $rec vdd_v] 0]
        foreach c $cols {
            set v [expr {[dict exists $rec figures $c] ? [dict get $rec figures $c] : ""}]
            set mark [expr {$v ne "" && [spec::is_row $c] && ![spec::meets $c $v] ? " MISS" : ""}]
            append l [format " %20s" "[spec::fmt $v]$mark"]
        }
        lappend lines $l
    }
    dict for {key recs} $mc {
        lassign $key view corner t v
        set l [format "%-5s %-6s %7s %6s %5s" $view $corner $t $v "[llength $recs]MC"]
        foreach c $cols {
            set vals {}
            foreach r $recs { if {[dict exists $r figures $c]} { lappend vals [dict get $r figures $c] } }
            if {![llength $vals]} { append l [format " %20s" -]; continue }
            lassign [spec::mean_sigma $vals] m s
            append l [format " %20s" "[spec::fmt $m] s[spec::fmt $s]"]
        }
        lappend lines $l
    }
    set l [format "%-5s %-6s %7s %6s %5s" limit "" "" "" ""]
    foreach c $cols { append l [format " %20s" [expr {[spec::is_row $c] ? [spec::limit_text $c] : ""}]] }
    lappend lines $l
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-plans"} {
        # tclsh tcl/bench.tcl -plans {P ...} -runs DIR ?-samples N? ?-cores N? ?-form ci?
        set rest [lassign $argv - plans]
        set runs [dict get $rest -runs]
        dict unset rest -runs
        if {[catch {bench::plans $plans $runs {*}$rest} res]} {
            puts stderr $res
            exit 1
        }
        dict for {p r} $res {
            lassign $r records secs cpu
            puts "plan $p ([llength $records] figures lines -> [file join $runs $p figures.csv], [format %.1f $cpu] s of ngspice):"
            puts [bench::table $records]
            puts ""
        }
        puts [format "plans: %s in %.1f s on %d cores" [join [dict keys $res] {, }] $secs [kit::cores]]
        exit 0
    }
    if {[catch {bench::run {*}$argv} res]} {
        puts stderr $res
        exit 1
    }
    lassign $res records secs njobs
    puts [bench::table $records]
    puts [format "bench: %d figures lines from %d ngspice in %.1f s on %d cores" \
        [llength $records] $njobs $secs [kit::cores]]
}
