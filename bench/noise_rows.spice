* noise_rows: the independent check of bench/noise.spice: the column in
* periodic operation (bench/sc_gain.spice's rows, no pixel step) with
* transient noise sources, the differential output sampled once per row
* at the read instant t_read (the end of the row's flat window).
* Measures (one point, nominal circuit):
*   rows_rms_uvrms   rms over nmeas rows (after nskip), mean removed (n - 1)
*   noise_h0_tran    DC transfer from the OTA input to the row's output: an
*                    offset vdc_step in series with the OTA's inp pin, no
*                    noise, output of row ndc - 1 over vdc_step
*   noise_h0a_tran   the same with the offset in the amplify phase only
*                    (phi1e open): the amplify phase's own part
*   gain_rows        CDS input +dvin in even rows, -dvin in odd ones, no
*                    noise: (out(k) - out(k-1)) / (2 sgn dvin) at the read
*                    instants of the last two rows
*   dc_resid_pct     how far the last rows of those three runs still move
* tests/noise.test writes the noise sizes of the point from bench/noise.spice
* and holds rows_rms_uvrms against noise_in_uvrms x gain_noise, the DC
* transfers against noise_h0 and noise_h0a, gain_rows against gain_noise.
*
* The noise sources, each a physical source of the column sized from
* .noise or from the switch's conductance, none from the noise bench's
* frequency-domain sum:
* - the OTA: ntrn in series with its inp pin (the `ota` wrapper, as the
*   noise bench's vtrn). White: trn_ew (the OTA devices' input-referred
*   density in the amplify phase at 1 MHz). 1/f: ew^2 fc/f (1k/f)^(af - 1)
*   (trn_fc_hz, trn_af: its fit at 10 Hz and 1 kHz), a sum of Lorentzians
*   at 1 Hz .. 100 kHz, two a decade (within 1 % of the power law from 30
*   Hz to 3 kHz, 3 % under at 10 Hz and 10 kHz, 10 % under at 3 Hz and 30
*   kHz where the bank ends), each white noise (trrandom, held every dt_k,
*   dt_k at most 1/(20 f_k)) through an RC, its low-frequency
*   density c_k / f_k, c_k = f_k S(f_k) 2 ln(sqrt 10) / pi, and started
*   stationary: a draw of its variance c_k pi/2 at t = 0, decaying with its
*   own time constant (else the slow ones would grow out of zero through
*   the record). Above 100 kHz the 1/f is under 4 % of the white. In the
*   reset phase (s1e high) the white part is scaled by krw, the 1/f by
*   krl (trn_krw, trn_krl: the OTA's bias moves with the phase; one noise
*   scaled, coherent, as the bench takes it).
* - each reset switch, while its phase is on: a current 4 kT g across it
*   (gn, gp: g = gsw_g, gated by s1e; outp, outn: gsw_o, gated by s1), g =
*   gds of its nfet plus pfet at the opening (channel thermal noise at
*   VDS = 0 is 4 kT g_ds0).
* The CMFB switches carry none (their part of the differential output,
* noise_cmfb_in_uvrms, is 4 uV of 413 at tt 27 C 1.5 V); the switches that
* are off carry none.
* White noise and switch noise: piecewise-linear sources (pwl, built in
* the control section from sgauss draws after setseed trn_seed: the same
* seed, the same record) on a grid of dtc = 50 ns, refined to dtf = 2 ns
* from wfine = 100 ns before each opening of phi1e to wpost after it. A
* linearly interpolated sequence of variance s^2 a point has the one-sided
* density 2 s^2 dt sinc^4(f dt): s^2 = S / (2 dt) per point, dt its share of
* the grid. Why the grid: the gn/gp switch and its node (32 uS, 0.5 pF at
* tt) have a 10 MHz band, whose kT/C a 20 ns trrandom would cut by a third
* (held source: sinc^2); a 2 ns trrandom over the whole run costs 7 s a row
* (each held step is a breakpoint and each breakpoint four steps).
* 100 ns is 6 of that node's time constants at tt, 3 at sf -40 C 1.35 V
* (what the 50 ns grid before it leaves reaches the opening as e^-6 of its
* variance). What the grid keeps, from the bench's spectra weighted by
* sinc^4(f dt): the kT/C 96 % of its power at tt (98 % at sf), the OTA's
* part of the amplify sample 91 % (99 %), of the reset charge 98 % (99 %):
* the check reads about 2 % (rms) low at tt from its grid, 0.5 % at sf.
* (25 ns would halve that at 45 % more steps.) trrandom's own breakpoints
* sit on other fractions of a nanosecond (td 0.1n, 0.2n): two breakpoints
* a rounding apart stop ngspice ("timestep too small").
* Statistics: the row samples are near-independent for the white part
* (the reset keeps little of a row: tt), not for the 1/f: seeds 1, 2, 3 at
* tt 27 C 1.5 V read 1296, 1490, 1326 uV at 120 rows (7.6 % sigma, their
* mean 5 % under the bench's prediction of 1444 uV). The record's mean
* removal takes the 1/f below about 1 / (nmeas tcyc) = 1.5 kHz out of the
* rms; tests/noise.test takes that part out of the prediction by hand (the
* sample mean's window |D_N(f)|^2 against the 1/f fit, through the DC
* transfer of this deck).
* Time: the noise run takes about 1000 steps a row (0.7 s), the runs
* without noise about 700 (0.4 s): 160 to 170 s for 130 + 3 x 16 rows at
* tt 27 C 1.5 V, model load included, two at once on a loaded 8-core host.
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); one set point
* (the compose lines), nominal circuit.

* ---------------- includes ----------------
.include corner.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* reltol 1e-5: the rms of 20 rows at sf -40 C 1.35 V moved by 0.04 % to
* 1e-6 (1e-4: 0.08 % at tt)
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
* levels and row timing: bench/sc_gain.spice's
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u twin=4u tflat=0.4u
.param tcyc={tres+tsig+twin+0.1u}
.param iref=0.25u cload=1p
* rows by count: nskip to reach the periodic state, nmeas measured; the
* noise seed
.param nskip=10 nmeas=120 trn_seed=1
* the point's temperature in kelvin (control section) for 4 kT g
.param tkel=300.15 kb=1.380649e-23
* the noise sizes of the point (tests/noise.test writes them from
* bench/noise.spice; these are tt 27 C 1.5 V's)
.param trn_ew=125n trn_fc=5.75k trn_af=1.095 krw=0.942 krl=0.945 gsw_g=32.7u gsw_o=3.18u
* the pwl grid: coarse dtc, fine dtf around each opening of phi1e
.param dtc=50n dtf=2n wfine=100n wpost=10n
* nscale 0: no noise; vdc an offset at the OTA input (vdcamp 1: amplify
* phase only); the no-noise runs' rows and offset; dvin the gain run's step
.param nscale=1 vdc=0 vdcamp=0
.param ndc=16 vdc_step=1m dvin=0.15 dve=0 dvo=0
* 1/f: Lorentzians at fb0 10^(k/2), k = 0 .. 10, weights ck (header)
.param pi_=3.14159265358979
.param fb0=1 cb={nscale*trn_ew*trn_ew*trn_fc*pow(1000,trn_af-1)*2*1.1512925465/pi_}
.param rb=1meg
.param ck0={cb*pow(fb0*pow(10,0),1-trn_af)}
.param ck1={cb*pow(fb0*pow(10,0.5),1-trn_af)}
.param ck2={cb*pow(fb0*pow(10,1),1-trn_af)}
.param ck3={cb*pow(fb0*pow(10,1.5),1-trn_af)}
.param ck4={cb*pow(fb0*pow(10,2),1-trn_af)}
.param ck5={cb*pow(fb0*pow(10,2.5),1-trn_af)}
.param ck6={cb*pow(fb0*pow(10,3),1-trn_af)}
.param ck7={cb*pow(fb0*pow(10,3.5),1-trn_af)}
.param ck8={cb*pow(fb0*pow(10,4),1-trn_af)}
.param ck9={cb*pow(fb0*pow(10,4.5),1-trn_af)}
.param ck10={cb*pow(fb0*pow(10,5),1-trn_af)}
.param wk0={2*pi_*fb0*pow(10,0)}
.param wk1={2*pi_*fb0*pow(10,0.5)}
.param wk2={2*pi_*fb0*pow(10,1)}
.param wk3={2*pi_*fb0*pow(10,1.5)}
.param wk4={2*pi_*fb0*pow(10,2)}
.param wk5={2*pi_*fb0*pow(10,2.5)}
.param wk6={2*pi_*fb0*pow(10,3)}
.param wk7={2*pi_*fb0*pow(10,3.5)}
.param wk8={2*pi_*fb0*pow(10,4)}
.param wk9={2*pi_*fb0*pow(10,4.5)}
.param wk10={2*pi_*fb0*pow(10,5)}

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: bench/sc_gain.spice's pulse trains (steps only in the gain
* run)
.param tstep0={tres+tsig}
.param tsw={tcyc-tsig-tres}
vea  vina vpa pulse(0 {-dve/2} {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
voa  vpa  vpx pulse(0 {-dvo/2} {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
veb  vinb vpb pulse(0 {dve/2}  {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
vob  vpb  vpx pulse(0 {dvo/2}  {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
vpix vpx 0 {vpix}
* the sequence and the clock drivers (quiet high level): bench/sc_gain.spice's
.param tlo1={tcyc-tres-2*tedge}
.param thi2={tcyc-tearly-2*tno-tres-3*tedge}
vs0  s0  0 pwl(0 1 {tres-tearly} 1 {tres-tearly+tedge} 0)
vs1e s1e 0 pulse(1 0 {tres-tearly} {tedge} {tedge} {tlo1} {tcyc})
vs1  s1  0 pulse(1 0 {tres} {tedge} {tedge} {tlo1} {tcyc})
vs2  s2  0 pulse(0 1 {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
vclk vclk 0 {vddv}
bp0   phi0   0 v = v(vclk) * v(s0)
bp0b  phi0b  0 v = v(vclk) * (1 - v(s0))
bp1e  phi1e  0 v = v(vclk) * v(s1e)
bp1eb phi1eb 0 v = v(vclk) * (1 - v(s1e))
bp1   phi1   0 v = v(vclk) * v(s1)
bp1b  phi1b  0 v = v(vclk) * (1 - v(s1))
bp2   phi2   0 v = v(vclk) * v(s2)
bp2b  phi2b  0 v = v(vclk) * (1 - v(s2))
* the reset switches' thermal noise, 4 kT g while their phase is on (pwl
* filled by the control section)
vng1 ng1 0 dc 0 pwl(0 0 1 0)
vng2 ng2 0 dc 0 pwl(0 0 1 0)
vno1 no1 0 dc 0 pwl(0 0 1 0)
vno2 no2 0 dc 0 pwl(0 0 1 0)
bnga xcol.gn vic i = v(ng1) * v(s1e)
bngb xcol.gp vic i = v(ng2) * v(s1e)
bnoa outp vco i = v(no1) * v(s1)
bnob outn vco i = v(no2) * v(s1)
* the OTA's input noise: white (pwl, control section) and the 1/f bank
vnw nw 0 dc 0 pwl(0 0 1 0)
vu0  u0  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck0/(fb0*pow(10,0))/2/5u)} 0)
vu1  u1  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck1/(fb0*pow(10,0.5))/2/5u)} 0)
vu2  u2  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck2/(fb0*pow(10,1))/2/5u)} 0)
vu3  u3  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck3/(fb0*pow(10,1.5))/2/5u)} 0)
vu4  u4  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck4/(fb0*pow(10,2))/2/5u)} 0)
vu5  u5  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck5/(fb0*pow(10,2.5))/2/5u)} 0)
vu6  u6  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck6/(fb0*pow(10,3))/2/5u)} 0)
vu7  u7  0 dc 0 trrandom(2 5u 0.1n {sqrt(ck7/(fb0*pow(10,3.5))/2/5u)} 0)
vu8  u8  0 dc 0 trrandom(2 0.5u 0.2n {sqrt(ck8/(fb0*pow(10,4))/2/0.5u)} 0)
vu9  u9  0 dc 0 trrandom(2 0.5u 0.2n {sqrt(ck9/(fb0*pow(10,4.5))/2/0.5u)} 0)
vu10 u10 0 dc 0 trrandom(2 0.5u 0.2n {sqrt(ck10/(fb0*pow(10,5))/2/0.5u)} 0)
r0  u0  f0  {rb}
r1  u1  f1  {rb}
r2  u2  f2  {rb}
r3  u3  f3  {rb}
r4  u4  f4  {rb}
r5  u5  f5  {rb}
r6  u6  f6  {rb}
r7  u7  f7  {rb}
r8  u8  f8  {rb}
r9  u9  f9  {rb}
r10 u10 f10 {rb}
c0  f0  0 {1/(2*pi_*rb*fb0)}
c1  f1  0 {1/(2*pi_*rb*fb0*pow(10,0.5))}
c2  f2  0 {1/(2*pi_*rb*fb0*pow(10,1))}
c3  f3  0 {1/(2*pi_*rb*fb0*pow(10,1.5))}
c4  f4  0 {1/(2*pi_*rb*fb0*pow(10,2))}
c5  f5  0 {1/(2*pi_*rb*fb0*pow(10,2.5))}
c6  f6  0 {1/(2*pi_*rb*fb0*pow(10,3))}
c7  f7  0 {1/(2*pi_*rb*fb0*pow(10,3.5))}
c8  f8  0 {1/(2*pi_*rb*fb0*pow(10,4))}
c9  f9  0 {1/(2*pi_*rb*fb0*pow(10,4.5))}
c10 f10 0 {1/(2*pi_*rb*fb0*pow(10,5))}
* the stationary start of each Lorentzian: a draw at t = 0 (held for far
* longer than the run) decaying with its time constant
vx0  x0  0 dc 0 trrandom(2 1 0 {sqrt(ck0*pi_/2)} 0)
vx1  x1  0 dc 0 trrandom(2 1 0 {sqrt(ck1*pi_/2)} 0)
vx2  x2  0 dc 0 trrandom(2 1 0 {sqrt(ck2*pi_/2)} 0)
vx3  x3  0 dc 0 trrandom(2 1 0 {sqrt(ck3*pi_/2)} 0)
vx4  x4  0 dc 0 trrandom(2 1 0 {sqrt(ck4*pi_/2)} 0)
vx5  x5  0 dc 0 trrandom(2 1 0 {sqrt(ck5*pi_/2)} 0)
vx6  x6  0 dc 0 trrandom(2 1 0 {sqrt(ck6*pi_/2)} 0)
vx7  x7  0 dc 0 trrandom(2 1 0 {sqrt(ck7*pi_/2)} 0)
vx8  x8  0 dc 0 trrandom(2 1 0 {sqrt(ck8*pi_/2)} 0)
vx9  x9  0 dc 0 trrandom(2 1 0 {sqrt(ck9*pi_/2)} 0)
vx10 x10 0 dc 0 trrandom(2 1 0 {sqrt(ck10*pi_/2)} 0)
* the sum, scaled in the reset phase, plus the offset of the no-noise runs
bntrn ntrn 0 v = ({vdc}) * (1 - ({vdcamp}) * v(s1e)) + v(nw) * (1 + (({krw}) - 1) * v(s1e)) + (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6)
+ + v(f7) + v(f8) + v(f9) + v(f10)
+ + v(x0) * exp(-time * ({wk0})) + v(x1) * exp(-time * ({wk1}))
+ + v(x2) * exp(-time * ({wk2})) + v(x3) * exp(-time * ({wk3}))
+ + v(x4) * exp(-time * ({wk4})) + v(x5) * exp(-time * ({wk5}))
+ + v(x6) * exp(-time * ({wk6})) + v(x7) * exp(-time * ({wk7}))
+ + v(x8) * exp(-time * ({wk8})) + v(x9) * exp(-time * ({wk9}))
+ + v(x10) * exp(-time * ({wk10}))) * (1 + (({krl}) - 1) * v(s1e))

* ---------------- DUT ----------------
* the column around the DUT's OTA; the `ota` it calls is the DUT's,
* included inside this one (local to it), behind btrn: ntrn in series
* with its inp pin (a global node: the wrapper has the cell's pins only)
.global ntrn
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.include dut.inc
btrn inpo inp v = v(ntrn)
xdut inpo inn outp outn vcmfb ibias vdd vss ota
.ends ota
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
* v(outp) - v(outn) at each row's read instant (control section)
.csparam tcyc={tcyc} tres={tres} tearly={tearly} tsig={tsig} twin={twin} nskip={nskip} nmeas={nmeas} trn_seed={trn_seed}
.csparam dtc={dtc} dtf={dtf} wfine={wfine} wpost={wpost} kb={kb} trn_ew={trn_ew} gsw_g={gsw_g} gsw_o={gsw_o}
.csparam ndc={ndc} vdc_step={vdc_step} dvin={dvin}
.control
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
* one set point, nominal circuit (a one-value compose is a scalar)
let t_now = temps_c
let v_now = vdds_v
set tnow = "$&t_now"
set vnow = "$&v_now"
let tkv = t_now + 273.15
let kt = kb * tkv
let t_rd = tres + tsig + twin
let t_opn = tres - tearly
let noise_h0_tran = 0
let noise_h0a_tran = 0
let gain_rows = 0
let dc_resid_pct = 0
let vdd_applied_v = 0
alterparam vddv = $vnow
alterparam tkel = $&tkv
* ---- 1. no noise: runs 0 and 1 the DC transfer from the OTA input to
* the row's output (an offset vdc_step in every phase; in the amplify
* phase only), run 2 the gain (CDS input +dvin in even rows, -dvin in odd)
alterparam nscale = 0
let h0r = vector(3) * 0
let h0e = vector(3) * 0
let run = 0
while run lt 3
  setplot const
  if run lt 2
    alterparam vdc = $&vdc_step
    alterparam vdcamp = $&run
    alterparam dve = 0
    alterparam dvo = 0
  else
    alterparam vdc = 0
    alterparam vdcamp = 0
    alterparam dve = $&dvin
    alterparam dvo = -$&dvin
  end
  setseed $&trn_seed
  reset
  option temp = $tnow
  let t_stop = ndc * tcyc
  save v(outp) v(outn) v(vdd)
  tran 10n $&t_stop 0 10n
  let vod = v(outp) - v(outn)
  meas tran vdd_applied_v find v(vdd) at=$&tcyc
  let t1 = (ndc - 1) * tcyc + t_rd
  meas tran y1 find vod at=$&t1
  let t1 = (ndc - 2) * tcyc + t_rd
  meas tran y2 find vod at=$&t1
  let t1 = (ndc - 3) * tcyc + t_rd
  meas tran y3 find vod at=$&t1
  if run lt 2
    let h0r[run] = y1 / vdc_step
    let h0e[run] = abs(y1 / y2 - 1) * 100
  else
    * the last row's input: +dvin (even row) or -dvin (odd)
    let k1 = ndc - 1
    let sgn = 1 - 2 * (k1 - 2 * floor(k1 / 2))
    let h0r[run] = (y1 - y2) / (2 * sgn * dvin)
    let h0e[run] = abs((y1 - y3) / (y1 - y2)) * 100
  end
  let run = run + 1
end
setplot const
let noise_h0_tran = h0r[0]
let noise_h0a_tran = h0r[1]
let gain_rows = h0r[2]
let dc_resid_pct = vecmax(h0e)
* ---- 2. the noise rows
alterparam nscale = 1
alterparam vdc = 0
alterparam vdcamp = 0
alterparam dve = 0
alterparam dvo = 0
setseed $&trn_seed
reset
option temp = $tnow
let nrow = nskip + nmeas
* the noise grid of one row, from its start: coarse dtc, fine dtf from
* wfine before the opening of phi1e to wpost after it
let gt = vector(2000) * 0
let ng = 0
let tw0 = t_opn - wfine
let tw1 = t_opn + wpost
let tc = 0
while tc lt tw0 - dtc / 100
  let gt[ng] = tc
  let ng = ng + 1
  let tc = tc + dtc
end
let tc = tw0
while tc lt tw1 - dtf / 100
  let gt[ng] = tc
  let ng = ng + 1
  let tc = tc + dtf
end
let tc = tw1
while tc lt tcyc - dtc / 100
  let gt[ng] = tc
  let ng = ng + 1
  let tc = tc + dtc
end
* each point's share of time (half the spans to its neighbours): a
* linearly interpolated sequence of variance s^2 per point has the
* one-sided density 2 s^2 dt below 1/dt
let gd = vector(ng) * 0
let k = 0
while k < ng
  if k = 0
    let tp = gt[ng - 1] - tcyc
  else
    let tp = gt[k - 1]
  end
  if k = ng - 1
    let tn = gt[0] + tcyc
  else
    let tn = gt[k + 1]
  end
  let gd[k] = (tn - tp) / 2
  let k = k + 1
end
* the pwl vectors: times at even places, 1 / sqrt(2 dt) at odd ones
let npw = nrow * ng
let tpat = vector(2 * npw) * 0
let spat = vector(2 * npw) * 0
let r = 0
let i = 0
while r lt nrow
  let k = 0
  while k lt ng
    let tpat[2 * i] = r * tcyc + gt[k]
    let spat[2 * i + 1] = 1 / sqrt(2 * gd[k])
    let i = i + 1
    let k = k + 1
  end
  let r = r + 1
end
let pw_w = tpat + spat * sgauss(vector(2 * npw)) * trn_ew
let pw_g1 = tpat + spat * sgauss(vector(2 * npw)) * sqrt(4 * kt * gsw_g)
let pw_g2 = tpat + spat * sgauss(vector(2 * npw)) * sqrt(4 * kt * gsw_g)
let pw_o1 = tpat + spat * sgauss(vector(2 * npw)) * sqrt(4 * kt * gsw_o)
let pw_o2 = tpat + spat * sgauss(vector(2 * npw)) * sqrt(4 * kt * gsw_o)
alter @vnw[pwl] = pw_w
alter @vng1[pwl] = pw_g1
alter @vng2[pwl] = pw_g2
alter @vno1[pwl] = pw_o1
alter @vno2[pwl] = pw_o2
let t_stop = nrow * tcyc
save v(outp) v(outn)
tran 10n $&t_stop 0 $&dtc
let vod = v(outp) - v(outn)
let y = vector(nmeas)
let kk = 0
while kk < nmeas
  let t1 = (kk + nskip) * tcyc + t_rd
  meas tran vk find vod at=$&t1
  let y[kk] = vk
  let kk = kk + 1
end
let ym = mean(y)
let rows_rms_uvrms = sqrt(mean((y - ym)^2) * nmeas / (nmeas - 1)) * 1e6
let rows_mean_uv = ym * 1e6
echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
echo "vdd_applied_v = $&vdd_applied_v"
echo "rows_rms_uvrms = $&rows_rms_uvrms"
echo "rows_mean_uv = $&rows_mean_uv"
echo "rows = $&nmeas"
echo "noise_h0_tran = $&noise_h0_tran"
echo "noise_h0a_tran = $&noise_h0a_tran"
echo "gain_rows = $&gain_rows"
echo "dc_resid_pct = $&dc_resid_pct"
echo "end point"
quit
.endc
.end
