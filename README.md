# eddy-readout

A Tcl verification kit for low-supply image-sensor column readout on SKY130
(sky130A), proved on our own column: a fully differential class-A/B OTA with
the cross-coupled input stage of Castello & Gray (docs/refs/000_*.txt,
section 3.1), used as a CDS gain stage (Cs/Cf = 4) for an imager on a
1.35-1.65 V rail at -40..125 C. The product and its table are in
`../shared/BRIEF.md`; the tool notes in `../shared/FLOW.md`.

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
| `bench/sc_gain.spice` | the CDS stage in periodic operation: supply current, gain error, settling, and (Monte Carlo) the column offset |
| `bench/sc_gain_ac.spice` | the amplify phase by `.ac`: the independent check of the gain |
| `layout/ota.tcl` | Magic Tcl layout of the OTA (kit device generators, tap rings, ports) |
| `spec/spec.tcl` | the specification table, figures, corner sets and plans; each figure typed once |
| `spec/unmet.tcl` | the ONE list of binding rows not yet met, with worst value and point; CI prints it |
| `tcl/` | `kit` (nokit check), `bench` (sweep driver), `check`, `report`, `faults`, `bench_speed` |
| `signoff/` | `layout`, `drc` (Magic + KLayout), `lvs` (Magic + netgen), `pex` (Magic RC) |
| `tests/` | tcltest files, `cases/` (written here), `fixtures/` (tool output) |
| `docs/refs/` | unchanged copy of `../shared/refs`, made by `make refs` |

## The CDS bench: periodic operation

`bench/sc_gain.spice` runs `ncyc` = 4 rows of reset (phi1, 1 us; phi1e
opens 20 ns earlier: bottom-plate sampling), non-overlap, amplify (phi2);
the pixel line steps 0.3 us into phi2 and the CDS input alternates in sign
row to row (+dvin, -dvin, ...), so whatever the reset leaves of a row shows
in the next. The last row is measured:

- the final value is the mean over a flat window of 0.4 us that ends
  `twin` = 4 us after the step (2x the settling limit; `tests/bench.test`
  holds it against the table);
- gain = (output of the last row - output of the row before) / (their CDS
  inputs, 2 dvin): the column offset drops out, a residue of the previous
  row does not; gain error = |gain/4 - 1|, signed gain;
- settling: the last time the output is outside 0.1 % of its step around
  the final value, counted from the step of the last row. An output that
  still moves by more than the band in the flat window is not settled: its
  figure is the window (4000 ns, a miss) and `settle_residual_pct` says how
  far it still moves; `make check` prints it;
- supply current: mean of the supply over the last row, the reference
  current included;
- Monte Carlo samples run a second transient of the same sample (same seed)
  with no step in any of its 4 rows: `offset_mv` = the last row's output
  referred to the input by the sample's gain; the offset row gates on its
  sigma. Where the reset leaves much of a row (ss -40 C 1.35 V) 4 rows are
  not yet the periodic state (8 rows moved single samples by up to half);
  at tt 27 C 1.5 V they are within 8 % of it.

The bench's measurement code is checked on a synthetic OTA of known gain,
time constant and current (`tests/cases/ota_synth.spice`, `tests/bench.test`):
settling within 1 % of tau ln 1000, the gain, the current, an inverted stage
(200 % gain error), settling 1 % over and under its limit, a waveform that
never settles.

## Sweeps, Monte Carlo and the check

Corner sets live in `spec/spec.tcl`: `full` = the brief's 45 points (tt ss
ff sf fs x -40/27/125 C x 1.35/1.5/1.65 V), `quick` = tt 27 C 1.5 V, ss -40 C
1.35 V, sf -40 C 1.35 V, fs 125 C 1.65 V, `mc` = tt 27 C 1.5 V, ss -40 C
1.35 V, fs 125 C 1.65 V. `tcl/bench.tcl` runs one ngspice per model corner
(one model load; the control section loops over the corner's points), in a
run folder of its own with `set num_threads=1` in its `.spiceinit` (ngspice
ignores `OMP_NUM_THREADS` and its own 2 threads spin against each other), as
many at once as `nproc` says. Monte Carlo uses the `_mm` model sections;
sample N is `setseed N; reset` (seeds from 1), each corner's seeds split
over up to `nproc` ngspice (one per corner per worker); the same seed gives
the same figures byte for byte, alone or in the loop (`tests/signoff.test`).

    make sweep             # schematic, 45 points   -> runs/sweep/figures.csv
    make pex               # extracted, quick set   -> runs/pex_sweep/figures.csv
    make mc                # 500 samples (MC_N=40 in CI) -> runs/mc/figures.csv
    make check             # hold them against the table (FIGURES=... for others)

`figures.csv`: header `view,bench,corner,temp_c,vdd_v,seed,` then one column
per row the bench measures, named as the row (`supply_current_ua`, ...), in
the row's unit, then the figures declared in `spec/spec.tcl` with `figure`
(`offset_mv`, `gain`, `settled`, `settle_residual_pct`, `vdd_applied_v`).

The check (`tcl/check.tcl`, rules in `tcl/spec.tcl`):
- coverage: the files together hold every plan of `spec/spec.tcl` (`sweep`:
  sch at `full`; `pex`: pex at `quick`; `mc`: sch at `mc`, seeds 1..M with
  M >= 40); a view missing, a point missing or twice, a seed gap, a point
  outside the plans, a figure the bench owes, a cell that is not a number
  (NaN and Inf included): each fails;
- worst case per row: the max of a max row, the min of a min row, over every
  nominal point and every Monte Carlo sample; the current row also on mean +
  3 sigma per Monte Carlo point, the offset row on the sigma (n - 1) per
  Monte Carlo point; printed with its point;
- a binding miss not in `spec/unmet.tcl` fails; a listed row now met fails
  (stale list); a listed row whose named point does not miss, or whose named
  worst is off the measured worst by more than 25 %, fails (out of date). A limit
  moves once, with a written reason, by a factor of 2 at most (6 dB, 10 deg);
  the brief's figure is printed beside it. Stretch rows gate nothing.

Independent figures (`tests/signoff.test`): supply current against an `.op`
of the same deck at all 45 points (within 3 %), gain against `.ac` of the
amplify phase where the reset leaves no residue (within 0.3 %), and the .ac
gain near Cs/Cf at every point.

## Sign-off

`make signoff` removes the old report, then runs `sweep`, `drc`, `lvs`,
`pex` and `mc`, and `tcl/report.tcl`: DRC counts, LVS verdict, every point
of both views beside the limits, Monte Carlo means and sigmas, the check and
the unmet list, into `runs/signoff.txt`. Its last line is `signoff = pass`
only when every check passes and the unmet list is empty; with rows listed it
is `signoff = not released: N rows unmet` (exit 2); a failed step or check is
`signoff = FAIL (...)` (exit 1). A step that fails stops the run and leaves
no report.

`make faults` (and `make test`) plants faults in scratch copies: a met2
spacing cut in the layout script (both DRC decks), the net gpa opened in the
layout (LVS), the reference diode XMB0 at a quarter width (LVS, and the
current row at the quick set). `tests/drc.test` shows each DRC deck gates
alone (a missing nwell tap only Magic sees; either deck's count alone fails
the step).

## Speed

`make bench-speed` (a benchmark, not a test) times the 45-point sweep with
one ngspice per model corner against one per point on the same cores, and
checks that both give the same figures file byte for byte. Measured here:

| cores | per corner (5 ngspice) | per point (45 ngspice) | ratio |
|---|---|---|---|
| 8 | 15.0 s | 29.3 s | 1.95 |
| 2 (`taskset -c 0,1`) | 25.1 s | 94.1 s | 3.75 |

A model load takes about 3 s and a point's periodic transient about 1 s:
one load per corner is what keeps the sweep short on 2 cores.

Whole runs on a clean clone: `.ci/run` (45-point sweep, quick set after
extraction, 40-sample Monte Carlo and every test) took 2 min 22 s on 8 cores
and 4 min 12 s on 2 (`taskset -c 0,1`); `make signoff` (500 samples) 5 min
27 s on 8 cores, the Monte Carlo most of it.

## Design notes (hand analysis of this first form)

- Input common mode. The cross-coupled stage stacks a pfet mirror diode,
  the input nfet, the pfet and an nfet mirror diode; the level shifter
  stacks an nfet follower, a pfet diode and a current sink. Both limits
  are set by the two pfet VSG (level-shifter diode and top mirror diode):
  VSG8 + VSGpd + 2 x 4 UT <= VDD. At ss and sf -40 C 1.35 V there is
  next to no window; the bench sets the OTA input CM at VDD - 50 mV.
- Level shifters run at a quarter of the path current (devices W/4): the
  pfet diode XM8 then sits at a higher current density, which keeps it
  saturated at ff 125 C where the lvt pfet threshold is near 0 V.
- The output reset switch is a 0.42/0.5 um transmission gate at mid-rail:
  at low VDD both halves are near threshold and it leaves part of the
  previous row on Cf. The periodic bench sees it as gain error; the `.ac`
  gain of the amplify phase stays near 4 at every point (`make check` and
  `tests/signoff.test` print both).
- Switches in the bench are L = 0.5 um: a 0.15 um switch leaks the
  virtual-ground charge at 125 C.
- What misses, where and why: `make unmet` (the list) and `make check`.
