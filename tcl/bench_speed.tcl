# bench_speed.tcl - `make bench-speed` (a benchmark, not a test): the
# 45-point sweep on the schematic, one ngspice per model corner (one model
# load each, the way the flow runs) against one ngspice per point, on the
# same cores. Prints both wall times and their ratio, and whether the two
# figures files are the same byte for byte.
#
#   tclsh tcl/bench_speed.tcl RUN_DIR ?SET?
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

if {[llength $argv] < 1} { puts stderr "usage: tclsh tcl/bench_speed.tcl RUN_DIR ?SET?"; exit 2 }
set run [file normalize [lindex $argv 0]]
set set [expr {[llength $argv] > 1 ? [lindex $argv 1] : "full"}]
set dut [file join $spec::root cells ota.spice]
set t {}
foreach split {corner point} {
    if {[catch {bench::run -dut $dut -run $run/$split -set $set -view sch -split $split} res]} {
        puts stderr $res; exit 1
    }
    lassign $res recs secs njobs
    dict set t $split $secs
    puts [format "one ngspice per %-6s: %3d ngspice, %2d points, %6.1f s wall on %d cores" \
        $split $njobs [llength $recs] $secs [kit::cores]]
}
set same [expr {[spec::slurp $run/corner/figures.csv] eq [spec::slurp $run/point/figures.csv]}]
puts [format "speed ratio (per point / per corner) = %.2f" [expr {[dict get $t point] / [dict get $t corner]}]]
puts "figures identical = $same"
exit [expr {!$same}]
