* sc_gain_ac: small-signal gain of the CDS stage in its amplify phase, an
* independent check of the gain that bench/sc_gain.spice measures in the
* time domain (tests/sweep.test holds one against the other).
* Measures: gain_ac (vod / CDS input at 10 Hz, real part, ideal Cs/Cf = 4).
*
* The amplify phase has no DC path at the virtual grounds, the outputs or
* the CMFB node. Inductors of 1e15 H give each its reset-phase DC level
* (a short at DC) and open at 10 Hz (6e16 ohm against 1.6e11 ohm of Cf).
* Same caps, same switches (amplify phase: phi2 on, phi1 off), same load.
* Run from a folder holding corner.inc and dut.inc (tcl/bench.tcl writes
* them); the control section takes its set point from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include dut.inc

* ---------------- options ----------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param wu=7 wc=5
.param iref=0.25u cload=1p lbig=1e15
.param fac=10

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* differential AC on the pixel lines: CDS input (reset - signal) = +1
vina vina 0 dc {vpix} ac 0.5 180
vinb vinb 0 dc {vpix} ac 0.5 0
* the phases held: phi2 on, phi1 and phi1e off
vp1   phi1   0 0
vp1b  phi1b  0 {vddv}
vp2   phi2   0 {vddv}
vp2b  phi2b  0 0

.subckt tg a b ph phb vdd vss
xn a ph  b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
xp a phb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends tg

* ---------------- DUT and its SC network ----------------
xota gp gn outp outn vcmfb ibias vdd vss ota
xcsa1 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa2 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa3 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsa4 vina gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb1 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb2 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb3 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcsb4 vinb gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcfa outp gn sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
xcfb outn gp sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu}
* reset switches, off
xsga gn  vic phi1 phi1b vdd vss tg
xsgb gp  vic phi1 phi1b vdd vss tg
xsoa outp vco phi1 phi1b vdd vss tg
xsob outn vco phi1 phi1b vdd vss tg
* SC CMFB in its amplify phase: C1a, C2a in parallel with C1, C2
xc1  outp vcmfb sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc2  outn vcmfb sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc1a c1at c1ab sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xc2a c2at c2ab sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc}
xs1c c1at outp  phi2 phi2b vdd vss tg
xs1d c1ab vcmfb phi2 phi2b vdd vss tg
xs2c c2at outn  phi2 phi2b vdd vss tg
xs2d c2ab vcmfb phi2 phi2b vdd vss tg
cla outp 0 {cload}
clb outn 0 {cload}
* DC levels of the reset phase, open at the analysis frequency
lgn gn  vic   {lbig}
lgp gp  vic   {lbig}
lop outp vco  {lbig}
lon outn vco  {lbig}
lcm vcmfb ibias {lbig}

* ---------------- probes ----------------
.control
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let k = 0
while k < npt
  setplot const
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
  option temp = $tnow
  op
  * the op plot is left behind by ac: keep the supply in a variable
  let vdd_op = v(vdd)
  set vdd_app = "$&vdd_op"
  ac lin 1 10 10
  echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
  * signed: the real part at 10 Hz, where the phase is within a degree of 0
  * one frequency: the vectors are scalars
  let gain_ac = real(v(outp) - v(outn))
  echo "vdd_applied_v = $vdd_app"
  echo "gain_ac = $&gain_ac"
  echo "end point"
  setplot const
  let k = k + 1
end
quit
.endc
.end
