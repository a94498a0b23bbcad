# eddy-readout

A Tcl verification kit for low-supply image-sensor column readout on SKY130
(sky130A), proved on our own column: a fully differential class-A/B OTA with
the cross-coupled input stage of Castello & Gray (docs/refs/000_*.txt,
section 3.1), used as a CDS gain stage (Cs/Cf = 4) for an imager on a
1.35-1.65 V rail at -40..125 C. The product and its table are in
`../shared/BRIEF.md`; the tool notes in `../shared/FLOW.md`.

## Set-up on a fresh machine

Needs `PDK_ROOT` with `sky130A`, and ngspice, magic, netgen, klayout and
tclsh (tcllib) on the PATH; a missing piece prints `nokit: <what>` and fails.

    make signoff     # main job: sign-off of the column, ends in the sign-off report
    make test        # the tests (tcltest); ends with "N passed, N failed"

`make help` lists every target. Run folders go under `runs/` (git-ignored),
one per step and per test; nothing a tool writes lands in git.

## Layout of the project

| folder | what |
|---|---|
| `cells/ota.spice` | the OTA, one cell per file; the LVS reference |
| `cells/ota.sch` | xschem schematic of the same cell; `tests/schematic.test` matches it to the netlist in netgen |
| `bench/sc_gain.spice` | SC gain-of-4 CDS bench: supply current, gain error, settling to 0.1 % into 1 pF |
| `layout/ota.tcl` | Magic Tcl layout of the OTA (kit device generators, tap rings, ports) |
| `spec/spec.tcl` | the specification table, every row of the brief; each figure typed once |
| `spec/unmet.tcl` | the ONE list of binding figures not yet met; CI prints it |
| `tcl/` | drivers: `kit` (nokit check), `bench` (corner runs), `check`, `report`, `faults` |
| `signoff/` | `layout`, `drc` (Magic + KLayout), `lvs` (Magic + netgen), `pex` (Magic RC) |
| `tests/` | tcltest files, `cases/` (written here), `fixtures/` (tool output) |
| `docs/refs/` | unchanged copy of `../shared/refs`, made by `make refs` |

## Flow

`make signoff` = `sim` (bench on the schematic at tt 27 C 1.5 V, ss -40 C
1.35 V, ff 125 C 1.65 V: one ngspice per corner, one model load per corner,
one thread each, as many at once as `nproc`), `drc`, `lvs`, `pex` (flat RC
extraction, then the same bench on the extracted netlist), and
`tcl/report.tcl`: DRC counts, LVS verdict, both views' figures beside the
limits, the check and the unmet list.

The check (`tcl/check.tcl`, rules in `tcl/spec.tcl`): a binding row that
misses, or has no bench, and is not in `spec/unmet.tcl` fails; a row in the
list that is now met fails (stale list); a bench that ran without giving
its figure fails; stretch rows are printed and gate nothing. A limit may
move once, with a written reason, by a factor of 2 at most (6 dB, 10 deg);
the brief's figure is printed beside it.

`make faults` (and `make test`) plants three faults in scratch copies:
a met2 spacing cut in the layout script (both DRC decks must fail), the net
gpa opened in the layout (LVS must fail), the reference diode XMB0 at a
quarter width in the netlist (LVS must fail and the check must flag the
supply current).

## Design notes (hand analysis of this first form)

- Input common mode. The cross-coupled stage stacks a pfet mirror diode,
  the input nfet, the pfet and an nfet mirror diode; the level shifter
  stacks an nfet follower, a pfet diode and a current sink. Both limits
  are set by the two pfet VSG (level-shifter diode and top mirror diode):
  VSG8 + VSGpd + 2 x 4 UT <= VDD. At ss -40 C 1.35 V that leaves a window
  of about 30 mV, at VDD - 50 mV; the bench sets the OTA input CM there.
- Level shifters run at a quarter of the path current (devices W/4): the
  pfet diode XM8 then sits at a higher current density, which keeps it
  saturated at ff 125 C where the lvt pfet threshold is near 0 V.
- Path current 1.05 uA (tt), outputs 1:1 mirrors plus 0.25 uA CMFB sources,
  bias 4 x 0.25 uA: 6.7 uA at tt, 8.1 uA at ff 125 C 1.65 V.
- Switches in the bench are L = 0.5 um: a 0.15 um switch leaks the
  virtual-ground charge at 125 C (3.7 % gain error at ff 125 C).
- The settling row misses at ss -40 C 1.35 V (2.8 us against 2 us) and
  stands in the unmet list with its figures.
