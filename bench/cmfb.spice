* cmfb: the common-mode feedback of the column (cells/column.spice, its SC
* CMFB cells/cmfb.spice; load, reference current and input common mode as
* in bench/sc_gain.spice) hit by a common-mode step at its outputs
* in the amplify phase, with no differential input.
* Measures: cmfb_recovery_ns (row, stretch), cmfb_recovery_up_ns,
* cmfb_recovery_dn_ns, cmfb_error_mv, cmfb_step_mv, cmfb_recovered,
* cmfb_residual_pct (every point).
*
* How: three copies of the stage in one deck run the same ncyc rows of
* reset / amplify as sc_gain (the SC CMFB needs rows to reach its periodic
* state: with tt models at -40 C 1.35 V the output CM is 165 mV off after
* the first row, 6 mV after 8: the init phase phi0 opens while the weak
* output switches have not pulled the outputs to vco). In the amplify phase of the last
* row, tsig after the reset opens, equal current pulses put +qinj into both
* outputs of copy `up` and -qinj into both outputs of copy `dn` (about
* 100 mV of output CM step); copy `ref` gets none. The step response is the
* CM of a stepped copy minus the CM of `ref` at the same time points: the
* drift of the amplify phase (up to 5 mV at 125 C) and the settling of the
* reset edge drop out of it.
* - step: the peak of that difference after the pulse, about its final value;
* - final value: its mean over a flat window of tflat that ends twin after
*   the pulse starts (the end of the row, as in sc_gain);
* - recovery: the last time the difference is more than 1 % of the step
*   away from its final value, counted from the start of the pulse; the
*   worse of the two polarities (class-A/B output: the CMFB sinks pull
*   down, a fixed current pulls up). A difference that still moves by more
*   than the band in the flat window has not recovered: its figure is the
*   window (twin, never a pass) with cmfb_recovered = 0, and
*   cmfb_residual_pct says how far it still moves;
* - error: the CM of `ref` over the same flat window minus vco, in mV.
* A point takes about 3.5 s of ngspice (three copies, 6 rows, 20 ns steps);
* the 45-point set about 110 s on 2 cores.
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
* pixel lines held at their reset level: no differential input
.param vpix=0.8
* row timing of bench/sc_gain.spice; the CM pulse starts where sc_gain's
* pixel step is (tsig after the reset opens), the window ends twin later
.param tedge=2n tno=20n tearly=20n tres=1u tsig=0.3u twin=4u tflat=0.4u
.param tcyc={tres+tsig+twin+0.1u}
* rows: the SC CMFB refreshes C1, C2 from C1a, C2a once a row; at ss -40 C
* 1.35 V the error after 4 / 6 / 8 / 12 rows is 10.6 / 4.2 / 1.8 / 0.6 mV
* (tt 27 C: 15.8 / 14.8 / 14.6 / 14.4 mV); the recovery moves by < 4 %
.param ncyc=6
.param iref=0.25u cload=1p
* CM step: charge qinj into each output in tinj (1 ns edges); about 1.6 pF
* of CM capacitance per output makes it about 100 mV
.param qinj=115f tinj=10n tie=1n
.param iinj={qinj/(tinj+tie)}
.param tpulse={(ncyc-1)*tcyc+tres+tsig}

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
* one reference current per copy (the OTA's ibias pin is its bias diode)
ibup vdd ibias_up  {iref}
ibdn vdd ibias_dn  {iref}
ibrf vdd ibias_ref {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
vpxa vina 0 {vpix}
vpxb vinb 0 {vpix}
* phases, period tcyc, as in bench/sc_gain.spice: phi0 init (first reset
* only), phi1e early, phi1 reset, phi2 amplify, each with its complement
.param tlo1={tcyc-tres-2*tedge}
.param tlo1e={tcyc-tres-2*tedge}
.param thi2={tcyc-tearly-2*tno-tres-3*tedge}
vp0   phi0   0 pwl(0 {vddv} {tres-tearly} {vddv} {tres-tearly+tedge} 0)
vp0b  phi0b  0 pwl(0 0 {tres-tearly} 0 {tres-tearly+tedge} {vddv})
vp1e  phi1e  0 pulse({vddv} 0 {tres-tearly} {tedge} {tedge} {tlo1e} {tcyc})
vp1eb phi1eb 0 pulse(0 {vddv} {tres-tearly} {tedge} {tedge} {tlo1e} {tcyc})
vp1   phi1   0 pulse({vddv} 0 {tres} {tedge} {tedge} {tlo1} {tcyc})
vp1b  phi1b  0 pulse(0 {vddv} {tres} {tedge} {tedge} {tlo1} {tcyc})
vp2   phi2   0 pulse(0 {vddv} {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
vp2b  phi2b  0 pulse({vddv} 0 {tres+tedge+tno} {tedge} {tedge} {thi2} {tcyc})
* the CM step: equal pulses into both outputs, one polarity per copy
iupp 0 outp_up pulse(0 {iinj} {tpulse} {tie} {tie} {tinj} 1)
iupn 0 outn_up pulse(0 {iinj} {tpulse} {tie} {tie} {tinj} 1)
idnp outp_dn 0 pulse(0 {iinj} {tpulse} {tie} {tie} {tinj} 1)
idnn outn_dn 0 pulse(0 {iinj} {tpulse} {tie} {tie} {tinj} 1)

* ---------------- DUT ----------------
* three columns (cells/column.spice around the DUT's OTA), one per
* polarity and one reference, each with its own reference current
xup  vina vinb outp_up  outn_up  phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b
+ vic vco ibias_up  vdd vss column
xdn  vina vinb outp_dn  outn_dn  phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b
+ vic vco ibias_dn  vdd vss column
xref vina vinb outp_ref outn_ref phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b
+ vic vco ibias_ref vdd vss column
* the next stage
clup outp_up  0 {cload}
clun outn_up  0 {cload}
cldp outp_dn  0 {cload}
cldn outn_dn  0 {cload}
clrp outp_ref 0 {cload}
clrn outn_ref 0 {cload}

* ---------------- probes ----------------
.save v(outp_up) v(outn_up) v(outp_dn) v(outn_dn) v(outp_ref) v(outn_ref)
+ v(vco) v(vdd)
* timing handed to the control section
.csparam tpulse={tpulse} twin={twin} tflat={tflat}
.control
* set points: tcl/bench.tcl rewrites these three lines per corner
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
* the flat window at the end of the last row
let t_win1 = tpulse + twin
let t_win0 = t_win1 - tflat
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
  * 20 ns steps at most (the pulse edges are breakpoints): against 10 ns
  * the recovery moved by 2 ns of 1100 and the error by 0.4 mV, at half the time
  tran 10n $&t_win1 0 20n
  echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
  meas tran vdd_applied_v find v(vdd) at=$&t_win0
  let cm_ref = (v(outp_ref) + v(outn_ref)) / 2
  * error: the CM of the undisturbed copy at the end of the row
  meas tran cm_ref_fin avg cm_ref from=$&t_win0 to=$&t_win1
  meas tran vco_fin avg v(vco) from=$&t_win0 to=$&t_win1
  let cmfb_error_mv = (cm_ref_fin - vco_fin) * 1e3
  * the two step responses, one polarity each; sgn makes both positive
  let rec_worst = 0
  let res_worst = 0
  let all_rec = 1
  let step_up_mv = 0
  * copy 0 = up, copy 1 = dn
  let ci = 0
  foreach cp up dn
    let sgn = 1 - 2 * ci
    let dcm = sgn * ((v(outp_$cp) + v(outn_$cp)) / 2 - cm_ref)
    meas tran dcm_fin avg dcm from=$&t_win0 to=$&t_win1
    meas tran dcm_max max dcm from=$&t_win0 to=$&t_win1
    meas tran dcm_min min dcm from=$&t_win0 to=$&t_win1
    meas tran dcm_pk max dcm from=$&tpulse to=$&t_win1
    let step = dcm_pk - dcm_fin
    let band = abs(step) * 0.01
    let res_pct = (dcm_max - dcm_min) / abs(step) * 100
    if res_pct > res_worst
      let res_worst = res_pct
    end
    if ci = 0
      let step_up_mv = step * 1e3
    end
    if dcm_max - dcm_min > band
      * still moving in the flat window: not recovered; the window, a miss
      let rec_ns = twin * 1e9
      let all_rec = 0
    else
      let err = abs(dcm - dcm_fin)
      meas tran t_last when err = $&band cross=last from=$&tpulse to=$&t_win1
      let rec_ns = (t_last - tpulse) * 1e9
    end
    if ci = 0
      echo "cmfb_recovery_up_ns = $&rec_ns"
    else
      echo "cmfb_recovery_dn_ns = $&rec_ns"
    end
    if rec_ns > rec_worst
      let rec_worst = rec_ns
    end
    let ci = ci + 1
  end
  echo "cmfb_recovery_ns = $&rec_worst"
  echo "cmfb_recovered = $&all_rec"
  echo "cmfb_residual_pct = $&res_worst"
  echo "cmfb_step_mv = $&step_up_mv"
  echo "cmfb_error_mv = $&cmfb_error_mv"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
