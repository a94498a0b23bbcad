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
