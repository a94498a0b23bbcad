# spec.tcl - read the specification table, the unmet list and figures
# files, and hold the figures against the table.
#
#   spec::load ?specfile? ?unmetfile?
#   spec::rows / spec::field ROW FIELD      the table, in order
#   spec::figures / spec::figure_field      the non-row columns a bench prints
#   spec::points SET                        {corner temp vdd} list of a corner set
#   spec::plans / spec::plan NAME           what a complete figures set holds
#   spec::figures_read FILE                 records of a figures.csv
#   spec::figures_write FILE RECORDS        the same, written
#   spec::verdicts RECORDS                  per-row worst value and point
#   spec::owed BENCH MC                     figures a bench owes at a point
#   spec::coverage RECORDS                  CI failures of a figures set's
#                                           coverage (plan, points, columns)
#   spec::gate VERDICTS                     CI failures of the verdicts
#   spec::deliverables / deliverable ID     the map of spec/deliverables.tcl
#   spec::deliverables_gate DOC             CI failures of the map
#   spec::release_blockers                  {rows items} in the way of the release
#   spec::document ?FILE?                   what the specification's text fixes
#   spec::limit_history / history_gate      every version's limits against it
#
# A record is a dict: view bench corner temp_c vdd_v seed figures {name value ...}

# sourced twice is sourced once
if {[info commands spec::load] ne ""} return

namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table      ;# row -> dict
    variable order {}
    variable aux        ;# figure -> dict
    variable auxorder {}
    variable unmet      ;# row -> dict {worst at why}
    variable cornerset  ;# name -> list of points
    variable plans      ;# name -> dict
    variable planorder {}
    variable fields {unit kind dir limit spec_row bench stat sample what}
    # the columns of figures.csv before the figures
    variable meta {view bench corner temp_c vdd_v seed}
    # the specification's units in the table's: unit -> {table-unit factor}
    variable units {us {ns 1000} ns {ns 1} uA {uA 1} % {% 1} uVrms {uVrms 1} mV {mV 1} dB {dB 1}}
}

# a finite number: Tcl takes NaN and Inf for doubles, a check must not
proc spec::is_number {v} {
    return [expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}]
}

proc spec::slurp {f} {
    set fh [open $f]; set s [read $fh]; close $fh; return $s
}

proc spec::load {{specfile ""} {unmetfile ""} {delivfile ""}} {
    variable root; variable table; variable order; variable unmet; variable cornerset
    variable aux; variable auxorder; variable plans; variable planorder
    variable deliv; variable delivorder; variable release
    if {$specfile eq ""} { set specfile [file join $root spec spec.tcl] }
    if {$unmetfile eq ""} { set unmetfile [file join $root spec unmet.tcl] }
    if {$delivfile eq ""} { set delivfile [file join $root spec deliverables.tcl] }
    array unset table; array unset unmet; array unset cornerset
    array unset aux; array unset plans; array unset deliv
    set order {}; set auxorder {}; set planorder {}; set delivorder {}
    unset -nocomplain release
    set i [interp create -safe]
    foreach c {deliverable release} { $i alias $c spec::_$c }
    $i eval [slurp $delivfile]
    interp delete $i
    if {![info exists release]} { error "$delivfile: no `release N` (the release the sign-off is for)" }
    set i [interp create -safe]
    foreach c {row figure corners plan} { $i alias $c spec::_$c }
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
    foreach r $order {
        set s [dict get $table($r) sample]
        if {$s ne "" && ![info exists aux($s)]} {
            error "spec row '$r': sample figure '$s' is not declared with `figure`"
        }
    }
    foreach p $planorder {
        set s [dict get $plans($p) set]
        if {![info exists cornerset($s)]} { error "plan '$p': no corner set '$s'" }
    }
    return $order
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
    set stat [dict get $body stat]
    if {$kind ni {binding stretch}} { error "spec row '$name': kind '$kind'" }
    if {$dir ni {max min none}} { error "spec row '$name': dir '$dir'" }
    if {$kind eq "binding" && $dir eq "none"} {
        error "spec row '$name': a binding row needs dir max or min"
    }
    if {$stat ni {each {nominal mean3sigma} sigma}} {
        error "spec row '$name': stat '$stat' (want each, {nominal mean3sigma} or sigma)"
    }
    if {($stat eq "sigma") != ([dict get $body sample] ne "")} {
        error "spec row '$name': a sigma row names its sample figure, and only a sigma row does"
    }
    # a limit is a number in the row's unit; a print-only row has none
    set l [dict get $body limit]
    if {$dir ne "none" && ![string is double -strict $l]} {
        error "spec row '$name': limit '$l' is not a number"
    }
    if {$dir eq "none" && $l ne ""} {
        error "spec row '$name': a print-only row (dir none) has no limit"
    }
    set table($name) $body
    lappend order $name
}

proc spec::_figure {name body} {
    variable aux; variable auxorder; variable table
    if {[info exists aux($name)] || [info exists table($name)]} {
        error "figure '$name' typed twice (or named as a row)"
    }
    foreach f {unit bench when what} {
        if {![dict exists $body $f]} { error "figure '$name': missing field '$f'" }
    }
    if {[dict get $body when] ni {each mc nominal}} {
        error "figure '$name': when '[dict get $body when]' (want each, mc or nominal)"
    }
    set aux($name) $body
    lappend auxorder $name
}

# unmet ROW -worst V|none -at POINT -why TEXT ?-analysis TEXT -attempts LIST?
# A row out of reach (the only kind that may stand at a release) carries
# the analysis that explains it and its recorded design attempts, each a
# dict {changed TEXT reached FIGURE}: what was changed, the figure (in the
# row's unit) it reached.
proc spec::_unmet {name args} {
    variable unmet
    if {[info exists unmet($name)]} { error "unmet list names '$name' twice" }
    if {[llength $args] % 2} { error "unmet $name: want -worst V -at POINT -why TEXT ?-analysis TEXT -attempts LIST?" }
    set d [dict create analysis "" attempts {}]
    foreach {k v} $args {
        if {$k ni {-worst -at -why -analysis -attempts}} { error "unmet $name: unknown option '$k'" }
        dict set d [string range $k 1 end] $v
    }
    foreach k {worst at why} {
        if {![dict exists $d $k]} { error "unmet $name: missing -$k" }
    }
    set w [dict get $d worst]
    if {$w ne "none" && ![string is double -strict $w]} {
        error "unmet $name: -worst '$w' is neither a number nor none (not measured)"
    }
    set k 0
    foreach a [dict get $d attempts] {
        incr k
        if {[llength $a] % 2 || [lsort [dict keys $a]] ne {changed reached}} {
            error "unmet $name: attempt $k wants {changed TEXT reached FIGURE}, not '$a'"
        }
        if {[string trim [dict get $a changed]] eq "" || ![is_number [dict get $a reached]]} {
            error "unmet $name: attempt $k: what was changed, and the figure it reached as a number"
        }
    }
    set unmet($name) $d
}

# deliverable ID {release N built yes files {...} tests {...}}
# deliverable ID {release N built no needs {...} missing TEXT}
proc spec::_deliverable {id body} {
    variable deliv; variable delivorder
    if {[info exists deliv($id)]} { error "deliverable '$id' typed twice" }
    if {![regexp {^[a-z0-9_]+:[a-z0-9_]+$} $id]} { error "deliverable '$id': an id is kind:name" }
    if {[llength $body] % 2} { error "deliverable '$id': odd field list" }
    if {![dict exists $body built] || [dict get $body built] ni {yes no}} {
        error "deliverable '$id': built yes or built no"
    }
    set want [expr {[dict get $body built] eq "yes" ? {release built files tests} : {release built needs missing}}]
    if {[lsort [dict keys $body]] ne [lsort $want]} {
        error "deliverable '$id': want fields [join $want {, }], have [join [dict keys $body] {, }]"
    }
    if {![string is integer -strict [dict get $body release]]} { error "deliverable '$id': release is a number" }
    foreach f [lrange $want 2 end] {
        if {[string trim [dict get $body $f]] eq ""} { error "deliverable '$id': $f is empty" }
    }
    set deliv($id) $body
    lappend delivorder $id
}
proc spec::_release {n} {
    variable release
    if {![string is integer -strict $n] || $n < 1} { error "release '$n': want a number >= 1" }
    set release $n
}
proc spec::release {} { variable release; return $release }
proc spec::deliverables {} { variable delivorder; return $delivorder }
proc spec::deliverable {id} {
    variable deliv
    if {![info exists deliv($id)]} { error "no deliverable '$id'" }
    return $deliv($id)
}
proc spec::unbuilt {} {
    lmap id [deliverables] { expr {[dict get [deliverable $id] built] eq "no" ? $id : [continue]} }
}

# every tcltest name of the suite (tests/*.test under ROOT)
proc spec::suite_tests {{root ""}} {
    if {$root eq ""} { set root $::spec::root }
    set names {}
    foreach f [glob -nocomplain -directory [file join $root tests] *.test] {
        foreach {- n} [regexp -all -line -inline {^test\s+(\S+)\s} [slurp $f]] { lappend names $n }
    }
    return [lsort -unique $names]
}

# The map of deliverables against the specification (DOC: spec::document)
# and the project under ROOT. Returns the CI failures.
proc spec::deliverables_gate {doc {root ""}} {
    if {$root eq ""} { set root $::spec::root }
    set fail {}
    set tests [suite_tests $root]
    set want [dict create]
    foreach d [dict get $doc deliverables] {
        lassign $d id rel what
        dict set want $id $rel
        if {$id ni [deliverables]} { lappend fail "$id: an id of the specification missing from the map (spec/deliverables.tcl)" }
    }
    foreach id [deliverables] {
        set b [deliverable $id]
        if {![dict exists $want $id]} { lappend fail "$id: not an id of the specification"; continue }
        if {[dict get $b release] != [dict get $want $id]} {
            lappend fail "$id: release [dict get $b release] in the map, [dict get $want $id] in the specification"
        }
        if {[dict get $b built] eq "yes"} {
            foreach f [dict get $b files] {
                if {![file exists [file join $root $f]]} { lappend fail "$id: built, but its file $f is missing" }
            }
            foreach t [dict get $b tests] {
                if {$t ni $tests} { lappend fail "$id: built, but its test $t is not in the suite" }
            }
        } else {
            set have 1
            foreach n [dict get $b needs] {
                if {[string first / $n] >= 0 ? ![file exists [file join $root $n]] : $n ni $tests} { set have 0 }
            }
            if {$have} { lappend fail "$id: listed as not built, but all it waits for is there ([join [dict get $b needs] {, }]): prove it and mark it built" }
        }
    }
    return $fail
}

# Is an unmet row out of reach: its best figure, the analysis that explains
# it and at least three recorded design attempts? Only such a row may stand
# at a release.
proc spec::out_of_reach {row} {
    variable unmet
    set d $unmet($row)
    return [expr {[dict get $d worst] ne "none" && [string trim [dict get $d analysis]] ne ""
                  && [llength [dict get $d attempts]] >= 3}]
}
# What stands in the way of the release (spec::release): {rows items},
# the unmet rows not out of reach and the unbuilt ids of this release or
# an earlier one
proc spec::release_blockers {} {
    set rows [lmap r [unmet_rows] { expr {[out_of_reach $r] ? [continue] : $r} }]
    set items [lmap id [unbuilt] { expr {[dict get [deliverable $id] release] <= [release] ? $id : [continue]} }]
    return [list $rows $items]
}

proc spec::_corners {name how list} {
    variable cornerset
    if {[info exists cornerset($name)]} { error "corner set '$name' typed twice" }
    set pts {}
    switch -- $how {
        -cross {
            if {[llength $list] != 3} { error "corner set '$name': -cross wants {corners temps vdds}" }
            lassign $list cs ts vs
            foreach c $cs { foreach t $ts { foreach v $vs { lappend pts [list $c $t $v] } } }
        }
        -points {
            foreach p $list {
                if {[llength $p] != 3} { error "corner set '$name': bad point '$p' (want {corner temp vdd})" }
                lappend pts $p
            }
        }
        default { error "corner set '$name': '$how' (want -cross or -points)" }
    }
    foreach p $pts {
        lassign $p c t v
        if {![string is double -strict $t] || ![string is double -strict $v] || $v <= 0} {
            error "corner set '$name': bad point '$p'"
        }
    }
    if {[llength [lsort -unique $pts]] != [llength $pts]} { error "corner set '$name': a point twice" }
    set cornerset($name) $pts
}

proc spec::_plan {name body} {
    variable plans; variable planorder
    if {[info exists plans($name)]} { error "plan '$name' typed twice" }
    foreach f {view bench set samples} {
        if {![dict exists $body $f]} { error "plan '$name': missing field '$f'" }
    }
    if {![string is integer -strict [dict get $body samples]] || [dict get $body samples] < 0} {
        error "plan '$name': samples must be an integer >= 0"
    }
    # ci: the corner set of the short form CI runs (the specification:
    # "the short form of every bench"); the plan's set when not given
    if {![dict exists $body ci]} { dict set body ci [dict get $body set] }
    set plans($name) $body
    lappend planorder $name
}

proc spec::rows {} { variable order; return $order }
proc spec::field {row f} {
    variable table
    if {![info exists table($row)]} { error "no spec row '$row'" }
    return [dict get $table($row) $f]
}
proc spec::is_row {name} { variable table; return [info exists table($name)] }
proc spec::figures {} { variable auxorder; return $auxorder }
proc spec::is_figure {name} { variable aux; return [info exists aux($name)] }
proc spec::figure_field {name f} { variable aux; return [dict get $aux($name) $f] }
proc spec::unmet_rows {} { variable unmet; return [lsort [array names unmet]] }
proc spec::unmet_get {row k} { variable unmet; return [dict get $unmet($row) $k] }
proc spec::is_unmet_listed {row} { variable unmet; return [info exists unmet($row)] }
proc spec::plans {} { variable planorder; return $planorder }
proc spec::plan {name} {
    variable plans
    if {![info exists plans($name)]} { error "no plan '$name' (have: [join [plans] {, }])" }
    return $plans($name)
}
# does the table name this bench (a row or a figure of its own)?
proc spec::bench_named {bench} {
    foreach r [rows] { if {$bench in [field $r bench]} { return 1 } }
    foreach f [figures] { if {[figure_field $f bench] eq $bench} { return 1 } }
    return 0
}

# plan names, with the groups @sch (nominal schematic), @pex (extracted)
# and @mc (Monte Carlo) expanded; an unknown name is an error
proc spec::plan_select {names} {
    set out {}
    foreach n $names {
        if {[string index $n 0] ne "@"} { plan $n; lappend out $n; continue }
        foreach p [plans] {
            set pl [plan $p]
            set mc [expr {[dict get $pl samples] > 0}]
            set ok [switch -- $n {
                @sch { expr {[dict get $pl view] eq "sch" && !$mc} }
                @pex { expr {[dict get $pl view] eq "pex" && !$mc} }
                @mc  { expr {$mc} }
                default { error "no plan group '$n' (have @sch, @pex, @mc)" }
            }]
            if {$ok} { lappend out $p }
        }
    }
    return $out
}

# the figures files of every plan under a runs folder
proc spec::plan_files {runs} {
    return [lmap p [plans] { file join $runs $p figures.csv }]
}

# The form of a sweep: full (every plan at its set: make sweep, make
# signoff) or ci (every plan at its ci set: the short form CI runs)
namespace eval spec { variable form full }
proc spec::set_form {f} {
    variable form
    if {$f ni {full ci}} { error "form '$f' (want full or ci)" }
    set form $f
}
proc spec::form {} { variable form; return $form }
# the corner set of plan P in the form now
proc spec::plan_set {p} {
    variable form
    return [dict get [plan $p] [expr {$form eq "ci" ? "ci" : "set"}]]
}

proc spec::points {name} {
    variable cornerset
    if {![info exists cornerset($name)]} {
        error "no corner set '$name' (have: [lsort [array names cornerset]])"
    }
    return $cornerset($name)
}

# the figures a bench owes at every point, in table order: its rows (a
# row may name several benches), then its declared figures (`bench *`:
# every bench's), those `when mc` for a Monte Carlo sample (mc = 1) only;
# the per-sample figure of a sigma row is one of those
proc spec::owed {bench mc} {
    set out {}
    foreach r [rows] {
        if {$bench ni [field $r bench] || [field $r stat] eq "sigma"} continue
        lappend out $r
    }
    foreach f [figures] {
        if {[figure_field $f bench] ni [list $bench *]} continue
        if {[figure_field $f when] eq "mc" && !$mc} continue
        if {[figure_field $f when] eq "nominal" && $mc} continue
        lappend out $f
    }
    return $out
}

# ---------------------------------------------------------------- files
# figures.csv: header `view,bench,corner,temp_c,vdd_v,seed,<figures...>`;
# one line per point (and per Monte Carlo sample); values in the unit of
# their row or figure. Every cell after `seed` must be a number.
proc spec::figures_read {file} {
    variable meta
    set lines [split [string trim [slurp $file]] \n]
    set hdr [split [lindex $lines 0] ,]
    if {[lrange $hdr 0 5] ne $meta} {
        error "$file: header must start with [join $meta ,], found [lindex $lines 0]"
    }
    set cols [lrange $hdr 6 end]
    foreach c $cols {
        if {![is_row $c] && ![is_figure $c]} {
            error "$file: column '$c' is neither a spec row nor a declared figure"
        }
    }
    if {[llength [lsort -unique $cols]] != [llength $cols]} { error "$file: a column twice" }
    set out {}; set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set cells [split $line ,]
        if {[llength $cells] != [llength $hdr]} {
            error "$file line $n: [llength $cells] cells, header has [llength $hdr]"
        }
        set rec [dict create]
        foreach k $meta v [lrange $cells 0 5] { dict set rec $k $v }
        if {![string is integer -strict [dict get $rec seed]] || [dict get $rec seed] < 0} {
            error "$file line $n: seed '[dict get $rec seed]' is not an integer >= 0"
        }
        foreach k {temp_c vdd_v} {
            if {![is_number [dict get $rec $k]]} {
                error "$file line $n: $k '[dict get $rec $k]' is not a number"
            }
        }
        set figs [dict create]
        foreach c $cols v [lrange $cells 6 end] {
            if {![is_number $v]} {
                error "$file line $n: $c = '$v' is not a number ([pointname $rec])"
            }
            dict set figs $c $v
        }
        dict set rec figures $figs
        lappend out $rec
    }
    return $out
}

# columns: the rows, then the figures, in table order, that any record has;
# every record must have every column
proc spec::figures_write {file records} {
    variable meta
    set have {}
    foreach r $records { foreach k [dict keys [dict get $r figures]] { dict set have $k 1 } }
    set cols {}
    foreach c [concat [rows] [figures]] { if {[dict exists $have $c]} { lappend cols $c } }
    foreach k [dict keys $have] {
        if {$k ni $cols} { error "figure '$k' is neither a spec row nor a declared figure" }
    }
    set lines [list [join [concat $meta $cols] ,]]
    foreach r $records {
        set cells {}
        foreach k $meta { lappend cells [dict get $r $k] }
        foreach c $cols {
            if {![dict exists $r figures $c]} { error "[pointname $r]: no figure $c" }
            lappend cells [dict get $r figures $c]
        }
        lappend lines [join $cells ,]
    }
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
}

# "sch sf -40C 1.35V" (+ " seed 7")
proc spec::pointname {rec} {
    set s "[dict get $rec view] [dict get $rec corner] [dict get $rec temp_c]C [dict get $rec vdd_v]V"
    if {[dict get $rec seed] > 0} { append s " seed [dict get $rec seed]" }
    return $s
}

# ---------------------------------------------------------------- verdicts
proc spec::meets {row value} {
    set lim [field $row limit]
    switch [field $row dir] {
        max { return [expr {$value <= $lim}] }
        min { return [expr {$value >= $lim}] }
        none { return 1 }
    }
}

proc spec::worse {row a b} {
    # is a worse than b for this row
    if {$b eq ""} { return 1 }
    switch [field $row dir] {
        max  { return [expr {$a > $b}] }
        min  { return [expr {$a < $b}] }
        none { return [expr {$a > $b}] }
    }
}

proc spec::mean_sigma {vals} {
    set n [llength $vals]
    set m [expr {[tcl::mathop::+ 0.0 {*}$vals] / $n}]
    if {$n < 2} { return [list $m 0.0] }
    set s 0.0
    foreach v $vals { set s [expr {$s + ($v - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ($n - 1))}]]
}

# Monte Carlo groups: key "view corner temp vdd" -> list of records (seed > 0)
proc spec::mc_groups {records} {
    set g [dict create]
    foreach r $records {
        if {[dict get $r seed] == 0} continue
        dict lappend g [list [dict get $r view] [dict get $r corner] [dict get $r temp_c] [dict get $r vdd_v]] $r
    }
    return $g
}

# Per row: dict status met|miss|unmeasured, worst, at (the point, a key the
# unmet list quotes), where (the same, for print), n (figures held), misses
proc spec::verdicts {records} {
    set out [dict create]
    set groups [mc_groups $records]
    foreach row [rows] {
        set cands {}
        set stat [field $row stat]
        if {$stat ne "sigma"} {
            foreach rec $records {
                if {$stat ne "each" && [dict get $rec seed] > 0} continue
                if {[dict exists $rec figures $row]} {
                    set p [pointname $rec]
                    lappend cands [list [dict get $rec figures $row] $p $p]
                }
            }
        }
        dict for {key recs} $groups {
            lassign $key view corner t v
            set base "$view $corner ${t}C ${v}V"
            set col [expr {$stat eq "sigma" ? [field $row sample] : $row}]
            set vals {}
            foreach r $recs {
                if {[dict exists $r figures $col]} { lappend vals [dict get $r figures $col] }
            }
            if {![llength $vals]} continue
            lassign [mean_sigma $vals] m s
            set n [llength $vals]
            if {$stat eq "sigma"} {
                lappend cands [list $s "$base sigma" "$base, sigma of $n samples"]
            } elseif {"mean3sigma" in $stat} {
                set x [expr {[field $row dir] eq "min" ? $m - 3 * $s : $m + 3 * $s}]
                set lbl [expr {[field $row dir] eq "min" ? "mean-3sigma" : "mean+3sigma"}]
                lappend cands [list $x "$base $lbl" "$base, $lbl of $n samples"]
            }
        }
        set worst ""; set at ""; set where ""; set miss 0; set missat {}; set pts {}
        foreach c $cands {
            lassign $c v a w
            lappend pts $a
            if {![meets $row $v]} { incr miss; lappend missat $a }
            if {[worse $row $v $worst]} { set worst $v; set at $a; set where $w }
        }
        set st [expr {![llength $cands] ? "unmeasured" : ($miss ? "miss" : "met")}]
        dict set out $row [dict create status $st worst $worst at $at where $where \
            n [llength $cands] misses $miss missat $missat pts $pts]
    }
    return $out
}

# Coverage of a figures set against the plans: every plan's view present,
# every point of its corner set there once (every seed 1..M, M >= samples,
# for Monte Carlo), every figure its bench owes at every point, nothing
# outside the plans. Returns a list of CI failures.
proc spec::coverage {records} {
    set fail {}
    set claimed [dict create]
    foreach p [plans] {
        set pl [plan $p]
        set view [dict get $pl view]; set bench [dict get $pl bench]
        set samples [dict get $pl samples]
        set mine {}
        set i -1
        foreach r $records {
            incr i
            if {[dict get $r view] ne $view || [dict get $r bench] ne $bench} continue
            if {($samples == 0) != ([dict get $r seed] == 0)} continue
            lappend mine $r
            dict set claimed $i 1
        }
        if {![llength $mine]} {
            lappend fail "plan $p: view $view ([expr {$samples ? "Monte Carlo" : "nominal"}], bench $bench) missing from the figures"
            continue
        }
        set owed [owed $bench [expr {$samples > 0}]]
        set seen [dict create]
        foreach r $mine {
            set key [list [dict get $r corner] [expr {double([dict get $r temp_c])}] [expr {double([dict get $r vdd_v])}]]
            dict lappend seen $key [dict get $r seed]
            foreach f $owed {
                if {![dict exists $r figures $f]} {
                    lappend fail "plan $p: [pointname $r]: bench $bench ran but gave no figure $f"
                }
            }
        }
        set want [dict create]
        foreach pt [points [plan_set $p]] {
            lassign $pt c t v
            dict set want [list $c [expr {double($t)}] [expr {double($v)}]] 1
        }
        dict for {key seeds} $seen {
            lassign $key c t v
            set t [num $t]; set v [num $v]
            if {![dict exists $want $key]} {
                lappend fail "plan $p: $view $c ${t}C ${v}V is not a point of corner set [plan_set $p]"
                continue
            }
            set s [lsort -integer $seeds]
            if {[llength [lsort -unique $s]] != [llength $s]} {
                lappend fail "plan $p: $view $c ${t}C ${v}V: a point (or seed) twice"
            }
            if {$samples} {
                set m [llength $s]
                if {$s ne [lsort -integer [lsort -unique $s]] || [lindex $s 0] != 1 || [lindex $s end] != $m} {
                    lappend fail "plan $p: $view $c ${t}C ${v}V: seeds are not 1..$m"
                } elseif {$m < $samples} {
                    lappend fail "plan $p: $view $c ${t}C ${v}V: $m samples, the plan wants $samples at least"
                }
            }
        }
        dict for {key -} $want {
            if {![dict exists $seen $key]} {
                lassign $key c t v
                set t [num $t]; set v [num $v]
                lappend fail "plan $p: point $view $c ${t}C ${v}V missing from the figures"
            }
        }
    }
    set i -1
    foreach r $records {
        incr i
        if {![dict exists $claimed $i]} {
            lappend fail "figures of [pointname $r] (bench [dict get $r bench]) belong to no plan"
        }
    }
    return $fail
}

# CI rules on the verdicts: a binding miss (or unmeasured row) not listed
# fails; a listed row that is met fails (stale list); a listed miss whose
# named point does not miss, or whose named worst is off the measured worst
# by more than 25 % (1.94 dB for a dB row), fails (the list is out of date: the worst sample of a
# Monte Carlo run may move with the sample count, a missing point may not);
# in the short form (ci) a named point the form does not measure is held
# only to the row's miss; stretch rows gate nothing.
proc spec::gate {verdicts} {
    set fail {}
    dict for {row v} $verdicts {
        if {[field $row kind] ne "binding"} continue
        set st [dict get $v status]
        set listed [is_unmet_listed $row]
        set lim "limit [field $row limit] [field $row unit]"
        if {$st eq "miss" && !$listed} {
            lappend fail "$row: MISS [fmt [dict get $v worst]] [field $row unit] ($lim, at [dict get $v where]) and not in the unmet list"
        } elseif {$st eq "unmeasured" && !$listed} {
            lappend fail "$row: not measured and not in the unmet list"
        } elseif {$st eq "met" && $listed} {
            lappend fail "$row: stale unmet list: met (worst [fmt [dict get $v worst]] [field $row unit], $lim)"
        } elseif {$st eq "unmeasured" && [unmet_get $row worst] ne "none"} {
            lappend fail "$row: the unmet list quotes a measured worst, but no figure of it was given"
        } elseif {$st eq "miss"} {
            set lw [unmet_get $row worst]; set la [unmet_get $row at]
            set w [dict get $v worst]
            if {$lw eq "none"} {
                lappend fail "$row: the unmet list says not measured; measured worst [fmt $w] [field $row unit] at [dict get $v at]"
            } elseif {[form] eq "ci" && $la ni [dict get $v pts]} {
                # the short form did not measure the named point: the row
                # misses, which is all it can hold the list to here
            } elseif {$la ni [dict get $v missat] || ![worst_near $row $lw $w]} {
                lappend fail "$row: unmet list out of date: lists [fmt $lw] at '$la', measured worst [fmt $w] at '[dict get $v at]'[expr {$la in [dict get $v missat] ? "" : " ('$la' does not miss)"}]"
            }
        }
    }
    return $fail
}

# Is the unmet list's worst LW near the measured worst W: within 25 %, or
# for a dB row within the same ratio in dB, 20 log10(1.25) = 1.94 dB (a
# ratio of dB figures means nothing near 0 dB)
proc spec::worst_near {row lw w} {
    if {[field $row unit] eq "dB"} { return [expr {abs($lw - $w) <= 20 * log10(1.25)}] }
    if {$w == 0} { return 0 }
    return [expr {abs($lw / $w - 1) <= 0.25}]
}

# a number as a designer types it: 125.0 -> 125, 1.50 -> 1.5
proc spec::num {v} {
    return [expr {$v == int($v) ? int($v) : $v}]
}

proc spec::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

# Limit as printed: "<= 10 uA"
proc spec::limit_text {row} {
    set dir [field $row dir]
    if {$dir eq "none"} { return "(print only)" }
    set op [expr {$dir eq "max" ? "<=" : ">="}]
    return "$op [field $row limit] [field $row unit]"
}

# ---------------------------------------------------------------- the specification
# ../shared/SPECIFICATION.md beside the project: the product's own text,
# read by the tests, the history gate and the deliverables check
proc spec::document_file {} {
    variable root
    return [file normalize [file join $root .. shared SPECIFICATION.md]]
}

# What the specification's text fixes, parsed from FILE: a dict
#   binding      list of {text op value unit} of its binding table
#   swing        {vpp thd_db} of its stretch line
#   corners      {corners temps vdds} of its sweep line
#   mc           {ci make} sample counts
#   deliverables list of {id release what} of "Every deliverable, by name"
# Each part must be there: a specification that cannot be read is an error.
proc spec::document {{file ""}} {
    if {$file eq ""} { set file [document_file] }
    if {![file readable $file]} { error "no specification $file beside the project" }
    set txt [slurp $file]
    set d [dict create binding {} deliverables {}]
    foreach line [split $txt \n] {
        if {[regexp {^\|\s*([^|]+?)\s*\|\s*(<=|>=)\s*([-0-9.]+)\s*(\S+)\s*\|$} $line -> text op v unit]} {
            dict lappend d binding [list $text $op $v $unit]
        } elseif {[regexp {^\|\s*([a-z0-9_]+:[a-z0-9_]+)\s*\|\s*(\d+)\s*\|\s*(.*?)\s*\|$} $line -> id rel what]} {
            dict lappend d deliverables [list $id $rel $what]
        }
    }
    set flat [regsub -all {\s+} $txt " "]
    if {![regexp {Stretch[^:]*: ([0-9.]+) Vpp differential swing at THD <= (-?[0-9.]+) dB} $flat -> vpp thd]} {
        error "$file: no stretch line (swing at THD) found"
    }
    dict set d swing [list $vpp $thd]
    if {![regexp {corners ([a-z ]+?) x ([-0-9/]+) °C x ([0-9./]+) V} $flat -> cs ts vs]} {
        error "$file: no corner line found"
    }
    dict set d corners [list $cs [split $ts /] [split $vs /]]
    if {![regexp {Monte Carlo: (\d+) fixed-seed samples in CI, (\d+) by `make mc`} $flat -> nci nmc]} {
        error "$file: no Monte Carlo line found"
    }
    dict set d mc [list $nci $nmc]
    if {[llength [dict get $d binding]] < 1} { error "$file: no binding table found" }
    if {[llength [dict get $d deliverables]] < 1} { error "$file: no deliverables table found" }
    return $d
}

# Every row of the table with the specification's figure for it: a dict
# row -> {dir limit unit} (limit "" for a print-only row). A binding row is
# found by its spec_row text in the binding table, the swing row in the
# stretch line. Errors on a row the specification cannot place.
proc spec::document_limits {doc} {
    variable units
    set out [dict create]
    foreach r [rows] {
        set text [field $r spec_row]
        if {$text ne ""} {
            set hit [lsearch -all -inline -index 0 -exact [dict get $doc binding] $text]
            if {[llength $hit] != 1} { error "row $r: '$text' is [llength $hit] times in the specification's table" }
            lassign [lindex $hit 0] - op v unit
            if {![dict exists $units $unit]} { error "row $r: unknown unit '$unit' in the specification" }
            lassign [dict get $units $unit] tu k
            dict set out $r [list [expr {$op eq "<=" ? "max" : "min"}] [expr {$v * $k}] $tu]
        } elseif {$r eq "swing_vppd"} {
            dict set out $r [list min [lindex [dict get $doc swing] 0] Vppd]
        } else {
            # the specification names it with no figure: printed only
            dict set out $r [list none "" [field $r unit]]
        }
    }
    return $out
}

# Does a typed limit L equal the specification's figure W (both "" for a
# print-only row)? Numbers compare to 1e-9 relative.
proc spec::same_limit {l w} {
    if {$w eq "" || $l eq ""} { return [expr {$l eq $w}] }
    if {![string is double -strict $l]} { return 0 }
    return [expr {abs($l - $w) <= 1e-9 * abs($w)}]
}

# The history of the table's limits: every committed version of
# spec/spec.tcl in REPO (oldest first), then the working tree's when it
# differs from HEAD. Returns a list of {version {row limit ...}}. A shallow
# clone cannot show the history: that is an error, never a short history.
proc spec::limit_history {repo {path spec/spec.tcl}} {
    if {[catch {exec git -C $repo rev-parse --is-shallow-repository} sh]} {
        error "cannot read the git history of $repo: $sh"
    }
    if {$sh eq "true"} { error "$repo is a shallow clone: the history of $path cannot be read (clone it whole)" }
    set shas [lreverse [split [string trim [exec git -C $repo log --format=%H -- $path]] \n]]
    set out {}
    foreach sha $shas {
        if {$sha eq ""} continue
        lappend out [list [string range $sha 0 9] [_limits_of [exec git -C $repo show $sha:$path]]]
    }
    set f [file join $repo $path]
    if {[file exists $f]} {
        set now [_limits_of [slurp $f]]
        if {![llength $out] || [lindex $out end 1] ne $now} { lappend out [list "worktree" $now] }
    }
    return $out
}
# the {row limit ...} of one version's text (older versions carry commands
# the table no longer has: read and ignored)
proc spec::_limits_of {text} {
    set i [interp create -safe]
    $i eval {set ::lim {}
             proc row {name body} { lappend ::lim $name [dict get $body limit] }
             proc table_fixed args {}
             proc figure args {}; proc corners args {}; proc plan args {}}
    $i eval $text
    set l [$i eval {set ::lim}]
    interp delete $i
    return $l
}
# Every limit of every version is the specification's figure (WANT: row ->
# limit, from spec::document_limits): a version that held another figure,
# eased or tightened, or a row the specification does not have, fails.
# Returns the failures.
proc spec::history_gate {history want} {
    set fail {}
    foreach v $history {
        lassign $v ver lims
        foreach {row lim} $lims {
            if {![dict exists $want $row]} {
                lappend fail "$row: in version $ver, not a row of the specification"
            } elseif {![same_limit $lim [dict get $want $row]]} {
                lappend fail "$row: limit '$lim' in version $ver; the specification's is '[dict get $want $row]'"
            }
        }
    }
    return $fail
}
