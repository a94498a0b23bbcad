# headroom.test - the headroom check (bench/headroom.spice, tcl/headroom.tcl)
# at the quick set: the op-table parse and the pfet sign against direct
# device values and node voltages (tests/cases/headroom_direct.spice), every
# device of the netlist at every point, the gate just past its limit both
# ways, the errors of a failed run and a missing point or device, and a
# planted fault (XM1 at a quarter width) that must move the margins as the
# hand says. Three quick runs of 4 ngspice (base, direct, fault); the gate
# and error cases re-read the base run (-reuse 1) or fail before the model
# load. About 35 s on 2 cores (taskset -c 2,3).
source [file join [file dirname [info script]] common.tcl]
source [file join $ROOT tcl headroom.tcl]

set OTA [file join $ROOT cells ota.spice]
set HR [file join $ROOT tcl headroom.tcl]
set BENCHF [file join $ROOT bench headroom.spice]
spec::load

# the base run, through the command line at the default limit (50 mV),
# run once for the tests that read it: {status output records}
proc base {} {
    if {![info exists ::BASE]} {
        kit_or_fail
        set d [runfolder headroom_base]
        lassign [run_script $::HR -set quick -run $d/run -cores 2] st out
        if {![file exists $d/run/headroom.csv]} { error "base run failed (exit $st):\n$out" }
        set ::BASE [list $st $out [headroom::read $d/run/headroom.csv]]
        puts "headroom base run (exit $st):\n$out"
    }
    return $::BASE
}
proc base_recs {} { lindex [base] 2 }
# record of DEVICE at the point CORNER T V
proc rec_of {recs device corner t v} {
    foreach r $recs {
        if {[dict get $r device] eq $device && [dict get $r corner] eq $corner
            && [dict get $r temp_c] == $t && [dict get $r vdd_v] == $v} { return $r }
    }
    error "no record of $device at $corner $t $v"
}

# The OTA's X lines: {name d g s b model} each, lower case (ngspice's)
proc ota_devices {netlist} {
    set in 0; set out {}
    foreach l [split [spec::slurp $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+ota\s} $l]} { set in 1; continue }
        if {[regexp -nocase {^\s*\.ends} $l]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> n d g s b m]} {
            lappend out [string tolower [list $n $d $g $s $b $m]]
        }
    }
    return $out
}
# a node of the OTA as the bench sees it: a pin -> the net on the column's
# xota line, which is the bench's net on its xcol line where that net is a
# pin of the column, else xcol.NET; an inner node -> xcol.xota.NODE
proc bench_node {node} {
    regexp -nocase -line {^\s*\.subckt\s+ota\s+(.*)$} [spec::slurp $::OTA] -> pins
    set i [lsearch -exact [string tolower $pins] $node]
    if {$i < 0} { return "xcol.xota.$node" }
    set col [spec::slurp [file join $::ROOT cells column.spice]]
    regexp -line {^xota\s+(.*)\s+ota\s*$} $col -> onets
    set net [lindex $onets $i]
    regexp -nocase {\.subckt\s+column\s+([^\n]*(?:\n\+[^\n]*)*)} $col -> cpins
    set cpins [string map {"\n+" " "} $cpins]
    regexp -line {^xcol\s+(.*)\s+column\s*$} [spec::slurp $::BENCHF] -> bnets
    set j [lsearch -exact $cpins $net]
    return [expr {$j >= 0 ? [lindex $bnets $j] : "xcol.$net"}]
}
# ngspice output of the direct deck: point -> {key value ...}, where key is
# what print/echo named (@m...[vds], n_vd_vs, vdd_applied_v)
proc parse_direct {outfile} {
    set out [dict create]; set cur ""
    foreach l [split [spec::slurp $outfile] \n] {
        if {[regexp {^point temp_c = (\S+) vdd_v = (\S+)} $l -> t v]} {
            set cur [list $t $v]
        } elseif {[string trim $l] eq "end point"} {
            set cur ""
        } elseif {$cur ne "" && [regexp {^(\S+) = (\S+)$} $l -> k val]} {
            dict set out $cur $k $val
        }
    }
    return $out
}

# The direct deck (tests/cases/headroom_direct.spice in a scratch copy of
# the bench) for the worst nfet and the worst pfet of the base run, at the
# quick set. Per point and device: {margin_csv margin_at margin_nodes vds_csv
# vds_at vd_vs vdsat_csv vdsat_at pol}
proc direct_check {} {
    set recs [base_recs]
    foreach pol {n p} {
        set w($pol) [headroom::worst [lmap r $recs {expr {[dict get $r pol] eq $pol ? $r : [continue]}}]]
    }
    set devs [dict create]
    foreach x [ota_devices $::OTA] { dict set devs [lindex $x 0] $x }
    set map {}
    foreach pol {n p} P {N P} {
        set dev [dict get $w($pol) device]
        lassign [dict get $devs $dev] - d g s
        lappend map @${P}DEV@ "@m.xcol.xota.$dev.m[dict get $w($pol) model]" @${P}D@ [bench_node $d] @${P}S@ [bench_node $s]
    }
    set dir [runfolder headroom_direct]
    set txt [spec::slurp $::BENCHF]
    set i [string first "\n.control" $txt]
    spit $dir/headroom_direct.spice "[string range $txt 0 $i][string map $map [spec::slurp $::CASES/headroom_direct.spice]]"
    set ctx [bench::prepare -benchfile $dir/headroom_direct.spice -bench headroom_direct -dut $::OTA \
        -run $dir/run -set quick -cores 2]
    set st [pool::run [dict get $ctx pool] 2]
    set out {}
    foreach pt [spec::points quick] {
        lassign $pt c t v
        if {[dict get $st $c] != 0} { error "direct deck failed at $c: [bench::diagnose $dir/run/$c/$c.out]" }
        set got [dict get [parse_direct $dir/run/$c/$c.out] [list $t $v]]
        foreach pol {n p} P {N P} {
            set r [rec_of $recs [dict get $w($pol) device] $c $t $v]
            set inst [dict get $map @${P}DEV@]
            set at_vds [dict get $got "$inst\[vds\]"]
            set at_vdsat [dict get $got "$inst\[vdsat\]"]
            set vdvs [dict get $got ${pol}_vd_vs]
            set m_at [expr {(abs($at_vds) - abs($at_vdsat)) * 1000}]
            set m_nodes [expr {(abs($vdvs) - abs($at_vdsat)) * 1000}]
            puts [format "%s %s %s %s: margin %.4f mV, by @\[vds\] %.4f mV, by node voltages %.4f mV; vds %s (@ %s, vd - vs %s), vdsat %s (@ %s)" \
                $c $t $v [dict get $r device] [dict get $r margin_mv] $m_at $m_nodes [dict get $r vds_v] $at_vds $vdvs \
                [dict get $r vdsat_v] $at_vdsat]
            lappend out [list [dict get $r margin_mv] $m_at $m_nodes [dict get $r vds_v] $at_vds $vdvs \
                [dict get $r vdsat_v] $at_vdsat $pol]
        }
    }
    return $out
}

test headroom-1 {the parse and the pfet sign: the worst nfet and pfet of the quick run against print @m..[vds], [vdsat] and the node voltages, within 0.1 mV} -body {
    kit_or_fail
    set res1 {}; set pols {}
    foreach x [direct_check] {
        lassign $x m m_at m_nodes vds at_vds vdvs vdsat at_vdsat pol
        lappend pols $pol
        # ngspice's vds is type x (vd - vs): the nfet's +, the pfet's -; it
        # is the device's own vds, inside its diffusion resistances (the
        # node voltages differ by I x R, some 20 uV at 1.4 uA)
        set type [expr {$pol eq "n" ? 1 : -1}]
        lappend res1 [expr {abs($m - $m_at) <= 0.1 && abs($m - $m_nodes) <= 0.1}] \
            [expr {abs($at_vds - $type * $vdvs) <= 1e-4 && abs($at_vds + $type * $vdvs) > 1e-3}] \
            [expr {abs($vds - $at_vds) <= 1e-5 * abs($at_vds) + 1e-9}] \
            [expr {$at_vdsat > 0 && abs($vdsat - $at_vdsat) <= 1e-5 * $at_vdsat}]
    }
    list [lsort -unique $res1] [llength $res1] [lsort -unique $pols]
} -result {1 32 {n p}}

test headroom-2 {every device of cells/ota.spice appears at every point, once, nothing else} -body {
    set recs [base_recs]
    set want [lsort -dictionary [lmap x [ota_devices $::OTA] {lindex $x 0}]]
    set out {}
    foreach pt [spec::points quick] {
        lassign $pt c t v
        set got [lmap r $recs {expr {[dict get $r corner] eq $c && [dict get $r temp_c] == $t
            && [dict get $r vdd_v] == $v ? [dict get $r device] : [continue]}}]
        lappend out [expr {$got eq $want}]
    }
    list $out [llength $want] [llength $recs]
} -result {{1 1 1 1} 33 132}

test headroom-3 {the gate at the default 50 mV: exit status and table agree with the records, each device under it named} -body {
    lassign [base] st out recs
    set under [headroom::gate $recs 50]
    set named [lsort -unique [lmap r $under {dict get $r device}]]
    set listed [lmap d $named {regexp -line "^  $d +under at" $out}]
    list [expr {$st == ([llength $under] > 0)}] [lsort -unique $listed] \
        [regexp -line {^overall worst: } $out] [regexp -line {^tt +27 +1.5 } $out]
} -result {1 1 1 1}

test headroom-4 {the gate just past the limit: worst + 1 mV fails naming the device, worst - 1 mV passes} -body {
    lassign [base] - - recs
    set worst4 [headroom::worst $recs]
    set m [dict get $worst4 margin_mv]
    set d [file join $::ROOT runs test_headroom_base run]
    set res {}
    foreach lim [list [expr {$m + 1}] [expr {$m - 1}]] {
        lassign [run_script $::HR -set quick -run $d -reuse 1 -min-mv $lim] st out4
        lappend res $st [regexp -line "^  [dict get $worst4 device] +under at" $out4] \
            [regexp -line "^overall worst: [dict get $worst4 device] " $out4]
    }
    set res
} -result {1 1 1 0 0 1}

test headroom-5 {a failed ngspice run: error names the corner and ngspice's first error line, exit 2} -body {
    set d [runfolder headroom_fail]
    # the bench without its model library: every kit device is unknown
    # (fails before a model load)
    set bf [scratch_edit $::BENCHF [list ".include corner.inc\n" ""] $d/headroom.spice]
    lassign [run_script $::HR -set quick -only tt -run $d/run -benchfile $bf -cores 1] st out
    list $st [regexp {corner tt: ngspice exit 1; first error: [^\n]*unknown subckt} $out]
} -result {2 1}

test headroom-6 {a point missing from an output, a device missing at a point: exit 2 naming the corner and point} -body {
    set recs [base_recs]
    set res {}
    foreach case {point device} {
        set d [runfolder headroom_miss_$case]
        file copy [file join $::ROOT runs test_headroom_base run] $d/run
        set f $d/run/fs/fs.out
        set txt [spec::slurp $f]
        if {$case eq "point"} {
            # ngspice stopped before the end of its last point
            set i [string last "end point" $txt]
            spit $f "[string range $txt 0 $i-1]Error: planted stop\n"
        } else {
            # one MOSFET of the OTA not in the op table
            set dev [dict get [lindex $recs 0] device]
            regsub -line "^m\\.xcol\\.xota\\.$dev\\.m\\S+:\$" $txt "m.gone:" txt
            spit $f $txt
        }
        lassign [run_script $::HR -set quick -run $d/run -reuse 1] st out6($case)
        lappend res $st
    }
    lappend res [regexp {corner fs: point 125 C 1.65 V missing[^\n]*first error: Error: planted stop} $out6(point)] \
        [regexp "corner fs 125 C 1.65 V: devices differ from tt 27 C 1.5 V \\(missing: [dict get [lindex $recs 0] device];" $out6(device)]
    set res
} -result {2 2 1 1}

# base and fault margins of DEVICES per quick point, and the point's worst
# before and after: {point {dev {base fault} ...} {worst_base worst_fault}}
proc fault_compare {frecs devices} {
    set brecs [base_recs]
    set out {}
    foreach pt [spec::points quick] {
        lassign $pt c t v
        set m {}
        foreach dev $devices {
            dict set m $dev [list [dict get [rec_of $brecs $dev $c $t $v] margin_mv] \
                [dict get [rec_of $frecs $dev $c $t $v] margin_mv]]
        }
        set ws {}
        foreach recs [list $brecs $frecs] {
            lappend ws [headroom::worst [lmap r $recs {expr {[dict get $r corner] eq $c
                && [dict get $r temp_c] == $t && [dict get $r vdd_v] == $v ? $r : [continue]}}]]
        }
        lappend out [list $pt $m $ws]
    }
    return $out
}

test headroom-7 {planted fault: XM1 at a quarter width moves XM1 up and XMPA down at every point, path B not at all, and the worst margin where XMPA is the worst; run = read of its CSV} -body {
    kit_or_fail
    set d [runfolder headroom_fault]
    set dut [scratch_edit $::OTA [list "XM1   pda   inp   sa   vss  sky130_fd_pr__nfet_01v8_lvt W=14 " \
        "XM1   pda   inp   sa   vss  sky130_fd_pr__nfet_01v8_lvt W=3.5 "] $d/ota_xm1_quarter.spice]
    set frecs [headroom::run -dut $dut -set quick -run $d/run -cores 2]
    set res7 {}; set moved {}
    foreach x [fault_compare $frecs {xm1 xmpa xm2 xmpb}] {
        lassign $x pt m ws
        lassign [dict get $m xm1] b1 f1
        lassign [dict get $m xmpa] bpa fpa
        lassign [dict get $m xm2] b2 f2
        lassign [dict get $m xmpb] bpb fpb
        lassign $ws bw fw
        puts [format "%s: xm1 %.1f -> %.1f mV, xmpa %.1f -> %.1f mV, xm2 %.1f -> %.1f mV; worst %s %.1f -> %s %.1f mV" \
            $pt $b1 $f1 $bpa $fpa $b2 $f2 [dict get $bw device] [dict get $bw margin_mv] \
            [dict get $fw device] [dict get $fw margin_mv]]
        # hand: the translinear loop XM1 + XM4 keeps VGS1 + VSG4; XM1 4x
        # weaker roughly halves the path-A current and takes tens of mV more
        # VGS from its source, while the lighter XMPA diode lifts XM1's
        # drain: XM1 gains, XMPA (its VSG is its VDS) loses
        lappend res7 [expr {$f1 - $b1 > 10}] [expr {$bpa - $fpa > 5}] \
            [expr {abs($f2 - $b2) < 0.1 && abs($fpb - $bpb) < 0.1}]
        # the point's worst margin moves only where XMPA is the worst (fs)
        if {abs([dict get $bw margin_mv] - [dict get $fw margin_mv]) > 1} {
            lappend moved [list [lindex $pt 0] [dict get $bw device] [dict get $fw device] \
                [expr {[dict get $bw margin_mv] - [dict get $fw margin_mv] > 10}]]
        }
    }
    # the library's records are what headroom::read gives back from the CSV
    list [lsort -unique $res7] $moved [expr {$frecs eq [headroom::read $d/run/headroom.csv]}]
} -result {1 {{fs xmpa xmpa 1}} 1}

cleanupTests
