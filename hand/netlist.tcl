# netlist.tcl - what the hand analysis reads from the project's views, so
# that no size or bench value is typed twice:
#   net::devices FILE SUBCKT     MOSFETs of a subcircuit: inst -> dict
#                                {d g s b dev w l nf} (dev without the kit prefix)
#   net::params FILE VDD         the .param values of a bench at supply VDD
#   net::mim_density             cap_mim_m3_1 area and perimeter density of
#                                the kit's typical corner (F/um^2, F/um)
#   net::mim W L                 one cap_mim_m3_1 of W x L um, F
#   net::caps FILE SUBCKT        cap_mim_m3_1 of a subcircuit: inst -> {a b w l}
#   net::column_caps ?DIR?       the column's caps from its cells (DIR, default
#                                cells/): wu (unit W = L, um), ncs ncf (units
#                                in Cs and Cf per side), wc (CMFB cap W = L)

if {[info commands net::devices] ne ""} return
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spec.tcl]
namespace eval net {}

# SPICE lines with continuations joined, comments dropped
proc net::lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[regexp {^\+(.*)} $l -> rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else { lappend out $l }
    }
    return $out
}

proc net::devices {file subckt} {
    set in 0; set devs [dict create]
    foreach l [lines [spec::slurp $file]] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} { set in 0; break }
        if {!$in || ![regexp -nocase {^\s*(x\S+)\s+(.*)$} $l -> inst rest]} continue
        set toks [regexp -all -inline {\S+} $rest]
        set model ""; set nodes {}; set props [dict create nf 1]
        foreach t $toks {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set props [string tolower $k] $v
            } elseif {$model eq "" && [regexp {^sky130_fd_pr__(\w+)$} $t -> m]} { set model $m
            } elseif {$model eq ""} { lappend nodes $t }
        }
        if {![regexp {fet} $model]} continue
        if {[llength $nodes] != 4} { error "$file: $inst: want 4 nodes, got $nodes" }
        lassign $nodes d g s b
        dict set devs [string toupper $inst] [dict create d $d g $g s $s b $b dev $model \
            w [dict get $props w] l [dict get $props l] nf [dict get $props nf]]
    }
    if {![dict size $devs]} { error "$file: no MOSFET in .subckt $subckt" }
    return $devs
}

proc net::caps {file subckt} {
    set in 0; set caps [dict create]
    foreach l [lines [spec::slurp $file]] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} break
        if {!$in || ![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $l -> inst a b rest]} continue
        if {![regexp -nocase {\mW=(\S+)} $rest -> w] || ![regexp -nocase {\mL=(\S+)} $rest -> ll]} {
            error "$file: $inst: no W= and L="
        }
        dict set caps [string toupper $inst] [dict create a $a b $b w [num $w] l [num $ll]]
    }
    if {![dict size $caps]} { error "$file: no cap_mim_m3_1 in .subckt $subckt" }
    return $caps
}

# the column's caps: Cs units from vina to gn, Cf units from outp to gn (all
# of one square size), the CMFB's sense cap C1 (outp to vcmfb)
proc net::column_caps {{dir ""}} {
    if {$dir eq ""} { set dir [file join $spec::root cells] }
    set ncs 0; set ncf 0; set sizes {}
    dict for {inst c} [caps [file join $dir column.spice] column] {
        set pair [lsort [list [dict get $c a] [dict get $c b]]]
        if {$pair eq {gn vina}} { incr ncs } elseif {$pair eq {gn outp}} { incr ncf } else continue
        lappend sizes [dict get $c w] [dict get $c l]
    }
    if {!$ncs || !$ncf} { error "$dir/column.spice: no Cs (vina-gn) or Cf (outp-gn) cap" }
    if {[llength [lsort -unique -real $sizes]] != 1} { error "$dir/column.spice: Cs and Cf units not all one square size: $sizes" }
    set wc ""
    dict for {inst c} [caps [file join $dir cmfb.spice] cmfb] {
        if {[lsort [list [dict get $c a] [dict get $c b]]] eq {outp vcmfb}} { set wc [dict get $c w] }
    }
    if {$wc eq ""} { error "$dir/cmfb.spice: no sense cap outp-vcmfb" }
    return [dict create wu [lindex $sizes 0] ncs $ncs ncf $ncf wc $wc]
}

# SPICE number with a scale suffix
proc net::num {s} {
    set s [string tolower $s]
    set m {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $s -> v suf]} {
        return [expr {$suf eq "" ? double($v) : $v * [dict get $m $suf]}]
    }
    error "not a SPICE number: '$s'"
}

# the .param values of a bench, with vddv set to VDD; a value that cannot be
# evaluated here (one that uses a function of ngspice) is left out
proc net::params {file vdd} {
    set ex [dict create]
    foreach l [lines [spec::slurp $file]] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $l -> rest]} continue
        foreach {- k rhs} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $rest] {
            dict set ex $k [string trim $rhs "{}"]
        }
    }
    set val [dict create vddv $vdd]
    # evaluate in file order, each with the values known so far
    for {set pass 0} {$pass < 4} {incr pass} {
        dict for {k e} $ex {
            if {$k eq "vddv" || [dict exists $val $k]} continue
            set x [regsub -all {\m([a-z_]\w*)\M} [string tolower $e] {$pv(\1)}]
            set x [regsub -all {\m([0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])\M} $x {[net::num \1\2]}]
            array unset pv; array set pv $val
            if {![catch {subst -nobackslashes $x} sx] && ![catch {expr $sx} r]} { dict set val $k $r }
        }
    }
    return $val
}

proc net::mim_density {} {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech combined rescap res_typical__cap_typical__lin.spice]
    set s [spec::slurp $f]
    if {![regexp {camimc\s*=\s*(\S+)} $s -> ca] || ![regexp {cpmimc\s*=\s*(\S+)} $s -> cp]} {
        error "$f: no camimc / cpmimc"
    }
    return [list [num $ca] [num $cp]]
}
proc net::mim {w l} {
    lassign [mim_density] ca cp
    return [expr {$ca * $w * $l + $cp * 2.0 * ($w + $l)}]
}
