* ota: fully differential class-A/B OTA, cross-coupled input stage
* (Castello & Gray, "Low-Power Low-Voltage High Performance Switched-Capacitor Filter", section 3.1), fixed-bias cascodes.
*
* Pins
*   inp inn    differential input (input CM about VDD - 50 mV: see README)
*   outp outn  differential output; outp follows inp
*   vcmfb      gate of the common-mode feedback sinks (driven by the SC CMFB)
*   ibias      reference current INTO this pin (0.25 uA); also the CMFB
*              reference voltage: the CMFB sinks mirror this diode
*   vdd vss    supply
*
* Current plan at Iref = 0.25 uA (tt 27 C 1.5 V): paths 2 x 1.05 uA, level
* shifters 2 x 0.38 uA, outputs 2 x (1.05 + 0.25) uA, bias 4 x 0.25 uA: 6.7 uA.
.subckt ota inp inn outp outn vcmfb ibias vdd vss

* ---- bias: reference diode, pfet bias, cascode biases ----
XMB0  ibias ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XMB1  vbp   ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XMB2  vbp   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=4
* cascode gate biases: weak (long) diodes give VGS + about 4 UT of drain room
XMB3  vbnc  vbp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=4
XMB4  vbnc  vbnc  vss  vss  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8
XMB5  vbpc  ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XMB6  vbpc  vbpc  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8

* ---- level shifters (batteries, constant current, 3.1) ----

XM5   vdd   inn   lsa  vss  sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.5
XM8   gpa   gpa   lsa  lsa  sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XMB7  gpa   ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=2

XM6   vdd   inp   lsb  vss  sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.5
XM7   gpb   gpb   lsb  lsb  sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XMB8  gpb   ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt W=3 L=2

* ---- cross-coupled input paths ----
* path A: current rises with inp
XMPA  pda   pda   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=1
XM1   pda   inp   sa   vss  sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5
XM4   nda   gpa   sa   sa  sky130_fd_pr__pfet_01v8_lvt W=8 L=1
XMNA  nda   nda   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2
* path B: current rises with inn
XMPB  pdb   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=1
XM2   pdb   inn   sb   vss  sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5
XM3   ndb   gpb   sb   sb  sky130_fd_pr__pfet_01v8_lvt W=8 L=1
XMNB  ndb   ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2

* ---- output outp: sources path A from the top, sinks path B at the bottom ----
XMPOP xp    pda   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=1
XMPFP xp    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=4
XMPCP outp  vbpc  xp   vdd  sky130_fd_pr__pfet_01v8_lvt W=16 L=1.5
XMNCP outp  vbnc  yp   vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMNOP yp    ndb   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2
XMNFP yp    vcmfb vss  vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=2
* ---- output outn: mirror image ----
XMPON xn    pdb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=1
XMPFN xn    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=4
XMPCN outn  vbpc  xn   vdd  sky130_fd_pr__pfet_01v8_lvt W=16 L=1.5
XMNCN outn  vbnc  yn   vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMNON yn    nda   vss  vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=2
XMNFN yn    vcmfb vss  vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=2
.ends ota
