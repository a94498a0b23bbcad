* sc_gain_ac: small-signal gain of the CDS stage in its amplify phase, an
* independent check of the gain that bench/sc_gain.spice measures in the
* time domain (tests/sweep.test holds one against the other).
* Measures: gain_ac (vod / CDS input at 10 Hz, real part, ideal Cs/Cf = 4).
*
* The amplify phase has no DC path at the virtual grounds, the outputs or
* the CMFB node. Inductors of 1e15 H give each its reset-phase DC level
* (a short at DC) and open at 10 Hz (6e16 ohm against 1.6e11 ohm of Cf).
* The column of bench/sc_gain.spice (amplify phase: phi2 on, phi0, phi1e
* and phi1 off), same load.
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tcl/bench.tcl writes them); the control section takes its set point
* from the compose lines.

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------- parameters ----------------
.param vddv=1.5
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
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
* the phases held: phi2 on, phi0, phi1e and phi1 off
vp0   phi0   0 0
vp0b  phi0b  0 {vddv}
vp1e  phi1e  0 0
vp1eb phi1eb 0 {vddv}
vp1   phi1   0 0
vp1b  phi1b  0 {vddv}
vp2   phi2   0 {vddv}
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
