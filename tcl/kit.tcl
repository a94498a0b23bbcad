# kit.tcl - is the process kit and every tool of the flow here?
#
#   tclsh tcl/kit.tcl        prints "kit ok: ..." or one "nokit: <what>" line
#                            per missing piece, exit 1 if any is missing.
#   kit::missing             list of what is missing (library use)
#   kit::pdk                 the sky130A folder

# sourced twice is sourced once
if {[info commands kit::missing] ne ""} return

namespace eval kit {
    # every tool the flow and the tests run
    variable tools {ngspice magic netgen klayout xschem make}
    # every Tcl package they load (tcllib: json for the netgen report)
    variable packages {tcltest json}
    # files the flow reads from the kit, relative to $PDK_ROOT/sky130A
    variable files {
        libs.tech/combined/sky130.lib.spice
        libs.tech/combined/spinit
        libs.tech/magic/sky130A.magicrc
        libs.tech/netgen/sky130A_setup.tcl
        libs.tech/klayout/drc/sky130A_mr.drc
    }
}

proc kit::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return ""
    }
    return [file join $::env(PDK_ROOT) sky130A]
}

proc kit::missing {} {
    variable tools; variable files; variable packages
    set miss {}
    set pdk [pdk]
    if {$pdk eq ""} {
        lappend miss "PDK_ROOT is not set"
    } elseif {![file isdirectory $pdk]} {
        lappend miss "no sky130A under PDK_ROOT=$::env(PDK_ROOT)"
    } else {
        foreach f $files {
            if {![file readable [file join $pdk $f]]} { lappend miss "kit file $pdk/$f" }
        }
    }
    foreach t $tools {
        if {[auto_execok $t] eq ""} { lappend miss "tool $t not on PATH" }
    }
    foreach p $packages {
        if {[catch {exec tclsh << "package require $p"} err]} {
            lappend miss "Tcl package $p (tcllib) not found by tclsh"
        }
    }
    return $miss
}

# Number of parallel workers: from nproc, never from a guess.
proc kit::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n] || ![string is integer -strict $n] || $n < 1} {
        error "cannot read the core count (nproc): $n"
    }
    return $n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set miss [kit::missing]
    if {[llength $miss]} {
        foreach m $miss { puts "nokit: $m" }
        exit 1
    }
    puts "kit ok: [kit::pdk]; tools $kit::tools; packages $kit::packages; [kit::cores] cores"
}
