# all.tcl - run every tests/*.test file in its own tclsh and sum the counts.
# Ends with the line "N passed, N failed" (", N skipped" when some were).
#   tclsh tests/all.tcl ?PATTERN?     e.g. tclsh tests/all.tcl spec*
set here [file dirname [file normalize [info script]]]
set pat [expr {$argc ? [lindex $argv 0] : "*"}]
set passed 0; set failed 0; set skipped 0
foreach f [lsort [glob -directory $here $pat.test]] {
    set t0 [clock milliseconds]
    catch {exec tclsh $f 2>@1} out
    puts $out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s x]} {
        incr passed $p; incr failed $x; incr skipped $s
        puts [format "== %s: %d passed, %d failed, %d skipped in %.1f s" [file tail $f] $p $x $s $secs]
    } else {
        incr failed
        puts "== [file tail $f]: no tcltest summary (crashed?) - counted as 1 failed"
    }
}
puts ""
puts "$passed passed, $failed failed[expr {$skipped ? ", $skipped skipped" : ""}]"
exit [expr {$failed > 0}]
