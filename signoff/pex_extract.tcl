# pex_extract.tcl -- Magic Tcl: parasitic extraction of cell `ota`.
# Called by signoff/pex.tcl with PEX_RUN_DIR (folder holding a copy of the
# layout; all output goes there) and PEX_RC (1: add resistance, 0: C only).
# Flattened first: extresist on a hierarchical cell leaves devices on the
# old nodes (../shared/FLOW.md).
set run $::env(PEX_RUN_DIR)
set rc  $::env(PEX_RC)
cd $run
load ota
select top cell
flatten ota_flat
load ota_flat
select top cell
extract path $run
extract do local
extract do capacitance
extract do coupling
if {$rc} { extract do resistance }
extract all
if {$rc} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
# ext2spice lvs resets the options: set the PEX ones after it
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
if {$rc} { ext2spice extresist on }
ext2spice -o [file join $run ota_pex.spice]
quit -noprompt
