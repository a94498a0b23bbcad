# common.tcl - sourced by every test file.
package require tcltest
namespace import ::tcltest::*
configure -verbose {body error}
set ::ROOT [file dirname [file dirname [file normalize [info script]]]]
set ::CASES [file join $::ROOT tests cases]
# run folders live under runs/ (made here, not by the first test: tcltest
# would report it as a file left behind)
file mkdir [file join $::ROOT runs]
source [file join $::ROOT tcl spec.tcl]
source [file join $::ROOT tcl kit.tcl]
source [file join $::ROOT tcl check.tcl]
source [file join $::ROOT tcl bench.tcl]
# A test that needs the kit fails with "nokit: ..." when it is missing; it
# never passes or skips silently.
proc kit_or_fail {} {
    set m [kit::missing]
    if {[llength $m]} { error "nokit: [join $m {; }]" }
}
# a fresh run folder of this test file's own
proc runfolder {name} {
    set d [file join $::ROOT runs test_$name]
    file delete -force $d
    file mkdir $d
    return $d
}
# run a tclsh script of the project; returns {status output}
proc run_script {args} {
    set st [catch {exec tclsh {*}$args 2>@1} out opts]
    if {$st && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        # exec adds this line of its own on a non-zero exit
        regsub {\nchild process exited abnormally$} $out "" out
        return [list [lindex [dict get $opts -errorcode] 2] $out]
    } elseif {$st} { return [list 255 $out] }
    return [list 0 $out]
}
proc spit {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh }
# TEXT with each {old new} of MAP applied; each old text must be there
# exactly once (a planted edit that misses fails the test, never passes)
proc edit_text {txt map} {
    foreach {old new} $map {
        set n 0; set i 0
        while {[set j [string first $old $txt $i]] >= 0} { incr n; set i [expr {$j + 1}] }
        if {$n != 1} { error "planted: '$old' found $n times" }
        set txt [string map [list $old $new] $txt]
    }
    return $txt
}
# a scratch copy OUT of FILE with MAP applied (see edit_text); returns OUT
proc scratch_edit {file map out} {
    if {[catch {edit_text [spec::slurp $file] $map} txt]} { error "$file: $txt" }
    spit $out $txt
    return $out
}
# A scratch copy of the column's cells (cells/*.spice) in DIR with edits:
# EDITS = list of {CELL MAP}, each MAP applied as scratch_edit does to
# DIR/CELL.spice; returns DIR, for the driver's -cells
proc scratch_cells {dir edits} {
    file mkdir $dir
    foreach f [glob [file join $::ROOT cells *.spice]] { file copy -force $f $dir }
    foreach e $edits {
        lassign $e cell map
        scratch_edit [file join $dir $cell.spice] $map [file join $dir $cell.spice]
    }
    return $dir
}
# Several driver runs in one pool of 2 ngspice (a run of one model corner
# leaves a core idle): RUNS = list of {name {bench::prepare options}};
# returns name -> {0 records} or {1 the driver's error}
proc pool_runs {runs} {
    set pool {}; set ctxs [dict create]
    foreach r $runs {
        lassign $r name opts
        set ctx [bench::prepare -cores 2 {*}$opts]
        dict set ctxs $name $ctx
        foreach j [dict get $ctx pool] {
            lassign $j jn jd cmd
            lappend pool [list $name/$jn $jd $cmd]
        }
    }
    set st [pool::run $pool 2]
    set out [dict create]
    dict for {name ctx} $ctxs {
        set mine [dict create]
        foreach j [dict get $ctx jobs] { dict set mine [lindex $j 0] [dict get $st $name/[lindex $j 0]] }
        dict set out $name [list [catch {bench::collect $ctx $mine} res] $res]
    }
    return $out
}
# the records of a pool_runs result, or the driver's error
proc pool_records {res name} {
    lassign [dict get $res $name] code recs
    if {$code} { error $recs }
    return $recs
}
