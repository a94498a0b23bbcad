# ota.tcl -- Magic Tcl layout script for cell `ota` (netlist: cells/ota.spice)
#
# Run (writes nothing outside the run folder):
#   cd $RUN_DIR && RUN_DIR=$RUN_DIR magic -dnull -noconsole -rcfile $RC \
#       layout/ota.tcl </dev/null   (or: tclsh signoff/layout.tcl RUN_DIR)
# Output: $RUN_DIR/ota.mag (+ generated device cells), $RUN_DIR/ota.gds
#
# Floorplan (simple, not yet common-centroid):
#   top row    : pfets, each with its own nwell and nwell tap ring
#   channel    : horizontal metal3 tracks; upper half serves the pfet row,
#                lower half the nfet row
#   bottom row : nfets, each with its own substrate tap ring
# Every device terminal (each source/drain strip, each gate contact, the tap
# ring) gets a via1 and a vertical metal2 stub running into the channel, where
# a via2 lands it on its net's metal3 track.  Stubs of the two rows never
# meet: a net used by both rows is joined by one metal2 "jumper" right of the
# rows, listed by hand below.  The only metal1 is the devices' own plus pads.
#
# Units: all coordinates in this script are microns; Magic internal unit is
# 0.005 um (sky130A magscale 1 2).

if {![info exists ::env(RUN_DIR)]} {
    puts stderr "ota.tcl: RUN_DIR is not set"; quit -noprompt
}
set RUN [file normalize $::env(RUN_DIR)]
cd $RUN

# ---------------------------------------------------------------- rules used
set W_STUB  0.14   ;# metal2 stub width (met2.1)
set TRK_W   0.34   ;# metal3 track width (>= via2 0.28 + 2*0.025, met3.1 0.30)
set TRK_P   0.70   ;# metal3 track pitch (space 0.36 >= met3.2 0.30)
set JMP_W   0.28   ;# metal2 jumper width (= via2 pad width)
set GAP_N   0.60   ;# space between nfet cells (pwell boxes)
set GAP_P   1.40   ;# space between pfet cells on different wells (nwell.2a 1.27)
                   ;# pfets whose body is vdd abut: their nwells merge
set CH_MARG 1.00   ;# device row edge to first track

# ---------------------------------------------------------------- procs
proc u {x} { return [expr {int(round($x * 200.0))}] }

# paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# via1 with metal1/metal2 pads centred at (x,y); extra enclosure along $dir
proc via1 {x y {dir y}} {
    if {$dir eq "y"} {set hx 0.13; set hy 0.16} else {set hx 0.16; set hy 0.13}
    rect metal1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect metal2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2 with metal2 pad (0.28 x 0.37) centred at (x,y); metal3 comes from the track
proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# vertical metal2 wire from (x,y1) to (x,y2)
proc m2v {x y1 y2 {w ""}} {
    if {$w eq ""} { set w $::W_STUB }
    set h [expr {$w/2.0}]
    rect metal2 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# read the geometry of a generated device cell from its .mag file (microns):
# bbox, gate contacts, source/drain contact strips, tap ring contacts
proc devgeom {cell} {
    set f [open [file join $::RUN $cell.mag]]; set txt [read $f]; close $f
    set layer ""; set g [dict create gate {} sd {} tap {}]
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        lassign [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]] a b c d
        set bx1 [expr {min($bx1,$a)}]; set by1 [expr {min($by1,$b)}]
        set bx2 [expr {max($bx2,$c)}]; set by2 [expr {max($by2,$d)}]
        switch -- $layer {
            polycont                 { dict lappend g gate [list $a $b $c $d] }
            ndiffc - pdiffc          { dict lappend g sd   [list $a $b $c $d] }
            psubdiffcont - nsubdiffcont { dict lappend g tap [list $a $b $c $d] }
        }
    }
    dict set g bbox [list $bx1 $by1 $bx2 $by2]
    dict set g gate [lsort -real -index 0 [dict get $g gate]]
    dict set g sd   [lsort -real -index 0 [dict get $g sd]]
    return $g
}

# generate one device (kit generator) with its own tap ring: the ring is
# diffusion + local interconnect all round, with metal1 on its left and right
# sides (viagl/viagr 100).  Metal1 on the top/bottom sides too (viagt/viagb
# 100) makes mcon corner errors in this PDK version, so those stay 0.
proc gendev {inst type w l nf x0} {
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8_lvt; set tc 1; set bc 0
    } else {
        set dev sky130::sky130_fd_pr__pfet_01v8_lvt; set tc 0; set bc 1
    }
    # generate at a free spot: two identical cells may not sit on each other
    box values [u $x0] [u -100] [u $x0] [u -100]
    magic::gencell $dev $inst w $w l $l nf $nf m 1 guard 1 topc $tc botc $bc \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        viagl 100 viagr 100 viagt 0 viagb 0
    return [instance list celldef $inst]
}

# move instance so that its cell origin sits at (ox,oy); returns nothing
proc place {inst ox oy} {
    set g $::GEOM($inst)
    lassign [dict get $g bbox] x1 y1
    select cell $inst
    move to [u [expr {$ox+$x1}]] [u [expr {$oy+$y1}]]
    select clear
}

# record a terminal: a via1 at (x,y) on net $net, stub toward the channel
proc term {row net x y dir} {
    lappend ::TERMS [list $row $net $x $y $dir]
}

# ---------------------------------------------------------------- devices
# name  type W  L  nf  D G S B   (W total; finger width = W/nf)
set DEVS {
  XMB7  n 3   2   1  gpa  ibias vss vss
  XM5   n 3.5 0.5 1  vdd  inn   lsa vss
  XM1   n 14  0.5 4  pda  inp   sa  vss
  XMNA  n 8   2   2  nda  nda   vss vss
  XMNOP n 8   2   2  yp   ndb   vss vss
  XMNFP n 2   2   1  yp   vcmfb vss vss
  XMNCP n 4   0.5 1  outp vbnc  yp  vss
  XMB4  n 0.5 8   1  vbnc vbnc  vss vss
  XMB5  n 2   2   1  vbpc ibias vss vss
  XMB1  n 2   2   1  vbp  ibias vss vss
  XMB0  n 2   2   1  ibias ibias vss vss
  XMNCN n 4   0.5 1  outn vbnc  yn  vss
  XMNFN n 2   2   1  yn   vcmfb vss vss
  XMNON n 8   2   2  yn   nda   vss vss
  XMNB  n 8   2   2  ndb  ndb   vss vss
  XM2   n 14  0.5 4  pdb  inn   sb  vss
  XM6   n 3.5 0.5 1  vdd  inp   lsb vss
  XMB8  n 3   2   1  gpb  ibias vss vss
  XM8   p 2   1   1  gpa  gpa   lsa lsa
  XM4   p 8   1   1  nda  gpa   sa  sa
  XMPA  p 32  1   4  pda  pda   vdd vdd
  XMPOP p 32  1   4  xp   pda   vdd vdd
  XMPFP p 2   4   1  xp   vbp   vdd vdd
  XMPCP p 16  1.5 2  outp vbpc  xp  vdd
  XMB6  p 0.5 8   1  vbpc vbpc  vdd vdd
  XMB3  p 2   4   1  vbnc vbp   vdd vdd
  XMB2  p 2   4   1  vbp  vbp   vdd vdd
  XMPCN p 16  1.5 2  outn vbpc  xn  vdd
  XMPFN p 2   4   1  xn   vbp   vdd vdd
  XMPON p 32  1   4  xn   pdb   vdd vdd
  XMPB  p 32  1   4  pdb  pdb   vdd vdd
  XM3   p 8   1   1  ndb  gpb   sb  sb
  XM7   p 2   1   1  gpb  gpb   lsb lsb
}

# Magic starts with an empty cell "(UNNAMED)": make it the cell ota
if {[lsearch [cellname list allcells] "(UNNAMED)"] >= 0} {
    cellname rename "(UNNAMED)" ota
} else {
    load ota
}
units internal
snap internal
select top cell

# generate every device, then save once so that the generated cells can be
# read back for their pin positions (the origin is not the device centre)
set x0 0
foreach {inst t w l nf d g s b} $DEVS {
    set CELL($inst) [gendev $inst $t [expr {double($w)/$nf}] $l $nf $x0]
    incr x0 50
}
set gencells {}
foreach {inst t w l nf d g s b} $DEVS { lappend gencells $CELL($inst) }
writeall force {*}[lsort -unique $gencells]
foreach {inst t w l nf d g s b} $DEVS { set GEOM($inst) [devgeom $CELL($inst)] }

# ---------------------------------------------------------------- placement
# nfets: one row, tops of their cell boxes aligned at y = 0.
# pfets: one row above the channel, bottoms aligned at y = YP (set below).
# Both rows start at x = 0, left to right in the order of DEVS; the order
# puts the bias devices in the middle, path A (inp side) on the left and
# path B (inn side) mirrored on the right, so inp/inn and outp/outn run
# mirror-image except for their jumpers at the right end.
set TERMS {}
set xn 0.0; set xp 0.0; set lastb ""
foreach {inst t w l nf d g s b} $DEVS {
    lassign [dict get $GEOM($inst) bbox] x1 y1 x2 y2
    if {$t eq "n"} {
        set ox [expr {$xn - $x1}]; set oy [expr {0.0 - $y2}]
        set xn [expr {$xn + ($x2-$x1) + $GAP_N}]
    } else {
        if {$b eq "vdd" && $lastb eq "vdd"} { set xp [expr {$xp - $GAP_P}] }
        set ox [expr {$xp - $x1}]; set oy [expr {0.0 - $y1}]   ;# shifted up later
        set xp [expr {$xp + ($x2-$x1) + $GAP_P}]
        set lastb $b
    }
    set ORG($inst) [list $ox $oy]
}
set XROW [expr {max($xn - $GAP_N, $xp - $GAP_P)}]

# terminals: positions relative to the row (pfet y still relative to y=0)
foreach {inst t w l nf d g s b} $DEVS {
    lassign $ORG($inst) ox oy
    set geo $GEOM($inst)
    set row [expr {$t eq "n" ? "N" : "P"}]
    # source/drain strips alternate S D S D ...; via1 at the channel end
    set i 0
    foreach r [dict get $geo sd] {
        lassign $r a bb c dd
        set x [expr {$ox + ($a+$c)/2.0}]
        set net [expr {$i % 2 == 0 ? $s : $d}]
        if {$row eq "N"} { set y [expr {$oy + $dd - 0.16}] } \
        else             { set y [expr {$oy + $bb + 0.16}] }
        term $row $net $x $y y
        incr i
    }
    # one via1 per gate contact (gates of the fingers meet on the track)
    foreach r [dict get $geo gate] {
        lassign $r a bb c dd
        term $row $g [expr {$ox + ($a+$c)/2.0}] [expr {$oy + ($bb+$dd)/2.0}] x
    }
    # tap ring: via on its left (metal1) side, at the end nearest the channel
    set lft [lindex [lsort -real -index 0 [dict get $geo tap]] 0]
    lassign $lft a bb c dd
    set tx [expr {$ox + ($a+$c)/2.0}]
    if {$row eq "N"} { set ty [expr {$oy + $dd - 0.2}] } \
    else             { set ty [expr {$oy + $bb + 0.2}] }
    term $row $b $tx $ty y
}

# ---------------------------------------------------------------- jumpers
# Nets used by both rows: one metal2 jumper each, right of the rows.
# Offsets in um from the start of the jumper zone (XROW + 1.0).
set XJ0 [expr {$XROW + 1.0}]
proc jumper {net dx} { set ::JUMP($net) [expr {$::XJ0 + $dx}] }
jumper vdd   0.0
jumper vbp   0.8
jumper vbnc  1.6
jumper vbpc  2.4
jumper lsa   3.2
jumper gpa   4.0   ;# FAULT-HOOK open: delete this line -> gpa opens (XMB7 drain cut from XM8/XM4)
jumper sa    4.8
jumper pda   5.6
jumper nda   6.4
jumper outp  7.2   ;# FAULT-HOOK spacing: change 7.2 to 7.65 -> met2 jumper 0.07 um from jumper outn
jumper outn  8.0
jumper ndb   8.8
jumper pdb   9.6
jumper sb    10.4
jumper gpb   11.2
jumper lsb   12.0

# ---------------------------------------------------------------- channel
# per row: the x positions each net needs on its track (stubs + jumper)
foreach row {N P} { array unset NX$row }
foreach tm $TERMS {
    lassign $tm row net x y dir
    lappend NX${row}($net) $x
}
foreach net [array names JUMP] {
    if {![info exists NXN($net)] || ![info exists NXP($net)]} {
        puts stderr "ota.tcl: jumper for $net, which is not used by both rows"
    }
    lappend NXN($net) $JUMP($net); lappend NXP($net) $JUMP($net)
}
foreach net [array names NXN] {
    if {[info exists NXP($net)] && ![info exists JUMP($net)]} {
        puts stderr "ota.tcl: net $net is used by both rows but has no jumper"
    }
}

# left-edge track assignment: nets whose x spans do not overlap share a track
proc assign_tracks {arrname} {
    upvar $arrname NX
    set spans {}
    foreach net [array names NX] {
        set xs [lsort -real $NX($net)]
        set a [expr {[lindex $xs 0] - 0.3}]; set b [expr {[lindex $xs end] + 0.3}]
        if {$b - $a < 1.0} { set b [expr {$a + 1.0}] }
        lappend spans [list $net $a $b]
    }
    set ends {}; set res {}
    foreach sp [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $sp net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        lappend res $net $k $a $b
    }
    return $res
}
set TN [assign_tracks NXN]
set TP [assign_tracks NXP]
set nN 0; foreach {net k a b} $TN { set nN [expr {max($nN,$k+1)}] }
set nP 0; foreach {net k a b} $TP { set nP [expr {max($nP,$k+1)}] }

# track y: lower half (nfet nets) from the nfet row upward, then the upper
# half (pfet nets); pfet row sits above the last track
set Y0 $CH_MARG
foreach {net k a b} $TN { set TRK(N,$net) [list [expr {$Y0 + $k*$TRK_P}] $a $b] }
set Y1 [expr {$Y0 + $nN*$TRK_P}]
foreach {net k a b} $TP { set TRK(P,$net) [list [expr {$Y1 + $k*$TRK_P}] $a $b] }
set YP [expr {$Y1 + ($nP-1)*$TRK_P + $CH_MARG}]

# place the devices now that the channel height is known
foreach {inst t w l nf d g s b} $DEVS {
    lassign $ORG($inst) ox oy
    if {$t eq "p"} { set oy [expr {$oy + $YP}]; set ORG($inst) [list $ox $oy] }
    place $inst $ox $oy
}

# tracks (metal3)
foreach key [array names TRK] {
    lassign $TRK($key) y a b
    rect metal3 $a [expr {$y - $TRK_W/2}] $b [expr {$y + $TRK_W/2}]
}

# stubs: via1 on the device, metal2 to the net's track, via2 onto the track
set LAND {}
foreach tm $TERMS {
    lassign $tm row net x y dir
    if {$row eq "P"} { set y [expr {$y + $YP}] }
    set ty [lindex $TRK($row,$net) 0]
    via1 $x $y $dir
    m2v $x $y $ty
    via2 $x $ty
    lappend LAND [list $row $net $x $ty]
}
# jumpers (metal2, full via2 pad width)
foreach net [array names JUMP] {
    set x $JUMP($net)
    set ya [lindex $TRK(N,$net) 0]; set yb [lindex $TRK(P,$net) 0]
    m2v $x $ya $yb $JMP_W
    via2 $x $ya; via2 $x $yb
}
# close small metal2 gaps between neighbouring landings of one net on one
# track (e.g. gate and drain of a diode-connected device)
foreach key [array names TRK] {
    lassign [split $key ,] row net
    set xs {}
    foreach ld $LAND { if {[lindex $ld 0] eq $row && [lindex $ld 1] eq $net} { lappend xs [lindex $ld 2] } }
    set xs [lsort -real $xs]
    set y [lindex $TRK($key) 0]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set xa [lindex $xs [expr {$i-1}]]; set xb [lindex $xs $i]
        if {$xb - $xa < 0.6} {
            rect metal2 $xa [expr {$y-0.185}] $xb [expr {$y+0.185}]
        }
    }
}

# ---------------------------------------------------------------- ports
# labels on the metal3 track of each pin net, in subckt pin order
set PINS {inp signal inn signal outp signal outn signal vcmfb signal ibias signal vdd power vss ground}
set n 0
foreach {pin use} $PINS {
    incr n
    set key [expr {[info exists TRK(N,$pin)] ? "N,$pin" : "P,$pin"}]
    lassign $TRK($key) y a b
    set x [expr {$a + 0.2}]
    rect metal3 $x [expr {$y-0.1}] [expr {$x+0.2}] [expr {$y+0.1}]
    label $pin c metal3
    port make $n
    port use $use
    port class inout
}

# ---------------------------------------------------------------- output
select top cell
set bb [box values]
puts [format "ota: cell size %.2f x %.2f um, %d nfet tracks, %d pfet tracks" \
    [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] \
    [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] $nN $nP]
# the cell's extent, for the report (column pitch row of the table)
set fh [open [file join $RUN ota_size.txt] w]
puts $fh [format "cell_width_um = %.2f\ncell_height_um = %.2f" \
    [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]]
close $fh
writeall force
gds write [file join $RUN ota.gds]
quit -noprompt
