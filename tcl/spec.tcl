# spec.tcl - read the specification table, the unmet list and measured
# results, and hold the figures against the table.
#
#   spec::load ?specfile? ?unmetfile?
#   spec::rows                 row names in table order
#   spec::field ROW FIELD
#   spec::results_read FILE    list of result records (dicts)
#   spec::verdicts RECORDS     per-row verdict dicts
#   spec::gate VERDICTS        list of CI failures (empty = pass)

# sourced twice is sourced once
if {[info commands spec::load] ne ""} return

namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table   ;# row -> dict
    variable order {}
    variable unmet   ;# row -> text
    variable cornerset ;# name -> list
    variable fields {unit kind dir brief limit reason bench what}
}

proc spec::load {{specfile ""} {unmetfile ""}} {
    variable root; variable table; variable order; variable unmet; variable cornerset
    if {$specfile eq ""} { set specfile [file join $root spec spec.tcl] }
    if {$unmetfile eq ""} { set unmetfile [file join $root spec unmet.tcl] }
    array unset table; array unset unmet; array unset cornerset
    set order {}
    set i [interp create -safe]
    $i alias row spec::_row
    $i alias corners spec::_corners
    $i eval [slurp $specfile]
    interp delete $i
    set i [interp create -safe]
    $i alias unmet spec::_unmet
    $i eval [slurp $unmetfile]
    interp delete $i
    foreach r [array names unmet] {
        if {![info exists table($r)]} {
            error "unmet list names row '$r' that is not in the spec table"
        }
        if {[dict get $table($r) kind] ne "binding"} {
            error "unmet list names stretch row '$r': only binding rows belong there"
        }
    }
    return $order
}

proc spec::slurp {f} {
    set fh [open $f]; set s [read $fh]; close $fh; return $s
}

proc spec::_row {name body} {
    variable table; variable order; variable fields
    if {[info exists table($name)]} { error "spec row '$name' typed twice" }
    if {[llength $body] % 2} { error "spec row '$name': odd field list" }
    foreach f $fields {
        if {![dict exists $body $f]} { error "spec row '$name': missing field '$f'" }
    }
    foreach f [dict keys $body] {
        if {$f ni $fields} { error "spec row '$name': unknown field '$f'" }
    }
    set kind [dict get $body kind]
    set dir [dict get $body dir]
    if {$kind ni {binding stretch}} { error "spec row '$name': kind '$kind'" }
    if {$dir ni {max min none}} { error "spec row '$name': dir '$dir'" }
    if {$kind eq "binding" && $dir eq "none"} {
        error "spec row '$name': a binding row needs dir max or min"
    }
    if {$dir ne "none"} {
        set b [dict get $body brief]; set l [dict get $body limit]
        if {![string is double -strict $b] || ![string is double -strict $l]} {
            error "spec row '$name': brief and limit must be numbers"
        }
        if {$b != $l} {
            if {[dict get $body reason] eq ""} {
                error "spec row '$name': limit $l differs from brief $b without a reason"
            }
            set u [dict get $body unit]
            if {$u eq "dB"} {
                set ok [expr {abs($l - $b) <= 6.0}]
            } elseif {$u eq "deg"} {
                set ok [expr {abs($l - $b) <= 10.0}]
            } else {
                set ok [expr {$b != 0 && double($l) / $b <= 2.0 && double($l) / $b >= 0.5}]
            }
            if {!$ok} {
                error "spec row '$name': limit $l moves more than allowed from brief $b"
            }
        }
    }
    set table($name) $body
    lappend order $name
}

proc spec::_unmet {name text} {
    variable unmet
    if {[info exists unmet($name)]} { error "unmet list names '$name' twice" }
    set unmet($name) $text
}

proc spec::_corners {name list} {
    variable cornerset
    foreach c $list {
        lassign $c corner temps vdds
        if {[llength $c] != 3 || [llength $temps] != [llength $vdds] || ![llength $temps]} {
            error "corner set '$name': bad entry '$c' (want {corner {temps} {vdds}})"
        }
    }
    set cornerset($name) $list
}

proc spec::rows {} { variable order; return $order }
proc spec::field {row f} { variable table; return [dict get $table($row) $f] }
proc spec::unmet_rows {} { variable unmet; return [lsort [array names unmet]] }
proc spec::unmet_text {row} { variable unmet; return $unmet($row) }
proc spec::is_unmet_listed {row} { variable unmet; return [info exists unmet($row)] }
proc spec::corners {name} {
    variable cornerset
    if {![info exists cornerset($name)]} {
        error "no corner set '$name' (have: [lsort [array names cornerset]])"
    }
    return $cornerset($name)
}
proc spec::bench_rows {bench} {
    set out {}
    foreach r [rows] { if {[field $r bench] eq $bench} { lappend out $r } }
    return $out
}

# Result records: one dict per line: view corner temp_c vdd_v figures {name value ...}
proc spec::results_read {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        foreach k {view corner temp_c vdd_v figures} {
            if {![dict exists $line $k]} { error "$file: record without '$k': $line" }
        }
        lappend out $line
    }
    return $out
}

proc spec::results_write {file records} {
    set fh [open $file w]
    puts $fh "# measured figures: one record per view, corner and set point"
    foreach r $records { puts $fh [list {*}$r] }
    close $fh
}

# meets ROW VALUE -> 1/0 (dir none always 1)
proc spec::meets {row value} {
    set dir [field $row dir]
    set lim [field $row limit]
    switch $dir {
        max { return [expr {$value <= $lim}] }
        min { return [expr {$value >= $lim}] }
        none { return 1 }
    }
}

# Verdict per row: dict row -> {status met|miss|unmeasured worst W where {...} n N}
proc spec::verdicts {records} {
    set out [dict create]
    foreach row [rows] {
        set n 0; set worst ""; set where ""; set miss 0
        foreach rec $records {
            set figs [dict get $rec figures]
            if {![dict exists $figs $row]} continue
            set v [dict get $figs $row]
            if {![string is double -strict $v]} {
                error "row $row: non-numeric value '$v' in [dict get $rec view] [dict get $rec corner]"
            }
            incr n
            if {![meets $row $v]} { incr miss }
            set dir [field $row dir]
            if {$worst eq "" || ($dir eq "max" && $v > $worst) || ($dir eq "min" && $v < $worst)} {
                set worst $v
                set where [dict get $rec view]
                if {[dict get $rec corner] ne "-"} {
                    append where " [dict get $rec corner] [dict get $rec temp_c]C [dict get $rec vdd_v]V"
                }
            }
        }
        if {$n == 0} {
            set st unmeasured
        } elseif {$miss} {
            set st miss
        } else {
            set st met
        }
        dict set out $row [dict create status $st worst $worst where $where n $n]
    }
    return $out
}

# CI rules: a binding miss (or unmeasured row) not listed fails; a listed
# row that is met fails (stale list); a row with a bench that produced no
# figure fails (the bench broke); stretch rows gate nothing.
proc spec::gate {verdicts {benches_run {}}} {
    set fail {}
    dict for {row v} $verdicts {
        if {[field $row kind] ne "binding"} continue
        set st [dict get $v status]
        set listed [is_unmet_listed $row]
        set bench [field $row bench]
        if {$st eq "unmeasured" && $bench ne "" && $bench in $benches_run} {
            lappend fail "$row: bench $bench ran but gave no figure"
        } elseif {$st eq "miss" && !$listed} {
            lappend fail "$row: MISS [dict get $v worst] [field $row unit] (limit [field $row limit], at [dict get $v where]) and not in the unmet list"
        } elseif {$st eq "unmeasured" && !$listed} {
            lappend fail "$row: not measured and not in the unmet list"
        } elseif {$st eq "met" && $listed} {
            lappend fail "$row: stale unmet list: met (worst [dict get $v worst] [field $row unit], limit [field $row limit])"
        }
    }
    return $fail
}

proc spec::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

# Limit as printed: "<= 10 uA" plus the brief beside it when revised
proc spec::limit_text {row} {
    set dir [field $row dir]
    if {$dir eq "none"} { return "(print only)" }
    set op [expr {$dir eq "max" ? "<=" : ">="}]
    set s "$op [field $row limit] [field $row unit]"
    if {[field $row brief] != [field $row limit]} {
        append s " (brief [field $row brief]: [field $row reason])"
    }
    return $s
}
