# Every deliverable of the specification ("Every deliverable, by name"),
# mapped to the evidence that it is built: the files that are it and the
# tests that prove it. tcl/spec.tcl reads this map; `make unmet` and CI
# print every id not built, with its release, after the binding rows that
# miss; the sign-off report counts them. tcl/spec.tcl (spec::deliverables_gate)
# fails when an id of the specification is missing here, when this map
# names an id the specification lacks or gives it another release, when a
# built id's file is missing or its test is not in the suite, and when an
# id not built has all it waits for (files and tests there: it looks built,
# so prove it and say so here).
#
# release N                      the release the sign-off is for
# deliverable ID {release N built yes files {...} tests {...}}
# deliverable ID {release N built no needs {...} missing TEXT}
#   files    paths from the project root that are the item
#   tests    tcltest names (tests/*.test) that prove it
#   needs    what would make it built: paths (with a /) and test names
#   missing  one line: what is not there yet
# Honest by the specification's words: a sign-off step counts only for the
# whole column; a fault only as the specification words it.

release 1

deliverable hand:analysis {
    release 1 built yes
    files {hand/hand.tcl hand/ekv.tcl hand/asbuilt.tcl hand/proposal.tcl hand/device_table.tcl docs/design.md}
    tests {hand-1 hand-3 hand-10 devices-11}
}
deliverable cell:ota {
    release 1 built yes
    files {cells/ota.spice cells/ota.sch}
    tests {schematic-1 headroom-2 signoff-6}
}
deliverable cell:cmfb {
    release 1 built yes
    files {cells/cmfb.spice tcl/cells.tcl}
    tests {cells-1 cells-2 cmfb-2}
}
deliverable cell:tg {
    release 1 built yes
    files {cells/tg.spice tcl/cells.tcl}
    tests {cells-1 cells-2 bench-7}
}
deliverable cell:pixel3t {
    release 1 built no
    needs {cells/pixel3t.spice}
    missing "no pixel: the benches drive the column with ideal pixel-line sources"
}
deliverable cell:column {
    release 1 built yes
    files {cells/column.spice tcl/cells.tcl}
    tests {cells-1 cells-2 bench-7 signoff-6}
}
deliverable seq:verilog {
    release 1 built no
    needs {seq/seq.v seq-verilator}
    missing "the phases are pulse sources in each deck; no Verilog sequencer, no d_cosim"
}
deliverable seq:icarus {
    release 1 built no
    needs {seq/seq.v seq-icarus}
    missing "no sequencer, so no Icarus run to agree with"
}
deliverable bench:loopgain {
    release 1 built yes
    files {bench/loopgain.spice}
    tests {loopgain-1 loopgain-2 loopgain-6}
}
deliverable bench:cmfb {
    release 1 built yes
    files {bench/cmfb.spice}
    tests {cmfb-2 cmfb-4 cmfb-6}
}
deliverable bench:psrr {
    release 1 built yes
    files {bench/sc_gain.spice}
    tests {psrr-2 psrr-3 psrr-4 psrr-5 psrr-8}
}
deliverable bench:noise {
    release 1 built yes
    files {bench/noise.spice bench/noise_rows.spice tests/cases/noise_psrr_held.spice}
    tests {noise-2 noise-3 noise-6 noise-8}
}
deliverable bench:settling {
    release 1 built yes
    files {bench/sc_gain.spice}
    tests {bench-7 bench-9 bench-10}
}
deliverable bench:cds_transfer {
    release 1 built no
    needs {bench/cds_transfer.spice}
    missing "the gain is measured at one step (sc_gain); no transfer over the pixel's swing, no linearity"
}
deliverable bench:kickback {
    release 1 built no
    needs {bench/kickback.spice}
    missing "no pixel line with its own impedance, so no kickback into it"
}
deliverable bench:startup {
    release 1 built yes
    files {bench/startup.spice}
    tests {startup-2 startup-5 signoff-15}
}
deliverable bench:trnoise {
    release 1 built yes
    files {bench/noise_tran.spice bench/noise_rows.spice}
    tests {noise-1 noise-6}
}
deliverable sweep:pvt45 {
    release 1 built yes
    files {tcl/bench.tcl spec/spec.tcl}
    tests {bench-11 signoff-6 spec-4}
}
deliverable sweep:mc {
    release 1 built yes
    files {tcl/bench.tcl spec/spec.tcl}
    tests {bench-12 signoff-9 signoff-10 spec-4}
}
deliverable layout:column {
    release 1 built no
    needs {layout/column.tcl}
    missing "only the OTA is laid out (layout/ota.tcl): no cap array, switches, CMFB or pixel; no common-centroid pairs"
}
deliverable signoff:drc {
    release 1 built no
    needs {layout/column.tcl drc-column}
    missing "DRC is clean on the OTA alone (signoff-2), not on the whole column"
}
deliverable signoff:lvs {
    release 1 built no
    needs {layout/column.tcl lvs-column}
    missing "LVS matches the OTA alone (signoff-3), not the whole column"
}
deliverable signoff:pex {
    release 1 built no
    needs {layout/column.tcl pex-column}
    missing "the benches re-run on the extracted OTA alone (signoff-5), not on the extracted column"
}
deliverable view:symbol {
    release 1 built no
    needs {cells/column.sym}
    missing "no xschem symbol of the column"
}
deliverable view:lef {
    release 1 built no
    needs {views/column.lef}
    missing "no LEF of the column"
}
deliverable view:veriloga {
    release 1 built no
    needs {views/column.va}
    missing "no Verilog-A model of the column"
}
deliverable view:datasheet {
    release 1 built no
    needs {tcl/datasheet.tcl}
    missing "no datasheet: the sign-off report prints the tables, nothing renders a datasheet from tests/cases"
}
deliverable fault:cmfb_c1_half {
    release 1 built no
    needs {faults-cmfb_c1_half}
    missing "no fault halves C1 of the CMFB cell (cells/cmfb.spice) yet"
}
deliverable fault:input_quarter_width {
    release 1 built no
    needs {faults-input_quarter_width}
    missing "an input device at a quarter width is planted only against the headroom bench (headroom-7), not against the noise and settling rows"
}
deliverable fault:no_nonoverlap {
    release 1 built no
    needs {faults-no_nonoverlap}
    missing "no sequencer to remove the non-overlap from"
}
deliverable fault:tail_open {
    release 1 built no
    needs {faults-tail_open}
    missing "the planted layout open is net gpa of the OTA (faults-2), not a tail device against the current row and LVS"
}
deliverable fault:cs_plates_shorted {
    release 1 built no
    needs {faults-cs_plates_shorted}
    missing "no sampling caps in any layout to short"
}
deliverable fault:guard_ring_deleted {
    release 1 built no
    needs {faults-guard_ring_deleted}
    missing "no guard ring check of the layout to catch it"
}
deliverable fault:cap_spacing_cut {
    release 1 built no
    needs {faults-cap_spacing_cut}
    missing "no cap array in any layout; the planted spacing cut is between two met2 jumpers of the OTA (faults-1)"
}
deliverable cell:pixel4t {
    release 2 built no
    needs {cells/pixel4t.spice}
    missing "next release"
}
deliverable cell:sc_lpf {
    release 2 built no
    needs {cells/sc_lpf.spice}
    missing "next release"
}
deliverable layout:tile4 {
    release 2 built no
    needs {layout/tile4.tcl}
    missing "next release"
}
deliverable plot:yield {
    release 2 built no
    needs {tcl/yield.tcl}
    missing "next release"
}
