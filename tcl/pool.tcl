# pool.tcl - run shell commands in parallel, at most N at a time.
#
#   pool::run JOBS N  ; JOBS = list of {name dir command}; each command runs
#                       under sh in its dir with stdout+stderr to dir/TAIL.out
#                       (TAIL: the last part of a NAME like plan/corner).
#                       Returns dict name -> exit status.
#   pool::times       ; after a run: dict name -> seconds the job took

# sourced twice is sourced once
if {[info commands pool::run] ne ""} return

namespace eval pool {
    variable status
    variable live 0
    variable started
    variable took
}
proc pool::times {} { variable took; return $took }

proc pool::run {jobs n} {
    variable status; variable live; variable started; variable took
    set status [dict create]; set started [dict create]; set took [dict create]
    set queue $jobs
    set live 0
    while {[llength $queue] || $live} {
        while {$live < $n && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job name dir cmd
            set out [file join $dir [file tail $name].out]
            set sh "cd [_q $dir] && { $cmd ; } > [_q $out] 2>&1"
            set fh [open |[list sh -c $sh] r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list pool::_done $fh $name]
            dict set started $name [clock milliseconds]
            incr live
        }
        vwait pool::live
    }
    return $status
}

proc pool::_done {fh name} {
    variable status; variable live; variable started; variable took
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc 0
    if {[catch {close $fh} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 1 }
    }
    dict set status $name $rc
    dict set took $name [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    incr live -1
}

proc pool::_q {s} { return "'[string map {' '\\''} $s]'" }
