* psrr_tran: the independent check of bench/psrr.spice in the time domain:
* the same held amplify phase (phi2 on, phi1 and phi1e off, floating nodes
* at their reset DC level through large inductors: see lbig), the same
* network and the same quiet and rippling nodes, a small sine in place of
* the .ac sources.
* Measures the same figures: psrr_gain_dm, psrr_cm_db, psrr_diff_db (Monte
* Carlo samples; also at nominal points when diff_nominal = 1, for an
* asymmetric DUT) and the row psrr_100k_db, the worse of those printed.
* tests/psrr.test runs it as `-benchfile bench/psrr_tran.spice -bench psrr`
* and holds it against the .ac figures (within 1 dB).
*
* How: two transients per point (the same sample: setseed N before each
* reset), each nset periods of frel to let the start of the sine die out
* (loop time constants are a few us; 3 periods are 30 us), then nmeas whole
* periods measured. The 100 kHz component of a waveform v over the measured
* periods is the DFT of v minus its mean there: amplitude
*   2/Tw * sqrt( (integ (v - mean) sin)^2 + (integ (v - mean) cos)^2 )
* (the mean removed, the DC of 0.75 V cannot leak into a few uV through the
* uneven time steps).
*  1. supply sine arip on VDD: amplitudes of v(vdd), of vocm = (outp+outn)/2
*     and of vod = outp - outn
*  2. quiet supply, differential sine asig on the pixel lines (CDS input
*     asig sin): gain_dm = |vod| / |vinb - vina|
*  psrr_cm_db = 20 log10(gain_dm |vdd| / |vocm|), psrr_diff_db the same with
*  |vod|.
* Amplitudes: arip = 1 mV: the devices run in weak inversion, where a node
* swing x against n UT (about 35 mV) bends the fundamental by about
* (x / n UT)^2 / 8, so 1 mV on the supply (a few mV at most inside) stays
* linear to well under 0.1 dB (2 mV moves the tt figure by 0.002 dB; 10 mV
* bends ss -40 C 1.35 V by 0.2 dB), and the output CM ripple (about 4 uV
* at tt) is still far above the solver's error with the tolerances below.
* asig = 1 mV likewise (4 mV at the output).
* Time: about 0.6 s of ngspice per point (two transients of 8 periods, step
* at most T/100), a Monte Carlo sample the same, after the model load of
* about 4 s per corner.

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* the tolerances of bench/sc_gain.spice: they give the .ac figures within
* 0.04 dB at all 45 points; tighter ones (reltol 1e-6, vntol 1e-9) stop
* the first time steps at some points (timestep too small)
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ---------------- parameters ----------------
.param vddv=1.5
* OTA input common mode VDD - 50 mV (README, "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
* lbig: 1e5 H here, not the 1e15 H of the .ac deck: the outputs carry
* their DC imbalance (about 80 nA at tt) through lop/lon, and with 1e15 H
* the branch equation (L/h) i rounds to volts once a step is cut: the
* first steps end in "timestep too small" (1e6 H still did at 10 mV).
* 1e5 H is 6e10 ohm at 100 kHz, 4 decades above the node impedances:
* bench/psrr.spice with 1e4 H moves its figures by under 0.03 dB.
.param iref=0.25u cload=1p lbig=1e5
* the frequency of the row, the sine amplitudes (the control section
* turns one on per run), periods to settle and to measure, points a period
.param frel=100k arip=1m asig=1m arip_now=0 asig_now=0
.param nset=3 nmeas=5 npp=100
* 1: print psrr_diff_db at nominal points too (an asymmetric DUT)
.param diff_nominal=0

* ---------------- sources ----------------
* the supply: DC vddv, plus the ripple sine in run 1
vdd  vdd 0 dc {vddv} sin({vddv} {arip_now} {frel})
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: CDS input (reset - signal) = vinb - vina = asig_now sin
vina vina 0 dc {vpix} sin({vpix} {-asig_now/2} {frel})
vinb vinb 0 dc {vpix} sin({vpix} {asig_now/2} {frel})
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
* DC levels of the reset phase; in the transient each holds its DC
* current (dI/dt = V/L: 10 nA/s per mV): open for the ripple
lgn xcol.gn  vic   {lbig}
lgp xcol.gp  vic   {lbig}
lop outp vco  {lbig}
lon outn vco  {lbig}
lcm xcol.vcmfb ibias {lbig}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd) v(vina) v(vinb)
.csparam frel={frel} arip={arip} asig={asig} nset={nset} nmeas={nmeas} npp={npp}
.csparam diff_nominal={diff_nominal}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let tper = 1 / frel
let t_m0 = nset * tper
let t_m1 = (nset + nmeas) * tper
let tw = nmeas * tper
let tmax = tper / npp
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
  * --- 1. supply ripple, pixel lines quiet
  alterparam vddv = $vnow
  alterparam arip_now = $&arip
  alterparam asig_now = 0
  if s_now > 0
    setseed $snow
  end
  reset
  option temp = $tnow
  tran $&tmax $&t_m1 0 $&tmax
  let wc = cos(2 * pi * frel * time)
  let ws = sin(2 * pi * frel * time)
  * the supply really applied: its mean over the measured periods
  meas tran vdd_mean avg v(vdd) from=$&t_m0 to=$&t_m1
  set vdd_app = "$&vdd_mean"
  * 100 kHz amplitude of each waveform (see the header)
  let vocm = (v(outp) + v(outn)) / 2
  let vodr = v(outp) - v(outn)
  meas tran m_cm avg vocm from=$&t_m0 to=$&t_m1
  meas tran m_od avg vodr from=$&t_m0 to=$&t_m1
  let xdd = v(vdd) - vdd_mean
  let xcm = vocm - m_cm
  let xod = vodr - m_od
  let pdds = xdd * ws
  let pddc = xdd * wc
  let pcms = xcm * ws
  let pcmc = xcm * wc
  let pods = xod * ws
  let podc = xod * wc
  meas tran i_dds integ pdds from=$&t_m0 to=$&t_m1
  meas tran i_ddc integ pddc from=$&t_m0 to=$&t_m1
  meas tran i_cms integ pcms from=$&t_m0 to=$&t_m1
  meas tran i_cmc integ pcmc from=$&t_m0 to=$&t_m1
  meas tran i_ods integ pods from=$&t_m0 to=$&t_m1
  meas tran i_odc integ podc from=$&t_m0 to=$&t_m1
  let a_dd = 2 / tw * sqrt(i_dds^2 + i_ddc^2)
  let a_cm = 2 / tw * sqrt(i_cms^2 + i_cmc^2)
  let a_od = 2 / tw * sqrt(i_ods^2 + i_odc^2)
  set amp_dd = "$&a_dd"
  set amp_cm = "$&a_cm"
  set amp_od = "$&a_od"
  * --- 2. differential sine on the pixel lines, supply quiet (same sample)
  setplot const
  alterparam arip_now = 0
  alterparam asig_now = $&asig
  if s_now > 0
    setseed $snow
  end
  reset
  option temp = $tnow
  tran $&tmax $&t_m1 0 $&tmax
  let wc = cos(2 * pi * frel * time)
  let ws = sin(2 * pi * frel * time)
  let vin = v(vinb) - v(vina)
  let vodg = v(outp) - v(outn)
  meas tran m_in avg vin from=$&t_m0 to=$&t_m1
  meas tran m_og avg vodg from=$&t_m0 to=$&t_m1
  let xin = vin - m_in
  let xog = vodg - m_og
  let pins = xin * ws
  let pinc = xin * wc
  let pogs = xog * ws
  let pogc = xog * wc
  meas tran i_ins integ pins from=$&t_m0 to=$&t_m1
  meas tran i_inc integ pinc from=$&t_m0 to=$&t_m1
  meas tran i_ogs integ pogs from=$&t_m0 to=$&t_m1
  meas tran i_ogc integ pogc from=$&t_m0 to=$&t_m1
  let psrr_gain_dm = sqrt(i_ogs^2 + i_ogc^2) / sqrt(i_ins^2 + i_inc^2)
  let psrr_cm_db = 20 * log10(psrr_gain_dm * $amp_dd / $amp_cm)
  let psrr_100k_db = psrr_cm_db
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $vdd_app"
  echo "psrr_gain_dm = $&psrr_gain_dm"
  echo "psrr_cm_db = $&psrr_cm_db"
  * the differential figure: mismatch samples (nominal: symmetry)
  if s_now > 0 or diff_nominal > 0
    let psrr_diff_db = 20 * log10(psrr_gain_dm * $amp_dd / $amp_od)
    echo "psrr_diff_db = $&psrr_diff_db"
    if psrr_diff_db < psrr_100k_db
      let psrr_100k_db = psrr_diff_db
    end
  end
  echo "psrr_100k_db = $&psrr_100k_db"
  * the amplitudes behind the figures (V), for a reader of the output
  echo "ripple amplitudes (V): vdd $amp_dd cm $amp_cm od $amp_od"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
