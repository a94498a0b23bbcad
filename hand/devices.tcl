# devices.tcl - the device table of the hand analysis: hand/devices.spice
# in one ngspice per model corner (one model load each; its control
# section loops over the temperatures), then the table file that
# hand/hand.tcl sources in a safe interp (commands `dev` and `mm`).
#
#   tclsh hand/devices.tcl -out FILE ?-run DIR? ?-corners LIST? ?-temps LIST?
#                          ?-deck FILE? ?-cores N?
#   -out      the table (make devices: hand/device_table.tcl); written only
#             when every corner ran and passed its checks
#   -run      run folder (default runs/devices): one sub-folder per corner
#             with .spiceinit (kit spinit + `set num_threads=1`), corner.inc,
#             devices.spice and its output CORNER.out
#   -corners  default tt ss ff sf fs;  -temps  default -40 27 125
#   -deck     a scratch copy of hand/devices.spice (tests)
#   -cores    at most N ngspice at once (default: nproc)
#
# The same deck and kit give the same file byte for byte: fixed seeds, fixed
# order, numbers as %.4g, no date, path or host in the file.
#
# Library use: devices::run ?options? -> {text seconds cores}; devices::parse OUT;
# devices::table_read FILE -> dict {dev|mm DEVICE L CORNER TEMP} -> values.

# sourced twice is sourced once
if {[info commands devices::run] ne ""} return

namespace eval devices {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # the IC grid of the table; the deck's `compose icg` must say the same
    variable grid {0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50}
    variable devs {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt nfet_01v8 pfet_01v8}
    # Monte Carlo samples per class and bias: 16 copies x 25 seeds
    variable samples 400
    # list keys of a class record (one value per IC of the grid)
    variable listkeys {ic vgs_v gmid_pv vdsat_v va_v in_range}
    variable classkeys {l_um w_um ut_v gate_err_v id_lo n isq_na spec_crossings
        nominal_spread nonmono vt_v vt_in_range}
    variable mmkeys {samples s_w s_s g_w g_s svt2_raw sb2_raw avt_mvum abeta_pctum
        vt_clamped beta_clamped bias_err_v}
}
source [file join $devices::root tcl bench.tcl]

proc devices::slurp {f} { return [spec::slurp $f] }
proc devices::spit {f s} { bench::_write $f $s }
proc devices::fmt {v} { return [format %.4g $v] }

# The deck with its temperature line rewritten (negative numbers in
# parentheses: ngspice reads "27 -40" as 27-40).
proc devices::deck {deckfile temps} {
    set out {}; set n 0
    foreach line [split [slurp $deckfile] \n] {
        if {[regexp {^\s*compose\s+temps_c\s+values\s} $line]} {
            set line "compose temps_c values [join [lmap t $temps {expr {"($t)"}}]]"
            incr n
        }
        lappend out $line
    }
    if {$n != 1} { error "$deckfile: want exactly one `compose temps_c values` line, found $n" }
    return [join $out \n]
}

# Records of an ngspice output: {kind dev cls temp values} with kind class
# or mismatch; values: name -> list of the printed values, in order.
proc devices::parse {outfile} {
    set recs {}; set cur ""
    foreach line [split [slurp $outfile] \n] {
        if {[regexp {^(class|mismatch) (\S+) (\S+) temp_c = (\S+)\s*$} $line -> kind dev cls t]} {
            set cur [list $kind $dev $cls $t [dict create]]
        } elseif {[regexp {^end (class|mismatch)\s*$} $line -> kind] && $cur ne ""} {
            if {$kind eq [lindex $cur 0]} { lappend recs $cur }
            set cur ""
        } elseif {$cur ne "" && [regexp {^(\w+) = (\S+)\s*$} $line -> k v]} {
            set vals [lindex $cur 4]
            dict lappend vals $k $v
            lset cur 4 $vals
        }
    }
    return $recs
}

# what went wrong in an ngspice output: the bench driver's reading of it
proc devices::diagnose {outfile} { return [bench::diagnose $outfile 6] }

proc devices::_finite {v} {
    return [expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}]
}

# The one value of KEY in a record's values; errors name the record.
proc devices::_one {vals key where} {
    if {![dict exists $vals $key]} { error "$where: no $key" }
    set v [dict get $vals $key]
    if {[llength $v] != 1} { error "$where: $key printed [llength $v] times" }
    if {![_finite $v]} { error "$where: $key = '$v' is not a number" }
    return $v
}

# Check one class record; returns the table values {vt_v .. va_v} and L.
proc devices::_class {vals where} {
    variable classkeys; variable listkeys; variable grid
    foreach k $classkeys { set $k [_one $vals $k $where] }
    foreach k $listkeys {
        if {![dict exists $vals $k]} { error "$where: no $k" }
        set $k [dict get $vals $k]
        if {[llength [set $k]] != [llength $grid]} {
            error "$where: $k has [llength [set $k]] values, the grid [llength $grid]"
        }
        foreach v [set $k] { if {![_finite $v]} { error "$where: $k holds '$v'" } }
    }
    foreach a $ic b $grid {
        if {abs($a / $b - 1) > 1e-9} { error "$where: the deck's IC grid is {$ic}, the driver's {$grid}" }
    }
    set bad {}
    if {$spec_crossings != 1} { lappend bad "gm/Id n UT crosses 0.5 $spec_crossings times past its peak (want 1)" }
    if {$nonmono != 0} { lappend bad "Id falls at $nonmono points of the fitted branch" }
    if {$id_lo >= 1e-11} { lappend bad "the sweep starts at [fmt $id_lo] A, over the 10 pA floor of the fit" }
    if {$gate_err_v > 1e-6} { lappend bad "the gate is off the sweep by [fmt $gate_err_v] V" }
    if {$nominal_spread > 1e-5} { lappend bad "the 16 nominal copies differ by [fmt $nominal_spread] (mismatch on?)" }
    if {$vt_in_range != 1} { lappend bad "vt (IC = 0.4805) outside the fitted branch" }
    foreach r $in_range c $grid {
        if {$r != 1} { lappend bad "IC = $c outside the fitted branch (sweep too short?)" }
    }
    if {$n < 0.5 || $n > 5} { lappend bad "n = [fmt $n]" }
    if {[llength $bad]} { error "$where: [join $bad {; }]" }
    foreach {k nv} {vsb_v 2 vt_vsb_v 2 w_v 4 vt_w_v 4} {
        if {![dict exists $vals $k] || [llength [dict get $vals $k]] != $nv} { error "$where: want $nv $k values" }
        foreach v [dict get $vals $k] { if {![_finite $v]} { error "$where: $k holds '$v'" } }
    }
    set t [list vt_v [fmt $vt_v] n [fmt $n] isq_na [fmt $isq_na] \
        vsb_v [lmap v [dict get $vals vsb_v] {fmt $v}] vt_vsb_v [lmap v [dict get $vals vt_vsb_v] {fmt $v}] \
        w_v [lmap v [dict get $vals w_v] {fmt $v}] vt_w_v [lmap v [dict get $vals vt_w_v] {fmt $v}] ic $grid]
    foreach k {vgs_v gmid_pv vdsat_v va_v} {
        lappend t $k [lmap v [set $k] {fmt $v}]
    }
    return [list [format %g $l_um] [format %g $w_um] $t]
}

# Check one mismatch record; returns {L table-values clamp-comment}.
proc devices::_mm {vals where} {
    variable mmkeys
    foreach k $mmkeys { set $k [_one $vals $k $where] }
    set bad {}
    if {$samples != $::devices::samples} { lappend bad "samples = $samples (want $::devices::samples)" }
    if {$vt_clamped != 0} { lappend bad "sigma_VT^2 = [fmt $svt2_raw] < 0" }
    if {$bias_err_v > 1e-5} { lappend bad "a gate is off its bias by [fmt $bias_err_v] V" }
    if {$s_w <= 0 || $s_s <= 0} { lappend bad "no spread (s_w = [fmt $s_w], s_s = [fmt $s_s]): mismatch off?" }
    if {[llength $bad]} { error "$where: [join $bad {; }]" }
    set note ""
    if {$beta_clamped} {
        set note "# abeta_pctum clamped to 0: sigma_beta^2 = [fmt $sb2_raw] < 0"
    }
    return [list [list avt_mvum [fmt $avt_mvum] abeta_pctum [fmt $abeta_pctum] samples [format %d [expr {int($samples)}]]] $note]
}

proc devices::_options {argv} {
    variable root; variable corners; variable temps
    array set o [list -out "" -run [file join $root runs devices] -corners $corners \
        -temps $temps -deck [file join $root hand devices.spice] -cores ""]
    foreach {k v} $argv {
        if {![info exists o($k)]} { error "unknown option $k (have [lsort [array names o]])" }
        set o($k) $v
    }
    if {[llength $argv] % 2} { error "options come in pairs: $argv" }
    foreach c $o(-corners) {
        if {$c ni {tt ss ff sf fs}} { error "corner '$c' is not one of tt ss ff sf fs" }
    }
    foreach t $o(-temps) {
        if {![string is integer -strict $t]} { error "temperature '$t' is not an integer (C)" }
    }
    if {$o(-cores) eq ""} { set o(-cores) [kit::cores] }
    return [array get o]
}

# Run the deck at every corner and build the table text.
# Returns {text seconds ncores}; an error names every corner that failed.
proc devices::run {args} {
    variable devs
    array set o [_options $args]
    set miss [kit::missing]
    if {[llength $miss]} { error "nokit: [join $miss {; }]" }
    set deckfile [file normalize $o(-deck)]
    if {![file readable $deckfile]} { error "no deck $deckfile" }
    set text [deck $deckfile $o(-temps)]
    # the header's W and VDS come from the deck itself
    if {![regexp -line {^\.param\s.*\mwdev=(\S+)} $text -> wdev] || ![regexp -line {^\.param\s.*\mvds=(\S+)} $text -> vds]} {
        error "$deckfile: no `.param wdev=... vds=...`"
    }
    set run [file normalize $o(-run)]
    file delete -force $run
    file mkdir $run
    set pool {}
    foreach c $o(-corners) {
        set d [file join $run $c]
        bench::corner_folder $d $c
        spit [file join $d devices.spice] $text
        lappend pool [list $c $d "ngspice -b devices.spice"]
    }
    set t0 [clock milliseconds]
    set st [pool::run $pool $o(-cores)]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # collect: key {DEVICE L CORNER TEMP} -> values, per kind
    set errs {}
    set devrows [dict create]; set mmrows [dict create]; set notes [dict create]
    set classes {}
    foreach c $o(-corners) {
        set out [file join $run $c $c.out]
        if {[dict get $st $c] != 0} {
            lappend errs "corner $c: ngspice exit [dict get $st $c]; [diagnose $out]"
            continue
        }
        if {[catch {
            set recs [parse $out]
            # the classes in deck order, each at every temperature, both kinds
            set mine {}
            foreach r $recs {
                lassign $r kind dev cls t
                if {$dev ni $devs} { error "unknown device $dev (have $devs)" }
                if {$t ni $o(-temps)} { error "$dev $cls: temperature $t was not asked for" }
                if {[dict exists $mine $kind $cls $t]} { error "$kind $dev $cls $t C reported twice" }
                dict set mine $kind $cls $t $r
                if {[list $dev $cls] ni $classes} {
                    if {$c ne [lindex $o(-corners) 0]} { error "class $dev $cls is not in corner [lindex $o(-corners) 0]" }
                    lappend classes [list $dev $cls]
                }
            }
            foreach dc $classes {
                lassign $dc dev cls
                foreach t $o(-temps) {
                    foreach kind {class mismatch} {
                        if {![dict exists $mine $kind $cls $t]} { error "no $kind record of $dev $cls at $t C" }
                    }
                    set where "$dev $cls $c ${t}C"
                    lassign [_class [lindex [dict get $mine class $cls $t] 4] $where] l w vals
                    if {$w != $wdev} { error "$where: W = $w um, the deck's wdev = $wdev" }
                    dict set devrows [list $dev $l $c $t] $vals
                    lassign [_mm [lindex [dict get $mine mismatch $cls $t] 4] $where] mvals note
                    dict set mmrows [list $dev $l $c $t] $mvals
                    if {$note ne ""} { dict set notes [list $dev $l $c $t] $note }
                }
            }
        } err]} {
            lappend errs "corner $c: $err; [diagnose $out]"
        }
    }
    if {[llength $errs]} { error "devices failed:\n[join $errs \n]" }
    return [list [table_text $devrows $mmrows $notes $o(-corners) $o(-temps) $wdev $vds] $secs $o(-cores)]
}

# The table file: header, dev lines, mm lines; device, L, corner, temperature.
proc devices::table_text {devrows mmrows notes corners temps wdev vds} {
    variable devs; variable grid; variable samples
    set keys {}
    foreach dev $devs {
        set ls [lsort -real -unique [lmap k [dict keys $devrows] {
            expr {[lindex $k 0] eq $dev ? [lindex $k 1] : [continue]}
        }]]
        foreach l $ls { foreach c $corners { foreach t $temps { lappend keys [list $dev $l $c $t] } } }
    }
    set sizes {}
    foreach dev $devs {
        set ls {}
        foreach k $keys { if {[lindex $k 0] eq $dev && [lindex $k 1] ni $ls} { lappend ls [lindex $k 1] } }
        if {[llength $ls]} { lappend sizes "#   $dev L = [join $ls { }] um" }
    }
    set nclamp [dict size $notes]
    set h [list \
        "# device_table.tcl - the device table of the hand analysis (hand/hand.tcl" \
        "# sources it in a safe interp with the commands dev and mm). Made by" \
        "# `make devices`: hand/devices.tcl runs hand/devices.spice in ngspice," \
        "# one model load per corner; regenerating gives this file byte for byte." \
        "# Do not edit: change the deck and regenerate." \
        "#" \
        "# Devices: W = $wdev um, nf = 1, |VDS| = $vds V, source and bulk at 0 (the pfet: at" \
        "# the top rail; its VGS means VSG, its Id |Id|):" \
        {*}$sizes \
        "# corners [join $corners { }]; temperatures [join $temps { }] C." \
        "#" \
        "# dev DEVICE L CORNER TEMP {vt_v V n N isq_na I vsb_v {VSB1 VSB2} vt_vsb_v {..} w_v {W1 .. W4} vt_w_v {..} ic {IC ...} vgs_v {...} gmid_pv {...} vdsat_v {...} va_v {...}}" \
        "# mm  DEVICE L CORNER TEMP {avt_mvum A abeta_pctum B samples S}" \
        "#" \
        "# Definitions (EKV):" \
        "#   UT = kT/q at TEMP. gm/Id = d ln(Id)/dVGS (1/V) by central differences" \
        "#   on a 2.5 mV dc sweep of VGS (gmin 1e-15 S)." \
        "#   n = 1/(UT max gm/Id), the max over the sweep points with Id >= 10 pA." \
        "#   IC from gm/Id: gm n UT / Id = 1/(0.5 + sqrt(0.25 + IC)). Where" \
        "#   gm/Id n UT = 0.5 (IC = 2): Ispec = Id/2; isq_na = Ispec/(W/L) in nA, the" \
        "#   specific current per square." \
        "#   ic = [join $grid { }];" \
        "#   at each IC, Id = IC isq W/L and, from the sweep interpolated linearly in" \
        "#   ln(Id): vgs_v = VGS (V), gmid_pv = gm/Id (1/V), vdsat_v = BSIM vdsat (V)," \
        "#   va_v = Id/gds (V). VGS is signed: below 0 for the native device, and for" \
        "#   the pfet at low IC and 125 C. A VGS over 1.5 V lies past the rail." \
        "#   vt_v = VGS at IC = ln(2)^2 = 0.4805 (pinch-off voltage at the source)." \
        "#   vt_vsb_v: the same with the bulk vsb_v beyond the source (body effect:" \
        "#   |VGS| of a device whose source sits VSB above its bulk, at that current)." \
        "#   vt_w_v: the same for one finger of width w_v (um) at the same current" \
        "#   per square (narrow- and wide-finger effect)." \
        "#   nfet_01v8 and pfet_01v8 (standard VT, L = 0.5): the switches." \
        "#   mm: mismatch on (mc_mm_switch = 1), 16 copies x 25 seeds = $samples samples of" \
        "#   ln(Id) at VGS(IC = 0.1) and VGS(IC = 10) of the nominal sweep at TEMP (the" \
        "#   same draws at both, and at every TEMP and corner); s_w, s_s their sigma" \
        "#   (n - 1), g_w, g_s the nominal gm/Id there:" \
        "#     sigma_VT^2 = (s_w^2 - s_s^2)/(g_w^2 - g_s^2), sigma_beta^2 = s_w^2 - g_w^2 sigma_VT^2" \
        "#   avt_mvum = sigma_VT sqrt(2 W L) 1e3 (mV um), abeta_pctum = sigma_beta" \
        "#   sqrt(2 W L) 100 (% um): Pelgrom for a PAIR difference, sigma(dVT) =" \
        "#   avt/sqrt(W L). samples = the count used." \
        "#" \
        "# Use with care (sky130A combined library):" \
        "#   - The table is a 4 um finger. A single finger of another width is" \
        "#     another device (narrow-width effect, smooth in W): at the same current" \
        "#     per square a 10 um pfet finger (L = 1) needs about 19 mV more VSG, an" \
        "#     8 um nfet finger (L = 0.5) 7.5 mV less VGS (tt 27 C). nf fingers of" \
        "#     4 um are exactly nf times the table's device." \
        "#   - The gm/Id curves are not EKV-shaped: gm/Id falls from its peak (near" \
        "#     10 pA) long before IC = 1, so 1/(n UT (0.5 + sqrt(0.25 + IC))) with n" \
        "#     of this table is 1-47 % over gmid_pv at IC = 0.01-0.3 (most: pfet," \
        "#     cold), equal at IC = 2 (the definition), up to 17 % under at IC = 5." \
        "#     Use the gmid_pv list." \
        "#   - The kit's mismatch is a VT term only (delvto = A/sqrt(W L)); abeta_pctum" \
        "#     is what the two-bias split finds of the model's VT-mobility coupling," \
        "#     not a beta term. Where sigma_beta^2 < 0 it is 0, and a comment line" \
        "#     above its mm line says so ($nclamp lines)." \
        "#   - nfet_03v3_nvt has bins for 0.5 <= L <= 0.908 um only (L = 1 or 2 does" \
        "#     not simulate), and its two bins do not join at L = 0.6 um: do not" \
        "#     interpolate between its 0.5 and 0.6 rows." \
        "#   - pfet_01v8 at -40 C has a second gm/Id peak in the kit's model (about" \
        "#     20.8 /V at IC 0.02, 21.6 /V at IC 0.2-0.5): gm/Id does not fall with" \
        "#     current there below its peak." \
        "#   - The VGS of a single finger steps at the model's width bins: the" \
        "#     width points sit on both sides of the 4 um finger." \
        "#   - sf moves the nfet VT down and the pfet VT up (fs the reverse), against" \
        "#     the library's own \"sf: slow N, fast P\"." \
    ]
    set lines $h
    lappend lines ""
    foreach k $keys {
        lappend lines "dev [join $k { }] [list [dict get $devrows $k]]"
    }
    lappend lines ""
    foreach k $keys {
        if {[dict exists $notes $k]} { lappend lines [dict get $notes $k] }
        lappend lines "mm [join $k { }] [list [dict get $mmrows $k]]"
    }
    return "[join $lines \n]\n"
}

# The table as a dict {dev|mm DEVICE L CORNER TEMP} -> values dict, read
# the way the hand analysis reads it: source in a safe interp.
proc devices::table_read {file} {
    set i [interp create -safe]
    set ::devices::_rows [dict create]
    $i alias dev devices::_row dev
    $i alias mm devices::_row mm
    if {[catch {$i eval [slurp $file]} err]} { interp delete $i; error "$file: $err" }
    interp delete $i
    return $::devices::_rows
}
proc devices::_row {kind dev l corner t vals} {
    set key [list $kind $dev $l $corner $t]
    if {[dict exists $::devices::_rows $key]} { error "$kind $dev $l $corner $t twice" }
    dict set ::devices::_rows $key $vals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {devices::_options $argv} res]} { puts stderr $res; exit 1 }
    array set o $res
    if {$o(-out) eq ""} {
        puts stderr "usage: tclsh hand/devices.tcl -out FILE ?-run DIR? ?-corners LIST? ?-temps LIST? ?-deck FILE? ?-cores N?"
        exit 1
    }
    if {[catch {devices::run {*}$argv} res]} {
        puts stderr $res
        exit 1
    }
    lassign $res text secs cores
    # a failed or interrupted run never leaves half a table
    set tmp $o(-out).tmp
    devices::spit $tmp $text
    file rename -force $tmp $o(-out)
    set ndev [regexp -all -line {^dev } $text]
    set nmm [regexp -all -line {^mm } $text]
    puts [format "devices: %d dev + %d mm lines -> %s; %d ngspice in %.1f s, at most %d at once (%d cores)" \
        $ndev $nmm $o(-out) [llength $o(-corners)] $secs [expr {min($cores, [llength $o(-corners)])}] [kit::cores]]
}
