# cells.tcl - the column's cells are circuits of the kit's devices only:
# each file of cells/ holds one .subckt named as the file, and every element
# in it is an instance (X) of a kit device (sky130_fd_pr__...) or of another
# cell of the folder. No ideal element (V I E F G H B R C L S W K ...) stays
# in a cell: benches put sources, loads and probes around the column.
# Every bench instantiates the column and holds no kit device of its own
# beyond the probes it names (cells::bench_probes).
#
# tclsh tcl/cells.tcl ?-cells DIR? ?-benches DIR?
#   prints one line per problem and exits 1, or "cells: N cells, M benches clean"

if {[info commands cells::check] ne ""} return
source [file join [file dirname [file normalize [info script]]] spec.tcl]
namespace eval cells {
    # kit devices a bench may hold as probes, by bench: the noise bench's
    # lone unit cap (it measures the unit capacitance of the model)
    variable bench_probes {noise {xcu}}
}

# SPICE lines with continuations joined, comments and the .control
# section dropped, each as its list of tokens
proc cells::_lines {text} {
    set out {}; set ctl 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $l]} { set ctl 1; continue }
        if {[regexp -nocase {^\s*\.endc\M} $l]} { set ctl 0; continue }
        if {$ctl || [regexp {^\s*[*$]} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\+(.*)} $l -> rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else { lappend out $l }
    }
    return [lmap l $out { regexp -all -inline {\S+} $l }]
}

# Problems of the cell folder DIR: a list of lines, empty when clean.
proc cells::check {dir} {
    set errs {}
    set files [lsort [glob -nocomplain -directory $dir *.spice]]
    if {![llength $files]} { return [list "$dir: no cell"] }
    set names [lmap f $files { file rootname [file tail $f] }]
    foreach f $files name $names {
        set subs {}; set depth 0
        foreach l [_lines [spec::slurp $f]] {
            set t [string tolower [lindex $l 0]]
            if {$t eq ".subckt"} {
                incr depth; lappend subs [string tolower [lindex $l 1]]; continue
            }
            if {$t eq ".ends"} { incr depth -1; continue }
            if {[string index $t 0] eq "."} {
                lappend errs "$name: control line '$t' in a cell"; continue
            }
            if {!$depth} { lappend errs "$name: element outside the subcircuit: $l"; continue }
            if {[string index $t 0] ne "x"} {
                lappend errs "$name: ideal element [lindex $l 0] (only kit devices and cells in a cell)"
                continue
            }
            # the model: the first token that is not a node (before the params)
            set toks [lrange $l 1 end]
            set model ""
            foreach tok $toks { if {[string first = $tok] >= 0} break; set model $tok }
            set model [string tolower $model]
            if {![string match sky130_fd_pr__* $model] && $model ni $names} {
                lappend errs "$name: [lindex $l 0] instantiates '$model': not a kit device nor a cell of $dir"
            }
        }
        if {$subs ne [list $name]} { lappend errs "$name: want one .subckt $name, found {$subs}" }
    }
    return $errs
}

# Problems of the benches of DIR: each instantiates the column, holds no
# kit device but its named probes, and no subcircuit but a wrapper of a
# cell (one that includes the cell inside itself).
proc cells::check_benches {dir} {
    variable bench_probes
    set errs {}
    foreach f [lsort [glob -nocomplain -directory $dir *.spice]] {
        set b [file rootname [file tail $f]]
        set probes [expr {[dict exists $bench_probes $b] ? [dict get $bench_probes $b] : {}}]
        set ncol 0; set sub ""; set inc ""
        foreach l [_lines [spec::slurp $f]] {
            set t [string tolower [lindex $l 0]]
            if {$t eq ".subckt"} { set sub [string tolower [lindex $l 1]]; set inc ""; continue }
            if {$t eq ".include" && $sub ne ""} { set inc [lindex $l 1]; continue }
            if {$t eq ".ends"} {
                set want [expr {$sub eq "ota" ? "dut.inc" : "$sub.inc"}]
                if {$inc ne $want} { lappend errs "$b: subcircuit $sub is not a wrapper of the cell (includes '$inc', not $want)" }
                set sub ""; continue
            }
            if {[string index $t 0] ne "x"} continue
            set model [string tolower [lindex [lmap tok [lrange $l 1 end] { if {[string first = $tok] >= 0} break; set tok }] end]]
            if {$model eq "column" && $sub eq ""} { incr ncol }
            if {[string match sky130_fd_pr__* $model] && $t ni $probes} {
                lappend errs "$b: kit device [lindex $l 0] in the bench (the column holds the circuit)"
            }
        }
        if {!$ncol} { lappend errs "$b: does not instantiate the column" }
    }
    return $errs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set o [list -cells [file join $spec::root cells] -benches [file join $spec::root bench]]
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "unknown option $k (have -cells -benches)"; exit 2 }
        set o($k) $v
    }
    set errs [concat [cells::check $o(-cells)] [cells::check_benches $o(-benches)]]
    foreach e $errs { puts $e }
    if {[llength $errs]} { exit 1 }
    puts "cells: [llength [glob -directory $o(-cells) *.spice]] cells, [llength [glob -directory $o(-benches) *.spice]] benches clean"
}
