* sc_gain: the column (cells/column.spice) in periodic operation, 1 pF on
* each output, the stage as it runs: rows of reset (phi1, 1 us; phi1e opens
* 20 ns earlier: bottom-plate sampling), non-overlap, amplify (phi2); the
* pixel lines step tsig into the row; the CDS output is read at the end of
* the row's flat window (t_read, twin after the step).
* Measures, per point: supply_current_ua, gain_error_pct, settle_0p1pct_ns,
* psrr_100k_db (the rows), gain_alt, gain_steady, the convergence of each
* run (rows, residual), psrr_cm_db; on Monte Carlo samples also
* psrr_dm_db, offset_mv and offset_draw_ppm.
*
* Runs of one point (the same seed: the same mismatch draw), each a
* transient of rows by count (below):
*   A  alternating steps: CDS input +dvin in even rows, -dvin in odd ones;
*      the supply current (last row), settling (last row) and gain_alt =
*      (out(k) - out(k-1)) / (in(k) - in(k-1)) of the last two rows k-1, k
*   S  a steady step: +dvin every row; Z  no step: gain_steady =
*      (out_S - out_Z) / dvin of their last rows. A stage whose reset
*      leaves part of a row in the next reads low in A and high in S: the
*      error's sign depends on the input history, so both are measured and
*      gain_error_pct = the worse of |gain/4 - 1| (the signed gains printed)
*   R  Z with a ripple of arip at frel on VDD (the OTA's supply, the switch
*      n-wells and the clock drivers' high level); PSRR below
*   Z also gives the offset of a Monte Carlo sample: out_Z of its last row
*   referred to the input by gain_alt.
* Rows by count: each run stops at the end of a row and goes on 2 rows at a
* time until two successive rows that should read the same agree within
* conv (0.01 %) of the row's output step, one dvin of output, |out(k) -
* out(k-1)| / 2 of A (A: rows k-2 and k, of one sign; S and Z: rows k-1
* and k), from nrow0 rows, at most nrow_max; Z runs A's rows at least. A
* run that does not converge is a miss with its residual (gain_converged
* = 0, gain_error_pct = 100, never a pass; conv_*_pct says how far its last
* rows still differ).
* PSRR of the running stage: Z and R run A's rows; d(k) = out_R(k) -
* out_Z(k) at each row's read instant, rows k0 = nrow/2 .. nrow-1 (the
* ripple's own start has died out), fitted by a cos(th_k) + b sin(th_k) +
* c, th_k = 2 pi frel t_read(k): the ripple's part |a + jb| (the row rate
* is 185 kHz: the 100 kHz ripple aliases, the fit takes it at its true
* phase). Referred to the input by gain_alt: psrr = 20 log10(gain_alt arip
* / |a + jb|), for the common mode (outp + outn)/2 and the differential
* output. The row is the common-mode figure at nominal points and the
* worse of both on Monte Carlo samples (a matched circuit has no
* differential ripple).
* Against Z, not A: with the alternating input the ripple also modulates
* what the reset leaves of the previous row (through the switches' clock
* level), a product of the ripple and the row's sign that lands near
* 7.4 kHz; over 6 to 24 rows no fit tells it from the aliased ripple (the
* rows-doubled and DFT checks of tests/psrr.test moved by up to 5 dB). That
* is the stage's gain moving with the supply (about 2.4 % per 10 mV of
* clock level at tt), a signal-times-ripple error, not the rejection of
* the ripple itself, which this row is.
*
* Run from a run folder that holds corner.inc (model .lib line; the _mm
* sections for Monte Carlo), dut.inc (the OTA netlist: schematic or
* extracted) and tg.inc, cmfb.inc, column.inc (the column's other cells);
* tcl/bench.tcl writes them and rewrites the three `compose` set-point
* lines of the control section per corner (and per worker).

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* reltol 1e-6: two rows of one sign agree to 0.01 % of a 0.6 V step only
* when the solution does; at 1e-4 they jittered by 0.3 mV at sf -40 C
* 1.35 V (and read 0.7 mV off the 1e-6 rows)
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---------------- parameters ----------------
* supply; the control section alters it per set point
.param vddv=1.5
* OTA input common mode: the cross-coupled stage wants VDD minus about
* 50 mV at 1.35 V, -40 C (hand analysis, README "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
* pixel-side common mode; dvin the CDS step of the gain rows; dve, dvo the
* CDS input of even and odd rows now (the control section sets them per run)
.param vpix=0.8 dvin=0.15 dve=0.15 dvo=-0.15
* row timing. Each row: phi1 reset for tres (phi1e opens tearly before
* phi1: bottom-plate sampling), tno non-overlap, phi2 amplify; the pixel
* line steps tsig after phi1 opens; the final value is read from a flat
* window of tflat that ends twin after the step. twin is at least 2x the
* settling limit (tests/bench.test holds it against spec/spec.tcl).
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u twin=4u tflat=0.4u
.param tcyc={tres+tsig+twin+0.1u}
* rows by count: the first check after nrow0 rows, then every 2 rows, at
* most nrow_max; conv: the agreement of two rows, of the row's step
.param nrow0=8 nrow_max=24 conv=1e-4 nrow_mc=8
.param iref=0.25u cload=1p
* the ripple of run R: arip at frel on VDD; clkrip = 1 the clock drivers'
* high level is VDD (it ripples), 0 a quiet copy at vddv
.param frel=100k arip=10m arip_now=0 clkrip=1

* ---------------- sources ----------------
* the supply: OTA, switch n-wells, clock drivers (clkrip)
vdd  vdd 0 dc {vddv} sin({vddv} {arip_now} {frel})
vss  vss 0 0
* quiet: the reference current (a bias generator's cascoded output), the
* references vic and vco, the pixel lines
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: reset level vpix in phi1; in phi2 the signal level, vpix
* -/+ dve/2 in even rows and vpix -/+ dvo/2 in odd rows: the CDS input of
* a row, (reset - signal)a - (reset - signal)b, is dve (even) or dvo (odd).
* Two pulse trains of period 2 tcyc in series.
.param tstep0={tres+tsig}
.param tsw={tcyc-tsig-tres}
vea  vina vpa pulse(0 {-dve/2} {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
voa  vpa  vpx pulse(0 {-dvo/2} {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
veb  vinb vpb pulse(0 {dve/2}  {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
vob  vpb  vpx pulse(0 {dvo/2}  {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
vpix vpx 0 {vpix}
* the sequence, 0/1, period tcyc: s0 init (first reset only), s1e early
* (opens first), s1 reset, s2 amplify
.param tlo1={tcyc-tres-2*tedge}
.param thi2={tcyc-tearly-2*tno-tres-3*tedge}
vs0  s0  0 pwl(0 1 {tres-tearly} 1 {tres-tearly+tedge} 0)
vs1e s1e 0 pulse(1 0 {tres-tearly} {tedge} {tedge} {tlo1} {tcyc})
vs1  s1  0 pulse(1 0 {tres} {tedge} {tedge} {tlo1} {tcyc})
vs2  s2  0 pulse(0 1 {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
* the clock drivers: high level v(vclk), each phase with its complement
bclk vclk 0 v = ({clkrip}) * v(vdd) + (1 - ({clkrip})) * ({vddv})
bp0   phi0   0 v = v(vclk) * v(s0)
bp0b  phi0b  0 v = v(vclk) * (1 - v(s0))
bp1e  phi1e  0 v = v(vclk) * v(s1e)
bp1eb phi1eb 0 v = v(vclk) * (1 - v(s1e))
bp1   phi1   0 v = v(vclk) * v(s1)
bp1b  phi1b  0 v = v(vclk) * (1 - v(s1))
bp2   phi2   0 v = v(vclk) * v(s2)
bp2b  phi2b  0 v = v(vclk) * (1 - v(s2))

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc)
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd) i(vdd)
* timing and counts handed to the control section (one place for each)
.csparam tcyc={tcyc} tres={tres} tearly={tearly} tsig={tsig} twin={twin} tflat={tflat}
.csparam dvin={dvin} nrow0={nrow0} nrow_max={nrow_max} conv={conv} nrow_mc={nrow_mc}
.csparam frel={frel} arip={arip}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let t_max = nrow_max * tcyc
* the read instant of row r is r tcyc + t_rd (the end of its flat window)
let t_rd = tres + tsig + twin
* the first reset up to the opening of phi1e and phi0: no pixel step yet,
* the same circuit and stimulus in every run of a point
let t_draw = tres - tearly
let kpt = 0
while kpt < npt
  * set points live in the const plot; each tran opens a new plot
  setplot const
  * a one-value compose makes a scalar, which cannot be indexed
  if npt = 1
    let t_now = temps_c
    let v_now = vdds_v
    let s_now = seeds
  else
    let t_now = temps_c[kpt]
    let v_now = vdds_v[kpt]
    let s_now = seeds[kpt]
  end
  set tnow = "$&t_now"
  set vnow = "$&v_now"
  set snow = "$&s_now"
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  * per row, at its read instant: Z's (a_) and R's (r_) outputs (PSRR); the
  * rows' window means of the run now (convergence)
  let a_dm = vector(nrow_max) * 0
  let a_cm = vector(nrow_max) * 0
  let r_dm = vector(nrow_max) * 0
  let r_cm = vector(nrow_max) * 0
  let m = vector(nrow_max) * 0
  * cross-run figures: made here, in the const plot, so that each run's
  * let updates them rather than a vector of its own plot
  let all_conv = 1
  let st = 1
  let resid = 0
  let nr_a = nrow0
  let rows_a = 0
  let rows_z = 0
  let rows_s = 0
  let conv_a_pct = 0
  let conv_z_pct = 0
  let conv_s_pct = 0
  let gain_alt = 0
  let gain_steady = 0
  let m_z = 0
  let supply_current_ua = 0
  let vdd_applied_v = 0
  let settle_0p1pct_ns = 0
  let settled = 0
  let settle_residual_pct = 0
  let idraw_a = 0
  let idraw_z = 0
  * runs: 0 = A (alternating), 1 = Z (no step), 2 = S (steady), 3 = R (A
  * with the ripple)
  * the runs of this point: nominal A, Z, S, R (rows to convergence, reltol
  * 1e-6); a Monte Carlo sample A, Z, R of fixed rows at reltol 1e-4 (its
  * figures are the offset, the current and the PSRR: means and ripple
  * amplitudes that 1e-4 holds to well under their spread)
  let mc = s_now gt 0
  if mc > 0
    compose runs_n values 0 1 3
  else
    compose runs_n values 0 1 2 3
  end
  let ir = 0
  while ir < length(runs_n)
    setplot const
    let run = runs_n[ir]
    alterparam vddv = $vnow
    let dve_now = dvin
    let dvo_now = -dvin
    let rip_now = 0
    if run = 1
      let dve_now = 0
      let dvo_now = 0
    end
    if run = 2
      let dvo_now = dvin
    end
    if run = 3
      let dve_now = 0
      let dvo_now = 0
      let rip_now = arip
    end
    alterparam dve = $&dve_now
    alterparam dvo = $&dvo_now
    alterparam arip_now = $&rip_now
    * reset redraws the mismatch of every instance: seed first
    if s_now > 0
      setseed $snow
    end
    reset
    * after reset: reset puts the temperature back to the deck's
    option temp = $tnow
    if mc > 0
      option reltol = 1e-4
    end
    * Z and R run A's rows (the PSRR fit takes Z's and R's rows); A and S
    * from nrow0, 2 more at a time; a Monte Carlo sample's A nrow_mc
    let nr = nrow0
    if run = 1
      let nr = nr_a
    end
    if run = 3
      let nr = nr_a
    end
    if mc > 0 and run = 0
      let nr = nrow_mc
    end
    let t_chk = nr * tcyc
    delete all
    stop when time > $&t_chk
    * 10 ns print step (also the largest time step): settling moved by
    * 1 ns of 1707 ns and the gain by 4e-5 against 2 ns
    tran 10n $&t_max
    let more = 1
    while more > 0
      let vod = v(outp) - v(outn)
      * the window means of the last three rows
      let r = nr - 3
      while r < nr
        let t1 = r * tcyc + t_rd
        let t0 = t1 - tflat
        * the mean by integ: meas avg uses the simulator's own points only,
        * a window off by up to a step at each end (rows of one sign
        * jittered by 1e-3 of the step at sf -40 C 1.35 V)
        meas tran m_r integ vod from=$&t0 to=$&t1
        let m[r] = m_r / tflat
        let r = r + 1
      end
      let k1 = nr - 1
      let k2 = nr - 2
      let k3 = nr - 3
      let more = 0
      if run = 0
        * one dvin of output: half the alternating swing
        let st = abs(m[k1] - m[k2]) / 2
        let resid = abs(m[k1] - m[k3]) / st
      end
      if run = 1 or run = 2
        let resid = abs(m[k1] - m[k2]) / st
      end
      if run < 3 and mc = 0
        if resid gt conv
          if nr lt nrow_max
            let more = 1
          end
        end
      end
      if more > 0
        let nr = nr + 2
        let t_chk = nr * tcyc
        delete all
        stop when time > $&t_chk
        resume
      end
    end
    let vod = v(outp) - v(outn)
    let vcm = (v(outp) + v(outn)) / 2
    let k1 = nr - 1
    let conv_pct = resid * 100
    if resid gt conv
      let all_conv = 0
    end
    if run = 0
      * A: rows, gain, supply current and settling of its last row
      let nr_a = nr
      let rows_a = nr
      let conv_a_pct = conv_pct
      let t_row = k1 * tcyc
      let t_step = t_row + tres + tsig
      let t_win1 = t_row + t_rd
      let t_win0 = t_win1 - tflat
      meas tran vdd_applied_v find v(vdd) at=$&t_win0
      meas tran ivdd_int integ i(vdd) from=$&t_row to=$&nr*tcyc
      let supply_current_ua = -ivdd_int / tcyc * 1e6
      * the CDS input of the last row: +dvin (even row) or -dvin (odd)
      let sgn_last = 1 - 2 * (k1 - 2 * floor(k1 / 2))
      let gain_alt = (m[k1] - m[k2]) / (2 * sgn_last * dvin)
      meas tran vod_max max vod from=$&t_win0 to=$&t_win1
      meas tran vod_min min vod from=$&t_win0 to=$&t_win1
      * max and min see the simulator's points only: the window's two ends too
      meas tran vod_w0 find vod at=$&t_win0
      meas tran vod_w1 find vod at=$&t_win1
      if vod_w0 > vod_max
        let vod_max = vod_w0
      end
      if vod_w1 > vod_max
        let vod_max = vod_w1
      end
      if vod_w0 < vod_min
        let vod_min = vod_w0
      end
      if vod_w1 < vod_min
        let vod_min = vod_w1
      end
      let t_pre = t_step - 5n
      meas tran vod_pre find vod at=$&t_pre
      let vod_fin = m[k1]
      * settling: the last time the output is outside +-0.1 % of its step
      * around the final value, counted from the step of the last row; an
      * output still moving by more than the band in the flat window is
      * not settled: the window, a miss
      let band = abs(vod_fin - vod_pre) * 1e-3
      let err = abs(vod - vod_fin)
      let settle_residual_pct = (vod_max - vod_min) / abs(vod_fin - vod_pre) * 100
      if vod_max - vod_min > band
        let settle_0p1pct_ns = twin * 1e9
        let settled = 0
      else
        meas tran t_last when err = $&band cross=last from=$&t_step to=$&t_win1
        let settle_0p1pct_ns = (t_last - t_step) * 1e9
        let settled = 1
      end
      meas tran idraw_a avg i(vdd) from=0 to=$&t_draw
    end
    if run = 1
      let rows_z = nr
      let conv_z_pct = conv_pct
      let m_z = m[k1]
      meas tran idraw_z avg i(vdd) from=0 to=$&t_draw
    end
    if run = 2
      let rows_s = nr
      let conv_s_pct = conv_pct
      let gain_steady = (m[k1] - m_z) / dvin
    end
    * Z and R: both outputs at every row's read instant
    if run = 1 or run = 3
      let r = 0
      while r < nr
        let t1 = r * tcyc + t_rd
        meas tran y_dm find vod at=$&t1
        meas tran y_cm find vcm at=$&t1
        if run = 1
          let a_dm[r] = y_dm
          let a_cm[r] = y_cm
        else
          let r_dm[r] = y_dm
          let r_cm[r] = y_cm
        end
        let r = r + 1
      end
    end
    let ir = ir + 1
  end
  setplot const
  * gain error: the worse history; a run not converged is a miss
  let ge_a = abs(gain_alt / 4 - 1) * 100
  let ge_s = abs(gain_steady / 4 - 1) * 100
  let gain_error_pct = ge_a
  if mc = 0
    if ge_s gt ge_a
      let gain_error_pct = ge_s
    end
    if all_conv = 0
      let gain_error_pct = 100
    end
  end
  * PSRR: the ripple's part of R - Z by a fit over rows k0 .. nr_a - 1
  let k0 = floor(nr_a / 2)
  let nf = nr_a - k0
  let kk = vector(nf) + k0
  let th = 2 * pi * frel * (kk * tcyc + t_rd)
  let c = cos(th)
  let sn = sin(th)
  let cc = mean(c * c)
  let cs = mean(c * sn)
  let ss = mean(sn * sn)
  let c1 = mean(c)
  let s1 = mean(sn)
  let det = cc * (ss - s1 * s1) - cs * (cs - s1 * c1) + c1 * (cs * s1 - ss * c1)
  let im = 0
  while im < 2
    if im = 0
      let dd = r_cm[k0, nr_a - 1] - a_cm[k0, nr_a - 1]
    else
      let dd = r_dm[k0, nr_a - 1] - a_dm[k0, nr_a - 1]
    end
    let dc = mean(dd * c)
    let ds = mean(dd * sn)
    let d1 = mean(dd)
    let fa = (dc * (ss - s1 * s1) - cs * (ds - s1 * d1) + c1 * (ds * s1 - ss * d1)) / det
    let fb = (cc * (ds - s1 * d1) - dc * (cs - s1 * c1) + c1 * (cs * d1 - ds * c1)) / det
    let amp = sqrt(fa * fa + fb * fb)
    if im = 0
      let psrr_cm_db = 20 * log10(abs(gain_alt) * arip / amp)
    else
      let psrr_dm_db = 20 * log10(abs(gain_alt) * arip / amp)
    end
    let im = im + 1
  end
  let psrr_100k_db = psrr_cm_db
  echo "vdd_applied_v = $&vdd_applied_v"
  echo "supply_current_ua = $&supply_current_ua"
  echo "gain_alt = $&gain_alt"
  echo "rows_alt = $&rows_a"
  echo "psrr_cm_db = $&psrr_cm_db"
  echo "gain_error_pct = $&gain_error_pct"
  echo "settle_0p1pct_ns = $&settle_0p1pct_ns"
  echo "settled = $&settled"
  echo "settle_residual_pct = $&settle_residual_pct"
  if mc = 0
    echo "gain_steady = $&gain_steady"
    echo "gain_converged = $&all_conv"
    echo "rows_zero = $&rows_z"
    echo "rows_steady = $&rows_s"
    echo "conv_alt_pct = $&conv_a_pct"
    echo "conv_zero_pct = $&conv_z_pct"
    echo "conv_steady_pct = $&conv_s_pct"
  end
  if mc > 0
    echo "psrr_dm_db = $&psrr_dm_db"
    if psrr_dm_db lt psrr_100k_db
      let psrr_100k_db = psrr_dm_db
    end
    let offset_mv = m_z / gain_alt * 1e3
    echo "offset_mv = $&offset_mv"
    * the same draw in every run: the mean supply current of the first
    * reset, which the draw fixes and the step cannot reach, of Z against A
    let offset_draw_ppm = (idraw_z / idraw_a - 1) * 1e6
    echo "offset_draw_ppm = $&offset_draw_ppm"
  end
  echo "psrr_100k_db = $&psrr_100k_db"
  echo "end point"
  let kpt = kpt + 1
end
quit
.endc
.end
