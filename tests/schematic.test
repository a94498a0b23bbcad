# schematic.test - cells/ota.sch (xschem) netlists to the same circuit as
# cells/ota.spice: xschem LVS netlist, then netgen with the sky130A setup.
source [file join [file dirname [info script]] common.tcl]

proc xschem_or_fail {} {
    kit_or_fail
    if {[auto_execok xschem] eq ""} { error "nokit: xschem not found" }
}

# netlist SCH with xschem into DIR; returns the netlist path
proc sch_netlist {sch dir} {
    set rc [file join [kit::pdk] libs.tech xschem xschemrc]
    file mkdir [file join $dir home]
    set ::env(HOME) [file join $dir home]
    catch {exec xschem -n -s -q -x --rcfile $rc -o $dir \
        --netlist_filename ota_sch.spice \
        --tcl {set lvs_netlist 1; set top_subckt 1} $sch 2>@1} log
    set net [file join $dir ota_sch.spice]
    if {![file exists $net]} { error "xschem wrote no netlist: $log" }
    return $net
}

# netgen LVS of two netlists, subckt ota; returns a pass/fail summary
proc lvs_ota {a b dir} {
    set setup [file join [kit::pdk] libs.tech netgen sky130A_setup.tcl]
    set out [file join $dir ota_lvs.out]
    catch {exec netgen -batch lvs "$a ota" "$b ota" $setup $out -json 2>@1} log
    if {![file exists $out]} { error "netgen wrote no report: $log" }
    set f [open $out]; set rep [read $f]; close $f
    list [regexp {Circuits match uniquely\.} $rep] \
         [expr {![regexp {Property errors were found\.} $rep]}]
}

test schematic-1 {cells/ota.sch netlists by xschem and matches cells/ota.spice in netgen} -body {
    xschem_or_fail
    set dir [runfolder schematic]
    set net [sch_netlist [file join $::ROOT cells ota.sch] $dir]
    lvs_ota $net [file join $::ROOT cells ota.spice] $dir
} -result {1 1}

test schematic-2 {a schematic with two nets swapped fails LVS} -body {
    xschem_or_fail
    set dir [runfolder schematic_bad]
    set f [open [file join $::ROOT cells ota.sch]]; set sch [read $f]; close $f
    # swap the gate nets of XM4 (gpa) and XM3 (gpb): same device and net
    # counts, different circuit. Each device's gate label is the first
    # lab_pin after its instance.
    set lines [split $sch \n]
    set n 0
    foreach {m from to} {M4 gpa gpb M3 gpb gpa} {
        set i [lsearch -glob $lines "C \{sky130_fd_pr/*name=$m"]
        set j [lsearch -glob -start $i $lines "C \{devices/lab_pin.sym\}*"]
        if {$i < 0 || $j < 0 || ![string match "*lab=$from\}" [lindex $lines $j]]} continue
        lset lines $j [string map [list "lab=$from\}" "lab=$to\}"] [lindex $lines $j]]
        incr n
    }
    if {$n != 2} { error "mutation did not apply ($n)" }
    set sch [join $lines \n]
    set bad [file join $dir ota.sch]
    set f [open $bad w]; puts -nonewline $f $sch; close $f
    set net [sch_netlist $bad $dir]
    lindex [lvs_ota $net [file join $::ROOT cells ota.spice] $dir] 0
} -result 0

cleanupTests
