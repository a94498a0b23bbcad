# bench_speed.tcl - `make bench-speed` (a benchmark, not a test): the
# 45-point sweep on the schematic, one ngspice per model corner (one model
# load each, the way the flow runs) against one ngspice per point, on the
# same cores. Prints both wall times and their ratio, and whether the two
# figures files are the same byte for byte. Then the time each plan of
# spec/spec.tcl (every bench, each view) takes alone on the same cores:
# what each bench adds to CI.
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
set tot 0.0
# the extracted netlist of `make pex` in the same RUNS folder
set pexnet [file join [file dirname $run] pex ota_pex.spice]
if {[file exists $pexnet]} { file mkdir $run/plans/pex; file copy -force $pexnet $run/plans/pex/ }
foreach p [spec::plan_select {@sch @pex @mc}] {
    set pl [spec::plan $p]
    if {[dict get $pl view] eq "pex" && ![file exists $pexnet]} {
        puts "plan $p: skipped (no $pexnet: make pex first)"; continue
    }
    set t0 [clock milliseconds]
    if {[catch {bench::plans [list $p] $run/plans -cores [kit::cores]} res]} { puts stderr $res; exit 1 }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set tot [expr {$tot + $secs}]
    puts [format "plan %-13s bench %-8s %-3s %-5s %3s samples: %6.1f s wall on %d cores" $p \
        [dict get $pl bench] [dict get $pl view] [dict get $pl set] [dict get $pl samples] $secs [kit::cores]]
}
puts [format "every plan, one after the other: %.1f s" $tot]
exit [expr {!$same}]
