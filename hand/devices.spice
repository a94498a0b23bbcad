* devices: the device table of the hand analysis (hand/device_table.tcl,
* made by `make devices` through hand/devices.tcl). One ngspice per model
* corner, ONE model load: the control section loops over the temperatures
* of its `compose temps_c values` line (the driver rewrites it) and prints
* `name = value` lines per device class.
*
* Device classes (W = 4 um, nf = 1, source and bulk at 0, VDS = 0.6 V;
* the pfet: source and bulk at the top rail, VSD = 0.6 V, the sweep is VSG):
*   n1..n6  sky130_fd_pr__nfet_01v8_lvt  L = 0.35 0.5 1 2 4 8 um
*   p1..p7  sky130_fd_pr__pfet_01v8_lvt  L = 0.35 0.5 1 1.5 2 4 8 um
*   v1..v3  sky130_fd_pr__nfet_03v3_nvt  L = 0.5 0.6 0.8 um
*   s2      sky130_fd_pr__nfet_01v8      L = 0.5 um (the switches: at 125 C
*   s4      sky130_fd_pr__pfet_01v8      L = 0.5 um  a 0.15 um switch leaks)
* and per class two single devices with the bulk vsb1, vsb2 beyond the
* source (body effect: vt_vsb_v, the |VGS| of the class's IC = ln(2)^2
* current at that VSB), and four single fingers of W = wn1..wn4 (width:
* vt_w_v, the |VGS| of the same current per square).
* The native device has model bins for 0.5 <= L <= 0.908 um only (kit
* combined library; L = 1 or 2 um: "could not find a valid modelname"),
* so it is characterised at 0.5, 0.6 and 0.8 um, the lengths the kit
* measured. Its two bins do not join: at L = 0.59 um it carries 3.4x the
* current of L = 0.6 um at VGS = 0 (25 % more at 1.2 V); do not
* interpolate between the 0.5 and 0.6 rows.
* Each class is K = 16 copies (subcircuit nlvt16/plvt16/nnvt16), each
* with its own drain source; copy 1 is the nominal device. The gate of
* class c is |VGS| = vo_c + gain(eg_c) * v(x): 0 and 1 in the deck, so
* every gate is the sweep x.
*
* 1. Nominal (the plain corner: mc_mm_switch = 0, no reset): per
*    temperature a dc sweep of x from xlo to xhi in 2.5 mV steps, saving
*    Id of every copy and the BSIM vdsat and gds of copy 1. Per class:
*    gm/Id = d ln|Id| / dx by central differences; the fitted branch is
*    the sweep from its last point under 10 pA up (it must rise
*    monotonically: `nonmono` = 0); n = 1/(UT max gm/Id) on it; the
*    specific current Ispec = Id/2 where gm/Id n UT = 0.5 past the peak
*    (`spec_crossings` = 1; EKV IC = 2), isq = Ispec/(W/L); then vt (IC =
*    ln(2)^2) and the IC grid: Id = IC Ispec, VGS, gm/Id, vdsat and gds
*    interpolated linearly in ln(Id) between the two sweep points around
*    it (`in_range` = 1: both inside the fitted branch), va = Id/gds.
*    `nominal_spread`: the largest relative difference of copies 2..16
*    from copy 1 over the fitted branch (mismatch off: solver noise only,
*    under 1e-6, against 2-20 % in the Monte Carlo part).
* 2. Pelgrom: `alterparam mc_mm_switch = 1` then `setseed N; reset`
*    draws new mismatch for every instance (checked here first:
*    alterparam 1 + reset turns mismatch on in a deck that loaded the
*    plain corner, 0 + reset turns it off again). Seeds 1..25, one reset
*    each; per seed and temperature the gates are altered (no reset) to
*    VGS(IC = 0.1) at x = 0 and VGS(IC = 10) at x = 1 of that class and
*    temperature from part 1, and `dc vx 0 1 1` gives both biases on the
*    same draws. ln(Id) of 16 copies x 25 seeds = 400 samples per bias:
*    s_w, s_s their sample sigma (n - 1); g_w, g_s the nominal gm/Id;
*      sigma_VT^2   = (s_w^2 - s_s^2) / (g_w^2 - g_s^2)
*      sigma_beta^2 = s_w^2 - g_w^2 sigma_VT^2   (clamped to 0 if < 0)
*      avt_mvum    = sigma_VT   sqrt(2 W L) 1e3  (pair difference, mV um)
*      abeta_pctum = sigma_beta sqrt(2 W L) 100  (pair difference, % um)
*    The same draws serve every temperature (one reset per seed).
*
* Sweep range x = -1.4 .. 1.8 V: the native device at ff 125 C still
* carries 57 pA at VGS = -1 V, and the lvt nfet at L <= 0.5 um, 125 C
* reaches IC = 50 only at VGS = 1.64-1.70 V (over 1.5 V; the 1v8
* devices' rating is 1.8 V). gmin = 1e-15: the default 1e-12 across the
* drain junction (0.6 pA at 0.6 V) pulled gm/Id down by up to 5 % between
* 10 and 30 pA, where the peak of long pfets sits.
*
* Output: "class DEV CLS temp_c = T", name = value lines, "end class";
* "mismatch DEV CLS temp_c = T", name = value lines, "end mismatch".
* Time: about 6 s model load (272 instances), 3-5 s per nominal sweep, 1 s
* per reset plus 0.25 s per temperature of a seed: 70-110 s per corner
* (the five corners side by side: 106 s on 8 cores).
* Run from a folder holding corner.inc (the .lib line of the plain corner)
* and a .spiceinit with `set num_threads=1`.

* ---------------- includes ----------------
.include corner.inc

* ---------------- options ----------------
* tight tolerances: gm/Id is a difference of ln(Id) 2.5 mV apart
.option reltol=1e-6 abstol=1e-14 gmin=1e-15

* ---------------- parameters ----------------
* device width (um) and |VDS| of every device
.param wdev=4 vds=0.6
* the two source-to-bulk voltages of the body-effect devices
.param vsb1=0.4 vsb2=0.8
* the finger widths of the width devices, um (the model steps at its width
* bins: points on both sides of the table's 4 um)
.param wn1=0.5 wn2=1 wn3=8 wn4=32
* the top rail: pfet source and bulk
.param vtop=1.5
* the gate sweep x = VGS (nfet) or VSG (pfet): from xlo to xhi in xstep
.param xlo=-1.4 xhi=1.8 xstep=2.5m

* ---------------- sources ----------------
vx x 0 0
vtp tp 0 {vtop}

* ---------------- devices ----------------
.subckt nlvt16 g l=1
x1  d1  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd1  d1  0 {vds}
x2  d2  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd2  d2  0 {vds}
x3  d3  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd3  d3  0 {vds}
x4  d4  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd4  d4  0 {vds}
x5  d5  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd5  d5  0 {vds}
x6  d6  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd6  d6  0 {vds}
x7  d7  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd7  d7  0 {vds}
x8  d8  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd8  d8  0 {vds}
x9  d9  g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd9  d9  0 {vds}
x10 d10 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd10 d10 0 {vds}
x11 d11 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd11 d11 0 {vds}
x12 d12 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd12 d12 0 {vds}
x13 d13 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd13 d13 0 {vds}
x14 d14 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd14 d14 0 {vds}
x15 d15 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd15 d15 0 {vds}
x16 d16 g 0  0  sky130_fd_pr__nfet_01v8_lvt W={wdev} L={l} nf=1
vd16 d16 0 {vds}
.ends nlvt16

.subckt plvt16 g tp l=1
x1  d1  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd1  tp d1  {vds}
x2  d2  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd2  tp d2  {vds}
x3  d3  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd3  tp d3  {vds}
x4  d4  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd4  tp d4  {vds}
x5  d5  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd5  tp d5  {vds}
x6  d6  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd6  tp d6  {vds}
x7  d7  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd7  tp d7  {vds}
x8  d8  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd8  tp d8  {vds}
x9  d9  g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd9  tp d9  {vds}
x10 d10 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd10 tp d10 {vds}
x11 d11 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd11 tp d11 {vds}
x12 d12 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd12 tp d12 {vds}
x13 d13 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd13 tp d13 {vds}
x14 d14 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd14 tp d14 {vds}
x15 d15 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd15 tp d15 {vds}
x16 d16 g tp tp sky130_fd_pr__pfet_01v8_lvt W={wdev} L={l} nf=1
vd16 tp d16 {vds}
.ends plvt16

.subckt n18x16 g l=1
x1  d1  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd1  d1  0 {vds}
x2  d2  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd2  d2  0 {vds}
x3  d3  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd3  d3  0 {vds}
x4  d4  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd4  d4  0 {vds}
x5  d5  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd5  d5  0 {vds}
x6  d6  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd6  d6  0 {vds}
x7  d7  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd7  d7  0 {vds}
x8  d8  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd8  d8  0 {vds}
x9  d9  g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd9  d9  0 {vds}
x10 d10 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd10 d10 0 {vds}
x11 d11 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd11 d11 0 {vds}
x12 d12 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd12 d12 0 {vds}
x13 d13 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd13 d13 0 {vds}
x14 d14 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd14 d14 0 {vds}
x15 d15 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd15 d15 0 {vds}
x16 d16 g 0  0  sky130_fd_pr__nfet_01v8 W={wdev} L={l} nf=1
vd16 d16 0 {vds}
.ends n18x16

.subckt p18x16 g tp l=1
x1  d1  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd1  tp d1  {vds}
x2  d2  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd2  tp d2  {vds}
x3  d3  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd3  tp d3  {vds}
x4  d4  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd4  tp d4  {vds}
x5  d5  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd5  tp d5  {vds}
x6  d6  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd6  tp d6  {vds}
x7  d7  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd7  tp d7  {vds}
x8  d8  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd8  tp d8  {vds}
x9  d9  g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd9  tp d9  {vds}
x10 d10 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd10 tp d10 {vds}
x11 d11 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd11 tp d11 {vds}
x12 d12 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd12 tp d12 {vds}
x13 d13 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd13 tp d13 {vds}
x14 d14 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd14 tp d14 {vds}
x15 d15 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd15 tp d15 {vds}
x16 d16 g tp tp sky130_fd_pr__pfet_01v8 W={wdev} L={l} nf=1
vd16 tp d16 {vds}
.ends p18x16

.subckt nnvt16 g l=1
x1  d1  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd1  d1  0 {vds}
x2  d2  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd2  d2  0 {vds}
x3  d3  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd3  d3  0 {vds}
x4  d4  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd4  d4  0 {vds}
x5  d5  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd5  d5  0 {vds}
x6  d6  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd6  d6  0 {vds}
x7  d7  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd7  d7  0 {vds}
x8  d8  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd8  d8  0 {vds}
x9  d9  g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd9  d9  0 {vds}
x10 d10 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd10 d10 0 {vds}
x11 d11 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd11 d11 0 {vds}
x12 d12 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd12 d12 0 {vds}
x13 d13 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd13 d13 0 {vds}
x14 d14 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd14 d14 0 {vds}
x15 d15 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd15 d15 0 {vds}
x16 d16 g 0  0  sky130_fd_pr__nfet_03v3_nvt W={wdev} L={l} nf=1
vd16 d16 0 {vds}
.ends nnvt16

* gate of class c: |VGS| = vo_c + (gain of eg_c) x; 0 and 1 in the deck
vo_n1 o_n1 0 0
eg_n1 g_n1 o_n1 x 0 1
xn1 g_n1 nlvt16 l=0.35
vo_n2 o_n2 0 0
eg_n2 g_n2 o_n2 x 0 1
xn2 g_n2 nlvt16 l=0.5
vo_n3 o_n3 0 0
eg_n3 g_n3 o_n3 x 0 1
xn3 g_n3 nlvt16 l=1
vo_n4 o_n4 0 0
eg_n4 g_n4 o_n4 x 0 1
xn4 g_n4 nlvt16 l=2
vo_n5 o_n5 0 0
eg_n5 g_n5 o_n5 x 0 1
xn5 g_n5 nlvt16 l=4
vo_n6 o_n6 0 0
eg_n6 g_n6 o_n6 x 0 1
xn6 g_n6 nlvt16 l=8
vo_p1 tp o_p1 0
eg_p1 o_p1 g_p1 x 0 1
xp1 g_p1 tp plvt16 l=0.35
vo_p2 tp o_p2 0
eg_p2 o_p2 g_p2 x 0 1
xp2 g_p2 tp plvt16 l=0.5
vo_p3 tp o_p3 0
eg_p3 o_p3 g_p3 x 0 1
xp3 g_p3 tp plvt16 l=1
vo_p4 tp o_p4 0
eg_p4 o_p4 g_p4 x 0 1
xp4 g_p4 tp plvt16 l=1.5
vo_p5 tp o_p5 0
eg_p5 o_p5 g_p5 x 0 1
xp5 g_p5 tp plvt16 l=2
vo_p6 tp o_p6 0
eg_p6 o_p6 g_p6 x 0 1
xp6 g_p6 tp plvt16 l=4
vo_p7 tp o_p7 0
eg_p7 o_p7 g_p7 x 0 1
xp7 g_p7 tp plvt16 l=8
vo_v1 o_v1 0 0
eg_v1 g_v1 o_v1 x 0 1
xv1 g_v1 nnvt16 l=0.5
vo_v2 o_v2 0 0
eg_v2 g_v2 o_v2 x 0 1
xv2 g_v2 nnvt16 l=0.6
vo_v3 o_v3 0 0
eg_v3 g_v3 o_v3 x 0 1
xv3 g_v3 nnvt16 l=0.8
vo_s2 o_s2 0 0
eg_s2 g_s2 o_s2 x 0 1
xs2 g_s2 n18x16 l=0.5
vo_s4 tp o_s4 0
eg_s4 o_s4 g_s4 x 0 1
xs4 g_s4 tp p18x16 l=0.5

* body effect: one device per class and VSB (vsb1, vsb2), on the class's gate,
* its bulk VSB below the source (nfet) or above it (pfet); own drain source
vbn1 bn1 0 {-vsb1}
vbn2 bn2 0 {-vsb2}
vbp1 bp1 tp {vsb1}
vbp2 bp2 tp {vsb2}
xb1_n1 db1_n1 g_n1 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=0.35 nf=1
vdb1_n1 db1_n1 0 {vds}
xb2_n1 db2_n1 g_n1 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=0.35 nf=1
vdb2_n1 db2_n1 0 {vds}
xb1_n2 db1_n2 g_n2 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=0.5 nf=1
vdb1_n2 db1_n2 0 {vds}
xb2_n2 db2_n2 g_n2 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=0.5 nf=1
vdb2_n2 db2_n2 0 {vds}
xb1_n3 db1_n3 g_n3 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=1 nf=1
vdb1_n3 db1_n3 0 {vds}
xb2_n3 db2_n3 g_n3 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=1 nf=1
vdb2_n3 db2_n3 0 {vds}
xb1_n4 db1_n4 g_n4 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=2 nf=1
vdb1_n4 db1_n4 0 {vds}
xb2_n4 db2_n4 g_n4 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=2 nf=1
vdb2_n4 db2_n4 0 {vds}
xb1_n5 db1_n5 g_n5 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=4 nf=1
vdb1_n5 db1_n5 0 {vds}
xb2_n5 db2_n5 g_n5 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=4 nf=1
vdb2_n5 db2_n5 0 {vds}
xb1_n6 db1_n6 g_n6 0 bn1 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=8 nf=1
vdb1_n6 db1_n6 0 {vds}
xb2_n6 db2_n6 g_n6 0 bn2 sky130_fd_pr__nfet_01v8_lvt W={wdev} L=8 nf=1
vdb2_n6 db2_n6 0 {vds}
xb1_p1 db1_p1 g_p1 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=0.35 nf=1
vdb1_p1 tp db1_p1 {vds}
xb2_p1 db2_p1 g_p1 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=0.35 nf=1
vdb2_p1 tp db2_p1 {vds}
xb1_p2 db1_p2 g_p2 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=0.5 nf=1
vdb1_p2 tp db1_p2 {vds}
xb2_p2 db2_p2 g_p2 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=0.5 nf=1
vdb2_p2 tp db2_p2 {vds}
xb1_p3 db1_p3 g_p3 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=1 nf=1
vdb1_p3 tp db1_p3 {vds}
xb2_p3 db2_p3 g_p3 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=1 nf=1
vdb2_p3 tp db2_p3 {vds}
xb1_p4 db1_p4 g_p4 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=1.5 nf=1
vdb1_p4 tp db1_p4 {vds}
xb2_p4 db2_p4 g_p4 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=1.5 nf=1
vdb2_p4 tp db2_p4 {vds}
xb1_p5 db1_p5 g_p5 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=2 nf=1
vdb1_p5 tp db1_p5 {vds}
xb2_p5 db2_p5 g_p5 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=2 nf=1
vdb2_p5 tp db2_p5 {vds}
xb1_p6 db1_p6 g_p6 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=4 nf=1
vdb1_p6 tp db1_p6 {vds}
xb2_p6 db2_p6 g_p6 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=4 nf=1
vdb2_p6 tp db2_p6 {vds}
xb1_p7 db1_p7 g_p7 tp bp1 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=8 nf=1
vdb1_p7 tp db1_p7 {vds}
xb2_p7 db2_p7 g_p7 tp bp2 sky130_fd_pr__pfet_01v8_lvt W={wdev} L=8 nf=1
vdb2_p7 tp db2_p7 {vds}
xb1_v1 db1_v1 g_v1 0 bn1 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.5 nf=1
vdb1_v1 db1_v1 0 {vds}
xb2_v1 db2_v1 g_v1 0 bn2 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.5 nf=1
vdb2_v1 db2_v1 0 {vds}
xb1_v2 db1_v2 g_v2 0 bn1 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.6 nf=1
vdb1_v2 db1_v2 0 {vds}
xb2_v2 db2_v2 g_v2 0 bn2 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.6 nf=1
vdb2_v2 db2_v2 0 {vds}
xb1_v3 db1_v3 g_v3 0 bn1 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.8 nf=1
vdb1_v3 db1_v3 0 {vds}
xb2_v3 db2_v3 g_v3 0 bn2 sky130_fd_pr__nfet_03v3_nvt W={wdev} L=0.8 nf=1
vdb2_v3 db2_v3 0 {vds}
xb1_s2 db1_s2 g_s2 0 bn1 sky130_fd_pr__nfet_01v8 W={wdev} L=0.5 nf=1
vdb1_s2 db1_s2 0 {vds}
xb2_s2 db2_s2 g_s2 0 bn2 sky130_fd_pr__nfet_01v8 W={wdev} L=0.5 nf=1
vdb2_s2 db2_s2 0 {vds}
xb1_s4 db1_s4 g_s4 tp bp1 sky130_fd_pr__pfet_01v8 W={wdev} L=0.5 nf=1
vdb1_s4 tp db1_s4 {vds}
xb2_s4 db2_s4 g_s4 tp bp2 sky130_fd_pr__pfet_01v8 W={wdev} L=0.5 nf=1
vdb2_s4 tp db2_s4 {vds}

* width: one single-finger device per class at W = wn1, wn2 (the table is a
* wdev finger; a finger of another width is another device), on the class's gate
xw1_n1 dw1_n1 g_n1 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.35 nf=1
vdw1_n1 dw1_n1 0 {vds}
xw2_n1 dw2_n1 g_n1 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=0.35 nf=1
vdw2_n1 dw2_n1 0 {vds}
xw1_n2 dw1_n2 g_n2 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.5 nf=1
vdw1_n2 dw1_n2 0 {vds}
xw2_n2 dw2_n2 g_n2 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=0.5 nf=1
vdw2_n2 dw2_n2 0 {vds}
xw1_n3 dw1_n3 g_n3 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=1 nf=1
vdw1_n3 dw1_n3 0 {vds}
xw2_n3 dw2_n3 g_n3 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=1 nf=1
vdw2_n3 dw2_n3 0 {vds}
xw1_n4 dw1_n4 g_n4 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=2 nf=1
vdw1_n4 dw1_n4 0 {vds}
xw2_n4 dw2_n4 g_n4 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=2 nf=1
vdw2_n4 dw2_n4 0 {vds}
xw1_n5 dw1_n5 g_n5 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=4 nf=1
vdw1_n5 dw1_n5 0 {vds}
xw2_n5 dw2_n5 g_n5 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=4 nf=1
vdw2_n5 dw2_n5 0 {vds}
xw1_n6 dw1_n6 g_n6 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn1} L=8 nf=1
vdw1_n6 dw1_n6 0 {vds}
xw2_n6 dw2_n6 g_n6 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn2} L=8 nf=1
vdw2_n6 dw2_n6 0 {vds}
xw1_p1 dw1_p1 g_p1 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=0.35 nf=1
vdw1_p1 tp dw1_p1 {vds}
xw2_p1 dw2_p1 g_p1 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=0.35 nf=1
vdw2_p1 tp dw2_p1 {vds}
xw1_p2 dw1_p2 g_p2 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=0.5 nf=1
vdw1_p2 tp dw1_p2 {vds}
xw2_p2 dw2_p2 g_p2 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=0.5 nf=1
vdw2_p2 tp dw2_p2 {vds}
xw1_p3 dw1_p3 g_p3 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=1 nf=1
vdw1_p3 tp dw1_p3 {vds}
xw2_p3 dw2_p3 g_p3 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=1 nf=1
vdw2_p3 tp dw2_p3 {vds}
xw1_p4 dw1_p4 g_p4 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=1.5 nf=1
vdw1_p4 tp dw1_p4 {vds}
xw2_p4 dw2_p4 g_p4 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=1.5 nf=1
vdw2_p4 tp dw2_p4 {vds}
xw1_p5 dw1_p5 g_p5 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=2 nf=1
vdw1_p5 tp dw1_p5 {vds}
xw2_p5 dw2_p5 g_p5 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=2 nf=1
vdw2_p5 tp dw2_p5 {vds}
xw1_p6 dw1_p6 g_p6 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=4 nf=1
vdw1_p6 tp dw1_p6 {vds}
xw2_p6 dw2_p6 g_p6 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=4 nf=1
vdw2_p6 tp dw2_p6 {vds}
xw1_p7 dw1_p7 g_p7 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn1} L=8 nf=1
vdw1_p7 tp dw1_p7 {vds}
xw2_p7 dw2_p7 g_p7 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn2} L=8 nf=1
vdw2_p7 tp dw2_p7 {vds}
xw1_v1 dw1_v1 g_v1 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn1} L=0.5 nf=1
vdw1_v1 dw1_v1 0 {vds}
xw2_v1 dw2_v1 g_v1 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn2} L=0.5 nf=1
vdw2_v1 dw2_v1 0 {vds}
xw1_v2 dw1_v2 g_v2 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn1} L=0.6 nf=1
vdw1_v2 dw1_v2 0 {vds}
xw2_v2 dw2_v2 g_v2 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn2} L=0.6 nf=1
vdw2_v2 dw2_v2 0 {vds}
xw1_v3 dw1_v3 g_v3 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn1} L=0.8 nf=1
vdw1_v3 dw1_v3 0 {vds}
xw2_v3 dw2_v3 g_v3 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn2} L=0.8 nf=1
vdw2_v3 dw2_v3 0 {vds}
xw1_s2 dw1_s2 g_s2 0 0 sky130_fd_pr__nfet_01v8 W={wn1} L=0.5 nf=1
vdw1_s2 dw1_s2 0 {vds}
xw2_s2 dw2_s2 g_s2 0 0 sky130_fd_pr__nfet_01v8 W={wn2} L=0.5 nf=1
vdw2_s2 dw2_s2 0 {vds}
xw1_s4 dw1_s4 g_s4 tp tp sky130_fd_pr__pfet_01v8 W={wn1} L=0.5 nf=1
vdw1_s4 tp dw1_s4 {vds}
xw2_s4 dw2_s4 g_s4 tp tp sky130_fd_pr__pfet_01v8 W={wn2} L=0.5 nf=1
vdw2_s4 tp dw2_s4 {vds}
xw3_n1 dw3_n1 g_n1 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=0.35 nf=1
vdw3_n1 dw3_n1 0 {vds}
xw4_n1 dw4_n1 g_n1 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=0.35 nf=1
vdw4_n1 dw4_n1 0 {vds}
xw3_n2 dw3_n2 g_n2 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=0.5 nf=1
vdw3_n2 dw3_n2 0 {vds}
xw4_n2 dw4_n2 g_n2 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=0.5 nf=1
vdw4_n2 dw4_n2 0 {vds}
xw3_n3 dw3_n3 g_n3 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=1 nf=1
vdw3_n3 dw3_n3 0 {vds}
xw4_n3 dw4_n3 g_n3 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=1 nf=1
vdw4_n3 dw4_n3 0 {vds}
xw3_n4 dw3_n4 g_n4 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=2 nf=1
vdw3_n4 dw3_n4 0 {vds}
xw4_n4 dw4_n4 g_n4 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=2 nf=1
vdw4_n4 dw4_n4 0 {vds}
xw3_n5 dw3_n5 g_n5 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=4 nf=1
vdw3_n5 dw3_n5 0 {vds}
xw4_n5 dw4_n5 g_n5 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=4 nf=1
vdw4_n5 dw4_n5 0 {vds}
xw3_n6 dw3_n6 g_n6 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn3} L=8 nf=1
vdw3_n6 dw3_n6 0 {vds}
xw4_n6 dw4_n6 g_n6 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn4} L=8 nf=1
vdw4_n6 dw4_n6 0 {vds}
xw3_p1 dw3_p1 g_p1 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=0.35 nf=1
vdw3_p1 tp dw3_p1 {vds}
xw4_p1 dw4_p1 g_p1 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=0.35 nf=1
vdw4_p1 tp dw4_p1 {vds}
xw3_p2 dw3_p2 g_p2 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=0.5 nf=1
vdw3_p2 tp dw3_p2 {vds}
xw4_p2 dw4_p2 g_p2 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=0.5 nf=1
vdw4_p2 tp dw4_p2 {vds}
xw3_p3 dw3_p3 g_p3 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=1 nf=1
vdw3_p3 tp dw3_p3 {vds}
xw4_p3 dw4_p3 g_p3 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=1 nf=1
vdw4_p3 tp dw4_p3 {vds}
xw3_p4 dw3_p4 g_p4 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=1.5 nf=1
vdw3_p4 tp dw3_p4 {vds}
xw4_p4 dw4_p4 g_p4 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=1.5 nf=1
vdw4_p4 tp dw4_p4 {vds}
xw3_p5 dw3_p5 g_p5 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=2 nf=1
vdw3_p5 tp dw3_p5 {vds}
xw4_p5 dw4_p5 g_p5 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=2 nf=1
vdw4_p5 tp dw4_p5 {vds}
xw3_p6 dw3_p6 g_p6 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=4 nf=1
vdw3_p6 tp dw3_p6 {vds}
xw4_p6 dw4_p6 g_p6 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=4 nf=1
vdw4_p6 tp dw4_p6 {vds}
xw3_p7 dw3_p7 g_p7 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn3} L=8 nf=1
vdw3_p7 tp dw3_p7 {vds}
xw4_p7 dw4_p7 g_p7 tp tp sky130_fd_pr__pfet_01v8_lvt W={wn4} L=8 nf=1
vdw4_p7 tp dw4_p7 {vds}
xw3_v1 dw3_v1 g_v1 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn3} L=0.5 nf=1
vdw3_v1 dw3_v1 0 {vds}
xw4_v1 dw4_v1 g_v1 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn4} L=0.5 nf=1
vdw4_v1 dw4_v1 0 {vds}
xw3_v2 dw3_v2 g_v2 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn3} L=0.6 nf=1
vdw3_v2 dw3_v2 0 {vds}
xw4_v2 dw4_v2 g_v2 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn4} L=0.6 nf=1
vdw4_v2 dw4_v2 0 {vds}
xw3_v3 dw3_v3 g_v3 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn3} L=0.8 nf=1
vdw3_v3 dw3_v3 0 {vds}
xw4_v3 dw4_v3 g_v3 0 0 sky130_fd_pr__nfet_03v3_nvt W={wn4} L=0.8 nf=1
vdw4_v3 dw4_v3 0 {vds}
xw3_s2 dw3_s2 g_s2 0 0 sky130_fd_pr__nfet_01v8 W={wn3} L=0.5 nf=1
vdw3_s2 dw3_s2 0 {vds}
xw4_s2 dw4_s2 g_s2 0 0 sky130_fd_pr__nfet_01v8 W={wn4} L=0.5 nf=1
vdw4_s2 dw4_s2 0 {vds}
xw3_s4 dw3_s4 g_s4 tp tp sky130_fd_pr__pfet_01v8 W={wn3} L=0.5 nf=1
vdw3_s4 tp dw3_s4 {vds}
xw4_s4 dw4_s4 g_s4 tp tp sky130_fd_pr__pfet_01v8 W={wn4} L=0.5 nf=1
vdw4_s4 tp dw4_s4 {vds}

* ---------------- probes ----------------
* only what the control section reads: every vector a plot holds slows
* each control statement (measured: 5x with .save all)
.save v(x) v(tp)
.save v(g_n1) v(g_n2) v(g_n3) v(g_n4) v(g_n5) v(g_n6) v(g_p1) v(g_p2) v(g_p3) v(g_p4) v(g_p5) v(g_p6) v(g_p7) v(g_v1) v(g_v2) v(g_v3)
.save i(v.xn1.vd1) i(v.xn1.vd2) i(v.xn1.vd3) i(v.xn1.vd4) i(v.xn1.vd5) i(v.xn1.vd6) i(v.xn1.vd7) i(v.xn1.vd8)
.save i(v.xn1.vd9) i(v.xn1.vd10) i(v.xn1.vd11) i(v.xn1.vd12) i(v.xn1.vd13) i(v.xn1.vd14) i(v.xn1.vd15) i(v.xn1.vd16)
.save i(v.xn2.vd1) i(v.xn2.vd2) i(v.xn2.vd3) i(v.xn2.vd4) i(v.xn2.vd5) i(v.xn2.vd6) i(v.xn2.vd7) i(v.xn2.vd8)
.save i(v.xn2.vd9) i(v.xn2.vd10) i(v.xn2.vd11) i(v.xn2.vd12) i(v.xn2.vd13) i(v.xn2.vd14) i(v.xn2.vd15) i(v.xn2.vd16)
.save i(v.xn3.vd1) i(v.xn3.vd2) i(v.xn3.vd3) i(v.xn3.vd4) i(v.xn3.vd5) i(v.xn3.vd6) i(v.xn3.vd7) i(v.xn3.vd8)
.save i(v.xn3.vd9) i(v.xn3.vd10) i(v.xn3.vd11) i(v.xn3.vd12) i(v.xn3.vd13) i(v.xn3.vd14) i(v.xn3.vd15) i(v.xn3.vd16)
.save i(v.xn4.vd1) i(v.xn4.vd2) i(v.xn4.vd3) i(v.xn4.vd4) i(v.xn4.vd5) i(v.xn4.vd6) i(v.xn4.vd7) i(v.xn4.vd8)
.save i(v.xn4.vd9) i(v.xn4.vd10) i(v.xn4.vd11) i(v.xn4.vd12) i(v.xn4.vd13) i(v.xn4.vd14) i(v.xn4.vd15) i(v.xn4.vd16)
.save i(v.xn5.vd1) i(v.xn5.vd2) i(v.xn5.vd3) i(v.xn5.vd4) i(v.xn5.vd5) i(v.xn5.vd6) i(v.xn5.vd7) i(v.xn5.vd8)
.save i(v.xn5.vd9) i(v.xn5.vd10) i(v.xn5.vd11) i(v.xn5.vd12) i(v.xn5.vd13) i(v.xn5.vd14) i(v.xn5.vd15) i(v.xn5.vd16)
.save i(v.xn6.vd1) i(v.xn6.vd2) i(v.xn6.vd3) i(v.xn6.vd4) i(v.xn6.vd5) i(v.xn6.vd6) i(v.xn6.vd7) i(v.xn6.vd8)
.save i(v.xn6.vd9) i(v.xn6.vd10) i(v.xn6.vd11) i(v.xn6.vd12) i(v.xn6.vd13) i(v.xn6.vd14) i(v.xn6.vd15) i(v.xn6.vd16)
.save i(v.xp1.vd1) i(v.xp1.vd2) i(v.xp1.vd3) i(v.xp1.vd4) i(v.xp1.vd5) i(v.xp1.vd6) i(v.xp1.vd7) i(v.xp1.vd8)
.save i(v.xp1.vd9) i(v.xp1.vd10) i(v.xp1.vd11) i(v.xp1.vd12) i(v.xp1.vd13) i(v.xp1.vd14) i(v.xp1.vd15) i(v.xp1.vd16)
.save i(v.xp2.vd1) i(v.xp2.vd2) i(v.xp2.vd3) i(v.xp2.vd4) i(v.xp2.vd5) i(v.xp2.vd6) i(v.xp2.vd7) i(v.xp2.vd8)
.save i(v.xp2.vd9) i(v.xp2.vd10) i(v.xp2.vd11) i(v.xp2.vd12) i(v.xp2.vd13) i(v.xp2.vd14) i(v.xp2.vd15) i(v.xp2.vd16)
.save i(v.xp3.vd1) i(v.xp3.vd2) i(v.xp3.vd3) i(v.xp3.vd4) i(v.xp3.vd5) i(v.xp3.vd6) i(v.xp3.vd7) i(v.xp3.vd8)
.save i(v.xp3.vd9) i(v.xp3.vd10) i(v.xp3.vd11) i(v.xp3.vd12) i(v.xp3.vd13) i(v.xp3.vd14) i(v.xp3.vd15) i(v.xp3.vd16)
.save i(v.xp4.vd1) i(v.xp4.vd2) i(v.xp4.vd3) i(v.xp4.vd4) i(v.xp4.vd5) i(v.xp4.vd6) i(v.xp4.vd7) i(v.xp4.vd8)
.save i(v.xp4.vd9) i(v.xp4.vd10) i(v.xp4.vd11) i(v.xp4.vd12) i(v.xp4.vd13) i(v.xp4.vd14) i(v.xp4.vd15) i(v.xp4.vd16)
.save i(v.xp5.vd1) i(v.xp5.vd2) i(v.xp5.vd3) i(v.xp5.vd4) i(v.xp5.vd5) i(v.xp5.vd6) i(v.xp5.vd7) i(v.xp5.vd8)
.save i(v.xp5.vd9) i(v.xp5.vd10) i(v.xp5.vd11) i(v.xp5.vd12) i(v.xp5.vd13) i(v.xp5.vd14) i(v.xp5.vd15) i(v.xp5.vd16)
.save i(v.xp6.vd1) i(v.xp6.vd2) i(v.xp6.vd3) i(v.xp6.vd4) i(v.xp6.vd5) i(v.xp6.vd6) i(v.xp6.vd7) i(v.xp6.vd8)
.save i(v.xp6.vd9) i(v.xp6.vd10) i(v.xp6.vd11) i(v.xp6.vd12) i(v.xp6.vd13) i(v.xp6.vd14) i(v.xp6.vd15) i(v.xp6.vd16)
.save i(v.xp7.vd1) i(v.xp7.vd2) i(v.xp7.vd3) i(v.xp7.vd4) i(v.xp7.vd5) i(v.xp7.vd6) i(v.xp7.vd7) i(v.xp7.vd8)
.save i(v.xp7.vd9) i(v.xp7.vd10) i(v.xp7.vd11) i(v.xp7.vd12) i(v.xp7.vd13) i(v.xp7.vd14) i(v.xp7.vd15) i(v.xp7.vd16)
.save i(v.xv1.vd1) i(v.xv1.vd2) i(v.xv1.vd3) i(v.xv1.vd4) i(v.xv1.vd5) i(v.xv1.vd6) i(v.xv1.vd7) i(v.xv1.vd8)
.save i(v.xv1.vd9) i(v.xv1.vd10) i(v.xv1.vd11) i(v.xv1.vd12) i(v.xv1.vd13) i(v.xv1.vd14) i(v.xv1.vd15) i(v.xv1.vd16)
.save i(v.xv2.vd1) i(v.xv2.vd2) i(v.xv2.vd3) i(v.xv2.vd4) i(v.xv2.vd5) i(v.xv2.vd6) i(v.xv2.vd7) i(v.xv2.vd8)
.save i(v.xv2.vd9) i(v.xv2.vd10) i(v.xv2.vd11) i(v.xv2.vd12) i(v.xv2.vd13) i(v.xv2.vd14) i(v.xv2.vd15) i(v.xv2.vd16)
.save i(v.xv3.vd1) i(v.xv3.vd2) i(v.xv3.vd3) i(v.xv3.vd4) i(v.xv3.vd5) i(v.xv3.vd6) i(v.xv3.vd7) i(v.xv3.vd8)
.save i(v.xv3.vd9) i(v.xv3.vd10) i(v.xv3.vd11) i(v.xv3.vd12) i(v.xv3.vd13) i(v.xv3.vd14) i(v.xv3.vd15) i(v.xv3.vd16)
.save @m.xn1.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn1.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xn2.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn2.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xn3.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn3.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xn4.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn4.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xn5.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn5.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xn6.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xn6.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xp1.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp1.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp2.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp2.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp3.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp3.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp4.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp4.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp5.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp5.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp6.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp6.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xp7.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp7.x1.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xv1.x1.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xv1.x1.msky130_fd_pr__nfet_03v3_nvt[gds]
.save @m.xv2.x1.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xv2.x1.msky130_fd_pr__nfet_03v3_nvt[gds]
.save @m.xv3.x1.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xv3.x1.msky130_fd_pr__nfet_03v3_nvt[gds]
.save i(v.xs2.vd1) i(v.xs2.vd2) i(v.xs2.vd3) i(v.xs2.vd4) i(v.xs2.vd5) i(v.xs2.vd6) i(v.xs2.vd7) i(v.xs2.vd8)
.save i(v.xs2.vd9) i(v.xs2.vd10) i(v.xs2.vd11) i(v.xs2.vd12) i(v.xs2.vd13) i(v.xs2.vd14) i(v.xs2.vd15) i(v.xs2.vd16)
.save i(v.xs4.vd1) i(v.xs4.vd2) i(v.xs4.vd3) i(v.xs4.vd4) i(v.xs4.vd5) i(v.xs4.vd6) i(v.xs4.vd7) i(v.xs4.vd8)
.save i(v.xs4.vd9) i(v.xs4.vd10) i(v.xs4.vd11) i(v.xs4.vd12) i(v.xs4.vd13) i(v.xs4.vd14) i(v.xs4.vd15) i(v.xs4.vd16)
.save @m.xs2.x1.msky130_fd_pr__nfet_01v8[vdsat] @m.xs2.x1.msky130_fd_pr__nfet_01v8[gds]
.save @m.xs4.x1.msky130_fd_pr__pfet_01v8[vdsat] @m.xs4.x1.msky130_fd_pr__pfet_01v8[gds]
.save v(g_s2) v(g_s4)
.save i(vdb1_n1) i(vdb2_n1) i(vdb1_n2) i(vdb2_n2) i(vdb1_n3) i(vdb2_n3) i(vdb1_n4) i(vdb2_n4) i(vdb1_n5) i(vdb2_n5) i(vdb1_n6) i(vdb2_n6) i(vdb1_p1) i(vdb2_p1) i(vdb1_p2) i(vdb2_p2) i(vdb1_p3) i(vdb2_p3) i(vdb1_p4) i(vdb2_p4) i(vdb1_p5) i(vdb2_p5) i(vdb1_p6) i(vdb2_p6) i(vdb1_p7) i(vdb2_p7) i(vdb1_v1) i(vdb2_v1) i(vdb1_v2) i(vdb2_v2) i(vdb1_v3) i(vdb2_v3) i(vdb1_s2) i(vdb2_s2) i(vdb1_s4) i(vdb2_s4)
.csparam xlo={xlo} xhi={xhi} xstep={xstep}
.save i(vdw1_n1) i(vdw2_n1) i(vdw1_n2) i(vdw2_n2) i(vdw1_n3) i(vdw2_n3) i(vdw1_n4) i(vdw2_n4) i(vdw1_n5) i(vdw2_n5) i(vdw1_n6) i(vdw2_n6) i(vdw1_p1) i(vdw2_p1) i(vdw1_p2) i(vdw2_p2) i(vdw1_p3) i(vdw2_p3) i(vdw1_p4) i(vdw2_p4) i(vdw1_p5) i(vdw2_p5) i(vdw1_p6) i(vdw2_p6) i(vdw1_p7) i(vdw2_p7) i(vdw1_v1) i(vdw2_v1) i(vdw1_v2) i(vdw2_v2) i(vdw1_v3) i(vdw2_v3) i(vdw1_s2) i(vdw2_s2) i(vdw1_s4) i(vdw2_s4)
.save i(vdw3_n1) i(vdw4_n1) i(vdw3_n2) i(vdw4_n2) i(vdw3_n3) i(vdw4_n3) i(vdw3_n4) i(vdw4_n4) i(vdw3_n5) i(vdw4_n5) i(vdw3_n6) i(vdw4_n6) i(vdw3_p1) i(vdw4_p1) i(vdw3_p2) i(vdw4_p2) i(vdw3_p3) i(vdw4_p3) i(vdw3_p4) i(vdw4_p4) i(vdw3_p5) i(vdw4_p5) i(vdw3_p6) i(vdw4_p6) i(vdw3_p7) i(vdw4_p7) i(vdw3_v1) i(vdw4_v1) i(vdw3_v2) i(vdw4_v2) i(vdw3_v3) i(vdw4_v3) i(vdw3_s2) i(vdw4_s2) i(vdw3_s4) i(vdw4_s4)
.csparam vsb1={vsb1} vsb2={vsb2} wn1={wn1} wn2={wn2} wn3={wn3} wn4={wn4}
.control
set numdgt=10
* temperatures: hand/devices.tcl rewrites this line (negative numbers in
* parentheses: ngspice reads "27 -40" as 27-40)
compose temps_c values (-40) (27) (125)
* the classes (instance x<cls>) in table order: device, polarity (pfet:
* -1; its gate sits vtop - x)
set cls  = ( n1 n2 n3 n4 n5 n6 p1 p2 p3 p4 p5 p6 p7 v1 v2 v3 s2 s4 )
set devs = ( nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt nfet_03v3_nvt nfet_03v3_nvt nfet_01v8 pfet_01v8 )
set pols = ( 1 1 1 1 1 1 -1 -1 -1 -1 -1 -1 -1 1 1 1 1 -1 )
* the inversion-coefficient grid of the table
compose icg values 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50
let nic = length(icg)
* copies per class, Monte Carlo seeds, the two Pelgrom biases (IC)
let kcopy = 16
let nseed = 25
let ic_w = 0.1
let ic_s = 10
* the 10 pA floor of the fit (gmin 1e-15 S here; 1e-12 would put 0.6 pA
* across the drain junction)
let ifloor = 1e-11
* Boltzmann constant over electron charge, V/K
let kq = 8.617333262e-5
let ntemp = length(temps_c)
* per class and temperature, for the Monte Carlo part: gate biases,
* nominal gm/Id and ln(Id) at IC = ic_w and ic_s
foreach cl $cls
  let vw_{$cl} = vector(ntemp + 1)
  let vs_{$cl} = vector(ntemp + 1)
  let gw_{$cl} = vector(ntemp + 1)
  let gs_{$cl} = vector(ntemp + 1)
  let lw_{$cl} = vector(ntemp + 1)
  let ls_{$cl} = vector(ntemp + 1)
end
*
* ==== 1. nominal sweeps: the plain corner (mismatch off), no reset ====
let it = 0
while it lt ntemp
  setplot const
  * a one-value compose makes a scalar, which cannot be indexed
  if ntemp = 1
    let t_now = temps_c
  else
    let t_now = temps_c[it]
  end
  set tnow = "$&t_now"
  let ut = kq * (t_now + 273.15)
  option temp = $tnow
  dc vx $&xlo $&xhi $&xstep
  let xs = v(x)
  let np = length(xs)
  * inner points (central differences): index 0..np-3 = sweep points 1..np-2
  let ix = vector(np - 2)
  let vgm = xs[1,np-2]
  let kc = 1
  foreach cl $cls
    set dev = $devs[$&kc]
    let pol = $pols[$&kc]
    echo "class $dev {$cl} temp_c = $tnow"
    let l_um = @m.x{$cl}.x1.msky130_fd_pr__{$dev}[l] * 1e6
    let w_um = @m.x{$cl}.x1.msky130_fd_pr__{$dev}[w] * 1e6
    let ut_v = ut
    * the gate really is the sweep: |VGS| = x
    let vsrc = (1 - pol) / 2 * v(tp)
    let gate_err_v = vecmax(abs(pol * (v(g_{$cl}) - vsrc) - xs))
    * the sweep must start under the floor of the fit
    let id_lo = abs(i(v.x{$cl}.vd1)[0])
    print l_um w_um ut_v gate_err_v id_lo
    * copy 1 is the nominal device; the other 15 must match it (above the floor)
    let id1 = abs(i(v.x{$cl}.vd1))
    let okp = id1 ge ifloor
    let nominal_spread = 0
    let q = 2
    while q le kcopy
      let spq = vecmax(okp * abs(abs(i(v.x{$cl}.vd$&q)) - id1) / id1)
      if spq gt nominal_spread
        let nominal_spread = spq
      end
      let q = q + 1
    end
    let lid = ln(id1)
    let gmid = (lid[2,np-1] - lid[0,np-3]) / (xs[2,np-1] - xs[0,np-3])
    let idm = id1[1,np-2]
    let lidm = lid[1,np-2]
    let vdsall = abs(@m.x{$cl}.x1.msky130_fd_pr__{$dev}[vdsat])
    let vdsm = vdsall[1,np-2]
    let gdsall = @m.x{$cl}.x1.msky130_fd_pr__{$dev}[gds]
    let gdsm = gdsall[1,np-2]
    * the fitted branch: from the last point under the floor up
    let below = idm lt ifloor
    let jst = 0
    if vecmax(below) gt 0
      let jst = vecmax(ix * below) + 1
    end
    let okf = ix ge jst
    * it must rise monotonically
    let up = lidm[1,np-3] gt lidm[0,np-4]
    let nonmono = floor(mean((1 - up) * okf[0,np-4]) * (np - 3) + 0.5)
    * n from the peak of gm/Id on the fitted branch
    let gmx = vecmax(gmid * okf)
    let n = 1 / (ut * gmx)
    let pk = vecmax(ix * ((gmid * okf) eq gmx))
    let peak_vgs_v = vgm[pk]
    * specific current: gm/Id n UT = 0.5 past the peak (IC = 2), Ispec = Id/2
    let f = gmid * n * ut
    let aft = ix gt pk
    let spec_crossings = floor(mean(aft[0,np-4] * (((f[0,np-4] - 0.5) * (f[1,np-3] - 0.5)) le 0)) * (np - 3) + 0.5)
    let j0 = pk + floor(mean((f gt 0.5) * aft) * (np - 2) + 0.5)
    if j0 gt np - 4
      let j0 = np - 4
    end
    let w = (0.5 - f[j0]) / (f[j0+1] - f[j0])
    let ispec = exp(lidm[j0] + w * (lidm[j0+1] - lidm[j0])) / 2
    let isq_na = ispec * l_um / w_um * 1e9
    print n isq_na spec_crossings nominal_spread nonmono peak_vgs_v
    * body effect: |VGS| where the device with VSB carries the class's
    * IC = ln(2)^2 current (its vt at that VSB); Id rises monotonically
    let lnt = ln(ln(2)^2 * ispec)
    let wdev_um = w_um
    let kb = 1
    while kb le 2
      if kb = 1
        let lidb = ln(abs(i(vdb1_{$cl})) + 1e-30)
      else
        let lidb = ln(abs(i(vdb2_{$cl})) + 1e-30)
      end
      let jb = floor(mean(lidb lt lnt) * np + 0.5) - 1
      if jb gt np - 2
        let jb = np - 2
      end
      let wb = (lnt - lidb[jb]) / (lidb[jb+1] - lidb[jb])
      let vt_vsb_v = xs[jb] + wb * (xs[jb+1] - xs[jb])
      if kb = 1
        let vsb_v = vsb1
      else
        let vsb_v = vsb2
      end
      print vsb_v vt_vsb_v
      let kb = kb + 1
    end
    * width: |VGS| where a single finger of W = wn1, wn2 carries the same
    * current per square (IC = ln(2)^2)
    let kb = 1
    while kb le 4
      if kb = 1
        let w_um = wn1
        let lidb = ln(abs(i(vdw1_{$cl})) + 1e-30)
      end
      if kb = 2
        let w_um = wn2
        let lidb = ln(abs(i(vdw2_{$cl})) + 1e-30)
      end
      if kb = 3
        let w_um = wn3
        let lidb = ln(abs(i(vdw3_{$cl})) + 1e-30)
      end
      if kb = 4
        let w_um = wn4
        let lidb = ln(abs(i(vdw4_{$cl})) + 1e-30)
      end
      let lntw = lnt + ln(w_um / wdev_um)
      let jb = floor(mean(lidb lt lntw) * np + 0.5) - 1
      if jb gt np - 2
        let jb = np - 2
      end
      let wb = (lntw - lidb[jb]) / (lidb[jb+1] - lidb[jb])
      let vt_w_v = xs[jb] + wb * (xs[jb+1] - xs[jb])
      let w_v = w_um
      print w_v vt_w_v
      let kb = kb + 1
    end
    * kk = 0: vt (IC = ln(2)^2); kk = 1..nic: the grid; interpolation
    * linear in ln(Id) between the two sweep points around the target
    let kk = 0
    while kk le nic
      if kk = 0
        let ic = ln(2)^2
      else
        let ic = icg[kk-1]
      end
      let lnt = ln(ic * ispec)
      let j0 = jst + floor(mean((lidm lt lnt) * okf) * (np - 2) + 0.5) - 1
      let in_range = (lidm[jst] lt lnt) * (j0 lt np - 3)
      if in_range = 0
        let j0 = jst
      end
      let w = (lnt - lidm[j0]) / (lidm[j0+1] - lidm[j0])
      let vgs_v = vgm[j0] + w * (vgm[j0+1] - vgm[j0])
      let gmid_pv = gmid[j0] + w * (gmid[j0+1] - gmid[j0])
      let vdsat_v = vdsm[j0] + w * (vdsm[j0+1] - vdsm[j0])
      let va_v = exp(lnt) / (gdsm[j0] + w * (gdsm[j0+1] - gdsm[j0]))
      if kk = 0
        let vt_v = vgs_v
        let vt_in_range = in_range
        print vt_v vt_in_range
      else
        print ic vgs_v gmid_pv vdsat_v va_v in_range
      end
      * the two Pelgrom biases of this class at this temperature
      if ic = ic_w
        let const.vw_{$cl}[it] = vgs_v
        let const.gw_{$cl}[it] = gmid_pv
        let const.lw_{$cl}[it] = lnt
      end
      if ic = ic_s
        let const.vs_{$cl}[it] = vgs_v
        let const.gs_{$cl}[it] = gmid_pv
        let const.ls_{$cl}[it] = lnt
      end
      let kk = kk + 1
    end
    echo "end class"
    let kc = kc + 1
  end
  setplot const
  let it = it + 1
end
*
* ==== 2. Pelgrom: mismatch on; per seed one reset, then every temperature ====
* x = 0: VGS(IC = ic_w), x = 1: VGS(IC = ic_s) (alter off and slope of
* each class's gate); the same draws at both biases and every temperature
setplot const
alterparam mc_mm_switch = 1
foreach cl $cls
  let a1_{$cl} = vector(2 * ntemp) * 0
  let a2_{$cl} = vector(2 * ntemp) * 0
end
let bias_err_v = 0
let sd = 1
while sd le nseed
  setplot const
  setseed $&sd
  reset
  let it = 0
  while it lt ntemp
    setplot const
    if ntemp = 1
      let t_now = temps_c
    else
      let t_now = temps_c[it]
    end
    set tnow = "$&t_now"
    option temp = $tnow
    foreach cl $cls
      let vw = vw_{$cl}[it]
      let dv = vs_{$cl}[it] - vw
      alter vo_{$cl} dc = $&vw
      alter eg_{$cl} gain = $&dv
    end
    dc vx 0 1 1
    let kc = 1
    foreach cl $cls
      let pol = $pols[$&kc]
      let vsrc = (1 - pol) / 2 * v(tp)
      let want = vector(2)
      let want[0] = vw_{$cl}[it]
      let want[1] = vs_{$cl}[it]
      let be = vecmax(abs(pol * (v(g_{$cl}) - vsrc) - want))
      if be gt bias_err_v
        let const.bias_err_v = be
      end
      let lt2 = vector(2)
      let lt2[0] = lw_{$cl}[it]
      let lt2[1] = ls_{$cl}[it]
      let s1 = vector(2) * 0
      let s2 = vector(2) * 0
      let q = 1
      while q le kcopy
        let d = ln(abs(i(v.x{$cl}.vd$&q))) - lt2
        let s1 = s1 + d
        let s2 = s2 + d * d
        let q = q + 1
      end
      let const.a1_{$cl}[2*it] = a1_{$cl}[2*it] + s1[0]
      let const.a1_{$cl}[2*it+1] = a1_{$cl}[2*it+1] + s1[1]
      let const.a2_{$cl}[2*it] = a2_{$cl}[2*it] + s2[0]
      let const.a2_{$cl}[2*it+1] = a2_{$cl}[2*it+1] + s2[1]
      let kc = kc + 1
    end
    setplot const
    let it = it + 1
  end
  setplot const
  let sd = sd + 1
end
setplot const
let samples = kcopy * nseed
let it = 0
while it lt ntemp
  if ntemp = 1
    let t_now = temps_c
  else
    let t_now = temps_c[it]
  end
  set tnow = "$&t_now"
  let kc = 1
  foreach cl $cls
    set dev = $devs[$&kc]
    echo "mismatch $dev {$cl} temp_c = $tnow"
    let m_w = a1_{$cl}[2*it] / samples
    let m_s = a1_{$cl}[2*it+1] / samples
    let v_w = (a2_{$cl}[2*it] - samples * m_w * m_w) / (samples - 1)
    let v_s = (a2_{$cl}[2*it+1] - samples * m_s * m_s) / (samples - 1)
    let s_w = sqrt(v_w)
    let s_s = sqrt(v_s)
    let g_w = gw_{$cl}[it]
    let g_s = gs_{$cl}[it]
    let svt2 = (v_w - v_s) / (g_w * g_w - g_s * g_s)
    let sb2 = v_w - g_w * g_w * svt2
    let svt2_raw = svt2
    let sb2_raw = sb2
    let vt_clamped = 0
    let beta_clamped = 0
    if svt2 lt 0
      let svt2 = 0
      let vt_clamped = 1
    end
    if sb2 lt 0
      let sb2 = 0
      let beta_clamped = 1
    end
    let l_um = @m.x{$cl}.x1.msky130_fd_pr__{$dev}[l] * 1e6
    let w_um = @m.x{$cl}.x1.msky130_fd_pr__{$dev}[w] * 1e6
    let avt_mvum = sqrt(svt2) * sqrt(2 * w_um * l_um) * 1e3
    let abeta_pctum = sqrt(sb2) * sqrt(2 * w_um * l_um) * 100
    print samples s_w s_s m_w m_s g_w g_s svt2_raw sb2_raw avt_mvum abeta_pctum vt_clamped beta_clamped bias_err_v
    echo "end mismatch"
    let kc = kc + 1
  end
  let it = it + 1
end
quit
.endc
.end
