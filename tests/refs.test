# refs.test - docs/references is an unchanged copy of ../shared/references
# made by `make refs`, with its index; nothing cites a reference by file.
source [file join [file dirname [info script]] common.tcl]

set SHARED [file normalize [file join $ROOT .. shared references]]

test refs-1 {docs/references holds INDEX.md and every reference, byte for byte, and nothing else} -body {
    if {![file isdirectory $SHARED]} { error "no $SHARED beside the project" }
    set out {}
    foreach f [lsort [glob -directory $SHARED -tails *]] {
        set a [file join $ROOT docs references $f]
        if {![file exists $a]} { lappend out "missing $f"; continue }
        set fa [open $a rb]; set fb [open $SHARED/$f rb]
        if {[read $fa] ne [read $fb]} { lappend out "differs $f" }
        close $fa; close $fb
    }
    foreach f [glob -nocomplain -directory [file join $ROOT docs references] -tails *] {
        if {![file exists $SHARED/$f]} { lappend out "extra $f" }
    }
    set out
} -result {}

test refs-2 {make refs copies by command and leaves the copy unchanged} -body {
    if {![file isdirectory $SHARED]} { error "no $SHARED beside the project" }
    set st [catch {exec make -C $ROOT --no-print-directory refs SHARED=[file dirname $SHARED] 2>@1} out]
    list $st [exec git -C $ROOT status --porcelain -- docs/references]
} -result {0 {}}

# Project files outside the copies: no reference by file name or number,
# no word of the documents the project left behind
proc git_grep {args} {
    # git grep exits 1 when nothing matches
    if {[catch {exec git -C $::ROOT grep -n -I {*}$args} out]} { return {} }
    return [split $out \n]
}
proc words_of_project {} {
    git_grep -i -E {b[r]ief|\mhelpers?\M|\mreviews?\M|\mthe lead\M|\m00[0-9]_[*0-9a-f]|refs/|\mrefs? [0-9]} \
        -- . {:!docs/references/*} {:!tests/refs.test}
}
test refs-3 {no project file names a reference by file name or number, or carries a word the project never uses (the pattern below)} -body {
    words_of_project
} -result {}

test refs-4 {the project reads the specification and the references where they now live: no file reads the old document or ../shared/refs} -body {
    git_grep -E {shared/(B[R]IEF|refs\M)} -- . {:!tests/refs.test}
} -result {}

cleanupTests
