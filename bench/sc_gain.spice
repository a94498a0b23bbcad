* sc_gain: the OTA in a closed-loop SC gain-of-4 CDS stage (Cs/Cf = 4),
* SC common-mode feedback (refs 000 section 3.3), 1 pF on each output.
* Measures: supply_current_ua, gain_error_pct, settle_0p1pct_ns.
*
* Run from a run folder that holds corner.inc (model .lib line) and
* dut.inc (the OTA netlist: schematic or extracted); tcl/bench.tcl writes
* both and rewrites the two `compose` set-point lines below per corner.

* ---------------- includes ----------------
.include corner.inc
.include dut.inc

* ---------------- options ----------------
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ---------------- parameters ----------------
* supply; the control section alters it per set point
.param vddv=1.5
* OTA input common mode: the cross-coupled stage wants VDD minus about
* 50 mV at 1.35 V, -40 C (hand analysis, README "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
* pixel-side common mode and the differential CDS step (reset -> signal)
.param vpix=0.8 dvin=0.15
* unit cap: cap_mim_m3_1 7 um x 7 um (about 100 fF); Cs = 4 units, Cf = 1 unit;
* CMFB caps 5 um x 5 um (about 50 fF)
.param wu=7 wc=5
* timing: init reset, non-overlap, early bottom-plate edge, step, window
.param tedge=2n tno=20n tearly=20n t1=1u tstep=1.3u tend=4.3u
.param iref=0.25u cload=1p

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel outputs: reset level until tstep, then the signal level
vina vina 0 pwl(0 {vpix} {tstep} {vpix} {tstep+tedge} {vpix-dvin/2})
vinb vinb 0 pwl(0 {vpix} {tstep} {vpix} {tstep+tedge} {vpix+dvin/2})
* phases: phi0 init (first reset only), phi1e early (opens first),
* phi1 reset, phi2 amplify; each with its complement for the TGs
vp0   phi0   0 pwl(0 {vddv} {t1-tearly} {vddv} {t1-tearly+tedge} 0)
vp0b  phi0b  0 pwl(0 0 {t1-tearly} 0 {t1-tearly+tedge} {vddv})
vp1e  phi1e  0 pwl(0 {vddv} {t1-tearly} {vddv} {t1-tearly+tedge} 0)
vp1eb phi1eb 0 pwl(0 0 {t1-tearly} 0 {t1-tearly+tedge} {vddv})
vp1   phi1   0 pwl(0 {vddv} {t1} {vddv} {t1+tedge} 0)
vp1b  phi1b  0 pwl(0 0 {t1} 0 {t1+tedge} {vddv})
vp2   phi2   0 pwl(0 0 {t1+tedge+tno} 0 {t1+2*tedge+tno} {vddv})
vp2b  phi2b  0 pwl(0 {vddv} {t1+tedge+tno} {vddv} {t1+2*tedge+tno} 0)

* transmission gate of kit devices; L = 0.5 um: at 125 C a 0.15 um switch
* leaks the virtual-ground charge away (3.7 % gain error at ff 125 C)
.subckt tg a b ph phb vdd vss
xn a ph  b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
xp a phb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends tg

* ---------------- DUT and its SC network ----------------
xota gp gn outp outn vcmfb ibias vdd vss ota
* sampling caps Cs (4 units) from the pixel lines to the virtual grounds
xcsa1 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa2 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa3 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa4 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb1 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb2 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb3 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb4 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
* feedback caps Cf: outp -> inverting side gn, outn -> gp
xcfa outp gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcfb outn gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
* reset: virtual grounds to vic (early edge), outputs to vco
xsga gn  vic phi1e phi1eb vdd vss tg
xsgb gp  vic phi1e phi1eb vdd vss tg
xsoa outp vco phi1 phi1b vdd vss tg
xsob outn vco phi1 phi1b vdd vss tg
* SC CMFB (Senderowicz): C1, C2 sense; C1a, C2a refreshed in phi1
xc1  outp vcmfb sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc2  outn vcmfb sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc1a c1at c1ab sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc2a c2at c2ab sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xs1a c1at vco   phi1 phi1b vdd vss tg
xs1b c1ab ibias phi1 phi1b vdd vss tg
xs1c c1at outp  phi2 phi2b vdd vss tg
xs1d c1ab vcmfb phi2 phi2b vdd vss tg
xs2a c2at vco   phi1 phi1b vdd vss tg
xs2b c2ab ibias phi1 phi1b vdd vss tg
xs2c c2at outn  phi2 phi2b vdd vss tg
xs2d c2ab vcmfb phi2 phi2b vdd vss tg
* init: C1, C2 take (vco - reference) in the first reset only
xs0  vcmfb ibias phi0 phi0b vdd vss tg
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vina) v(vinb) v(vdd) i(vdd) v(vcmfb) v(gp) v(gn)
* timing handed to the control section (one place for each figure)
.csparam tstep={tstep} tend={tend} tsetup={t1}
.control
* set points: tcl/bench.tcl rewrites these two lines per corner
compose temps_c values 27
compose vdds_v values 1.5
let npt = length(temps_c)
let k = 0
while k < npt
  * set points live in the const plot; each tran opens a new plot
  setplot const
  * a one-value compose makes a scalar, which cannot be indexed
  if npt = 1
    let t_now = temps_c
    let v_now = vdds_v
  else
    let t_now = temps_c[k]
    let v_now = vdds_v[k]
  end
  set tnow = "$&t_now"
  set vnow = "$&v_now"
  alterparam vddv = $vnow
  reset
  * after reset: reset puts the temperature back to the deck's
  option temp = $tnow
  tran 2n $&tend
  let vod = v(outp) - v(outn)
  let vid = v(vina) - v(vinb)
  echo "point temp_c = $tnow vdd_v = $vnow"
  * the supply really applied, read back for the driver
  meas tran vdd_applied_v find v(vdd) at=$&tsetup
  * supply current: mean over the whole cycle, reference current included
  meas tran ivdd_avg avg i(vdd) from=0.1u to=$&tend
  let supply_current_ua = -ivdd_avg * 1e6
  * gain: output change over input change across the CDS step
  let t_before = tstep - 10n
  let t_after = tend - 10n
  meas tran vod0 find vod at=$&t_before
  meas tran vod1 find vod at=$&t_after
  meas tran vid0 find vid at=$&t_before
  meas tran vid1 find vid at=$&t_after
  let gain = abs((vod1 - vod0) / (vid1 - vid0))
  let gain_error_pct = abs(gain / 4 - 1) * 100
  * settling: last time vod leaves a 0.1 % band around its final value
  let band = abs(vod1 - vod0) * 1e-3
  let err = abs(vod - vod1)
  meas tran t_last when err = $&band cross=last
  let settle_0p1pct_ns = (t_last - tstep) * 1e9
  echo "supply_current_ua = $&supply_current_ua"
  echo "gain = $&gain"
  echo "gain_error_pct = $&gain_error_pct"
  echo "settle_0p1pct_ns = $&settle_0p1pct_ns"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
