# lvs.test - each term of the LVS verdict (lvs::verdict of
# signoff/lvs_verdict.tcl) fails it alone.  The clean report and JSON come
# from netgen at test time: cells/ota.spice against a copy of itself.  Each
# case edits exactly one term of that real pair, or one line of a scratch
# copy of the netlist that netgen then compares again; a scratch copy of
# the verdict file with one term's check taken out shows that term's case
# is caught by that check only.
source [file join [file dirname [info script]] common.tcl]

set VERDICT [file join $ROOT signoff lvs_verdict.tcl]
set OTA [file join $ROOT cells ota.spice]
source $VERDICT

# TEXT with the one match of RE replaced by SUB; an error unless RE
# matches exactly once (an edit that misses would test nothing)
proc edit_once {text re sub} {
    set n [regexp -all -- $re $text]
    if {$n != 1} { error "edit: $n matches of {$re}, want 1" }
    regsub -- $re $text $sub
}

# netgen on a scratch copy of cells/ota.spice (one line edited when RE is
# given) against an unedited copy; returns {report json} as netgen wrote them
proc netgen_ota {name {re ""} {sub ""}} {
    kit_or_fail
    set d [runfolder lvs_$name]
    set lay [spec::slurp $::OTA]
    if {$re ne ""} { set lay [edit_once $lay $re $sub] }
    spit $d/ota_lay.spice $lay
    file copy $::OTA $d/ota_ref.spice
    set setup [file join [kit::pdk] libs.tech netgen sky130A_setup.tcl]
    # netgen exits 0 whatever the verdict; the files are read below
    catch {exec netgen -batch lvs "$d/ota_lay.spice ota" "$d/ota_ref.spice ota" \
               $setup $d/lvs.out -json < /dev/null > $d/netgen.txt 2>@1}
    foreach f {lvs.out lvs.json} {
        if {![file exists $d/$f]} { error "netgen wrote no $f, see $d/netgen.txt" }
    }
    list [spec::slurp $d/lvs.out] [spec::slurp $d/lvs.json]
}

# the clean pair, made once
proc clean {} {
    if {![info exists ::CLEAN]} { set ::CLEAN [netgen_ota clean] }
    return $::CLEAN
}

# The clean pair with one term edited.  JSON edits are on the last entry
# (the top cell): only it has badnets, nets and the named pins.
proc case {term} {
    lassign [clean] r j
    switch $term {
        final {
            set r [edit_once $r {Final result: Circuits match uniquely\.} \
                       {Final result: Netlists do not match.}]
        }
        propreport {
            set r [edit_once $r {(Final result: Circuits match uniquely\.\n)} \
                       "\\1Property errors were found.\n"]
        }
        badnets {
            # one entry shaped as netgen writes one: the net and its
            # device-pin fan-out in each circuit
            set j [edit_once $j {"badnets": \[\s*\]} {"badnets": [
      [
        [ [ "vbp", [ [ "sky130_fd_pr__nfet_01v8_lvt", "2", 1 ], [ "sky130_fd_pr__pfet_01v8_lvt", "2", 4 ] ] ] ],
        [ [ "vbp", [ [ "sky130_fd_pr__pfet_01v8_lvt", "2", 4 ] ] ] ]
      ]
   ]}]
        }
        badelements {
            set j [edit_once $j {"badelements": \[\s*\]} {"badelements": [
      [
        [ [ "sky130_fd_pr__nfet_01v8_lvt:MB7", [ [ "1", 30 ], [ "2", 4 ], [ "4", 30 ] ] ] ],
        [ [ "sky130_fd_pr__nfet_01v8_lvt:MB7", [ [ "1", 30 ], [ "2", 6 ], [ "4", 30 ] ] ] ]
      ]
   ]}]
        }
        properties {
            # the clean top entry has no "properties" key: add one mismatch
            set j [edit_once $j {("badelements": \[\s*\],)} {\1
   "properties": [
      [ [ "sky130_fd_pr__nfet_01v8_lvt:MB0", [ [ "W", "2.03" ] ] ],
        [ "sky130_fd_pr__nfet_01v8_lvt:MB0", [ [ "W", "2.0" ] ] ] ]
   ],}]
        }
        devices {
            # layout (first list): one pfet fewer
            set j [edit_once $j {("devices": \[\s*\[\s*\["sky130_fd_pr__nfet_01v8_lvt", 18\s*\],\s*\["sky130_fd_pr__pfet_01v8_lvt", )15} {\114}]
        }
        nets {
            set j [edit_once $j {("nets": \[\s*)25,} {\126,}]
        }
        pins {
            # layout (first list) gets one pin more: "ibias" then the
            # second list's opening is met once only
            set j [edit_once $j {("ibias")(\s*\],\s*\[)} {\1, "extra"\2}]
        }
        default { error "no case $term" }
    }
    list $r $j
}
proc verdict_of {term} { lvs::verdict {*}[case $term] ota }

test lvs-1 {the clean pair from netgen: final result match uniquely, no reason} -body {
    lassign [clean] r j
    list [regexp {Final result: Circuits match uniquely\.} $r] [lvs::verdict $r $j ota]
} -result {1 {}}

test lvs-2 {final result changed, all else clean: one reason, the final result} -body {
    verdict_of final
} -result {{report: Final result: Netlists do not match.}}

test lvs-3 {no final result line at all: one reason} -body {
    lassign [clean] r j
    lvs::verdict [edit_once $r {Final result: Circuits match uniquely\.\n} ""] $j ota
} -result {{report: no final result}}

test lvs-4 {"Property errors were found." added: one reason, that line} -body {
    verdict_of propreport
} -result {{report: Property errors were found.}}

test lvs-5 {one entry in badnets: one reason, badnets} -body {
    set v [verdict_of badnets]
    list [llength $v] [string match {json: badnets = *vbp*} [lindex $v 0]]
} -result {1 1}

test lvs-6 {one entry in badelements: one reason, badelements} -body {
    set v [verdict_of badelements]
    list [llength $v] [string match {json: badelements = *MB7*} [lindex $v 0]]
} -result {1 1}

test lvs-7 {one property mismatch in the JSON: one reason, properties} -body {
    set v [verdict_of properties]
    list [llength $v] [string match {json: property mismatches: *MB0*2.03*} [lindex $v 0]]
} -result {1 1}

test lvs-8 {pfet count of the layout one short, nfet and all else equal: one reason, devices} -body {
    verdict_of devices
} -result {{devices: layout {sky130_fd_pr__nfet_01v8_lvt 18 sky130_fd_pr__pfet_01v8_lvt 14} vs reference {sky130_fd_pr__nfet_01v8_lvt 18 sky130_fd_pr__pfet_01v8_lvt 15}}}

test lvs-9 {net count one more in the layout: one reason, nets} -body {
    verdict_of nets
} -result {{nets: layout 26 vs reference 25}}

test lvs-10 {one pin more in the layout's pin list: one reason, pins} -body {
    verdict_of pins
} -result {{pins: layout {extra ibias inn inp outn outp vcmfb vdd vss} vs reference {ibias inn inp outn outp vcmfb vdd vss}}}

# netgen's W tolerance is 1 %: 2 -> 2.01 is inside it, 2 -> 2.03 just past it
test lvs-11 {real edit, W of XMB0 2 -> 2.01 (0.5 %): netgen matches, no reason} -body {
    lvs::verdict {*}[netgen_ota w_inside {(?n)^(XMB0 .* W=)2( L=2)$} {\12.01\2}] ota
} -result {}

# netgen: "Netlists match uniquely with property errors.", "Final result:
# Circuits match uniquely.", "Property errors were found." and a
# "properties" entry for MB0; counts, nets and pins equal.  Both property
# terms fire, nothing else.
test lvs-12 {real edit, W of XMB0 2 -> 2.03 (1.5 %): the two property reasons only} -body {
    lassign [netgen_ota w_past {(?n)^(XMB0 .* W=)2( L=2)$} {\12.03\2}] r j
    set v [lvs::verdict $r $j ota]
    list [regexp {Final result: Circuits match uniquely\.} $r] [llength $v] \
        [lindex $v 0] [string match {json: property mismatches: *MB0*W*2.03*} [lindex $v 1]]
} -result {1 2 {report: Property errors were found.} 1}

# netgen: "Netlists match uniquely with port errors." and the pin table row
# "extra | (no matching pin)", but "Final result: Circuits match uniquely.",
# and the JSON leaves the unconnected pin out: both pin lists equal.  Only
# the pin table check sees it.
test lvs-13 {real edit, an unconnected port added to the layout's .subckt ota line: one reason, pins} -body {
    lassign [netgen_ota port_added {(?n)^(\.subckt ota inp inn outp outn vcmfb ibias vdd vss)$} {\1 extra}] r j
    set v [lvs::verdict $r $j ota]
    list [regexp {Final result: Circuits match uniquely\.} $r] [llength $v] \
        [string match {pins: report pin table: extra *(no matching pin)} [lindex $v 0]]
} -result {1 1 1}

# netgen: "Final result: Top level cell failed pin matching.", the pin table
# rows "(no pin, node is vcmfb) | vcmfb" and "vcm2 | (no matching pin)",
# and the JSON's layout list has "(no matching pin)" for vcmfb
test lvs-14 {real edit, port vcmfb renamed in the layout's .subckt ota line only: final result and pins} -body {
    set v [lvs::verdict {*}[netgen_ota port_renamed \
        {(?n)^(\.subckt ota inp inn outp outn )vcmfb( ibias vdd vss)$} {\1vcm2\2}] ota]
    list [llength $v] [lindex $v 0] [string match {pins: layout {{(no matching pin)} *} vs reference {* vcmfb *}; *vcm2 |(no matching pin)*} [lindex $v 1]]
} -result {2 {report: Final result: Top level cell failed pin matching.} 1}

# Each term's check is one line of the verdict file.  In a scratch copy
# that line's `lappend` becomes `list` (the check is gone), and the copy is
# sourced in an interpreter of its own: the term's case must then pass (so
# only that check catches it) while the clean pair still passes.
proc without_check {line} {
    set src [spec::slurp $::VERDICT]
    set n [regexp -all -- "***=$line" $src]
    if {$n != 1} { error "check line {$line}: $n matches, want 1" }
    string map [list $line [regsub {^lappend \w+ } $line {list }]] $src
}
proc mutant_verdict {line report json} {
    set d [file join $::ROOT runs test_lvs_mutants]
    file mkdir $d
    set f $d/lvs_verdict.tcl
    spit $f [without_check $line]
    set i [interp create]
    try {
        $i eval [list source $f]
        return [$i eval [list lvs::verdict $report $json ota]]
    } finally { interp delete $i }
}
test lvs-15 {each term's check taken out alone: its case then passes, so that check alone caught it} -body {
    set out {}
    foreach {term line} {
        final       {lappend reasons "report: $fr"}
        propreport  {lappend reasons "report: Property errors were found."}
        badnets     {lappend reasons "json: badnets = }
        badelements {lappend reasons "json: badelements = }
        properties  {lappend reasons "json: property mismatches: }
        devices     {lappend reasons "devices: }
        nets        {lappend reasons "nets: }
        pins        {lappend pinerr "layout }
    } {
        lassign [case $term] r j
        lappend out $term [llength [lvs::verdict $r $j ota]] \
            [llength [mutant_verdict $line $r $j]] [llength [mutant_verdict $line {*}[clean]]]
    }
    # the pin table: the real unconnected-port case of lvs-13
    lassign [netgen_ota port_added {(?n)^(\.subckt ota inp inn outp outn vcmfb ibias vdd vss)$} {\1 extra}] r j
    lappend out pintable [llength [lvs::verdict $r $j ota]] \
        [llength [mutant_verdict {lappend pinerr "report pin table: } $r $j]] \
        [llength [mutant_verdict {lappend pinerr "report pin table: } {*}[clean]]]
    set out
} -result {final 1 0 0 propreport 1 0 0 badnets 1 0 0 badelements 1 0 0 properties 1 0 0 devices 1 0 0 nets 1 0 0 pins 1 0 0 pintable 1 0 0}

cleanupTests
