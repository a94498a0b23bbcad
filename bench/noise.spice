* noise: input-referred noise of the CDS stage after CDS (row noise_in_uvrms),
* from two .noise analyses of the held phases of bench/sc_gain.spice (same
* caps, switches, CMFB and load). Floating nodes get their reset DC level
* from 1e15 H inductors (open above 1 Hz: 6e15 ohm against 3e11 ohm of the
* 0.5 pF virtual-ground node), as in bench/sc_gain_ac.spice.
* Measures, per point:
*   gain_noise            .ac at 10 Hz of the amplify phase, CDS input +1
*   noise_ota_out_uvrms   .noise of the amplify phase held, v(outp,outn),
*                         total over 1 Hz .. 1 GHz
*   noise_ota_in_uvrms    noise_ota_out / gain_noise
*   noise_ktc_in_uvrms    the virtual-ground reset switches' part of the
*                         charge frozen on gn/gp, referred to the input
*   noise_rst_in_uvrms    all of the charge frozen on gn/gp, referred
*   noise_in_uvrms        sqrt(noise_ota_in^2 + noise_rst_in^2)
*   noise_ktc_hand_uvrms  sqrt(2 k T (Cs + Cf)) / Cs, unit cap measured here
*   trn_en_nv             white density of vtrn that gives noise_ota_out
*
* How the output sample is made (sc_gain timing): phi1e opens first, 20 ns
* before phi1; phi2 closes 20 ns after phi1 opens; the output is read at the
* end of phi2, about 4 us later.
* - phi1e opening freezes the charge on each virtual ground (gn, gp): from
*   then on the node is capacitive only (Cs to the pixel line, Cf to the
*   output, the OTA gate), so its charge Q = Cg v(g) - Cf v(out) - Cs v(pix)
*   holds, and in phi2 the OTA moves it onto Cf: vout = Q / Cf. Q carries
*   the noise of the whole reset phase at that instant: the gn/gp switches'
*   kT/C, and the noise of the outputs, which the output switches hold at
*   vco through some 0.5 Mohm (tt, mid-rail transmission gate), so the OTA
*   noise of the reset phase, amplified open loop (about 8x at tt) into that
*   resistance, sits on Cf. That part is included: it is sampled.
* - phi1 opening (output switches) freezes nothing: in phi2 the OTA drives
*   the outputs, no charge is conserved there; the output switches' noise
*   counts only through v(out) at the phi1e edge, which Q holds.
* - the amplify phase: the OTA (and the off switches) add a stationary noise
*   at the output; one sample of it has the variance of the output noise
*   integrated over frequency (noise_ota_out).
* - the two parts are added as independent: true of white noise (the two
*   instants are microseconds apart, the loops' time constants 0.2-0.5 us);
*   the OTA's 1/f noise is the same in both instants and adds to both with
*   the same sign, so the sum in power understates its part (about 1.5 % of
*   each part's power per decade of band below 10 kHz at tt).
* - both .noise runs are of a stationary state. The held outputs reach
*   theirs within the 1 us reset where the output switches' time constant
*   (about 0.5 us at tt 27 C 1.5 V) is short; at low supply and cold (ss,
*   fs -40 C 1.35 V: 20 us and more) they do not, the reset part is not
*   the periodic state and its figure is a flag, not a number.
* tests/noise.test checks the sampling model at tt against a periodic
* transient of bench/sc_gain.spice with white noise at vtrn (rows sampled
* once each): .noise's amplify + reset prediction, within its statistics.
* Q by a charge probe: the reset switches of gn and gp each carry a 0 V
* source; F sources put the difference of their currents into a 1 pF
* integrator (cint, with a noiseless 1e15 H to ground for DC), so v(qint) =
* Q(gn) - Q(gp) over cint. The .noise total of v(qint) in the reset phase
* is that charge's rms; the part of the four switch devices of xsga/xsgb
* is its kT/C. Not done as "v(gp,gn) x node capacitance": at any frequency
* where the inductors are open the hold-state node capacitance is Miller-
* multiplied by the OTA's open-loop gain into the output switches (1.37 pF
* against 0.52 pF at tt), and v(gp,gn) leaves out the charge -Cf v(out).
* Referral: Cf_eff from an .ac of the amplify phase with a current injected
* into gp and out of gn (vout = 2 I / (w Cf_eff)); output = Q / Cf_eff;
* input = output / gain_noise.
* Band 1 Hz .. 1 GHz, 20 points a decade. Top: the amplify phase rolls off
* above 1 MHz (0.07 % of its power above 100 MHz at tt); the reset charge
* has the first-order band of the switches (about 2.5 MHz at tt: 1.5 % of
* its power above 100 MHz, some 0.15 % above 1 GHz, left out). Bottom: the
* OTA's 1/f noise has no end; below 10 Hz lies 1.8 % of each part's power
* at tt (1-10 Hz raised by the off switches' leakage, which lifts the noise
* gain there); 1 Hz stands for a second of frame-to-frame drift.
* trn_en_nv: en^2 * integral |H|^2 df = integral of the output noise power,
* H = onoise / inoise of the amplify-phase .noise (vtrn in series with the
* OTA's inp pin), both integrals by the same trapezoid rule (integ).
* Time: about 0.4 s of ngspice per point after a 3 s model load; the
* 45-point set in 26 s on 2 cores (5 ngspice).
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control section
* takes its set points from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
* OTA input common mode and output reference, as bench/sc_gain.spice
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
* the column's unit cap 7 um x 7 um; ncs, ncf: its units in Cs and Cf
* (the hand kT/C uses them; tests/noise.test holds them to the column)
.param wu=7 ncs=4 ncf=1
.param iref=0.25u cload=1p lbig=1e15
* .ac of gain and Cf_eff at fac; injected current; charge integrator
.param fac=10 iinj=1p cint=1p
* noise band and points per decade
.param fmin=1 fmax=1g npd=20

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines: CDS input (reset - signal) = +1 in the gain .ac
vina vina 0 dc {vpix} ac 0.5 180
vinb vinb 0 dc {vpix} ac 0.5 0
* the phases held: the amplify phase here (phi2 on, phi1 phi1e phi0 off);
* the control section alters them to the reset phase (phi1, phi1e on)
vp0   phi0   0 0
vp0b  phi0b  0 {vddv}
vp1e  phi1e  0 0
vp1eb phi1eb 0 {vddv}
vp1   phi1   0 0
vp1b  phi1b  0 {vddv}
vp2   phi2   0 {vddv}
vp2b  phi2b  0 0
* current into gp and out of gn for Cf_eff (off until the control turns it on)
iinp 0 xcol.gp dc 0 ac 0
iinn 0 xcol.gn dc 0 ac 0 180
* a lone unit cap on an AC source: the unit capacitance of the model
vcu cu 0 dc 0 ac 1

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc). Two
* cells the column calls are wrapped here, each around the cell itself
* (included inside, local to the wrapper):
* - `ota`: vtrn in series with the OTA's inp pin (inpo: the OTA side),
*   the input of both .noise runs (and the noise place of the transient
*   benches)
* - `tg`: a 0 V charge sense vq in series with side a of every switch; the
*   probes read those of the virtual-ground reset switches, xcol.xsga (gn)
*   and xcol.xsgb (gp): i(vq) flows from the node into the switch
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.include dut.inc
vtrn inpo inp dc 0 ac 0
xdut inpo inn outp outn vcmfb ibias vdd vss ota
.ends ota
.subckt tg a b ph phb vdd vss
.include tg.inc
vq a as 0
xsw as b ph phb vdd vss tg
.ends tg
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
* the lone unit cap: the column's unit (7 um x 7 um; tests/noise.test holds
* wu, ncs and ncf against cells/column.spice)
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}

* ---------------- probes ----------------
* charge probe: v(qint) = (Q(gn) - Q(gp)) / cint, Q = integral of the
* current through the reset switch into the node
fqp 0 qint v.xcol.xsgb.vq 1
fqn qint 0 v.xcol.xsga.vq 1
cqint qint 0 {cint}
lqint qint 0 {lbig}
.csparam fac={fac} iinj={iinj} cint={cint} ncs={ncs} ncf={ncf}
.csparam fmin={fmin} fmax={fmax} npd={npd}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let kboltz = 1.380649e-23
let w_ac = 2 * pi * fac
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
  let kt = kboltz * (t_now + 273.15)
  alterparam vddv = $vnow
  if s_now > 0
    setseed $snow
  end
  reset
  option temp = $tnow
  * ---- amplify phase (the netlist's phases)
  op
  let vdd_op = v(vdd)
  set vdd_app = "$&vdd_op"
  * gain of the CDS input (real part at 10 Hz: phase within a degree of 0),
  * and the lone unit cap in the same run
  ac lin 1 $&fac $&fac
  let g_n = real(v(outp) - v(outn))
  set gain_n = "$&g_n"
  let c_u = abs(i(vcu)) / w_ac
  set cu_f = "$&c_u"
  * Cf_eff: +iinj into gp, -iinj into gn, pixel lines quiet
  alter vina acmag = 0
  alter vinb acmag = 0
  alter iinp acmag = $&iinj
  alter iinn acmag = $&iinj
  ac lin 1 $&fac $&fac
  let cf_e = 2 * iinj / (w_ac * abs(v(outp) - v(outn)))
  set cf_eff = "$&cf_e"
  alter iinp acmag = 0
  alter iinn acmag = 0
  * the output noise of the amplify phase; H from vtrn in the same run
  noise v(outp,outn) v.xcol.xota.vtrn dec $&npd $&fmin $&fmax
  let ota_out = onoise_total
  set ota_out_v = "$&ota_out"
  setplot previous
  let h2 = (onoise_spectrum / inoise_spectrum)^2
  let int_h2 = integ(h2)
  let int_on2 = integ(onoise_spectrum^2)
  let ilast = length(h2) - 1
  let en = sqrt(int_on2[ilast] / int_h2[ilast])
  set en_v = "$&en"
  * ---- reset phase: phi1 and phi1e on, phi2 off
  alter vp1 dc = $vnow
  alter vp1b dc = 0
  alter vp1e dc = $vnow
  alter vp1eb dc = 0
  alter vp2 dc = 0
  alter vp2b dc = $vnow
  * per-device totals (the last argument) for the switches' part
  noise v(qint) v.xcol.xota.vtrn dec $&npd $&fmin $&fmax 1
  let q_all = onoise_total * cint
  let q_sw = cint * sqrt(onoise_total.m.xcol.xsga.xsw.xn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcol.xsga.xsw.xp.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xcol.xsgb.xsw.xn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcol.xsgb.xsw.xp.msky130_fd_pr__pfet_01v8^2)
  set q_all_c = "$&q_all"
  set q_sw_c = "$&q_sw"
  * ---- figures
  setplot const
  let gain_noise = $gain_n
  let noise_ota_out_uvrms = $ota_out_v * 1e6
  let noise_ota_in_uvrms = noise_ota_out_uvrms / gain_noise
  let noise_rst_in_uvrms = $q_all_c / $cf_eff / gain_noise * 1e6
  let noise_ktc_in_uvrms = $q_sw_c / $cf_eff / gain_noise * 1e6
  let noise_in_uvrms = sqrt(noise_ota_in_uvrms^2 + noise_rst_in_uvrms^2)
  let noise_ktc_hand_uvrms = sqrt(2 * kt * (ncs + ncf) * $cu_f) / (ncs * $cu_f) * 1e6
  let trn_en_nv = $en_v * 1e9
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $vdd_app"
  echo "noise_in_uvrms = $&noise_in_uvrms"
  echo "noise_ota_in_uvrms = $&noise_ota_in_uvrms"
  echo "noise_ktc_in_uvrms = $&noise_ktc_in_uvrms"
  echo "noise_rst_in_uvrms = $&noise_rst_in_uvrms"
  echo "noise_ktc_hand_uvrms = $&noise_ktc_hand_uvrms"
  echo "noise_ota_out_uvrms = $&noise_ota_out_uvrms"
  echo "trn_en_nv = $&trn_en_nv"
  echo "gain_noise = $&gain_noise"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
