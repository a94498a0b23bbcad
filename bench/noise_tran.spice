* noise_tran: the static transient-noise check. The amplify phase of
* bench/noise.spice held (phi2 on, phi1 phi1e off, no step; the floating
* nodes gn, gp, outp, outn, vcmfb through 1e15 H inductors at the levels the
* periodic stage has at the read instant: hold_*, which tests/noise.test
* writes from the point's hold_a_*_v of bench/noise.spice), with the
* series source vtrn at the OTA's inp pin driven by white Gaussian noise of
* density trn_en (V/sqrt(Hz)); a transient of trn_nsamp noise samples after a
* settling time; the rms of v(outp,outn), its mean removed.
* Measures: noise_tran_out_uvrms. tests/noise.test sets trn_en to the
* point's trn_en_nv of bench/noise.spice and holds this figure against
* noise_ota_out_uvrms (the amplify phase's output noise there, by .noise,
* at the same held levels).
*
* The source: trrandom type 2 (Gaussian, sigma trn_na, a new value every
* trn_dt, held). Its one-sided density below 1/trn_dt is 2 trn_na^2 trn_dt
* (the same as trnoise's: measured on an RC of 1 us, 1.1 % statistics:
* 2 NA^2 NT for trnoise, 2 sigma^2 TS for trrandom, not NA^2 NT), so
* trn_na = trn_en / sqrt(2 trn_dt). Not trnoise: ngspice 45 draws trnoise's
* white noise from a Gaussian pool seeded by the process id at start-up,
* which setseed does not reach (two runs with setseed 1 draw differently:
* 15 % apart in the rms of a 100 us record of an RC);
* trrandom's draws follow setseed, so a seed gives the same figure.
* trn_dt = 20 ns: the hold shapes the density by sinc^2(f trn_dt), -0.13 %
* at 1 MHz where the closed loop rolls off (time constant about 0.2 us at
* tt 27 C 1.5 V); the transient's largest step is trn_dt (10 ns gave the
* same figure within its statistics, at 3x the time).
* Statistics: the rms of T seconds of a Gaussian process of output density
* S(f) has a relative sigma of 1 / (2 sqrt(T Beq)), Beq = (int S)^2 / int S^2
* = 2.6 MHz at tt 27 C 1.5 V (from the .noise spectrum): 10000 samples of
* 20 ns (T = 200 us) give 2.2 %.
* Seed: setseed trn_seed (1) before the run at seed 0; a Monte Carlo seed
* N > 0 seeds the noise with N.
* Time: about 22 s of ngspice at tt 27 C 1.5 V (10000 samples, about 5
* time points each), after a 3 s model load: a check, not a sweep bench (no
* plan runs it).
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control section
* takes its set points from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* KLU: with the 1e15 H inductors, Sparse 1.3 fails the first time step
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ---------------- parameters ----------------
.param vddv=1.5
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p lbig=1e15
* white density at the OTA input (V/sqrt(Hz)): the tt 27 C 1.5 V trn_en_nv
* of bench/noise.spice; tests/noise.test writes the point's own
.param trn_en=129.5n
.param trn_dt=20n trn_seed=1
.param trn_na={trn_en/sqrt(2*trn_dt)}
* samples measured, and the settling time before them (50 loop time constants)
.param trn_nsamp=10000 tsettle=10u
* held levels (gn, gp, outp, outn, vcmfb): tt 27 C 1.5 V's periodic ones at
* the read instant (bench/noise.spice hold_a_*_v); the test writes the point's
.param hold_gn=1.45056 hold_gp=1.45056 hold_op=0.764522 hold_on=0.764522 hold_cm=0.471145

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
vina vina 0 {vpix}
vinb vinb 0 {vpix}
* the amplify phase held
vp0   phi0   0 0
vp0b  phi0b  0 {vddv}
vp1e  phi1e  0 0
vp1eb phi1eb 0 {vddv}
vp1   phi1   0 0
vp1b  phi1b  0 {vddv}
vp2   phi2   0 {vddv}
vp2b  phi2b  0 0

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc); the
* `ota` the column calls here is the DUT's OTA, included inside this one
* (local to it), behind vtrn, the noise source in series with its inp pin
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.include dut.inc
vtrn inpo inp dc 0 trrandom(2 {trn_dt} 0 {trn_na} 0)
xdut inpo inn outp outn vcmfb ibias vdd vss ota
.ends ota
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}
* the held levels; open (no current change) in the transient
vhgn hgn 0 {hold_gn}
vhgp hgp 0 {hold_gp}
vhop hop 0 {hold_op}
vhon hon 0 {hold_on}
vhcm hcm 0 {hold_cm}
lgn xcol.gn    hgn {lbig}
lgp xcol.gp    hgp {lbig}
lop outp       hop {lbig}
lon outn       hon {lbig}
lcm xcol.vcmfb hcm {lbig}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd)
.csparam trn_dt={trn_dt} trn_nsamp={trn_nsamp} tsettle={tsettle} trn_seed={trn_seed}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let t_stop = tsettle + trn_nsamp * trn_dt
let k = 0
while k < npt
  setplot const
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
  * the noise seed: trn_seed at the nominal point, the sample's seed else;
  * before reset, which draws the source's state
  if s_now > 0
    let nseed = s_now
  else
    let nseed = trn_seed
  end
  set nseed_s = "$&nseed"
  alterparam vddv = $vnow
  setseed $nseed_s
  reset
  option temp = $tnow
  tran $&trn_dt $&t_stop 0 $&trn_dt
  let vod = v(outp) - v(outn)
  meas tran vdd_applied_v find v(vdd) at=$&tsettle
  meas tran vod_mean avg vod from=$&tsettle to=$&t_stop
  let vod_ac = vod - vod_mean
  meas tran vod_rms rms vod_ac from=$&tsettle to=$&t_stop
  let noise_tran_out_uvrms = vod_rms * 1e6
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $&vdd_applied_v"
  echo "noise_tran_out_uvrms = $&noise_tran_out_uvrms"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
