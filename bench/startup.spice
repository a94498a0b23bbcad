* startup: the CDS stage of bench/sc_gain.spice powered up from 0 V. At
* every point the supply ramps 0 -> VDD three times, one transient each:
* in 100 ns, 10 us and 1 ms (linear). The reference current, the bench's
* reference levels (vic, vco, pixel lines) and the clock drivers come up
* with the supply: their levels are the ramp's fraction of the full ones
* (the phase drivers are the supply times a 0/1 sequence). The sequencer
* holds reset (phi0 CMFB init, phi1e, phi1) during the ramp and thold after
* it, then runs the first CDS row as sc_gain does: phi1e and phi0 open
* tearly before phi1, non-overlap, phi2 amplify, the pixel lines step
* tsig after phi1 opens (CDS input +dvin), the final value is the mean over
* the flat window of tflat that ends twin after the step.
* Measures (every point):
*   startup_gerr_100ns_pct, startup_gerr_10us_pct, startup_gerr_1ms_pct:
*     |gain/4 - 1| of the FIRST row after each ramp; gain = (vod in the flat
*     window - vod at the end of the reset) / dvin. With no second row the
*     column offset does not drop out: it is in this gain; the nominal
*     circuit is matched, so its offset is tiny (a Monte Carlo sample,
*     seed N > 0, carries its offset times (1 + Cs/Cf) in it).
*   gain_error_pct: the worst of the three (the gain-error row).
*   startup_i_min_ua: the smallest of the three supply currents (reference
*     current included) averaged over the last 100 ns of the first reset,
*     before phi1e opens; a stuck bias reads near 0. The sources carry
*     their full levels as `dc` values: an `op` of this deck is the powered
*     circuit in reset (tests/startup.test holds one against the other).
*   vdd_applied_v: the supply at the end of the first reset.
* The ramps differ where the reset settles slowly: at 1.35 V the output
* common mode in reset drifts for tens of us (the mid-rail output reset TG
* barely conducts), so 1 us after a fast ramp the state is not yet the one
* the 1 ms ramp reaches; the row takes the worst.
* Cost: one model load per corner (about 4 s), then about 1.1 s of
* ngspice per point for its three transients; the 45 points take about
* 46 s on 2 cores. The slow ramp stays cheap: its max step is tramp/200,
* and a step grid (vgrid, below) keeps the steps of the CDS row near
* 10 ns; against a 10 ns max step everywhere (78 s for the quick set
* instead of 14 s) the figures moved by at most 0.06 (points of %).
*
* Run from a run folder that holds corner.inc, dut.inc and the column's
* cells (tg.inc, cmfb.inc, column.inc); tcl/bench.tcl writes them and
* rewrites the three `compose` set-point lines.

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ---------------- parameters ----------------
* supply and its ramp time; the control section alters both
.param vddv=1.5 tramp=10u
* reference levels as in bench/sc_gain.spice (full levels, reached at the
* end of the ramp)
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8 dvin=0.15
.param iref=0.25u cload=1p
* row timing of bench/sc_gain.spice; the first reset lasts tramp + thold
.param tedge=2n tno=20n tearly=20n tsig=0.3u twin=4u tflat=0.4u thold=1u
.param trst={tramp+thold}
.param tstep={trst+tsig}
* measurement windows: the supply current over the last 100 ns of the
* first reset (it opens at tro, phi1e and phi0), the flat window of the row
.param tro={trst-tearly}
.param ti0={tro-100n} ti1={tro-2n}
.param tw1={tstep+twin}
.param tw0={tw1-tflat}
.param tstop={tw1+20n}
* max step: 10 ns (as sc_gain) for the 100 ns ramp, tramp/200 for slower
* ones; tgrid: the step grid of the row (see vgrid)
.param tmax={max(10n, tramp/200)} tgrid=40n

* ---------------- sources ----------------
* supply: 0 -> vddv in tramp from t = 0 (an `op` takes the dc value)
vdd  vdd 0 dc {vddv} pwl(0 0 {tramp} {vddv})
vss  vss 0 0
* the reference current ramps with the supply
ib   vdd ibias dc {iref} pwl(0 0 {tramp} {iref})
* the ramp's fraction 0 -> 1: the reference levels follow it
vramp ramp 0 dc 1 pwl(0 0 {tramp} 1)
evic vic 0 ramp 0 {vic}
evco vco 0 ramp 0 {vco}
* pixel lines: reset level vpix (ramping), then at tstep the signal level
* vpix -/+ dvin/2: CDS input (reset - signal)a - (reset - signal)b = +dvin
epix vpx 0 ramp 0 {vpix}
vea  vina vpx dc 0 pwl(0 0 {tstep} 0 {tstep+tedge} {-dvin/2})
veb  vinb vpx dc 0 pwl(0 0 {tstep} 0 {tstep+tedge} {dvin/2})
* the sequence, 0/1: reset (s0 init, s1e early, s1) from t = 0 until the
* end of the first reset, then s2 amplify
vs0  s0  0 dc 1 pwl(0 1 {trst-tearly} 1 {trst-tearly+tedge} 0)
vs1e s1e 0 dc 1 pwl(0 1 {trst-tearly} 1 {trst-tearly+tedge} 0)
vs1  s1  0 dc 1 pwl(0 1 {trst} 1 {trst+tedge} 0)
vs2  s2  0 dc 0 pwl(0 0 {trst+tedge+tno} 0 {trst+2*tedge+tno} 1)
* clock drivers run from the supply: high level = v(vdd)
bp0   phi0   0 v = v(vdd) * v(s0)
bp0b  phi0b  0 v = v(vdd) * (1 - v(s0))
bp1e  phi1e  0 v = v(vdd) * v(s1e)
bp1eb phi1eb 0 v = v(vdd) * (1 - v(s1e))
bp1   phi1   0 v = v(vdd) * v(s1)
bp1b  phi1b  0 v = v(vdd) * (1 - v(s1))
bp2   phi2   0 v = v(vdd) * v(s2)
bp2b  phi2b  0 v = v(vdd) * (1 - v(s2))

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc)
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd) i(vdd)
* step grid of the row, loads nothing: a pulse whose corners, every tgrid
* from the last 100 ns of the reset on, are breakpoints. After each one
* ngspice restarts at tgrid/10 and doubles: steps of at most ~tgrid/2 in
* the row, however long the steps of the slow ramp were before it (and
* meas avg finds points inside its windows)
vgrid grid 0 pulse(0 1 {ti0} {tgrid} {tgrid} {tgrid} {3*tgrid})
rgrid grid 0 1meg
* timing handed to the control section (re-evaluated by each reset)
.csparam ti0={ti0} ti1={ti1} tw0={tw0} tw1={tw1} tstop={tstop} tmax={tmax}
.csparam dvin={dvin}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
* the three ramps, one transient each per point (the figures below name
* them in this order)
compose tramps values 100n 10u 1m
let nramp = length(tramps)
let npt = length(temps_c)
let k = 0
while k < npt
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
  * per ramp: gain error of the first row, current at the end of the reset
  * sentinels (-1; current -1e9): a meas that fails leaves its entry so,
  * and the figure prints as `failed` (the driver refuses it)
  let gerrs = vector(nramp) * 0 - 1
  let irsts = vector(nramp) * 0 - 1e9
  let vapps = vector(nramp) * 0 - 1
  let j = 0
  while j < nramp
    setplot const
    let tr_now = tramps[j]
    set trnow = "$&tr_now"
    alterparam vddv = $vnow
    alterparam tramp = $trnow
    * reset redraws the mismatch of every instance: seed first (the same
    * sample in all three ramps)
    if s_now > 0
      setseed $snow
    end
    reset
    * after reset: reset puts the temperature back to the deck's
    option temp = $tnow
    tran $&tmax $&tstop
    let vod = v(outp) - v(outn)
    * supply current at the end of the first reset, reference included
    meas tran ivdd_rst avg i(vdd) from=$&ti0 to=$&ti1
    meas tran vdd_rst find v(vdd) at=$&ti1
    * the output at the end of the reset and in the flat window
    meas tran vod_rst find vod at=$&ti1
    meas tran vod_fin avg vod from=$&tw0 to=$&tw1
    let gain_row = (vod_fin - vod_rst) / dvin
    let gerr_row = abs(gain_row / 4 - 1) * 100
    let irst_row = -ivdd_rst * 1e6
    * keep them in the const plot: each tran opens a new plot
    unset g_keep i_keep v_keep
    set g_keep = "$&gerr_row"
    set i_keep = "$&irst_row"
    set v_keep = "$&vdd_rst"
    * meas gives 0, not an error, on a window outside the run
    let t_end = vecmax(time)
    let win_ok = (t_end ge tw1) and (tw0 lt tw1) and (ti0 lt ti1) and (ti1 lt tw0)
    set ok_keep = "$&win_ok"
    setplot const
    if $ok_keep
      let gerrs[j] = $g_keep
      let irsts[j] = $i_keep
      let vapps[j] = $v_keep
    end
    let j = j + 1
  end
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  * the worst ramp of each figure; the figure names follow tramps' order
  set fig_v = ( vdd_applied_v gain_error_pct startup_gerr_100ns_pct startup_gerr_10us_pct startup_gerr_1ms_pct startup_i_min_ua )
  let fig_x = vector(6)
  let fig_x[0] = vecmin(vapps)
  let fig_x[1] = vecmax(gerrs)
  let fig_x[2] = gerrs[0]
  let fig_x[3] = gerrs[1]
  let fig_x[4] = gerrs[2]
  let fig_x[5] = vecmin(irsts)
  * a figure built on a failed meas: never a number
  let fig_ok = vector(6) * 0 + 1
  let fig_ok[0] = vecmin(vapps) ge 0
  let fig_ok[1] = vecmin(gerrs) ge 0
  let fig_ok[2] = gerrs[0] ge 0
  let fig_ok[3] = gerrs[1] ge 0
  let fig_ok[4] = gerrs[2] ge 0
  let fig_ok[5] = vecmin(irsts) gt -1e8
  let m = 0
  foreach name $fig_v
    let x = fig_x[m]
    if fig_ok[m]
      echo "$name = $&x"
    else
      echo "$name = failed"
    end
    let m = m + 1
  end
  echo "end point"
  let k = k + 1
end
quit
.endc
.end
