# all.tcl - run every tests/*.test file in its own tclsh, as many at once as
# nproc (a file that runs one ngspice at a time leaves the other cores to
# the next file), and sum the counts. Each file's output is printed whole
# when it ends, with its time. Ends with the line "N passed, N failed"
# (", N skipped" when some were).
#   tclsh tests/all.tcl ?PATTERN?     e.g. tclsh tests/all.tcl spec*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl kit.tcl]
set pat [expr {$argc ? [lindex $argv 0] : "*"}]
set files [lsort [glob -directory $here $pat.test]]
# the longest files first, so that the short ones fill in behind them
set first {signoff.test devices.test hand.test}
set head {}
foreach t $first {
    set f [file join $here $t]
    if {$f in $files} { lappend head $f }
}
set files [concat $head [lmap f $files {expr {[file tail $f] in $first ? [continue] : $f}}]]
set passed 0; set failed 0; set skipped 0
set live 0; set t_all [clock milliseconds]

proc done {fh f t0} {
    global passed failed skipped live buf
    append buf($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    set out $buf($fh); unset buf($fh)
    puts $out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s x]} {
        incr passed $p; incr failed $x; incr skipped $s
        puts [format "== %s: %d passed, %d failed, %d skipped in %.1f s" [file tail $f] $p $x $s $secs]
    } else {
        incr failed
        puts "== [file tail $f]: no tcltest summary (crashed?) - counted as 1 failed"
    }
    flush stdout
    incr live -1
}

set n [kit::cores]
foreach f $files {
    while {$live >= $n} { vwait live }
    set fh [open |[list tclsh $f 2>@1] r]
    fconfigure $fh -blocking 0
    set buf($fh) ""
    fileevent $fh readable [list done $fh $f [clock milliseconds]]
    incr live
}
while {$live > 0} { vwait live }
puts ""
puts [format "all test files in %.1f s on %d cores" [expr {([clock milliseconds] - $t_all) / 1000.0}] $n]
puts "$passed passed, $failed failed[expr {$skipped ? ", $skipped skipped" : ""}]"
exit [expr {$failed > 0}]
