# eddy-readout

A Tcl verification kit for low-supply image-sensor column readout on SKY130
(sky130A), proved on our own column: a fully differential class-A/B OTA with
the cross-coupled input stage of Castello & Gray ("Low-Power Low-Voltage
High Performance Switched-Capacitor Filter", section 3.1), used as a CDS
gain stage (Cs/Cf = 4) for an imager on a 1.35-1.65 V rail at -40..125 C.
The product, its table and every deliverable by name are in
`../shared/SPECIFICATION.md`; the tool notes in `../shared/FLOW.md`; the
references in `docs/references/` (cite them by title and section).

## Set-up on a fresh machine

Needs `PDK_ROOT` with `sky130A`, and ngspice, magic, netgen, klayout, xschem,
make and tclsh with tcllib on the PATH; `make kit` checks every one and a
missing piece prints `nokit: <what>` and fails (`.ci/run` installs the
Debian packages of what is missing).

    make signoff     # main job: sign-off of the column, ends in the sign-off report
    make test        # the tests (tcltest); ends with "N passed, N failed"

`make help` lists every target. Run folders go under `runs/` (git-ignored),
one per step, per ngspice and per test; nothing a tool writes lands in git.

## Layout of the project

| folder | what |
|---|---|
| `cells/ota.spice` | the OTA, one cell per file; the LVS reference |
| `cells/ota.sch` | xschem schematic of the same cell; `tests/schematic.test` matches it to the netlist in netgen |
| `cells/tg.spice`, `cells/cmfb.spice`, `cells/column.spice` | the transmission gate, the SC CMFB, and the column: pixel lines and clocks in, outputs out, the OTA, Cs, Cf, switches and CMFB inside; `make cells` (`tcl/cells.tcl`) holds every cell to kit devices and cells only, and every bench to the column plus sources, loads and probes |
| `bench/sc_gain.spice` | the column as it runs (periodic operation): supply current, gain error (two input histories, converged), settling, PSRR (sampled rows), and (Monte Carlo) the column offset and the differential PSRR |
| `bench/sc_gain_ac.spice` | the amplify phase by `.ac`: the independent check of the gain |
| `bench/loopgain.spice`, `noise.spice`, `cmfb.spice`, `swing.spice`, `startup.spice` | the other benches (below); `noise_tran.spice`: the static transient-noise check |
| `layout/ota.tcl` | Magic Tcl layout of the OTA (kit device generators, tap rings, ports) |
| `spec/spec.tcl` | the specification table, figures, corner sets and plans; each figure typed once |
| `spec/unmet.tcl` | the binding rows not yet met, with worst value and point (and, for a row out of reach, its analysis and attempts) |
| `spec/deliverables.tcl` | every deliverable of the specification by id, with the files and tests that prove it built, or what it waits for; with `spec/unmet.tcl` the ONE unmet list CI prints |
| `tcl/` | `kit` (nokit check), `bench` (sweep driver), `check`, `report`, `faults`, `bench_speed` |
| `signoff/` | `layout`, `drc` (Magic + KLayout), `lvs` (Magic + netgen), `pex` (Magic RC) |
| `tests/` | tcltest files, `cases/` (written here), `fixtures/` (tool output) |
| `hand/` | milestone 1's hand analysis: `devices.spice` + `devices.tcl` make `device_table.tcl` (committed, `make devices`); `ekv.tcl` reads it; `asbuilt.tcl` (the column as built), `proposal.tcl` (the column on paper), `hand.tcl` (`make hand`), `design.md.in` (the template of `docs/design.md`) |
| `docs/design.md` | the topology decision with its numbers, rendered by `make hand` (no typed figure) |
| `docs/references/` | unchanged copy of `../shared/references` and its index, made by `make refs` |

## The column as a cell

Every bench instantiates `column` (`xcol ... column`) and keeps only
sources, loads (the next stage's 1 pF per output) and probes. The driver
writes the views into each run folder: `dut.inc` (the OTA: schematic or
extracted) and `tg.inc`, `cmfb.inc`, `column.inc` (the column's other cells;
`-cells DIR` points them at a scratch copy, as the tests' planted edits
do). Probes reach the column's inner nets by name (`xcol.gn`, `xcol.gp`,
`xcol.vcmfb`: the held phases' inductors, injected currents). A probe that
must sit in series with a cell's pin wraps that cell in the bench: a
subcircuit of the cell's own name that includes the cell inside itself
(local to it) behind the probe, so the column calls the wrapper and the
wrapper the cell: the loop-gain bench's Tian sources at the OTA outputs,
the noise benches' `vtrn` at the OTA's inp pin and the charge sense in
series with every switch. (ngspice takes no `.param` or `.func` in a file
included inside a subcircuit: a stand-in OTA for those benches writes its
values into its expressions, `tests/loopgain.test`.)

## The CDS bench: the stage as it runs

`bench/sc_gain.spice` runs the column in periodic operation: rows of reset
(phi1, 1 us; phi1e opens 20 ns earlier: bottom-plate sampling),
non-overlap, amplify (phi2); the pixel lines step 0.3 us into the row; the
CDS output is read at the end of the row's flat window (`t_read`, 4 us
after the step). The clock drivers' high level is VDD (B sources from 0/1
sequence sources), so a supply ripple reaches the switch gates as it would.
One point runs, on the same mismatch draw:

| run | CDS input | what it gives |
|---|---|---|
| A | +dvin in even rows, -dvin in odd rows | supply current, settling, `gain_alt` of the last two rows |
| Z | none | the offset of a Monte Carlo sample; with S the steady gain |
| S | +dvin every row | `gain_steady` = (out_S - out_Z) / dvin |
| R | as Z, plus a 10 mV ripple at 100 kHz on VDD, wells, clock high levels | the PSRR, against Z |

- Rows by count: a run stops at the end of a row (`stop when` / `resume`)
  and goes on two rows at a time from 8 until two rows that should read the
  same agree within 0.01 % of the step (A: the last two rows of one sign;
  S, Z: the last two rows), at most 24 rows; reltol 1e-6 (at 1e-4 the rows
  jittered by 0.3 mV at sf -40 C 1.35 V). A run that does not converge
  gives `gain_converged` = 0 and gain_error_pct = 100: a miss with its
  residual (`conv_*_pct`), never a pass.
- Gain error: the reset leaves part of a row in the next, which lowers the
  alternating history and raises the steady one (tt 27 C 1.5 V: 3.672 and
  4.345); the row gates on the worse, both signed gains are printed.
- PSRR: d(k) = out_R(k) - out_Z(k) at each row's read instant, rows nr/2 ..
  nr-1, fitted by a cos + b sin + c at the ripple's phase (the 100 kHz
  ripple aliases at the 185 kHz row rate; the fit takes it at its true
  phase), referred by `gain_alt`: `psrr_cm_db` (output common mode) at
  every point, `psrr_dm_db` (differential) on Monte Carlo samples; the row
  is the worse of those measured. Against the no-step run, not against A:
  with an alternating input the ripple also modulates what the reset leaves
  of the previous row (through the switches' clock level), a product of the
  ripple and the row's sign near 7.4 kHz that no fit over 6 to 24 rows
  tells from the aliased ripple (a DFT over 32 commensurate rows put it in
  bin 1: 17 mV at tt, 38 mV at sf; the fit read the symmetric OTA's
  differential figure as 35.5 dB where the DFT read 61.0). That is the gain
  moving with the supply (about 2.4 % per 10 mV of clock level at tt), an
  error of signal times ripple; the row is the rejection of the ripple.
- settling: the last time the output of the last row of A is outside 0.1 %
  of its step around its final value (the flat window's mean); an output
  still moving by more than the band in the flat window is not settled: the
  window (4000 ns, a miss), with `settle_residual_pct`.
- Monte Carlo samples run A, Z and R with 8 fixed rows at reltol 1e-4 (the
  offset, the current and the ripple amplitudes hold to well under their
  spread; the same samples at 1e-6 moved the differential PSRR by 0.05 to
  0.3 dB); their gain error is the alternating history's. `offset_mv` = the
  last row of Z referred by the sample's `gain_alt`; `offset_draw_ppm`
  compares the first reset's mean supply current of Z and A (the driver
  refuses a sample past 10 ppm), so an offset is never divided by the gain
  of another draw.

The bench's measurement code is checked on a synthetic OTA of known gain,
time constant, current and reset residue (`tests/cases/ota_synth.spice`,
with ideal stand-ins for the switch and the MIM cap,
`tests/cases/ota_synth_cells.spice`: a point in 1 s instead of 19;
`tests/bench.test`): settling within 1 % of tau ln 1000, the gain, the
current, an inverted stage (200 % gain error), settling 1 % over and under
its limit, a waveform that never settles; a stage whose reset leaves the
fraction e of the previous row, y(k) = g in(k) + e y(k-1), read as g/(1+e)
alternating and g/(1-e) steady (g = 4, e = 0.05: 3.80952 and 4.21053 against
3.809524 and 4.210526), the worse gating; rows that still differ by 1.01x
the 0.01 % at the row limit read not converged and 100 %, 0.99x converge; the
real OTA's gains against a run of twice the rows within 0.01 % at tt 27 C
1.5 V (+4e-5, -3e-5) and sf -40 C 1.35 V (-2e-5, 0).

## The other benches

Each is one file under `bench/`, in the fixed sections, swept by the driver
at the 45 points (schematic) and at the quick set (extracted); its header
says what it measures and how. The amplify phase "held" is phi2 on, phi1
and phi1e off, with 1e15 H inductors giving the floating nodes (virtual
grounds, outputs, CMFB node) their reset DC level (a short at DC, open
above 1 Hz): the way to run `.ac` and `.noise` on an SC stage.

| bench | measures | independent check (tests/) |
|---|---|---|
| `loopgain` | loop gain of the closed CDS loop, held amplify phase, by Middlebrook's double injection in Tian's form at the two OTA outputs (a 0 V series source and a current source each, no loop broken): DC gain (10 Hz), UGF, phase and gain margin of the differential loop and of the CMFB loop | a three-pole gm-C stand-in for the OTA in the real bench (`cases/loopgain_gmc.spice`) against the hand answer from its elements and the measured MIM caps: within 0.1 dB and 1 deg (45.04 against 45.08 deg); probe polarity flipped gives the same; the real OTA against its open-loop `.ac` times 1/5 |
| `noise` | the stage as it runs: the gain of run A of sc_gain (`gain_noise`) and a no-step periodic run whose last row gives the levels of gn, gp, outp, outn and vcmfb at the opening of phi1e and at the read instant; `.noise` of the reset phase (a charge probe: the charge frozen on gn/gp) and of the amplify phase, each held at its instant's periodic levels by 1e15 H inductors; the OTA's part of both combined coherently through the CDS delay (4.32 us), the rest in power; referred by the periodic gain: `noise_in_uvrms` and its parts; the held .ac of the supply ripple at the same levels with quiet clocks (`psrr_held_*`, a diagnostic) | `noise_rows`: a periodic transient of 120 rows with Gaussian sources (4kT g across each switch while it conducts, the OTA's white and 1/f input noise fitted to `.noise`), one sample a row: within 15 % of the row at tt 27 C 1.5 V and sf -40 C 1.35 V; its DC transfer from the OTA input against the bench's (30 %); `noise_tran`: vtrn sized from `trn_en_nv` against the amplify-phase `.noise` (10 %); kT/C against sqrt(2kT(Cs+Cf))/Cs; the held PSRR against a transient ripple (0.5 dB); Cs halved in a scratch copy |
| `cmfb` | a common-mode charge step (about 100 mV) into both outputs in the amplify phase of the last of 6 rows, up and down, against an unstepped copy: recovery to 1 % (stretch row), settled CM error | synthetic CM time constants read tau ln 100 within 2 %, each polarity its own, the worse taken; a slow one reads not recovered |
| `swing` | 10 amplitudes of a 10 kHz differential sine (0.2 .. 2.0 Vppd out), THD of harmonics 2..7 by DFT over a whole period: the largest amplitude at THD <= -60 dB (stretch row), THD at 1.2 Vppd | a known cubic: the -60 dB amplitude within 0.1 %, THD within 0.01 dB; second and third harmonics both counted; a linear stage reads -261 dB |
| `headroom` | `.op` of the held amplify phase: `|VDS| - |VDSAT|` of every MOSFET of the OTA (`show` with `set altshow`; the device list comes from the run, not from a typed list); `tcl/headroom.tcl` (`make headroom`) prints the worst device per point and fails under 50 mV -> `runs/headroom/headroom.csv` | the worst nfet and pfet against `print @m...[vds]`, `[vdsat]` and the node voltages within 0.1 mV (a pfet's vds reads -(vd - vs)); the gate at worst +-1 mV; XM1 at a quarter width |
| `startup` | supply ramps 0 -> VDD in 100 ns, 10 us and 1 ms (reference, references and clock levels with it), reset held 1 us, then the first CDS row: its gain error (held against the gain-error row, worst of the three), the supply current at the end of the first reset | first-row gain against `.ac` where the reset leaves no residue (0.3 %); current against `.op` at 45 points (1 %); a reference with no start-up path reads 0 uA and about 100 % gain error |

What the held phase does not see: its DC levels are the reset's, ideal
(outputs at vco, virtual grounds at vic, the CMFB node at the reference),
so `loopgain` is a small-signal figure around the state the reset should
reach. Where the periodic state is off it (at 1.35 V and cold the output
reset switch barely conducts: sc_gain, startup and cmfb see the output
common mode drift by tens of mV), a held-phase figure looks healthier than
the column: fs -40 C 1.35 V reads a 868 kHz loop UGF while its periodic
gain error is 42 %. The inductors carry the difference (about 80 nA per
output at tt). So the rows are measured as the stage runs: gain error,
settling, current, offset and PSRR by `sc_gain` (above), the noise by
`noise` linearised at the periodic state (below); the held .ac of the
supply ripple stays only as a diagnostic figure.

Transient noise: the noise benches carry a source `vtrn` in series with
the OTA's `inp` pin: `noise_tran` sized from `trn_en_nv`, `noise_rows` with
the OTA's white and 1/f input noise and each switch's thermal noise. The
sweep's transient benches carry none: settling to 0.1 % of a 0.6 V step is
a 0.6 mV band, under the column's output noise of about 1.2 mVrms, so a
noisy settling figure would measure the noise the noise row already holds.
(A 0 V source there is not free: removing it moved the tt gain by 1.6e-5 of
itself, the transient's own numerical noise at reltol 1e-4.) The sources
are `trrandom` (Gaussian) or piecewise-linear sources built in `.control`
from Gaussian draws after `setseed` (`noise_rows`: a 50 ns grid, 2 ns in
the 100 ns before each opening), never `trnoise`: ngspice 45 seeds
`trnoise` from the process id, whatever `setseed` says (two runs with
`setseed 5` gave different values here); `trrandom` follows `setseed`.
One-sided density of both: 2 sigma^2 dt (measured).

ngspice traps met here: `>` and `>=` inside `let` are output redirection
(use `gt`, `ge`); `meas avg`, `max` and `min` use the simulator's own time
points only, a window off by up to a step at each end (`integ` over the
window divided by its length is exact); `meas` over a window past the end of the run returns 0
with no error; `meas avg` fails when no time point lies in its window; a
`pulse` with pw = 0 sets no breakpoints; the default gmin of 1e-12 S across
every junction gives the floating nodes of the held phase a DC path of about
1e11 ohm (the loop-gain bench sets gmin = 1e-15: 2.1 dB of CM loop gain at
10 Hz); in a transient the 1e15 H inductors need `.option klu` or smaller
inductors.

## Sweeps, Monte Carlo and the check

Corner sets live in `spec/spec.tcl`: `full` = the specification's 45 points (tt ss
ff sf fs x -40/27/125 C x 1.35/1.5/1.65 V), `quick` = tt 27 C 1.5 V, ss -40 C
1.35 V, sf -40 C 1.35 V, fs 125 C 1.65 V, `mc` = the same four points (the
offset is worst at ss -40 C 1.35 V, the current's mean + 3 sigma at fs 125 C
1.65 V, the differential PSRR at tt 27 C 1.5 V). A plan of `spec/spec.tcl`
names a bench, a view and a corner set (and a sample count for Monte Carlo);
its figures live in `runs/<plan>/figures.csv`: `sc_gain`, `loopgain`,
`noise`, `cmfb`, `swing`, `startup` (schematic, 45 points), `pex_<bench>`
(extracted, quick set), `mc_sc_gain` (Monte Carlo at the mc set). A plan
may name a `ci` corner set: the short form CI runs (the specification: "the
short form of every bench ... at tt and at least two extreme corners"). The
running-state benches `sc_gain` and `noise` (30 to 45 s of ngspice a point:
four periodic runs of 8 to 24 rows at reltol 1e-6) run the quick set there,
which holds the worst point of every row they measure; so do `loopgain`,
`cmfb` and `swing` (no binding row of theirs), while `startup` (a gain-error
row at every point) runs the 45. The extracted sc_gain and noise (3 to 6
and 2 minutes of ngspice a point on the RC netlist) run tt 27 C 1.5 V
(`pex_ci`; the quick set in `make pex` and `make signoff`), the
Monte Carlo plan two of its four points (`mc_ci`: tt 27 C 1.5 V and fs
125 C 1.65 V, where the differential PSRR and the current are worst under
mismatch; the offset misses at both; a sample costs about 8 s). `bench::plans ... -form ci`, `tcl/check.tcl -form ci`,
`tcl/report.tcl RUNS -form ci` (tests/signoff.test); in that form a listed
miss whose named point the form does not measure is held only to missing. `tcl/bench.tcl -plans` puts the ngspice of every plan
it is given into one pool, as many at once as `nproc` says: one ngspice per
bench and model corner (one model load; the control section loops over the
corner's points), in a run folder of its own with `set num_threads=1` in its
`.spiceinit` (ngspice ignores `OMP_NUM_THREADS` and its own 2 threads spin
against each other). Monte Carlo uses the `_mm` model sections; sample N is
`setseed N; reset` (seeds from 1), each corner's seeds split over up to
`nproc` ngspice (one per corner per worker); the same seed gives the same
figures byte for byte, alone or in the loop (`tests/signoff.test`).

    make sweep             # every bench, schematic, 45 points  (plans @sch)
    make pex               # extraction, then every bench on it, quick set (@pex)
    make mc                # 500 samples (MC_N=40 in CI), offset, current and PSRR (@mc)
    make check             # hold every plan's figures against the table (FIGURES=... for others)

`figures.csv`: header `view,bench,corner,temp_c,vdd_v,seed,` then one column
per row the bench measures, named as the row (`supply_current_ua`, ...), in
the row's unit, then the figures declared in `spec/spec.tcl` with `figure`
(`offset_mv`, `gain_alt`, `lg_dm_pm_deg`, ...). A bench owes every row that names
it and every figure declared for it (`when each`: every point; `when mc`:
Monte Carlo samples only; `when nominal`: nominal points only); the driver
refuses a run that leaves one out.
Its checks of each point live in one place (`bench::point_check`): the point
reported at the planned temperature, supply and seed; every figure a number;
the supply the deck really applied within 1 mV of the one asked; every
figure owed; a Monte Carlo offset run on its gain run's draw. Each is shown
to refuse one point alone, just past its limit (`tests/bench.test`).

The check (`tcl/check.tcl`, rules in `tcl/spec.tcl`):
- coverage: the files together hold every plan of `spec/spec.tcl` (each
  bench's view at its corner set; Monte Carlo seeds 1..M with M >= 40); a
  view missing, a point missing or twice, a seed gap, a point outside the
  plans, a figure the bench owes, a cell that is not a number (NaN and Inf
  included): each fails;
- worst case per row: the max of a max row, the min of a min row, over every
  nominal point and every Monte Carlo sample; the current row also on mean +
  3 sigma per Monte Carlo point, the offset row on the sigma (n - 1) per
  Monte Carlo point; printed with its point;
- a binding miss not in `spec/unmet.tcl` fails; a listed row now met fails
  (stale list); a listed row whose named point does not miss, or whose named
  worst is off the measured worst by more than 25 % (20 log10 1.25 = 1.94 dB
  for a dB row), fails (out of date). Stretch rows gate nothing. Every
  limit is the specification's figure and never moves:
  `tests/spec_history.test` holds every committed version of `spec/spec.tcl`
  against it.

Independent figures (`tests/signoff.test`, at the points of the sweep):
supply current against an `.op` of the same deck (within 3 %), both gains
against `.ac` of the amplify phase where the two histories agree (the reset
leaves no residue; within 0.3 %), the .ac gain near Cs/Cf at every point,
the alternating gain never over it and the steady one never under it.

## Sign-off

`make signoff` removes the old report, then runs `sweep`, `drc`, `lvs`,
`pex` and `mc`, and `tcl/report.tcl`: DRC counts, LVS verdict, every row's
worst value and point on the schematic, extracted and under Monte Carlo, the
45-point table of every row (corner and temperature by supply, misses
marked), the loop gain per point, every extracted bench at the quick set,
Monte Carlo means and sigmas, the check and the unmet list, into
`runs/signoff.txt`. Its last line is `signoff = pass` only when every check
passes and nothing stands in the way of the release; else
`signoff = not released: N rows unmet, M items unbuilt` (exit 2), or
`signoff = FAIL (...)` (exit 1) when a step or check failed. A step that
fails stops the run and leaves no report. The report also says DRC FAIL on
either deck's count alone (`tests/report.test`); the LVS verdict
(`signoff/lvs_verdict.tcl`) fails on each of its terms alone: the final
result, property errors, bad nets, bad elements, property mismatches, the
device count of one type, the net count, the pin sets or an unmatched row of
the pin table (`tests/lvs.test`, each term planted alone in a real netgen
report of a clean match, and real netlist edits).

## The unmet list and the release

`make unmet` (CI prints it first) is the ONE unmet list:

- every binding row that misses (`spec/unmet.tcl`), with its worst value and
  point; `make check` holds it against the figures (a miss not listed fails,
  a listed row now met fails, a listed worst 25 % off fails);
- every deliverable of the specification's "Every deliverable, by name" not
  yet built and proved, with its release, the specification's words and
  what is missing (`spec/deliverables.tcl`). A built id names the files
  that are it and the tests that prove it; `make unmet` (and
  `tests/unmet.test`) fails when an id of the specification is missing from
  the map or the map names one it lacks, when a release differs, when a
  built id's file is missing or its test is not in the suite, and when an id
  listed as not built has everything it waits for (stale). Sign-off steps
  count only for the whole column, a fault only as the specification words
  it: today the layout, DRC, LVS and PEX of the OTA alone do not count;
- the release verdict: `not released: N rows unmet, M items unbuilt`, N the
  listed rows not out of reach, M the unbuilt items of this release (`release
  1` in `spec/deliverables.tcl`; the next release's items are listed, and
  wait for it).

A row may stand at a release only out of reach: its best figure (`-worst`),
the analysis that explains it (`-analysis`) and at least three recorded
design attempts (`-attempts {{changed TEXT reached FIGURE} ...}`: what was
changed, the figure it reached). Two attempts keep it in the way
(`tests/unmet.test`).

`make faults` (and `make test`) plants faults in scratch copies: a met2
spacing cut in the layout script (both DRC decks), the net gpa opened in the
layout (LVS), the reference diode XMB0 at a quarter width (LVS, and the
current row at tt 27 C 1.5 V). `tests/drc.test` shows each DRC deck gates
alone (a missing nwell tap only Magic sees; either deck's count alone fails
the step).

## Speed

`make bench-speed` (a benchmark, not a test) times the 45-point CDS sweep
with one ngspice per model corner against one per point on the same cores,
and checks that both give the same figures file byte for byte; then every
plan alone on the same cores. Measured with the 4-row bench of before (a
point of the running bench costs 30 to 45 s of ngspice, so the per-point
split costs it little more: run it on 8 cores):

| cores | per corner (5 ngspice) | per point (45 ngspice) | ratio |
|---|---|---|---|
| 8 | 15.0 s | 29.3 s | 1.95 |
| 2 (`taskset -c 2,3`) | 36.1 s | 106.9 s | 2.96 |

The running-state benches measure the stage as it runs, and pay for it: a
nominal point of `sc_gain` is four periodic transients of 8 to 24 rows at
reltol 1e-6 (30 to 45 s of ngspice), of `noise` two transients and the
held analyses (about 16 s), a Monte Carlo sample of `sc_gain` three
transients of 8 rows at reltol 1e-4 (about 8 s), and the extracted OTA
(RC) makes a point 5 times dearer. Seconds of ngspice per plan (the sum of
its ngspice run times, which `bench::plans` and `tests/signoff.test` print),
on a shared 8-core host:

| plan | full form (`make sweep`, `make mc`, `make pex`) | short form (CI) |
|---|---|---|
| sc_gain | 1320 s (45 points) | 136 s (4) |
| noise | 1102 s (45) | 81 s (4) |
| mc_sc_gain | 1639 s (160 samples: 40 x 4 points) | 690 s (80: 40 x 2) |
| pex_sc_gain | 1030 s (4) | about 200 s (1) |
| pex_noise | 448 s (4) | about 110 s (1) |
| loopgain, cmfb, swing | 45 points: 15, 62, 47 s of wall time on 2 cores | 24, 37, 31 s (4) |
| startup | 45 points: 38 s of wall time on 2 cores | 80 s (45) |

`tests/all.tcl` runs as many test files at once as `nproc` (the longest
first): a file that runs one ngspice at a time leaves the other core to the
next file.

Whole runs on a clean clone, `.ci/run` on 2 cores (`taskset -c 0,1`),
236 tests: 45 min 8 s (87 min of CPU), green; with signoff.test started
first (`taskset -c 2,3`, the same tree) 44 min 39 s (86 min of CPU): the
run is bound by its CPU, 86 min on 2 cores. Each file's wall time in the
first run, two at once: signoff.test 2093 s (started only after hand.test
there), psrr.test 684 s, devices.test 552 s, hand.test 513 s,
noise.test 448 s, bench.test 344 s, headroom.test 138 s, cmfb.test 130 s,
loopgain.test 116 s, drc.test 101 s, startup.test 94 s, swing.test 93 s,
the rest under 90 s. Inside signoff.test, seconds of ngspice (two at once,
so about twice their CPU): mc_sc_gain 1571, pex_sc_gain 518, sc_gain 353,
pex_noise 287, startup 221, pex_cmfb 203, pex_swing 115, noise 111, the
others under 100. The 40 minutes CI is meant to take on 2 cores are not yet
met: the Monte Carlo of the running stage (three periodic runs per sample)
is the largest part; the next cuts are the Monte Carlo rows (8 rows are
needed for the PSRR fit to hold 0.5 dB, 6 moved sf -40 C 1.35 V samples
by 1.2 dB) and the test files' own runs of the running bench (psrr.test,
hand.test's 40 offset samples). Before the running-state benches the same
suite took 27 min on the CI host (1642 s).

## Hand analysis (milestone 1)## Hand analysis (milestone 1)

`make devices` characterises the kit's devices into `hand/device_table.tcl`
(committed; regenerating gives the same file byte for byte): the lvt nfet
and pfet at the lengths the column uses, the native nfet_03v3_nvt, and the
standard-VT nfet_01v8/pfet_01v8 of the switches, each a 4 um finger at
|VDS| = 0.6 V, at the 5 corners x 3 temperatures, one ngspice per corner.
Per device and point: VT, slope factor n, the specific current per square,
and on an inversion-coefficient grid VGS, gm/Id, BSIM's VDSAT and the Early
voltage; the VT shift with VSB (body effect) and with the finger width; and
the Pelgrom coefficients (avt, abeta) from 400 Monte Carlo devices. The
table's header holds the definitions and what the models do that EKV does
not (gm/Id shape, width effect, the native device's bins, sf/fs).

`make hand` (`hand/hand.tcl`, no simulation inside) reads that table, the
sizes of `cells/ota.spice` and the values of the benches, and prints:

- the column as built at all 45 points: currents, every device's VDS -
  VDSAT (a stack short of room puts a device in triode), the input
  common-mode window, loop gain and UGF, settling, the reset switch's
  residue and the gain error, noise (white; amplify phase and the reset
  sample), offset (Pelgrom with the reset's gain), a PSRR path;
- per figure, the hand value at its worst point (among the points where the
  hand model holds: every device saturated) against the sweep's at the same
  point, their ratio and the model error the analysis states for it
  (`hand::checks` in `hand/hand.tcl`, each with what the model leaves out);
  outside it, `make hand` exits 1;
- the column on paper: the sizing from the table's rows and the device
  table, every device at all 45 points, the windows, the peak class-A/B
  current against the differential input and the gates' level, every row
  at its worst point with its margin;
- and renders `docs/design.md` from `hand/design.md.in`: the decision and
  its numbers, each quoted by name from what the analysis prints.

`make hand` compares with the full sweep (`make sweep`, `make mc`, `make
headroom`) when its figures are there; else it runs only the points the
comparison reads, into `runs/hand_sweep`. `tests/hand.test` runs the analysis, runs
only the sweep points the comparison reads (the model corners of the hand's
worst points; the offset's Monte Carlo at 40 samples), holds every figure
to its stated model error, plants gate cases 1 % past and inside each
tolerance (ratio both ways, dB, mV), checks that `docs/design.md` is the
rendering, and plants a device-table error (the lvt pfet's VT 100 mV up)
that turns the proposal's headroom verdict at sf -40 C 1.35 V.
`tests/devices.test` regenerates the table's sf corner byte for byte and
holds the table against `.op` of other sizes. Each tolerance of the
comparison is quoted in section 6 of `docs/design.md`, so that a change of
one shows as a rendering that differs (`tests/hand.test`).

What misses today, where and why: `make unmet` (the list: rows and unbuilt items), `make check`,
and section 1 of `docs/design.md`.
