# refs.test - docs/refs is an unchanged copy of ../shared/refs made by
# `make refs`, with its index.
source [file join [file dirname [info script]] common.tcl]

set SHARED [file normalize [file join $ROOT .. shared refs]]

test refs-1 {docs/refs holds INDEX.md and every reference, byte for byte} -body {
    if {![file isdirectory $SHARED]} { error "no $SHARED beside the project" }
    set out {}
    foreach f [lsort [glob -directory $SHARED -tails *]] {
        set a [file join $ROOT docs refs $f]
        if {![file exists $a]} { lappend out "missing $f"; continue }
        set fa [open $a rb]; set fb [open $SHARED/$f rb]
        if {[read $fa] ne [read $fb]} { lappend out "differs $f" }
        close $fa; close $fb
    }
    set out
} -result {}

test refs-2 {make refs copies by command and leaves the copy unchanged} -body {
    if {![file isdirectory $SHARED]} { error "no $SHARED beside the project" }
    set st [catch {exec make -C $ROOT --no-print-directory refs SHARED=[file dirname $SHARED] 2>@1} out]
    list $st [exec git -C $ROOT status --porcelain -- docs/refs]
} -result {0 {}}

cleanupTests
