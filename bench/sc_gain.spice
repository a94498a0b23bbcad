* sc_gain: the column (cells/column.spice: the OTA in a closed-loop SC
* gain-of-4 CDS stage, Cs/Cf = 4, with SC common-mode feedback), 1 pF on
* each output, in periodic operation: ncyc reset/sample/amplify cycles (rows), the
* pixel step alternating in sign row to row; the last row is measured.
* Measures: supply_current_ua, gain_error_pct, settle_0p1pct_ns (every
* point); offset_mv (Monte Carlo samples only: a second run with no step)
* and offset_draw_ppm, the proof that both runs saw the same mismatch draw.
*
* Run from a run folder that holds corner.inc (model .lib line; the _mm
* sections for Monte Carlo), dut.inc (the OTA netlist: schematic or
* extracted) and tg.inc, cmfb.inc, column.inc (the column's other cells);
* tcl/bench.tcl writes them and rewrites the three `compose`
* set-point lines of the control section per corner (and per worker).

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ---------------- parameters ----------------
* supply; the control section alters it per set point
.param vddv=1.5
* OTA input common mode: the cross-coupled stage wants VDD minus about
* 50 mV at 1.35 V, -40 C (hand analysis, README "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
* pixel-side common mode and the differential CDS step (reset - signal);
* dvin0 is the step of the gain rows, dvin what the sources use now (the
* offset run sets it to 0)
.param vpix=0.8 dvin0=0.15 dvin=0.15
* row timing. Each row: phi1 reset for tres (phi1e opens tearly before
* phi1: bottom-plate sampling), tno non-overlap, phi2 amplify; the pixel
* line steps tsig after phi1 opens; the final value is read from a flat
* window of tflat that ends twin after the step. twin is at least 2x the
* settling limit (tests/bench.test holds it against spec/spec.tcl).
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u twin=4u tflat=0.4u
.param tcyc={tres+tsig+twin+0.1u}
* rows per run: ncyc with steps, ncyc_off without (offset run: as many
* rows, so that a residue of the offset itself reaches the same state)
.param ncyc=4 ncyc_off=4
.param iref=0.25u cload=1p

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: reset level vpix in phi1; in phi2 the signal level, which
* is vpix -/+ dvin/2 in even rows and vpix +/- dvin/2 in odd rows; the
* CDS input of a row is (reset - signal)a - (reset - signal)b = +dvin (even)
* or -dvin (odd). Two pulse trains of period 2 tcyc in series.
.param tstep0={tres+tsig}
.param tsw={tcyc-tsig-tres}
vea  vina vpa pulse(0 {-dvin/2} {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
voa  vpa  vpx pulse(0 {dvin/2}  {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
veb  vinb vpb pulse(0 {dvin/2}  {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
vob  vpb  vpx pulse(0 {-dvin/2} {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
vpix vpx 0 {vpix}
* phases, period tcyc: phi0 init (first reset only), phi1e early (opens
* first), phi1 reset, phi2 amplify; each with its complement for the TGs
.param tlo1={tcyc-tres-2*tedge}
.param tlo1e={tcyc-tres-2*tedge}
.param thi2={tcyc-tearly-2*tno-tres-3*tedge}
vp0   phi0   0 pwl(0 {vddv} {tres-tearly} {vddv} {tres-tearly+tedge} 0)
vp0b  phi0b  0 pwl(0 0 {tres-tearly} 0 {tres-tearly+tedge} {vddv})
vp1e  phi1e  0 pulse({vddv} 0 {tres-tearly} {tedge} {tedge} {tlo1e} {tcyc})
vp1eb phi1eb 0 pulse(0 {vddv} {tres-tearly} {tedge} {tedge} {tlo1e} {tcyc})
vp1   phi1   0 pulse({vddv} 0 {tres} {tedge} {tedge} {tlo1} {tcyc})
vp1b  phi1b  0 pulse(0 {vddv} {tres} {tedge} {tedge} {tlo1} {tcyc})
vp2   phi2   0 pulse(0 {vddv} {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
vp2b  phi2b  0 pulse({vddv} 0 {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc)
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vina) v(vinb) v(vdd) i(vdd)
* timing handed to the control section (one place for each figure)
.csparam tcyc={tcyc} tres={tres} tearly={tearly} tsig={tsig} twin={twin} tflat={tflat}
.csparam ncyc={ncyc} ncyc_off={ncyc_off} dvin0={dvin0}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
* the last row and the one before it, the flat window of each
let t_row = (ncyc - 1) * tcyc
let t_step = t_row + tres + tsig
let t_win1 = t_step + twin
let t_win0 = t_win1 - tflat
let t_prev1 = t_win1 - tcyc
let t_prev0 = t_win0 - tcyc
let t_stop = ncyc * tcyc
let t_offrow = (ncyc_off - 1) * tcyc
let t_off1 = t_offrow + tres + tsig + twin
let t_off0 = t_off1 - tflat
let t_offstop = ncyc_off * tcyc
* the first reset up to the opening of phi1e and phi0: no pixel step yet,
* so the circuit and its stimulus are the same in the gain and offset runs
let t_draw = tres - tearly
* the CDS input of the last row: +dvin0 in even rows, -dvin0 in odd ones
let sgn_last = 1 - 2 * ((ncyc - 1) - 2 * floor((ncyc - 1) / 2))
let k = 0
while k < npt
  * set points live in the const plot; each tran opens a new plot
  setplot const
  * a one-value compose makes a scalar, which cannot be indexed
  if npt = 1
    let t_now = temps_c
    let v_now = vdds_v
    let s_now = seeds
  else
    let t_now = temps_c[k]
    let v_now = vdds_v[k]
    let s_now = seeds[k]
  end
  set tnow = "$&t_now"
  set vnow = "$&v_now"
  set snow = "$&s_now"
  alterparam vddv = $vnow
  alterparam dvin = $&dvin0
  * reset redraws the mismatch of every instance: seed first
  if s_now > 0
    setseed $snow
  end
  reset
  * after reset: reset puts the temperature back to the deck's
  option temp = $tnow
  * 10 ns print step (also the largest time step): settling moved by 1 ns
  * of 1707 ns and the gain by 4e-5 against 2 ns, at 45 % of the run time
  tran 10n $&t_stop
  * the gain run's plot: the offset run reads its first reset current
  set plot_gain = $curplot
  let vod = v(outp) - v(outn)
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  * the supply really applied, read back for the driver
  meas tran vdd_applied_v find v(vdd) at=$&t_win0
  * supply current: mean over the last row, reference current included
  meas tran ivdd_avg avg i(vdd) from=$&t_row to=$&t_stop
  let supply_current_ua = -ivdd_avg * 1e6
  * final values: mean over the flat window of the last row and of the one
  * before it; the flat window is flat when the output moves by less than
  * the 0.1 % band in it
  meas tran vod_fin avg vod from=$&t_win0 to=$&t_win1
  meas tran vod_max max vod from=$&t_win0 to=$&t_win1
  meas tran vod_min min vod from=$&t_win0 to=$&t_win1
  meas tran vod_prev avg vod from=$&t_prev0 to=$&t_prev1
  * the output just before the step (reset level of the last row)
  let t_pre = t_step - 5n
  meas tran vod_pre find vod at=$&t_pre
  * gain: difference of the last two rows over the difference of their
  * CDS inputs (+-dvin0): the column offset drops out, a residue of the
  * previous row does not
  let gain = (vod_fin - vod_prev) / (2 * sgn_last * dvin0)
  let gain_error_pct = abs(gain / 4 - 1) * 100
  * settling: the last time the output is outside +-0.1 % of its step
  * around the final value, counted from the step of the last row
  let band = abs(vod_fin - vod_pre) * 1e-3
  let err = abs(vod - vod_fin)
  let settle_residual_pct = (vod_max - vod_min) / abs(vod_fin - vod_pre) * 100
  if vod_max - vod_min > band
    * still moving in the flat window: not settled; a miss, never a pass
    let settle_0p1pct_ns = twin * 1e9
    echo "settled = 0"
  else
    meas tran t_last when err = $&band cross=last from=$&t_step to=$&t_win1
    let settle_0p1pct_ns = (t_last - t_step) * 1e9
    echo "settled = 1"
  end
  echo "supply_current_ua = $&supply_current_ua"
  echo "gain = $&gain"
  echo "gain_error_pct = $&gain_error_pct"
  echo "settle_0p1pct_ns = $&settle_0p1pct_ns"
  echo "settle_residual_pct = $&settle_residual_pct"
  if s_now > 0
    * offset run: the same sample (same seed), no step in any row; the
    * output of the last row referred to the input by this sample's gain
    * the gain lives in the plot of the first run: keep it in a variable
    set gain_row = "$&gain"
    meas tran idraw_row avg i(vdd) from=0 to=$&t_draw
    alterparam dvin = 0
    setseed $snow
    reset
    option temp = $tnow
    tran 10n $&t_offstop
    let vod = v(outp) - v(outn)
    meas tran vod_off avg vod from=$&t_off0 to=$&t_off1
    let offset_mv = vod_off / $gain_row * 1e3
    echo "offset_mv = $&offset_mv"
    * the same draw in both runs: a quantity the draw fixes and the step
    * cannot reach, the mean supply current of the first reset, read in
    * both runs and compared at full precision (from the gain run's plot,
    * not a printed copy); a different draw moves it by about the
    * sample-to-sample spread, and the driver refuses it (tcl/bench.tcl)
    meas tran idraw_off avg i(vdd) from=0 to=$&t_draw
    let offset_draw_ppm = (idraw_off / {$plot_gain}.idraw_row - 1) * 1e6
    echo "offset_draw_ppm = $&offset_draw_ppm"
  end
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
