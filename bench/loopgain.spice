* loopgain: loop gain of the closed CDS loop in its amplify phase (phi2
* on, phi1, phi1e and phi0 off), differential (the Cf loop) and common mode
* (the SC CMFB loop), by a probe that does not break the loop: Middlebrook's
* double injection in Tian's form, at the two OTA outputs.
* Measures, every point: lg_dm_dc_db, lg_dm_ugf_khz, lg_dm_pm_deg,
* lg_dm_gm_db and the same four lg_cm_*; lg_dm_ugf_found, lg_cm_ugf_found,
* lg_dm_gm_found, lg_cm_gm_found (1/0: the crossing was inside the sweep).
*
* The probe, per half x = p, n: the OTA output pin is oax (xcol.xota.oax:
* the series sources sit in the bench's wrapper of the OTA, below); the rest
* of the column (Cf, CMFB caps, switches), the load and the DC inductor hang
* on outx.
*   vprx outx oax dc 0   series source, + at the network side:
*                        v(outx) - v(oax) = injected voltage; i(vprx)
*                        flows outx -> oax inside it, so the current the
*                        OTA pin drives into the network is ia = -i(vprx)
*   iprx 0 outx          pushes its ac current iinj into the network node
* Differential: p half +1/2, n half -1/2 (acphase 180), combined as p - n;
* common mode: both +1/2, combined as p + n (sg = -1 / +1 below; a ratio
* of two such combinations does not care about the factor 1/2 of a mean).
* A matched circuit keeps the two loops apart; with mismatch (Monte Carlo)
* each injection also stirs the other mode a little, and each figure is the
* loop that its injection sees.
* Two .ac per mode on the same operating point:
*   voltage injection (iinj off): forward v(out), returned v(oa)
*       Tv = -v(oa) / v(out)
*   current injection (series sources 0 V): forward = the current into
*   the network ia + iinj, returned = ia (both in the loop direction,
*   OTA -> network)
*       Ti = -ia / (ia + iinj)
*   T = (Tv Ti - 1) / (Tv + Ti + 2)           (Middlebrook, exact)
* Signs: an OTA of Norton form gm vc, Zo, into a network of impedance Zl
* that returns vc = -beta v(out) gives Tv = Zo (gm beta + 1/Zl), Ti = Zl
* (gm beta + 1/Zo) and T = gm beta (Zo || Zl): the loop gain with phase 0
* at low frequency for negative feedback. Flipping both probe sources
* (vprx oax outx, iprx outx 0) changes the sign of ia and of iinj as the
* code reads them, and T not at all (tests/loopgain.test runs that copy).
*
* Figures, from T on the sweep (fmin .. fmax, ppd points per decade;
* crossings interpolated linearly in log f, between neighbouring points):
*   dc_db   20 log|T| at fdc = 10 Hz, a point of the sweep (the OTA's
*           output pole sits near 1 kHz: 10 Hz is on the plateau)
*   ugf     the first frequency where |T| falls through 1; none in the
*           sweep (ugf_found = 0): the top frequency if |T| >= 1 there,
*           else the bottom one (|T| < 1 all along)
*   pm_deg  180 + the continuous phase of T (ngspice cph, unwrapped from
*           fmin) at the ugf
*   gm_db   -20 log|T| where the phase first falls through -180 deg; if it
*           never does in the sweep (gm_found = 0), -20 log|T| at fmax
*           (a loop of two poles). The column OTA crosses at every point.
* 20 points a decade read the figures as 200 do within 0.01 dB, 0.01 %
* and 0.01 deg (tests/loopgain.test holds them to 0.02 dB, 0.2 %, 0.1 deg).
*
* The amplify phase has no DC path at the virtual grounds, the outputs or
* the CMFB node: inductors of 1e15 H give each its reset-phase DC level
* (a short at DC) and are open in the sweep (6e15 ohm at 1 Hz against
* 1e11 ohm of the caps), as in bench/sc_gain_ac.spice. Same caps, switches
* (all of them, the open ones too), load, supply, reference current and
* input common mode as bench/sc_gain.spice.
* Time: about 0.2 s of ngspice per point (an op and four .ac of 201
* frequencies) after 4 s for the model load and the first point; the 45
* points in 16 s on 2 cores (5 ngspice).
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control section
* takes its set points from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* gmin 1e-15 S: the default 1e-12 S across every junction is a DC path of
* about 1e11 ohm at the floating nodes (vcmfb, gn, gp): a lead below 30 Hz
* that took 2.1 dB off the CMFB loop gain at 10 Hz (tt 27 C 1.5 V)
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

* ---------------- parameters ----------------
.param vddv=1.5
* OTA input common mode VDD - 50 mV (README, "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p lbig=1e15
* the sweep (Hz); fdc, where dc_db is read, must be a point of it
.param fmin=1 fmax=10g ppd=20 fdc=10

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines at their level, quiet: the loop gain is taken with the
* sources that drive the loop at rest
vina vina 0 {vpix}
vinb vinb 0 {vpix}
* the phases held in amplify: phi2 on, phi0, phi1e, phi1 off
vp0   phi0   0 0
vp0b  phi0b  0 {vddv}
vp1e  phi1e  0 0
vp1eb phi1eb 0 {vddv}
vp1   phi1   0 0
vp1b  phi1b  0 {vddv}
vp2   phi2   0 {vddv}
vp2b  phi2b  0 0

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc), the
* probe's series sources between the OTA's output pins (oap, oan) and the
* network (outp, outn: the column's outputs). The `ota` the column calls
* here is the DUT's OTA, included inside this one (local to it) behind
* those sources: v(xcol.xota.oap) is the OTA side, v(outp) the network's.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.include dut.inc
xdut inp inn oap oan vcmfb ibias vdd vss ota
* Middlebrook/Tian series sources (signs in the header); the control
* section sets their ac values before each run
vprp outp oap dc 0 ac 0
vprn outn oan dc 0 ac 0
.ends ota
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}
* DC levels of the reset phase, open in the sweep
lgn xcol.gn  vic   {lbig}
lgp xcol.gp  vic   {lbig}
lop outp vco  {lbig}
lon outn vco  {lbig}
lcm xcol.vcmfb ibias {lbig}

* ---------------- probes ----------------
* the probe's shunt current sources at the network side of each OTA
* output (its series sources sit in the `ota` above); the control section
* sets their ac values before each run
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
.csparam fmin={fmin} fmax={fmax} ppd={ppd} fdc={fdc}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
* the sweep point of fdc (fmin a decade point below it)
let idc = floor(ppd * log10(fdc / fmin) + 0.5)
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
  alterparam vddv = $vnow
  * reset redraws the mismatch of every instance: seed first
  if s_now > 0
    setseed $snow
  end
  reset
  * after reset: reset puts the temperature back to the deck's
  option temp = $tnow
  op
  * the op plot is left behind by ac: keep the supply in a variable
  let vdd_op = v(vdd)
  set vdd_app = "$&vdd_op"
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $vdd_app"
  * sg = -1: differential (n half at 180 deg, combined p - n);
  * sg = +1: common mode (n half at 0 deg, combined p + n)
  foreach sg -1 1
    if $sg < 0
      set lg = dm
      set phn = 180
    else
      set lg = cm
      set phn = 0
    end
    * 1. voltage injection, current sources off
    alter v.xcol.xota.vprp acmag = 0.5
    alter v.xcol.xota.vprp acphase = 0
    alter v.xcol.xota.vprn acmag = 0.5
    alter v.xcol.xota.vprn acphase = $phn
    alter iprp acmag = 0
    alter iprn acmag = 0
    ac dec $&ppd $&fmin $&fmax
    let tv = -(v(xcol.xota.oap) + $sg * v(xcol.xota.oan)) / (v(outp) + $sg * v(outn))
    set plot_v = $curplot
    * 2. current injection, series sources 0 V; the n source's phasor is
    * 0.5 sg, so the injected p + sg n is 1 in both modes
    alter v.xcol.xota.vprp acmag = 0
    alter v.xcol.xota.vprn acmag = 0
    alter iprp acmag = 0.5
    alter iprp acphase = 0
    alter iprn acmag = 0.5
    alter iprn acphase = $phn
    ac dec $&ppd $&fmin $&fmax
    let iinj = 0.5 + $sg * 0.5 * $sg
    let ia = -(i(v.xcol.xota.vprp) + $sg * i(v.xcol.xota.vprn))
    let ti = -ia / (ia + iinj)
    let tv = {$plot_v}.tv
    let tl = (tv * ti - 1) / (tv + ti + 2)
    * magnitude in dB, continuous phase in degrees, log10 frequency
    let tdb = real(db(tl))
    let tph = real(cph(tl)) * 180 / pi
    let lf = log10(real(frequency))
    let n = length(lf)
    let dc_db = tdb[idc]
    * crossings by vector operations (a while loop over the points costs
    * 0.3 s a point): the indicator of a fall between points j and j + 1,
    * then the smallest such j (none: 1e9)
    let jx = vector(n - 1)
    let tdb0 = tdb[0, n - 2]
    let tdb1 = tdb[1, n - 1]
    let tph0 = tph[0, n - 2]
    let tph1 = tph[1, n - 1]
    * unity gain: the first fall of |T| through 1 (0 dB)
    let fall = (tdb0 ge 0) * (tdb1 lt 0)
    let ugf_found = vecmax(fall)
    if ugf_found > 0
      let j = vecmin(fall * jx + (1 - fall) * 1e9)
      let a = tdb[j] / (tdb[j] - tdb[j + 1])
      let lfu = lf[j] + a * (lf[j + 1] - lf[j])
      let phu = tph[j] + a * (tph[j + 1] - tph[j])
    else
      * no fall: |T| >= 1 at the top, the top frequency; else the bottom
      if tdb[n - 1] ge 0
        let lfu = lf[n - 1]
        let phu = tph[n - 1]
      else
        let lfu = lf[0]
        let phu = tph[0]
      end
    end
    let ugf_khz = 10 ^ lfu / 1000
    let pm_deg = 180 + phu
    * gain margin: the first fall of the phase through -180 deg; none:
    * |T| at the top of the sweep
    let fall = (tph0 gt -180) * (tph1 le -180)
    let gm_found = vecmax(fall)
    if gm_found > 0
      let j = vecmin(fall * jx + (1 - fall) * 1e9)
      let a = (tph[j] + 180) / (tph[j] - tph[j + 1])
      let gm_db = -(tdb[j] + a * (tdb[j + 1] - tdb[j]))
    else
      let gm_db = -tdb[n - 1]
    end
    echo "lg_{$lg}_dc_db = $&dc_db"
    echo "lg_{$lg}_ugf_khz = $&ugf_khz"
    echo "lg_{$lg}_pm_deg = $&pm_deg"
    echo "lg_{$lg}_gm_db = $&gm_db"
    echo "lg_{$lg}_ugf_found = $&ugf_found"
    echo "lg_{$lg}_gm_found = $&gm_found"
  end
  echo "end point"
  * drop this point's plots: four per point would pile up over 45 points
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
