#!/usr/bin/env tclsh
# pex.tcl -- parasitic extraction of cell ota.
#   tclsh signoff/pex.tcl LAYOUT_DIR RUN_DIR
# Copies the layout (LAYOUT_DIR/*.mag) into a fresh RUN_DIR, flattens and
# extracts R and C with Magic (signoff/pex_extract.tcl); if the R step fails
# it falls back to C only and says so. Writes RUN_DIR/ota_pex.spice holding
# `.subckt ota` with the schematic's pins in order, ready for the benches.
# Prints: pex = rc|c, pex_devices = N, pex_caps = N, pex_resistors = N.
set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 2} { puts stderr "usage: tclsh pex.tcl LAYOUT_DIR RUN_DIR"; exit 2 }
source [file join $here .. tcl kit.tcl]
if {[llength [set miss [kit::missing]]]} { foreach m $miss { puts "nokit: $m" }; exit 1 }
set lay [file normalize [lindex $argv 0]]
set run [file normalize [lindex $argv 1]]
set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set pins {inp inn outp outn vcmfb ibias vdd vss}
set mags [glob -nocomplain $lay/*.mag]
if {![file exists $lay/ota.mag]} { puts "pex = failed (no $lay/ota.mag)"; exit 1 }
file delete -force $run
file mkdir $run
foreach m $mags { file copy $m $run }

proc extract {run rc withr} {
    global here env
    set env(PEX_RUN_DIR) $run
    set env(PEX_RC) $withr
    file delete -force $run/ota_pex.spice
    set st [catch {exec magic -dnull -noconsole -rcfile $rc $here/pex_extract.tcl \
                       <@ [open /dev/null] >& $run/pex_extract_$withr.log} err]
    return [expr {!$st && [file size [expr {[file exists $run/ota_pex.spice] ? "$run/ota_pex.spice" : "/dev/null"}]] > 0}]
}

set t0 [clock milliseconds]
set mode rc
if {![extract $run $rc 1]} {
    puts "pex: resistance extraction failed (see pex_extract_1.log); C only"
    set mode c
    if {![extract $run $rc 0]} { puts "pex = failed, see $run/pex_extract_0.log"; exit 1 }
}
set fh [open $run/ota_pex.spice]; set text [read $fh]; close $fh
if {![regexp -line {^\.subckt ota_flat (.*)$} $text -> ports] || [string trim $ports] ne [join $pins]} {
    puts "pex = failed: extracted subckt ports '[string trim $ports]', want '[join $pins]'"; exit 1
}
# the benches instantiate `ota`
regsub -line {^\.subckt ota_flat } $text ".subckt ota " text
set fh [open $run/ota_pex.spice w]; puts -nonewline $fh $text; close $fh
set ndev [regexp -all -line {^X\S* .*sky130_fd_pr__} $text]
set ncap [regexp -all -line {^C} $text]
set nres [regexp -all -line {^R} $text]
if {$ndev == 0} { puts "pex = failed: no devices extracted"; exit 1 }
set out "pex = $mode\npex_devices = $ndev\npex_caps = $ncap\npex_resistors = $nres"
puts $out
set fh [open $run/pex.txt w]; puts $fh $out; close $fh
puts stderr [format "pex: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
