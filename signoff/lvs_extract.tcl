# lvs_extract.tcl -- Magic Tcl: extract cell `ota` for LVS.
# Called by signoff/lvs.tcl as
#   magic -dnull -noconsole -rcfile $RC signoff/lvs_extract.tcl </dev/null
# with LVS_RUN_DIR (folder holding ota.mag; all output goes there) and
# LVS_CELL (top cell, default ota) in the environment.
set run  $::env(LVS_RUN_DIR)
set cell [expr {[info exists ::env(LVS_CELL)] ? $::env(LVS_CELL) : "ota"}]
cd $run
load $cell
select top cell
extract path $run
extract do local
extract all
ext2spice lvs
ext2spice -o [file join $run ${cell}_lvs.spice]
quit -noprompt
