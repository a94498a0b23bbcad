* devices_body: the independent check of the new fields of
* hand/device_table.tcl (tests/devices.test): body effect (vsb_v,
* vt_vsb_v), finger width (w_v, vt_w_v) and the switch conductance that
* dev::gds0 builds from them. Devices at sizes and biases the table does
* not hold; one .op, one model load.
* 1. Servo .op points at |VDS| = 0.6 V (the table's): a current source
*    forces Id into the drain, a VCVS of gain gsrv drives the gate so that
*    the drain sits 0.6 V from the source (VDS off by |VGS|/gsrv, under
*    0.2 mV). Prints |VGS| (VSG for the pfet) of
*    - body effect, bulk vsb = 0.6 V beyond the source (between the
*      table's 0.4 and 0.8): nfet_01v8_lvt W = 4 L = 0.5 (bulk at -vsb)
*      at ibn, pfet_01v8_lvt W = 4 L = 1 (bulk at vtop + vsb) at ibp;
*    - width, single fingers between the table's 0.5, 4 and 32 um:
*      nfet_01v8_lvt W = 1 L = 0.5 at iwn, pfet_01v8_lvt W = 10 L = 1 at
*      iwp, bulk at the source.
*    The test computes the currents from the table (IC = 0.3).
* 2. Switch: nfet_01v8 W = 0.42 L = 0.5, gate at vgsw = 1.5 V, bulk at 0,
*    drain and source at vmid +- dvsw/2 (0.75 V, 5 mV apart): its channel
*    conductance gsw_s = Id / (VD - VS), against dev::gds0 at VGS = VSB =
*    0.75 V (the mid-point).
* The test writes a title line and `.param ibn=.. ibp=.. iwn=.. iwp=..
* tc=..` before this text; run from a folder holding corner.inc (the
* plain corner) and a .spiceinit with `set num_threads=1`.

* ---------------- includes ----------------
.include corner.inc

* ---------------- options ----------------
.option reltol=1e-6 abstol=1e-14 gmin=1e-15

* ---------------- parameters ----------------
.param vds=0.6 vtop=1.5 gsrv=1e4 vsb=0.6
.param vgsw=1.5 vmid=0.75 dvsw=5m

* ---------------- sources ----------------
vtp tp 0 {vtop}
* drain references: nfet drains at vds, pfet drains at vtop - vds
vrn rn 0 {vds}
vrp rp 0 {vtop - vds}
* bulks of the body-effect devices: vsb below the nfet source (0), above
* the pfet source (tp)
vbn bn 0 {-vsb}
vbp bp tp {vsb}

* ---------------- devices ----------------
* body effect, nfet: current into the drain, gate up when the drain rises
ibn 0 dbn {ibn}
xbn dbn gbn 0 bn sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1
ebn gbn 0 dbn rn {gsrv}
* body effect, pfet: current out of the drain, gate down when it falls
ibp dbp 0 {ibp}
xbp dbp gbp tp bp sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
ebp gbp 0 dbp rp {gsrv}
* width: single fingers, bulk at the source
iwn 0 dwn {iwn}
xwn dwn gwn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
ewn gwn 0 dwn rn {gsrv}
iwp dwp 0 {iwp}
xwp dwp gwp tp tp sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
ewp gwp 0 dwp rp {gsrv}
.nodeset v(dbn)=0.6 v(dwn)=0.6 v(dbp)=0.9 v(dwp)=0.9
* switch: drain and source dvsw apart around vmid
vgs gsw 0 {vgsw}
vdsw dsw 0 {vmid + dvsw / 2}
vssw ssw 0 {vmid - dvsw / 2}
xsw dsw gsw ssw 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1

* ---------------- probes ----------------
.csparam tc={tc} vds={vds} vsb={vsb} dvsw={dvsw}
.control
set numdgt=10
set tnow = "$&tc"
option temp = $tnow
op
echo "body temp_c = $tnow"
let vgs_bn = v(gbn)
let vgs_bp = v(tp) - v(gbp)
let vgs_wn = v(gwn)
let vgs_wp = v(tp) - v(gwp)
* the bulk really sits vsb beyond the source
let vsb_n = 0 - v(bn)
let vsb_p = v(bp) - v(tp)
* how far the servo drains are off |VDS|
let vds_err_v = abs(v(dbn) - vds)
let e = abs(v(dwn) - vds)
if e gt vds_err_v
  let vds_err_v = e
end
let e = abs(v(tp) - v(dbp) - vds)
if e gt vds_err_v
  let vds_err_v = e
end
let e = abs(v(tp) - v(dwp) - vds)
if e gt vds_err_v
  let vds_err_v = e
end
* the switch: drain current over the drain-source voltage
let gsw_s = -i(vdsw) / (v(dsw) - v(ssw))
let gsw_vgs = v(gsw) - v(ssw)
print vgs_bn vgs_bp vgs_wn vgs_wp vsb_n vsb_p vds_err_v gsw_s gsw_vgs
echo "end body"
quit
.endc
.end
