* devices_check: the independent check of hand/device_table.tcl
* (tests/devices.test), with devices of sizes the table does not hold.
* 1. Servo .op points at |VDS| = 0.6 V: a current source forces Id into
*    the drain, a VCVS of gain gsrv drives the gate so that the drain sits
*    at 0.6 V (VDS off by |VGS|/gsrv, under 0.2 mV): nfet_01v8_lvt W = 8
*    nf = 2 L = 0.5 at in1..in3 and pfet_01v8_lvt W = 12 nf = 3 L = 1 at
*    ip1..ip3 (the test computes them from the table: IC = 0.3, 2, 5).
*    Fingers of 4 um, the table's W: a single finger of another width is
*    another device (narrow-width effect: at W = 10 um the pfet needs about
*    19 mV more VSG at the same current per square). Prints VGS (VSG) and
*    gm/Id from the BSIM op values gm and id.
* 2. Monte Carlo (dmc = 1): npair diode-connected pairs of nfet_01v8_lvt
*    W = 2 L = 1 (not a table size), each device fed ipair (IC = 0.1);
*    mismatch on by `alterparam mc_mm_switch = 1`, seeds 1..nseed
*    (`setseed N; reset`); prints the VGS difference of every pair, and
*    first the largest difference with mismatch off (0: no mismatch).
* The test writes a title line and `.param in1=.. in2=.. in3=.. ip1=..
* ip2=.. ip3=.. ipair=.. tc=.. dmc=..` before this text; run from a folder
* holding corner.inc (the plain corner).

* ---------------- includes ----------------
.include corner.inc

* ---------------- options ----------------
.option reltol=1e-6 abstol=1e-14

* ---------------- parameters ----------------
.param vds=0.6 vtop=1.5 gsrv=1e4
.param nseed=10

* ---------------- sources ----------------
vtp tp 0 {vtop}
* drain references: nfet drains at vds, pfet drains at vtop - vds
vrn rn 0 {vds}
vrp rp 0 {vtop - vds}

* ---------------- devices ----------------
* nfet servo points: current into the drain; gate up when the drain rises
in1 0 dn1 {in1}
xn1 dn1 gn1 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
egn1 gn1 0 dn1 rn {gsrv}
in2 0 dn2 {in2}
xn2 dn2 gn2 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
egn2 gn2 0 dn2 rn {gsrv}
in3 0 dn3 {in3}
xn3 dn3 gn3 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2
egn3 gn3 0 dn3 rn {gsrv}
* pfet servo points: current out of the drain; gate down when the drain falls
ip1 dp1 0 {ip1}
xp1 dp1 gp1 tp tp sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=3
egp1 gp1 0 dp1 rp {gsrv}
ip2 dp2 0 {ip2}
xp2 dp2 gp2 tp tp sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=3
egp2 gp2 0 dp2 rp {gsrv}
ip3 dp3 0 {ip3}
xp3 dp3 gp3 tp tp sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=3
egp3 gp3 0 dp3 rp {gsrv}
.nodeset v(dn1)=0.6 v(dn2)=0.6 v(dn3)=0.6 v(dp1)=0.9 v(dp2)=0.9 v(dp3)=0.9

* Monte Carlo: diode-connected pairs
.subckt dpair a b
ia 0 a {ipair}
ib 0 b {ipair}
x1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
x2 b b 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
.ends dpair
xq1  a1  b1  dpair
xq2  a2  b2  dpair
xq3  a3  b3  dpair
xq4  a4  b4  dpair
xq5  a5  b5  dpair
xq6  a6  b6  dpair
xq7  a7  b7  dpair
xq8  a8  b8  dpair
xq9  a9  b9  dpair
xq10 a10 b10 dpair
xq11 a11 b11 dpair
xq12 a12 b12 dpair
xq13 a13 b13 dpair
xq14 a14 b14 dpair
xq15 a15 b15 dpair
xq16 a16 b16 dpair
xq17 a17 b17 dpair
xq18 a18 b18 dpair
xq19 a19 b19 dpair
xq20 a20 b20 dpair
.nodeset v(a1)=0.4 v(b1)=0.4 v(a2)=0.4 v(b2)=0.4 v(a3)=0.4 v(b3)=0.4 v(a4)=0.4 v(b4)=0.4 v(a5)=0.4 v(b5)=0.4 v(a6)=0.4 v(b6)=0.4 v(a7)=0.4 v(b7)=0.4 v(a8)=0.4 v(b8)=0.4 v(a9)=0.4 v(b9)=0.4 v(a10)=0.4 v(b10)=0.4 v(a11)=0.4 v(b11)=0.4 v(a12)=0.4 v(b12)=0.4 v(a13)=0.4 v(b13)=0.4 v(a14)=0.4 v(b14)=0.4 v(a15)=0.4 v(b15)=0.4 v(a16)=0.4 v(b16)=0.4 v(a17)=0.4 v(b17)=0.4 v(a18)=0.4 v(b18)=0.4 v(a19)=0.4 v(b19)=0.4 v(a20)=0.4 v(b20)=0.4

* ---------------- probes ----------------
.csparam tc={tc} dmc={dmc} nseed={nseed} vds={vds}
.control
set numdgt=10
let npair = 20
set tnow = "$&tc"
option temp = $tnow
op
echo "servo temp_c = $tnow"
* every servo point: |VGS|, gm/Id, and how far its drain is off |VDS|
let vds_err_v = 0
foreach k 1 2 3
  let vgs_n{$k} = v(gn{$k})
  let gmid_n{$k} = @m.xn{$k}.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn{$k}.msky130_fd_pr__nfet_01v8_lvt[id]
  let vgs_p{$k} = v(tp) - v(gp{$k})
  let gmid_p{$k} = abs(@m.xp{$k}.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp{$k}.msky130_fd_pr__pfet_01v8_lvt[id])
  let en = abs(v(dn{$k}) - vds)
  let ep = abs(v(tp) - v(dp{$k}) - vds)
  if en gt vds_err_v
    let vds_err_v = en
  end
  if ep gt vds_err_v
    let vds_err_v = ep
  end
  print vgs_n{$k} gmid_n{$k} vgs_p{$k} gmid_p{$k}
end
print vds_err_v
* mismatch off: the pairs are equal
let dv_nominal_max = 0
let k = 1
while k le npair
  let dv = abs(v(a$&k) - v(b$&k))
  if dv gt dv_nominal_max
    let dv_nominal_max = dv
  end
  let k = k + 1
end
print dv_nominal_max
echo "end servo"
if dmc gt 0
  setplot const
  alterparam mc_mm_switch = 1
  let sd = 1
  while sd le nseed
    setplot const
    setseed $&sd
    reset
    option temp = $tnow
    op
    echo "pairs seed = $&sd"
    let k = 1
    while k le npair
      let dvgs_v = v(a$&k) - v(b$&k)
      print dvgs_v
      let k = k + 1
    end
    echo "end pairs"
    setplot const
    let sd = sd + 1
  end
end
quit
.endc
.end
