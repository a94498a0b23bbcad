# faults.tcl - plant real faults in scratch copies of real views and check
# that the right check catches each one.
#
#   tclsh tcl/faults.tcl RUN_DIR ?NAME ...?     NAME in: spacing open size
#   faults::plant_spacing / plant_open / plant_size RUN  (library use)
# Each plant returns a dict {caught 0|1 detail TEXT}. The CLI prints
# "fault NAME = caught|MISSED" per fault and exits 1 unless all are caught.
#
#   spacing  layout/ota.tcl: the outp met2 jumper moved to 0.07 um from the
#            outn jumper           -> Magic AND KLayout DRC must report errors
#   open     layout/ota.tcl: the jumper that joins XMB7's drain to net gpa
#            deleted               -> LVS must fail
#   size     cells/ota.spice: reference diode XMB0 at a quarter width
#            (W=2 -> 0.5)          -> LVS must fail AND the spec check must
#                                     flag supply_current_ua (all mirrors x4)

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here check.tcl]
source [file join $here bench.tcl]

namespace eval faults {
    variable root [file dirname $here]
}

proc faults::spit {f s} { set fh [open $f w]; puts -nonewline $fh $s; close $fh }

# Edit TEXT: replace the single line matching RE with NEW ("" deletes it).
# Fails unless exactly one line matches: a fault that is not planted must
# not pass as caught.
proc faults::edit_line {text re new} {
    set out {}; set n 0
    foreach line [split $text \n] {
        if {[regexp $re $line]} {
            incr n
            if {$new eq ""} continue
            set line [regsub $re $line $new]
        }
        lappend out $line
    }
    if {$n != 1} { error "fault edit: pattern '$re' matched $n lines, want 1" }
    return [join $out \n]
}

# run a sign-off script; returns {exit-status stdout+stderr}
proc faults::script {args} {
    set st [catch {exec tclsh {*}$args 2>@1} out opts]
    if {$st && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        error "could not run $args: $out"
    }
    return [list [expr {$st ? [lindex [dict get $opts -errorcode] 2] : 0}] $out]
}

proc faults::build {run script} {
    variable root
    lassign [script [file join $root signoff layout.tcl] $run $script] st out
    if {$st} { error "layout of the scratch copy did not build: $out" }
}

proc faults::keyval {text key} {
    if {[regexp -line "^$key = (\\S+)" $text -> v]} { return $v }
    return ""
}

proc faults::plant_spacing {run} {
    variable root
    file delete -force $run; file mkdir $run
    set s [edit_line [spec::slurp $root/layout/ota.tcl] {^(jumper outp\s+)7\.2(\s+;# FAULT-HOOK spacing)} {\17.65\2}]
    spit $run/ota.tcl $s
    build $run/layout $run/ota.tcl
    lassign [script $root/signoff/drc.tcl $run/layout] st out
    set m [keyval $out drc_magic_errors]; set k [keyval $out drc_klayout_errors]
    set caught [expr {$st != 0 && [string is integer -strict $m] && $m > 0
                      && [string is integer -strict $k] && $k > 0}]
    return [dict create caught $caught detail "drc exit $st, magic $m, klayout $k"]
}

proc faults::plant_open {run} {
    variable root
    file delete -force $run; file mkdir $run
    set s [edit_line [spec::slurp $root/layout/ota.tcl] {^jumper gpa\s.*FAULT-HOOK open} ""]
    spit $run/ota.tcl $s
    build $run/layout $run/ota.tcl
    lassign [script $root/signoff/lvs.tcl $run/layout $root/cells/ota.spice] st out
    set v [keyval $out lvs]
    return [dict create caught [expr {$st != 0 && $v eq "mismatch"}] detail "lvs exit $st, lvs = $v"]
}

proc faults::plant_size {run} {
    variable root
    file delete -force $run; file mkdir $run
    set s [edit_line [spec::slurp $root/cells/ota.spice] {^(XMB0\s.*\s)W=2 (L=2)$} {\1W=0.5 \2}]
    spit $run/ota.spice $s
    # LVS: the unchanged layout against the mis-sized netlist
    build $run/layout $root/layout/ota.tcl
    lassign [script $root/signoff/lvs.tcl $run/layout $run/ota.spice] st out
    set v [keyval $out lvs]
    set lvs_caught [expr {$st != 0 && $v eq "mismatch"}]
    # spec: the bench on the mis-sized netlist at tt 27 C 1.5 V (the quick
    # set's typical point; the running bench costs half a minute a point):
    # the current row must miss there (the real cell meets it at every point)
    lassign [bench::run -dut $run/ota.spice -run $run/sim -set quick -only tt -view sch] records
    set cur [dict get [spec::verdicts $records] supply_current_ua]
    set worst [dict get $cur worst]
    set flagged [expr {[dict get $cur status] eq "miss"}]
    return [dict create caught [expr {$lvs_caught && $flagged}] \
        detail "lvs exit $st, lvs = $v; check flags supply_current_ua: $flagged (worst [spec::fmt $worst] uA)"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set miss [kit::missing]
    if {[llength $miss]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
    spec::load
    set run [file normalize [lindex $argv 0]]
    set names [lrange $argv 1 end]
    if {![llength $names]} { set names {spacing open size} }
    set all 1
    foreach n $names {
        set t0 [clock milliseconds]
        if {[catch {faults::plant_$n [file join $run $n]} r]} {
            puts "fault $n = MISSED (error: $r)"; set all 0; continue
        }
        set ok [dict get $r caught]
        if {!$ok} { set all 0 }
        puts [format "fault %-8s = %s (%s) %.1f s" $n [expr {$ok ? "caught" : "MISSED"}] \
            [dict get $r detail] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    exit [expr {!$all}]
}
