#!/usr/bin/env tclsh
# layout.tcl -- build the layout of cell ota into a fresh run folder.
#   tclsh signoff/layout.tcl RUN_DIR ?LAYOUT_SCRIPT?
# Runs the Magic layout script (default layout/ota.tcl) in RUN_DIR; it writes
# ota.mag, the generated device cells and ota.gds there. Exit 1 when Magic
# fails or either file is missing.
set here [file dirname [file normalize [info script]]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh layout.tcl RUN_DIR ?LAYOUT_SCRIPT?"; exit 2
}
source [file join $here .. tcl kit.tcl]
if {[llength [set miss [kit::missing]]]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
set run [file normalize [lindex $argv 0]]
set script [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] \
                                      : [file join $here .. layout ota.tcl]}]]
set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
file delete -force $run
file mkdir $run
set env(RUN_DIR) $run
set t0 [clock milliseconds]
set st [catch {exec sh -c "cd '$run' && magic -dnull -noconsole -rcfile '$rc' '$script' </dev/null >layout.log 2>&1"} err]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
foreach f {ota.mag ota.gds} {
    if {![file exists $run/$f]} { set st 1; set err "no $f written" }
}
if {$st} { puts "layout = failed ($err), see $run/layout.log"; exit 1 }
puts "layout = built ($script)"
puts stderr [format "layout: %.1f s" $dt]
