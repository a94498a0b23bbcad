* noise: input-referred noise of the running CDS stage after CDS (row
* noise_in_uvrms), one output sample of a row, from .noise linearised at
* the operating point the periodic stage has at the two instants that make
* the sample, referred by the gain the periodic stage runs at.
*
* Measures, per point:
*   gain_noise            the periodic gain, as bench/sc_gain.spice's run A:
*                         rows of alternating CDS input +-dvin, rows by count
*                         (conv of the step, nrow0 .. nrow_max), gain_alt of
*                         the last two rows' window means
*   noise_in_uvrms        the row: all of the sample's noise, input-referred
*   noise_amp_in_uvrms    the amplify phase's noise in the sample (all sources)
*   noise_rst_in_uvrms    the charge the reset leaves on gn/gp (all sources)
*   noise_ktc_in_uvrms    .. its part from the gn/gp reset switches (kT/C)
*   noise_osw_in_uvrms    .. its part from the output reset switches
*   noise_cmfb_in_uvrms   the CMFB switches' part, both instants
*   noise_ota_in_uvrms    the OTA's part, both instants, coherently
*   noise_corr_in_uvrms   the OTA's cross term of the two instants, signed:
*                         noise_in^2 = amp^2 + rst^2 + corr |corr|
*   noise_ktc_hand_uvrms  sqrt(2 kT (Cs + Cf)) / Cs, unit cap measured here
*   noise_ota_out_uvrms   the amplify phase's output noise (all sources)
*   trn_en_nv             white density at the OTA input (vtrn) that gives
*                         noise_ota_out_uvrms: en^2 int |Ha|^2 = int onoise^2
*   trn_ew_nv trn_fc_hz trn_af   the OTA's input noise in the amplify phase
*                         (its devices only, referred to vtrn), fitted as
*                         ew^2 (1 + fc/f (1k/f)^(af - 1)): ew at fw, fc and
*                         af from 10 Hz and 1 kHz
*   trn_krw trn_krl       the OTA's input noise in the reset phase over the
*                         amplify phase's, amplitude, at 100 kHz and 1 kHz
*   noise_h0 noise_h0a    DC transfer from vtrn to the sample (at flow):
*                         both instants, and the amplify phase alone
*   gsw_g_us gsw_o_us     gds (nfet + pfet) of the gn and outp reset switches
*                         at the opening
*   gain_held             .ac gain of the held amplify phase at 10 Hz
*   psrr_held_cm_db       VDD (OTA supply, switch n-wells) to the output CM
*                         at 100 kHz, held amplify phase, quiet clock levels,
*                         referred by gain_noise; psrr_held_dm_db the
*                         differential output (Monte Carlo samples only): the
*                         amplify phase's ripple at the read instant plus the
*                         reset charge's (.ac of the reset phase, charge
*                         probe, through Kq), frozen dtcds earlier, as
*                         phasors (tt seed 1: 53.0 dB, 70.2 dB from the
*                         amplify phase alone, psrr_held_dma_db; the sampled
*                         stage 53.5 dB)
*   hold_r_*_v hold_a_*_v the held levels (gn gp outp outn vcmfb): at the
*                         opening of phi1e (r) and at the read instant (a)
*   noise_rows_alt noise_rows_zero noise_conv_alt_pct noise_conv_zero_pct
*                         the periodic runs: rows, and how far the last
*                         rows still differ (% of conv's reference)
*
* The operating point. Run Z: the same rows with no pixel step (zero CDS
* input), rows by count until gn, gp, outp, outn and vcmfb at the two
* instants of a row agree with the row before within conv of A's output
* step. Its last row gives the held levels: at the opening of phi1e (the
* instant the charge on gn/gp freezes: the start of the s1e edge) and at the
* read instant t_read (the end of the flat window). Each held phase pins
* its floating nodes (all five, in both phases) to those levels through
* 1e15 H inductors from sources set to them: a short at DC, open above 1 Hz.
* In the transients the same branches are 1 pH in series with 1e15 ohm:
* inert, and no 1e15 H inductor in a transient (its step control crawls at
* 0.3 ns steps here). The phases are the B-sources of sc_gain on 0/1
* control sources whose dc values (used by op, ac and noise, not by tran)
* the control section sets per held phase.
*
* How the sample is made: phi1e opening freezes the charge on each virtual
* ground, Q = integral of the current through its reset switch; the output
* switches keep the outputs near vco; in phi2 the OTA moves Q onto Cf and
* the output is read at t_read, dt = tearly + tsig + twin = 4.32 us after
* the opening. So the sample is
*   Kq (Q(gn) - Q(gp)) + (amplify-phase output at t_read)
* Kq = vod / (Q(gn) - Q(gp)) of the amplify phase at fac (-1 / Cf_eff: a
* charge injected into gp and out of gn). Q by a charge probe: a 0 V
* source vq in series with every switch (the tg wrapper); F sources put
* the difference of the gn and gp switch currents into cint; v(qint) cint
* is Q(gn) - Q(gp). Both parts by .noise in the held phase of their
* instant: the reset phase at the opening levels (output v(qint)), the
* amplify phase at the read levels (output v(outp,outn)).
* The OTA is in both parts with the same noise: its input-referred noise
* en(t) (vtrn, in series with the OTA's inp pin, is the input of both
* .noise runs and of their .ac): H_a(f) = vod / vtrn of the amplify phase,
* H_r(f) = Kq cint v(qint) / vtrn of the reset phase, both complex (.ac).
* Its part of the sample is
*   int |sqrt(S_a) H_a + sqrt(S_r) H_r e^{-j 2 pi f dt}|^2 df
* S_a, S_r: the OTA devices' part of each phase's .noise (the total minus
* the 26 switch devices, per frequency) over |H|^2. S_r/S_a is 0.89 at tt
* 27 C 1.5 V and 0.54 at sf -40 C 1.35 V (trn_krw^2: the OTA's bias moves
* with the phase), so the two are taken as one noise scaled per phase
* (coherence 1). Everything else (switch thermal noise, off switches) is
* independent of the other instant: in power.
* Bands: 1 Hz .. fsplit log (npd a decade), fsplit .. flin linear in steps
* of dflin (e^{-j 2 pi f dt} turns once per 231 kHz: 23 steps a turn), flin
* .. 1 GHz log. The cross term is taken up to flin: above it its envelope
* holds 0.6 % of the power at tt 27 C 1.5 V and turns every 231 kHz (between
* 5 and 10 MHz its running integral moves by 0.03 % of the power).
* trn_en_nv: en^2 int |H_a|^2 = int onoise^2 (amplify phase), both by the
* same trapezoid rule (integ): the white source that gives the amplify
* phase's output noise, for bench/noise_tran.spice.
* What it sees: the periodic state's bias at the two instants (the reset
* does not bring the outputs to vco: 15 mV above at tt, and the OTA's
* currents follow), the charge the reset freezes and the amplify phase's
* noise, the OTA's 1/f in both with its sign, and the referral by the gain
* the stage runs at. What it does not see: each phase is linearised as if
* it lasted for ever (stationary). A reset that does not settle (output
* switch time constant against the 1 us reset: 0.35 us at tt, 0.9 us at sf
* -40 C 1.35 V, 14 us at ss -40 C 1.35 V) keeps part of the row before,
* which the held reset phase cannot see: its figure is then a flag, not a
* number (ss, fs -40 C 1.35 V). The row-to-row residue of a held level (a
* row's output carries into the next: the periodic DC transfer reads 4 %
* above noise_h0 at tt and 16 % at sf -40 C 1.35 V: tests/noise.test) is
* outside the held model too: it lifts the 1/f, which rows see as DC.
* Band: below 1 Hz nothing (frame-to-frame drift of a second). Below 10 Hz
* the gmin leakage of the floating nodes (1e-12 S per junction) lifts the
* noise gain: |H_a| 5.9 at 1 Hz against 5.0 from 10 Hz up at tt.
* tests/noise.test holds it against a periodic transient with the OTA's
* noise (white and 1/f, scaled per phase) and the reset switches' thermal
* noise, sampled once per row (bench/noise_rows.spice), at tt 27 C 1.5 V and
* sf -40 C 1.35 V, and its DC transfer against that transient's.
* Time: two periodic transients (A: 12 rows at tt, 14 to 24 elsewhere; Z:
* 10 to 16 rows) and the held analyses (about 1.5 s): about 16 s of
* ngspice per point at tt 27 C 1.5 V after the model load (3 to 7 s).
* The 45 points: 18 min 44 s of ngspice in all (8 min 17 s on 4 cores).
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control
* section takes its set points from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* as bench/sc_gain.spice: two rows agree to 0.01 % of the step only at 1e-6
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
* OTA input common mode and output reference, as bench/sc_gain.spice
.param vic={vddv-0.05}
.param vco={vddv/2}
* pixel-side common mode; dvin the CDS step of the gain run; dve, dvo the
* CDS input of even and odd rows of the run now (control section)
.param vpix=0.8 dvin=0.15 dve=0.15 dvo=-0.15
* row timing and rows by count: bench/sc_gain.spice's, unchanged
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u twin=4u tflat=0.4u
.param tcyc={tres+tsig+twin+0.1u}
.param nrow0=8 nrow_max=24 conv=1e-4
.param iref=0.25u cload=1p
* the column's unit cap 7 um x 7 um; ncs, ncf: its units in Cs and Cf
* (the hand kT/C uses them; tests/noise.test holds them to the column)
.param wu=7 ncs=4 ncf=1
* hold branches: in the transients ltr in series with rhold (inert); held,
* lbig in series with rheld
.param lbig=1e15 ltr=1p rhold=1e15 rheld=1m rqtr=1k
* .ac of the gain and Kq at fac; injected current; charge integrator; PSRR
.param fac=10 iinj=1p cint=1p frel=100k
* bands, and the frequencies of the fitted figures
.param fmin=1 fsplit=10k flin=10meg fmax=1g npd=20 dflin=10k
.param fw=1meg fkr=100k flow=100

* ---------------- sources ----------------
* the supply; its ac is the PSRR ripple (OTA supply and switch n-wells)
vdd  vdd 0 dc {vddv} ac 0
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines, as bench/sc_gain.spice; the ac (CDS input +1) is the gain
* .ac of the held amplify phase
.param tstep0={tres+tsig}
.param tsw={tcyc-tsig-tres}
vea  vina vpa dc 0 ac 0 180 pulse(0 {-dve/2} {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
voa  vpa  vpx pulse(0 {-dvo/2} {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
veb  vinb vpb dc 0 ac 0 pulse(0 {dve/2}  {tstep0}      {tedge} {tedge} {tsw} {2*tcyc})
vob  vpb  vpx pulse(0 {dvo/2}  {tstep0+tcyc} {tedge} {tedge} {tsw} {2*tcyc})
vpix vpx 0 {vpix}
* the sequence, 0/1, as bench/sc_gain.spice; the dc values (op, ac,
* noise) are the held phase's, set by the control section
.param tlo1={tcyc-tres-2*tedge}
.param thi2={tcyc-tearly-2*tno-tres-3*tedge}
vs0  s0  0 dc 0 pwl(0 1 {tres-tearly} 1 {tres-tearly+tedge} 0)
vs1e s1e 0 dc 0 pulse(1 0 {tres-tearly} {tedge} {tedge} {tlo1} {tcyc})
vs1  s1  0 dc 0 pulse(1 0 {tres} {tedge} {tedge} {tlo1} {tcyc})
vs2  s2  0 dc 1 pulse(0 1 {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
* the clock drivers' high level: quiet (sc_gain's clkrip = 0), so the
* PSRR .ac ripples the OTA supply and the n-wells only
vclk vclk 0 {vddv}
bp0   phi0   0 v = v(vclk) * v(s0)
bp0b  phi0b  0 v = v(vclk) * (1 - v(s0))
bp1e  phi1e  0 v = v(vclk) * v(s1e)
bp1eb phi1eb 0 v = v(vclk) * (1 - v(s1e))
bp1   phi1   0 v = v(vclk) * v(s1)
bp1b  phi1b  0 v = v(vclk) * (1 - v(s1))
bp2   phi2   0 v = v(vclk) * v(s2)
bp2b  phi2b  0 v = v(vclk) * (1 - v(s2))
* current into gp and out of gn for Kq (off until the control turns it on)
iinp 0 xcol.gp dc 0 ac 0
iinn 0 xcol.gn dc 0 ac 0 180
* a lone unit cap on an ac source: the unit capacitance of the model
vcu cu 0 dc 0 ac 0
* far ends of the hold branches: the held levels (control section)
vhgn hgn 0 dc {vic}
vhgp hgp 0 dc {vic}
vhop hop 0 dc {vco}
vhon hon 0 dc {vco}
vhcm hcm 0 dc {vco}

* ---------------- DUT ----------------
* the column (cells/column.spice) around the DUT's OTA (dut.inc). Two
* cells it calls are wrapped here, each around the cell itself (included
* inside, local to the wrapper):
* - `ota`: vtrn in series with the OTA's inp pin (inpo: the OTA side), the
*   input of every .noise and of the .ac of H_a and H_r
* - `tg`: a 0 V charge sense vq in series with side a of every switch:
*   i(vq) flows from the node into the switch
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
* hold branches of the floating nodes
lgn xcol.gn    lgn1 {ltr}
lgp xcol.gp    lgp1 {ltr}
lop outp       lop1 {ltr}
lon outn       lon1 {ltr}
lcm xcol.vcmfb lcm1 {ltr}
rgn lgn1 hgn {rhold} noisy=0
rgp lgp1 hgp {rhold} noisy=0
rop lop1 hop {rhold} noisy=0
ron lon1 hon {rhold} noisy=0
rcm lcm1 hcm {rhold} noisy=0
* the lone unit cap: the column's unit (tests/noise.test holds wu, ncs and
* ncf against cells/column.spice)
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}

* ---------------- probes ----------------
* charge probe: v(qint) = (Q(gn) - Q(gp)) / cint, Q = integral of the
* current through the reset switch into the node; held: lbig to ground
* (DC), in the transients a 1 kohm load (qint is not read there)
fqp 0 qint v.xcol.xsgb.vq 1
fqn qint 0 v.xcol.xsga.vq 1
cqint qint 0 {cint}
lqint qint lq1 {ltr}
rqint lq1 0 {rqtr} noisy=0
.csparam tcyc={tcyc} tres={tres} tearly={tearly} tsig={tsig} twin={twin} tflat={tflat}
.csparam dvin={dvin} nrow0={nrow0} nrow_max={nrow_max} conv={conv} lbig={lbig} rheld={rheld}
.csparam fac={fac} iinj={iinj} cint={cint} ncs={ncs} ncf={ncf} frel={frel}
.csparam fmin={fmin} fsplit={fsplit} flin={flin} fmax={fmax} npd={npd} dflin={dflin}
.csparam fw={fw} fkr={fkr} flow={flow}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner; seed 0
* is the nominal circuit, seed N > 0 is Monte Carlo sample N (setseed N)
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let kboltz = 1.380649e-23
let w_ac = 2 * pi * fac
let t_max = nrow_max * tcyc
* a row's read instant and the opening of its phi1e, from the row's start
let t_rd = tres + tsig + twin
let t_op = tres - tearly
let dtcds = t_rd - t_op
let nlin = floor((flin - fsplit) / dflin + 0.5) + 1
* indices of the fitted figures' frequencies in their bands
let i10 = floor(npd * log10(10 / fmin) + 0.5)
let i1k = floor(npd * log10(1000 / fmin) + 0.5)
let ilow = floor(npd * log10(flow / fmin) + 0.5)
let iw = floor((fw - fsplit) / dflin + 0.5)
let ikr = floor((fkr - fsplit) / dflin + 0.5)
let kpt = 0
while kpt < npt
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
  let kt = kboltz * (t_now + 273.15)
  * cross-run figures: made here, in the const plot, so that each run's
  * let updates them rather than a vector of its own plot
  let m = vector(nrow_max) * 0
  let hz = vector(20) * 0
  let st = 1
  let resid = 0
  let gain_noise = 0
  let rows_alt = 0
  let rows_zero = 0
  let conv_alt_pct = 0
  let conv_zero_pct = 0
  let vdd_applied_v = 0
  * ---- runs: 0 = A (alternating CDS input: the gain), 1 = Z (no step:
  * the held levels)
  let run = 0
  while run < 2
    setplot const
    alterparam vddv = $vnow
    let dve_now = dvin
    let dvo_now = -dvin
    if run = 1
      let dve_now = 0
      let dvo_now = 0
    end
    alterparam dve = $&dve_now
    alterparam dvo = $&dvo_now
    * reset redraws the mismatch of every instance: seed first
    if s_now > 0
      setseed $snow
    end
    reset
    * after reset: reset puts the temperature back to the deck's
    option temp = $tnow
    let nr = nrow0
    let t_chk = nr * tcyc
    delete all
    save v(outp) v(outn) v(xcol.gn) v(xcol.gp) v(xcol.vcmfb) v(vdd)
    stop when time > $&t_chk
    tran 10n $&t_max
    let more = 1
    while more > 0
      let vod = v(outp) - v(outn)
      if run = 0
        * A: the window means of the last three rows (sc_gain's run A)
        let r = nr - 3
        while r < nr
          let t1 = r * tcyc + t_rd
          let t0 = t1 - tflat
          meas tran m_r avg vod from=$&t0 to=$&t1
          let m[r] = m_r
          let r = r + 1
        end
        let k1 = nr - 1
        let k2 = nr - 2
        let k3 = nr - 3
        let st = abs(m[k1] - m[k2]) / 2
        let resid = abs(m[k1] - m[k3]) / st
      else
        * Z: the five nodes at both instants of the last two rows
        let r = nr - 2
        let j = 0
        while r < nr
          foreach nd xcol.gn xcol.gp outp outn xcol.vcmfb
            let t1 = r * tcyc + t_op
            meas tran y_o find v($nd) at=$&t1
            let t1 = r * tcyc + t_rd
            meas tran y_r find v($nd) at=$&t1
            let hz[j] = y_o
            let hz[j + 5] = y_r
            let j = j + 1
          end
          let j = 10
          let r = r + 1
        end
        let dh = abs(hz[0, 9] - hz[10, 19])
        let resid = vecmax(dh) / st
      end
      let more = 0
      if resid gt conv
        if nr lt nrow_max
          let more = 1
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
    let k1 = nr - 1
    let k2 = nr - 2
    if run = 0
      let rows_alt = nr
      let conv_alt_pct = resid * 100
      * the CDS input of the last row: +dvin (even row) or -dvin (odd)
      let sgn_last = 1 - 2 * (k1 - 2 * floor(k1 / 2))
      let gain_noise = (m[k1] - m[k2]) / (2 * sgn_last * dvin)
      let t_w = k1 * tcyc + t_rd - tflat
      meas tran vdd_applied_v find v(vdd) at=$&t_w
    else
      let rows_zero = nr
      let conv_zero_pct = resid * 100
    end
    let run = run + 1
  end
  * ---- the held phases at Z's last row
  setplot const
  delete all
  if s_now > 0
    setseed $snow
  end
  reset
  option temp = $tnow
  foreach el lgn lgp lop lon lcm lqint
    alter $el = $&lbig
  end
  foreach el rgn rgp rop ron rcm rqint
    alter $el = $&rheld
  end
  * held levels (gn gp outp outn vcmfb): hr at the opening, ha at t_read
  let hr = hz[10, 14]
  let ha = hz[15, 19]
  * figures made in const, updated from the analyses' plots
  let kq_r = 0
  let kq_i = 0
  let g_held = 0
  let c_u = 0
  let vrip = 0
  let vocm = 0
  let vod_r = 0
  let vod_i = 0
  let qrip_r = 0
  let qrip_i = 0
  let gsw_g = 0
  let gsw_o = 0
  let p_amp = 0
  let p_amp_ota = 0
  let int_ah2 = 0
  let p_rst = 0
  let p_rst_ota = 0
  let p_ktc = 0
  let p_osw = 0
  let p_cmfb = 0
  let p_x = 0
  let h0 = 0
  let h0a = 0
  let sa_w = 0
  let sa_10 = 0
  let sa_1k = 0
  let sr_kr = 0
  let sa_kr = 0
  let sr_1k = 0
  * ph 0: amplify phase at the read levels; 1: reset at the opening levels
  let ph = 0
  while ph < 2
    if ph = 0
      let hv = ha
      alter vs1e dc = 0
      alter vs1 dc = 0
      alter vs2 dc = 1
    else
      let hv = hr
      alter vs1e dc = 1
      alter vs1 dc = 1
      alter vs2 dc = 0
    end
    let hv0 = hv[0]
    let hv1 = hv[1]
    let hv2 = hv[2]
    let hv3 = hv[3]
    let hv4 = hv[4]
    alter vhgn dc = $&hv0
    alter vhgp dc = $&hv1
    alter vhop dc = $&hv2
    alter vhon dc = $&hv3
    alter vhcm dc = $&hv4
    op
    if ph = 0
      * the held gain of the CDS input (real part at 10 Hz), the unit cap
      alter vea acmag = 0.5
      alter veb acmag = 0.5
      alter vcu acmag = 1
      ac lin 1 $&fac $&fac
      let g_held = real(v(outp) - v(outn))
      let c_u = abs(i(vcu)) / w_ac
      alter vea acmag = 0
      alter veb acmag = 0
      alter vcu acmag = 0
      * Kq cint: +iinj into gp, -iinj into gn; vod / (Q(gn) - Q(gp)) cint
      alter iinp acmag = $&iinj
      alter iinn acmag = $&iinj
      ac lin 1 $&fac $&fac
      let kq = -(v(outp) - v(outn)) * j(w_ac) / (2 * iinj) * cint
      let kq_r = real(kq)
      let kq_i = imag(kq)
      alter iinp acmag = 0
      alter iinn acmag = 0
      * supply rejection at frel, clock levels quiet
      alter vdd acmag = 1
      ac lin 1 $&frel $&frel
      let vrip = abs(v(vdd))
      let vocm = abs((v(outp) + v(outn)) / 2)
      let vod_r = real(v(outp) - v(outn))
      let vod_i = imag(v(outp) - v(outn))
      alter vdd acmag = 0
    else
      let gsw_g = @m.xcol.xsga.xsw.xn.msky130_fd_pr__nfet_01v8[gds] + @m.xcol.xsga.xsw.xp.msky130_fd_pr__pfet_01v8[gds]
      let gsw_o = @m.xcol.xsoa.xsw.xn.msky130_fd_pr__nfet_01v8[gds] + @m.xcol.xsoa.xsw.xp.msky130_fd_pr__pfet_01v8[gds]
      * the ripple the reset phase leaves in the frozen charge (same ripple
      * source, reset levels): it reaches the sample through Kq, dtcds later
      alter vdd acmag = 1
      ac lin 1 $&frel $&frel
      let qrip_r = real(v(qint))
      let qrip_i = imag(v(qint))
      alter vdd acmag = 0
    end
    let ph = ph + 1
  end
  * ---- noise and H, band by band, both phases on the same frequencies
  setplot const
  let kq2 = kq_r^2 + kq_i^2
  let seg = 0
  while seg < 3
    if seg = 0
      set grid = "dec $&npd $&fmin $&fsplit"
    end
    if seg = 1
      set grid = "lin $&nlin $&fsplit $&flin"
    end
    if seg = 2
      set grid = "dec $&npd $&flin $&fmax"
    end
    let ph = 0
    while ph < 2
      setplot const
      if ph = 0
        let hv = ha
        alter vs1e dc = 0
        alter vs1 dc = 0
        alter vs2 dc = 1
      else
        let hv = hr
        alter vs1e dc = 1
        alter vs1 dc = 1
        alter vs2 dc = 0
      end
      let hv0 = hv[0]
      let hv1 = hv[1]
      let hv2 = hv[2]
      let hv3 = hv[3]
      let hv4 = hv[4]
      alter vhgn dc = $&hv0
      alter vhgp dc = $&hv1
      alter vhop dc = $&hv2
      alter vhon dc = $&hv3
      alter vhcm dc = $&hv4
      * per-device spectra (the last argument) for the switches' parts
      if ph = 0
        noise v(outp,outn) v.xcol.xota.vtrn $grid 1
      else
        noise v(qint) v.xcol.xota.vtrn $grid 1
      end
      setplot previous
      set pn = "$curplot"
      let tot2 = onoise_spectrum^2
      let h2 = (onoise_spectrum / inoise_spectrum)^2
      let ktc2 = tot2 * 0
      foreach sw xsga xsgb
        let ktc2 = ktc2 + onoise.m.xcol.{$sw}.xsw.xn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xcol.{$sw}.xsw.xp.msky130_fd_pr__pfet_01v8^2
      end
      let osw2 = tot2 * 0
      foreach sw xsoa xsob
        let osw2 = osw2 + onoise.m.xcol.{$sw}.xsw.xn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xcol.{$sw}.xsw.xp.msky130_fd_pr__pfet_01v8^2
      end
      let cmfb2 = tot2 * 0
      foreach sw xs0 xs1a xs1b xs1c xs1d xs2a xs2b xs2c xs2d
        let cmfb2 = cmfb2 + onoise.m.xcol.xcmfb.{$sw}.xsw.xn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xcol.xcmfb.{$sw}.xsw.xp.msky130_fd_pr__pfet_01v8^2
      end
      * the OTA: what the 26 switch devices leave; referred to vtrn
      let ota2 = tot2 - ktc2 - osw2 - cmfb2
      let s_en = ota2 / h2
      * H from vtrn, complex, on the same frequencies
      alter v.xcol.xota.vtrn acmag = 1
      ac $grid
      if ph = 0
        let hc = v(outp) - v(outn)
      else
        let hc = v(qint)
      end
      set pa = "$curplot"
      alter v.xcol.xota.vtrn acmag = 0
      if ph = 0
        set pna = "$pn"
        set paa = "$pa"
      else
        set pnr = "$pn"
        set par = "$pa"
      end
      let ph = ph + 1
    end
    * the band's integrals, in the amplify phase's noise plot (its
    * frequency is the scale of integ)
    setplot $pna
    let ilast = length(frequency) - 1
    let w = 2 * pi * frequency
    let x = integ(tot2)
    let p_amp = p_amp + x[ilast]
    let x = integ(tot2 - ktc2 - osw2 - cmfb2)
    let p_amp_ota = p_amp_ota + x[ilast]
    let x = integ(h2)
    let int_ah2 = int_ah2 + x[ilast]
    let x = integ(cmfb2)
    let p_cmfb = p_cmfb + x[ilast]
    let x = integ({$pnr}.tot2)
    let p_rst = p_rst + x[ilast] * kq2
    let x = integ({$pnr}.ota2)
    let p_rst_ota = p_rst_ota + x[ilast] * kq2
    let x = integ({$pnr}.ktc2)
    let p_ktc = p_ktc + x[ilast] * kq2
    let x = integ({$pnr}.osw2)
    let p_osw = p_osw + x[ilast] * kq2
    let x = integ({$pnr}.cmfb2)
    let p_cmfb = p_cmfb + x[ilast] * kq2
    * the OTA's cross term: 2 sqrt(S_a S_r) Re(H_a conj(H_r e^{-j w dt})),
    * H_r = Kq cint hq
    let ar = real({$paa}.hc)
    let ai = imag({$paa}.hc)
    let qr = real({$par}.hc)
    let qi = imag({$par}.hc)
    let br = kq_r * qr - kq_i * qi
    let bi = kq_r * qi + kq_i * qr
    let cr = br * cos(w * dtcds) + bi * sin(w * dtcds)
    let ci = bi * cos(w * dtcds) - br * sin(w * dtcds)
    let xx = 2 * sqrt(s_en * {$pnr}.s_en) * (ar * cr + ai * ci)
    let x = integ(xx)
    if seg lt 2
      let p_x = p_x + x[ilast]
    end
    if seg = 0
      let h0 = ar[ilow] + cr[ilow]
      let h0a = ar[ilow]
      let sa_10 = s_en[i10]
      let sa_1k = s_en[i1k]
      let sr_1k = {$pnr}.s_en[i1k]
    end
    if seg = 1
      let sa_w = s_en[iw]
      let sa_kr = s_en[ikr]
      let sr_kr = {$pnr}.s_en[ikr]
    end
    setplot const
    let seg = seg + 1
  end
  * ---- figures
  setplot const
  let gain_noise = abs(gain_noise)
  let p_tot = p_amp + p_rst + p_x
  let noise_in_uvrms = sqrt(p_tot) / gain_noise * 1e6
  let noise_amp_in_uvrms = sqrt(p_amp) / gain_noise * 1e6
  let noise_rst_in_uvrms = sqrt(p_rst) / gain_noise * 1e6
  let noise_ktc_in_uvrms = sqrt(p_ktc) / gain_noise * 1e6
  let noise_osw_in_uvrms = sqrt(p_osw) / gain_noise * 1e6
  let noise_cmfb_in_uvrms = sqrt(p_cmfb) / gain_noise * 1e6
  let noise_ota_in_uvrms = sqrt(p_amp_ota + p_rst_ota + p_x) / gain_noise * 1e6
  let noise_corr_in_uvrms = p_x / sqrt(abs(p_x) + 1e-40) / gain_noise * 1e6
  let noise_ktc_hand_uvrms = sqrt(2 * kt * (ncs + ncf) * c_u) / (ncs * c_u) * 1e6
  let noise_ota_out_uvrms = sqrt(p_amp) * 1e6
  let trn_en_nv = sqrt(p_amp / int_ah2) * 1e9
  let trn_ew_nv = sqrt(sa_w) * 1e9
  let trn_fc_hz = (sa_1k - sa_w) * 1000 / sa_w
  let trn_af = log10((sa_10 - sa_w) / (sa_1k - sa_w)) / 2
  let trn_krw = sqrt(sr_kr / sa_kr)
  let trn_krl = sqrt(sr_1k / sa_1k)
  let gsw_g_us = gsw_g * 1e6
  let gsw_o_us = gsw_o * 1e6
  let psrr_held_cm_db = 20 * log10(gain_noise * vrip / vocm)
  * the differential ripple of the sample: the amplify phase's at the read
  * instant plus the reset charge's, frozen dtcds earlier (one ripple: the
  * two add as phasors, Kq cint q e^{-j w dtcds})
  let wr = 2 * pi * frel
  let br = kq_r * qrip_r - kq_i * qrip_i
  let bi = kq_r * qrip_i + kq_i * qrip_r
  let vs_r = vod_r + br * cos(wr * dtcds) + bi * sin(wr * dtcds)
  let vs_i = vod_i + bi * cos(wr * dtcds) - br * sin(wr * dtcds)
  let psrr_held_dm_db = 20 * log10(gain_noise * vrip / sqrt(vs_r^2 + vs_i^2))
  let psrr_held_dma_db = 20 * log10(gain_noise * vrip / sqrt(vod_r^2 + vod_i^2))
  let hr_gn = hr[0]
  let hr_gp = hr[1]
  let hr_op = hr[2]
  let hr_on = hr[3]
  let hr_cm = hr[4]
  let ha_gn = ha[0]
  let ha_gp = ha[1]
  let ha_op = ha[2]
  let ha_on = ha[3]
  let ha_cm = ha[4]
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  echo "vdd_applied_v = $&vdd_applied_v"
  echo "noise_in_uvrms = $&noise_in_uvrms"
  echo "noise_amp_in_uvrms = $&noise_amp_in_uvrms"
  echo "noise_rst_in_uvrms = $&noise_rst_in_uvrms"
  echo "noise_ktc_in_uvrms = $&noise_ktc_in_uvrms"
  echo "noise_osw_in_uvrms = $&noise_osw_in_uvrms"
  echo "noise_cmfb_in_uvrms = $&noise_cmfb_in_uvrms"
  echo "noise_ota_in_uvrms = $&noise_ota_in_uvrms"
  echo "noise_corr_in_uvrms = $&noise_corr_in_uvrms"
  echo "noise_ktc_hand_uvrms = $&noise_ktc_hand_uvrms"
  echo "noise_ota_out_uvrms = $&noise_ota_out_uvrms"
  echo "trn_en_nv = $&trn_en_nv"
  echo "trn_ew_nv = $&trn_ew_nv"
  echo "trn_fc_hz = $&trn_fc_hz"
  echo "trn_af = $&trn_af"
  echo "trn_krw = $&trn_krw"
  echo "trn_krl = $&trn_krl"
  echo "noise_h0 = $&h0"
  echo "noise_h0a = $&h0a"
  echo "gsw_g_us = $&gsw_g_us"
  echo "gsw_o_us = $&gsw_o_us"
  echo "gain_noise = $&gain_noise"
  echo "gain_held = $&g_held"
  echo "psrr_held_cm_db = $&psrr_held_cm_db"
  if s_now > 0
    echo "psrr_held_dm_db = $&psrr_held_dm_db"
    echo "psrr_held_dma_db = $&psrr_held_dma_db"
  end
  echo "hold_r_gn_v = $&hr_gn"
  echo "hold_r_gp_v = $&hr_gp"
  echo "hold_r_op_v = $&hr_op"
  echo "hold_r_on_v = $&hr_on"
  echo "hold_r_cm_v = $&hr_cm"
  echo "hold_a_gn_v = $&ha_gn"
  echo "hold_a_gp_v = $&ha_gp"
  echo "hold_a_op_v = $&ha_op"
  echo "hold_a_on_v = $&ha_on"
  echo "hold_a_cm_v = $&ha_cm"
  echo "noise_rows_alt = $&rows_alt"
  echo "noise_rows_zero = $&rows_zero"
  echo "noise_conv_alt_pct = $&conv_alt_pct"
  echo "noise_conv_zero_pct = $&conv_zero_pct"
  echo "end point"
  let kpt = kpt + 1
end
quit
.endc
.end
