# cells.test - the column's cells (cells/*.spice) hold only kit devices and
# cells; every bench instantiates the column and keeps only sources, loads
# and probes (tcl/cells.tcl). Each planted edit is a real edit of a scratch
# copy, and must be the one problem reported.
source [file join [file dirname [info script]] common.tcl]
source [file join $ROOT tcl cells.tcl]

test cells-1 {the cells and the benches as they stand: clean} -body {
    list [cells::check [file join $ROOT cells]] [cells::check_benches [file join $ROOT bench]]
} -result {{} {}}

test cells-2 {the column: four cells, the column's pins, its OTA on the virtual grounds} -body {
    set col [spec::slurp [file join $ROOT cells column.spice]]
    regexp {\.subckt column ([^\n]*)\n\+ ([^\n]*)} $col -> p1 p2
    list [lsort [lmap f [glob -directory [file join $ROOT cells] *.spice] { file tail $f }]] "$p1 $p2" \
        [regexp -line {^xota gp gn outp outn vcmfb ibias vdd vss ota$} $col] \
        [regexp -line {^xcmfb outp outn vcmfb ibias vco phi0 phi0b phi1 phi1b phi2 phi2b vdd vss cmfb$} $col]
} -result {{cmfb.spice column.spice ota.spice tg.spice} {vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss} 1 1}

# one planted problem per case, in a scratch copy of the cells
set CELL_CASES {
    resistor  column {{xcfb outn gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7} "xcfb outn gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7\nrleak gn gp 1g"} {ideal element rleak}
    vsource   cmfb   {{xs0  vcmfb vref phi0 phi0b vdd vss tg} "xs0  vcmfb vref phi0 phi0b vdd vss tg\nvprobe vcmfb vx 0"} {ideal element vprobe}
    behaviour tg     {{xp a phb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5} "xp a phb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5\nbsw a b i = 1n * v(ph)"} {ideal element bsw}
    unknown   column {{xsga gn  vic phi1e phi1eb vdd vss tg} "xsga gn  vic phi1e phi1eb vdd vss idealswitch"} {instantiates 'idealswitch'}
    twosub    tg     {{.ends tg} ".ends tg\n.subckt tg2 a b\nxr a b sky130_fd_pr__res_generic_m1 W=1 L=1\n.ends tg2"} {want one .subckt tg}
    control   cmfb   {{.ends cmfb} ".ends cmfb\n.param wc=5"} {control line '.param'}
}
foreach {name cell map want} $CELL_CASES {
    test cells-3-$name "planted in a scratch copy of cells/$cell.spice: $want, the one problem" -body {
        set d [scratch_cells [runfolder cells3_$name] [list [list $cell $map]]]
        set errs [cells::check $d]
        list [llength $errs] [expr {[string first $want [lindex $errs 0]] >= 0}]
    } -result {1 1}
}

# one planted problem per case, in a scratch copy of the benches
set BENCH_CASES {
    kitdev    sc_gain {{cla outp 0 {cload}} "cla outp 0 {cload}\nxcx outp outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7"} {kit device xcx}
    nocolumn  loopgain {{xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column} "xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss columnx"} {does not instantiate the column}
    wrapper   noise   {{.include tg.inc
vq a as 0} ".include cmfb.inc\nvq a as 0"} {subcircuit tg is not a wrapper}
}
foreach {name bench map want} $BENCH_CASES {
    test cells-4-$name "planted in a scratch copy of bench/$bench.spice: $want, the one problem" -body {
        set d [runfolder cells4_$name]
        foreach f [glob [file join $ROOT bench *.spice]] { file copy -force $f $d }
        scratch_edit [file join $d $bench.spice] $map [file join $d $bench.spice]
        set errs [cells::check_benches $d]
        list [llength $errs] [expr {[string first $want [lindex $errs 0]] >= 0}]
    } -result {1 1}
}

cleanupTests
