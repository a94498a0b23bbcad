* noise_psrr_held: the independent check of bench/noise.spice's held
* supply rejection (psrr_held_cm_db, psrr_held_dm_db): the same held
* amplify phase (phi2 on, phi1 phi1e phi0 off, clock high levels from a
* quiet source; gn, gp, outp, outn, vcmfb through 1e15 H inductors at the
* periodic levels of the read instant, hold_*, which tests/noise.test
* writes from the point's hold_a_*_v) in a transient with a ripple of arip
* at frel on VDD (the OTA's supply and the switch n-wells), not an .ac.
* Measures: the ripple's amplitude at frel (a cos/sin fit over nper whole
* periods after tsettle) of the supply (rip_vdd_uv), of the output common
* mode (rip_cm_uv) and of the differential output (rip_dm_uv).
* arip 10 mV: a Monte Carlo sample's differential ripple is some 1e-4 of
* it; the transient's own error (reltol 1e-7 of 0.75 V) stays 100x under.
* Time: about 5 s of ngspice after the model load.
*
* Run from a folder holding corner.inc, dut.inc and the column's cells
* (tg.inc, cmfb.inc, column.inc: tcl/bench.tcl writes them).

* ---------------- includes ----------------
.include corner.inc
.include dut.inc
.include tg.inc
.include cmfb.inc
.include column.inc

* ---------------- options ----------------
* KLU: the 1e15 H inductors in a transient
.option klu method=gear reltol=1e-7 abstol=1e-15 vntol=1e-10

* ---------------- parameters ----------------
.param vddv=1.5
.param vic={vddv-0.05}
.param vco={vddv/2}
.param vpix=0.8
.param iref=0.25u cload=1p lbig=1e15
* held levels: tt 27 C 1.5 V's (bench/noise.spice hold_a_*_v)
.param hold_gn=1.45056 hold_gp=1.45056 hold_op=0.764522 hold_on=0.764522 hold_cm=0.471145
* the ripple, its settling (50 loop time constants at tt) and the periods fitted
.param arip=10m frel=100k tsettle=10u nper=10

* ---------------- sources ----------------
vdd  vdd 0 dc {vddv} sin({vddv} {arip} {frel})
vss  vss 0 0
ib   vdd ibias {iref}
vicm vic 0 {vic}
vcom vco 0 {vco}
vina vina 0 {vpix}
vinb vinb 0 {vpix}
* the amplify phase held, high levels quiet
vclk vclk 0 {vddv}
vp0   phi0   0 0
vp0b  phi0b  vclk 0
vp1e  phi1e  0 0
vp1eb phi1eb vclk 0
vp1   phi1   0 0
vp1b  phi1b  vclk 0
vp2   phi2   vclk 0
vp2b  phi2b  0 0
vhgn hgn 0 {hold_gn}
vhgp hgp 0 {hold_gp}
vhop hop 0 {hold_op}
vhon hon 0 {hold_on}
vhcm hcm 0 {hold_cm}

* ---------------- DUT ----------------
xcol vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b vic vco ibias vdd vss column
* the next stage
cla outp 0 {cload}
clb outn 0 {cload}
* the held levels: a short at DC (the op), a constant current in the transient
lgn xcol.gn    hgn {lbig}
lgp xcol.gp    hgp {lbig}
lop outp       hop {lbig}
lon outn       hon {lbig}
lcm xcol.vcmfb hcm {lbig}

* ---------------- probes ----------------
.save v(outp) v(outn) v(vdd)
.csparam frel={frel} tsettle={tsettle} nper={nper}
.control
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let t_now = temps_c
let v_now = vdds_v
let s_now = seeds
set tnow = "$&t_now"
set vnow = "$&v_now"
set snow = "$&s_now"
alterparam vddv = $vnow
* a Monte Carlo sample: the draw of its seed, as bench/noise.spice
if s_now > 0
  setseed $snow
end
reset
option temp = $tnow
let t0 = tsettle
let t1 = tsettle + nper / frel
let dtm = 1 / (frel * 200)
tran $&dtm $&t1 0 $&dtm
let w = 2 * pi * frel
let c = cos(w * time)
let s = sin(w * time)
let vcm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let x1 = v(vdd) * c
let x2 = v(vdd) * s
let x3 = vcm * c
let x4 = vcm * s
let x5 = vod * c
let x6 = vod * s
meas tran i1 integ x1 from=$&t0 to=$&t1
meas tran i2 integ x2 from=$&t0 to=$&t1
meas tran i3 integ x3 from=$&t0 to=$&t1
meas tran i4 integ x4 from=$&t0 to=$&t1
meas tran i5 integ x5 from=$&t0 to=$&t1
meas tran i6 integ x6 from=$&t0 to=$&t1
meas tran vdd_applied_v find v(vdd) at=0
let tt_ = t1 - t0
let rip_vdd_uv = 2 / tt_ * sqrt(i1^2 + i2^2) * 1e6
let rip_cm_uv = 2 / tt_ * sqrt(i3^2 + i4^2) * 1e6
let rip_dm_uv = 2 / tt_ * sqrt(i5^2 + i6^2) * 1e6
echo "point temp_c = $tnow vdd_v = $vnow seed = $snow"
echo "vdd_applied_v = $&vdd_applied_v"
echo "rip_vdd_uv = $&rip_vdd_uv"
echo "rip_cm_uv = $&rip_cm_uv"
echo "rip_dm_uv = $&rip_dm_uv"
echo "end point"
quit
.endc
.end
