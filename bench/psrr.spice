* psrr: supply rejection at 100 kHz of the CDS stage, closed loop, amplify
* phase held (phi2 on, phi1 and phi1e off), by .ac.
* Measures: psrr_cm_db and psrr_gain_dm (every point), psrr_diff_db (Monte
* Carlo samples only), and the row psrr_100k_db, the worse of those measured.
*
* How: two .ac runs at frel = 100 kHz on the same operating point.
*  1. CDS input +1 on the pixel lines (vina 0.5 at 180 deg, vinb 0.5 at 0,
*     as bench/sc_gain_ac.spice), VDD quiet: gain_dm = |vod|, ~Cs/Cf = 4.
*  2. VDD ripple 1 V (linear analysis), pixel lines quiet: the output
*     common mode vocm = (outp + outn)/2 and the differential vod.
*  psrr_cm_db   = 20 log10(gain_dm |v(vdd)| / |vocm|)
*  psrr_diff_db = 20 log10(gain_dm |v(vdd)| / |vod|)
* Each is the ripple at the output referred to the input by the signal gain.
*
* Which one is "PSRR at 100 kHz" (the specification's row) for this column: the differential
* one. The column hands vod to a differential ADC, so vod ripple is what
* corrupts a sample. A matched circuit cancels it by symmetry: only
* mismatch (the Monte Carlo samples: _mm models, setseed N; reset) gives
* it a finite value, and it is printed for seed > 0 only. The common-mode
* figure does not reach an ideal differential ADC, but the CM ripple eats
* output swing and the next stage's CM-to-DM mismatch turns part of it
* differential. So the row gates on the worse of the two measured at the
* point: nominal points psrr_cm_db, Monte Carlo samples
* min(psrr_cm_db, psrr_diff_db).
*
* What ripples (what a column sees): VDD of the OTA, of the switch bodies
* (pfet n-wells) and of the clock drivers: the gate levels that sit at VDD
* (phi2 of the closed switches, phi1b/phi1eb of the open pfet halves) are
* the vdd node itself. The low levels (phi1, phi1e, phi2b) sit at ground.
* Quiet: the reference current (ideal: a bias generator's cascoded output
* does not pass the ripple; its current is referred to ground), vic and vco
* (a column reference buffered against ground; in this phase they reach the
* loop only through the open reset switches), and the pixel lines (held
* ideal: the pixel follower's own rejection is outside this bench).
* Measured sensitivity: vic and vco rippling with VDD move the quick-set
* figures by under 0.01 dB; the switch gates on quiet sources move tt
* 27 C 1.5 V from 60.2 to 50.0 dB (the gate ripple partly cancels the
* OTA's own), so the tie to vdd matters.
*
* The amplify phase has no DC path at the virtual grounds, the outputs or
* the CMFB node: inductors of 1e15 H give each its reset-phase DC level and
* are open at 100 kHz (6e20 ohm), as in bench/sc_gain_ac.spice. Same caps,
* switches, load, reference current and input common mode as
* bench/sc_gain.spice.
* Time: about 0.06 s of ngspice per point (op and two one-frequency .ac),
* 0.1 s per Monte Carlo sample (reset re-reads the deck), after the model
* load of about 4 s per corner: 45 points in about 15 s on 2 cores.
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control section
* takes its set points from the compose lines.
* The independent check is bench/psrr_tran.spice (tests/psrr.test).

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* tight tolerances: the nominal differential ripple is a difference of
* two near-equal outputs
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
* OTA input common mode VDD - 50 mV (README, "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p lbig=1e15
* the frequency of the row
.param frel=100k
* 1: print psrr_diff_db at nominal points too (an asymmetric DUT)
.param diff_nominal=0

* ---------------- sources ----------------
* the supply: its ac magnitude is the ripple (set in the control section)
vdd  vdd 0 dc {vddv} ac 0
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: CDS input (reset - signal) = +1 when their ac is on
vina vina 0 dc {vpix} ac 0 180
vinb vinb 0 dc {vpix} ac 0 0
* the phases held in amplify; the high levels come from the clock
* drivers' supply: zero-volt sources from the vdd node carry the ripple
vp0   phi0   0 0
vp0b  phi0b  vdd 0
vp1   phi1   0 0
vp1b  phi1b  vdd 0
vp1e  phi1e  0 0
vp1eb phi1eb vdd 0
vp2   phi2   vdd 0
vp2b  phi2b  0 0

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc)
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}
* DC levels of the reset phase, open at the analysis frequencies
lgn xcol.gn  vic   {lbig}
lgp xcol.gp  vic   {lbig}
lop outp vco  {lbig}
lon outn vco  {lbig}
lcm xcol.vcmfb ibias {lbig}

* ---------------- probes ----------------
.csparam frel={frel} diff_nominal={diff_nominal}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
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
  * 1. signal gain from the pixel lines, supply quiet
  alter vdd acmag = 0
  alter vina acmag = 0.5
  alter vinb acmag = 0.5
  ac lin 1 $&frel $&frel
  * one frequency: the vectors are scalars
  let gdm = mag(v(outp) - v(outn))
  set gain_dm = "$&gdm"
  * 2. supply ripple, pixel lines quiet
  alter vdd acmag = 1
  alter vina acmag = 0
  alter vinb acmag = 0
  ac lin 1 $&frel $&frel
  let vrip = mag(v(vdd))
  let vocm = mag((v(outp) + v(outn)) / 2)
  let vod = mag(v(outp) - v(outn))
  let psrr_gain_dm = $gain_dm
  let psrr_cm_db = 20 * log10($gain_dm * vrip / vocm)
  let psrr_100k_db = psrr_cm_db
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $vdd_app"
  echo "psrr_gain_dm = $&psrr_gain_dm"
  echo "psrr_cm_db = $&psrr_cm_db"
  * the differential figure: mismatch samples (nominal: symmetry)
  if s_now > 0 or diff_nominal > 0
    let psrr_diff_db = 20 * log10($gain_dm * vrip / vod)
    echo "psrr_diff_db = $&psrr_diff_db"
    if psrr_diff_db < psrr_100k_db
      let psrr_100k_db = psrr_diff_db
    end
  end
  echo "psrr_100k_db = $&psrr_100k_db"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
