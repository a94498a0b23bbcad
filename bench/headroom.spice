* headroom: drain headroom of every MOSFET of the OTA, VDS - VDSAT, at the
* operating point of the held amplify phase (phi2 on, phi1, phi1e and phi0
* off), the phase whose DC levels loopgain, noise and psrr work around.
* Same caps, switches (all of them, the open ones too), CMFB, 1 pF loads,
* supply, reference current and input common mode as bench/noise.spice;
* the floating nodes (virtual grounds, outputs, CMFB node) get their reset
* DC level from 1e15 H inductors (a short at DC: exactly that level here).
* Prints, per point: the point line, vdd_applied_v, then ngspice's op table
* of every MOSFET of the deck (`show m`, one block per instance with
* `set altshow`: the full instance name, never cut to a 21-character
* column), then `end point`. tcl/headroom.tcl keeps the instances under
* the column's OTA (m.xcol.xota.<inst>.m<kit device>), so no device name
* is typed here: a redesigned OTA is read as it is.
* Signs: show and @m...[..] give vgs, vds and id of a pfet as type x (vg -
* vs), type x (vd - vs), ... with type = -1: positive when it conducts
* forwards; vdsat positive for both (tests/headroom.test holds both
* polarities against the node voltages); tcl/headroom.tcl takes the margin
* on magnitudes, |vds| - |vdsat|. vds is the device's own, inside the kit
* cell's diffusion resistances: the node voltages differ by I x R (under
* 0.02 mV at these currents).
* Time: about 4.5 s per ngspice for the model load and its first point,
* 0.05 s per further point; the 45 points in 14 s on 2 cores (5 ngspice).
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them); the control section
* takes its set points from the compose lines.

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
* OTA input common mode VDD - 50 mV (README, "Input common mode")
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p lbig=1e15

* ---------------- sources ----------------
vdd  vdd 0 {vddv}
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
* pixel lines at their level
vina vina 0 {vpix}
vinb vinb 0 {vpix}
* the phases held in amplify: phi2 on, phi0, phi1e, phi1 off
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
* none in the netlist: the op table of every MOSFET is read in .control
.control
* set points: tcl/bench.tcl rewrites these three lines per corner
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
* one block per instance with its full name (the column form cuts names)
set altshow
let npt = length(temps_c)
let k = 0
while k < npt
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
  op
  let vdd_op = v(vdd)
  echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
  echo "vdd_applied_v = $&vdd_op"
  show m : id vgs vds vdsat vth gm gds
  echo "end point"
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
