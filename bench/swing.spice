* swing: differential output swing of the column (cells/column.spice; load,
* reference current and input common mode of bench/sc_gain.spice) at THD <= -60 dB, from a slow differential sine on the pixel lines.
* Measures: swing_vppd (row, stretch), swing_thd_1p2_db, swing_capped
* (every point).
*
* How: na segments in one transient, one per amplitude, smallest first.
* Each segment is a row of sc_gain's kind with a long amplify phase: reset
* (phi1e opens tearly before phi1; phi0 init in the first reset only),
* then phi2 held while the CDS input (reset - signal of line a minus line
* b) is x = A_j sin(2 pi fsin (t - ts)) from ts = tsig after the reset
* opens, for 1.5 periods: it starts and ends at 0, the level the reset
* sampled. The output amplitude grid is vppd_lo + j vppd_step (j = 0 ..
* na-1) at the nominal gain Cs/Cf = 4; the figures use the measured
* fundamental. The first segments are also the rows the SC CMFB needs to
* reach its periodic state (bench/cmfb.spice: 6 rows) before the amplitudes
* that matter (1.2 Vppd is segment 5).
* - THD of a segment: the differential output over its last whole period
*   (from half a period after the sine starts, less 2 grid steps so that no
*   grid point is interpolated across the sine's end: the loop has long
*   settled), on a
*   uniform grid of nlin points (linearize), harmonics 2 .. nharm by DFT
*   sums over that period, over the fundamental: 20 log10(sqrt(sum h_k^2) / h_1);
* - swing_vppd: the largest amplitude that meets -60 dB: from the top of
*   the grid down, the first segment that meets it; if the one above fails,
*   the crossing interpolated linearly in THD (dB) against 20 log10 of the
*   amplitude (exact for a pure third harmonic, whose THD rises 40 dB a
*   decade). Every segment meets it: the top of the grid, a lower bound,
*   swing_capped = 1. None does: 0;
* - swing_thd_1p2_db: THD at 1.2 Vppd, interpolated the same way between
*   the two measured amplitudes around it.
* Frequency fsin = 10 kHz: 1/30 of the narrowest closed loop (a few 100
* kHz); at tt 27 C 1.5 V, 5 / 10 / 20 kHz read 1.678 / 1.658 / 1.649 Vppd
* and -79.0 / -78.2 / -78.1 dB at 1.2 Vppd: near the static curve. A
* segment's cost is set by the steps a period, not by the frequency.
* Floor: the maximum step is the grid step T / nlin, so in the window the
* simulator's steps sit on a uniform grid and linearize is a fixed 2-tap
* filter that makes no harmonic: an ideal linear stage
* (tests/cases/swing_synth.spice, syn_a3 = 0) reads about -260 dB. At tt
* 27 C 1.5 V the OTA reads -115.6 dB at 0.2 Vppd and the same figures
* within 0.05 dB and 0.1 % at nlin = 100 / 200 / 400 and at reltol 1e-5.
* A point takes about 2 s of ngspice (10 segments of 1.5 periods at 200
* steps a period); the 45-point set about 80 s on 2 cores.
*
* Run from a run folder that holds corner.inc (model .lib line), dut.inc
* (the OTA netlist) and the column's cells (tg.inc, cmfb.inc, column.inc);
* tcl/bench.tcl writes them and rewrites the three
* `compose` set-point lines of the control section per corner.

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
* OTA input common mode and output reference as in bench/sc_gain.spice
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p
* the sine: frequency, output amplitude grid (Vppd at gain gnom), the
* limit, the harmonics, the grid of the DFT (points a period)
.param fsin=10k gnom=4 vppd_lo=0.2 vppd_step=0.2 na=10
.param thd_lim=-60 vppd_ref=1.2 nharm=7 nlin=200
.param tper={1/fsin}
* segment timing: reset tres (phi1e opens tearly earlier), the sine starts
* tsig after the reset opens and runs 1.5 periods, phi2 falls tend later
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u tend=0.2u
.param tseg={tres+tsig+1.5*tper+tend}
.param tsin0={tres+tsig}

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* CDS input of segment j (j = floor(t / tseg)): peak A_j = output Vppd / (2 gnom)
.func sw_jseg(t) {floor(t / tseg)}
.func sw_tin(t) {t - sw_jseg(t) * tseg}
.func sw_amp(t) {(vppd_lo + sw_jseg(t) * vppd_step) / (2 * gnom)}
* (a product of conditions: ngspice 45 loses .func names inside ?: here)
.func xcds(t) {(sw_tin(t) > tsin0) * (sw_tin(t) < tsin0 + 1.5 * tper) * sw_amp(t) * sin(2 * pi * fsin * (sw_tin(t) - tsin0))}
* pixel lines: reset - signal of line a minus that of line b is x
bpxa vina 0 v = {vpix} - 0.5 * xcds(time)
bpxb vinb 0 v = {vpix} + 0.5 * xcds(time)
* phases, period tseg: phi0 init (first reset only), phi1e early, phi1
* reset, phi2 amplify, each with its complement
.param tlo1={tseg-tres-2*tedge}
.param thi2={tseg-tearly-2*tno-tres-3*tedge}
vp0   phi0   0 pwl(0 {vddv} {tres-tearly} {vddv} {tres-tearly+tedge} 0)
vp0b  phi0b  0 pwl(0 0 {tres-tearly} 0 {tres-tearly+tedge} {vddv})
vp1e  phi1e  0 pulse({vddv} 0 {tres-tearly} {tedge} {tedge} {tlo1} {tseg})
vp1eb phi1eb 0 pulse(0 {vddv} {tres-tearly} {tedge} {tedge} {tlo1} {tseg})
vp1   phi1   0 pulse({vddv} 0 {tres} {tedge} {tedge} {tlo1} {tseg})
vp1b  phi1b  0 pulse(0 {vddv} {tres} {tedge} {tedge} {tlo1} {tseg})
vp2   phi2   0 pulse(0 {vddv} {tres+tedge+tno} {tedge} {tedge} {thi2} {tseg})
vp2b  phi2b  0 pulse({vddv} 0 {tres+tedge+tno} {tedge} {tedge} {thi2} {tseg})

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc)
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd)
* timing and grid handed to the control section
.csparam tseg={tseg} tsin0={tsin0} tper={tper} fsin={fsin} na={na}
.csparam vppd_lo={vppd_lo} vppd_step={vppd_step} thd_lim={thd_lim}
.csparam vppd_ref={vppd_ref} nharm={nharm} nlin={nlin}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let t_stop = na * tseg
let dt = tper / nlin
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
  * reset redraws the mismatch of every instance: seed first
  if s_now > 0
    setseed $snow
  end
  reset
  * after reset: reset puts the temperature back to the deck's
  option temp = $tnow
  * the maximum step is the DFT grid step: steps land on a uniform grid
  tran $&dt $&t_stop 0 $&dt
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  let t_sup = tsin0 + tper / 2
  meas tran vdd_applied_v find v(vdd) at=$&t_sup
  * the output on the uniform grid (a new plot)
  linearize v(outp) v(outn)
  let vod = v(outp) - v(outn)
  * per segment: fundamental amplitude (Vppd) and THD (dB)
  let amp_vppd = vector(na)
  let thd_db = vector(na)
  let j = 0
  while j < na
    * the last whole period of the sine, ending 2 grid steps before the
    * sine does (a grid point interpolated across its end reads a glitch)
    let i0 = floor((j * tseg + tsin0 + tper / 2) / dt) - 2
    let i1 = i0 + nlin - 1
    let seg = vod[i0,i1]
    let ts = time[i0,i1]
    let hsum = 0
    let h = 1
    while h <= nharm
      let ch = 2 * mean(seg * cos(2 * pi * h * fsin * ts))
      let sh = 2 * mean(seg * sin(2 * pi * h * fsin * ts))
      if h = 1
        let h1 = sqrt(ch^2 + sh^2)
      else
        let hsum = hsum + ch^2 + sh^2
      end
      let h = h + 1
    end
    * (1e-30: an ideal stage may have no harmonic at all)
    let a_j = 2 * h1
    let thd_j = 10 * log10(hsum / h1^2 + 1e-30)
    let amp_vppd[j] = a_j
    let thd_db[j] = thd_j
    echo "swing_seg $&j vppd $&a_j thd_db $&thd_j"
    let j = j + 1
  end
  * the largest amplitude that meets the limit, from the top down
  let swing = 0
  let capped = 0
  let j = na - 1
  let found = 0
  while j >= 0
    if found = 0
      if thd_db[j] <= thd_lim
        let found = 1
        if j = na - 1
          let swing = amp_vppd[j]
          let capped = 1
        else
          * interpolate the crossing in dB between j and j + 1
          let la = 20 * log10(amp_vppd[j])
          let lb = 20 * log10(amp_vppd[j + 1])
          let lx = la + (thd_lim - thd_db[j]) * (lb - la) / (thd_db[j + 1] - thd_db[j])
          let swing = 10^(lx / 20)
        end
      end
    end
    let j = j - 1
  end
  * THD at vppd_ref: between the measured amplitudes around it (the
  * nearest pair at either end of the grid: extrapolated)
  let jr = 0
  let j = 0
  while j < na - 1
    if amp_vppd[j] <= vppd_ref
      let jr = j
    end
    let j = j + 1
  end
  let la = 20 * log10(amp_vppd[jr])
  let lb = 20 * log10(amp_vppd[jr + 1])
  let lr = 20 * log10(vppd_ref)
  let thd_ref = thd_db[jr] + (lr - la) * (thd_db[jr + 1] - thd_db[jr]) / (lb - la)
  echo "swing_vppd = $&swing"
  echo "swing_capped = $&capped"
  echo "swing_thd_1p2_db = $&thd_ref"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
