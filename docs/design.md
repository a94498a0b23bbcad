# Design decision, milestone 1

`make hand` renders this file from `hand/design.md.in`: every number below is
one that `hand/hand.tcl` computed from the device table
(`hand/device_table.tcl`, `make devices`), the sizes in the cells (`cells/`) and
the values of the benches. None is typed. `make hand` also prints the
per-point tables and the hand figures held against the sweep;
`tests/hand.test` fails when a hand figure and the simulated one differ by
more than the model error the analysis states for it.

## 1. Why the built column misses (hand analysis of `cells/ota.spice`)

**The input stack does not fit 1.35 V.** Castello's path stacks a pfet
mirror diode, the input nfet, the quad's pfet and an nfet mirror diode; the
source-follower batteries stack an nfet follower, a pfet diode and a sink
under the input common mode. With the lvt devices of this kit the hand puts
6 of the 45 points short of room: ss -40C 1.35V (XMB7), sf -40C 1.35V (XMB7), sf -40C 1.5V (XM1), sf -40C 1.65V (XM1), sf 27C 1.35V (XM1), sf 27C 1.5V (XM1). The worst is
XMB7 at sf -40C 1.35V: the stack leaves it no VDS (the hand's
VDS comes out at 0 mV), so it sits in triode,
-38 mV under VDSAT; the headroom bench finds the same points in
triode. The input common-mode window (every device saturated) is
1.05 to 1.35 V at tt 27 C 1.35 V (the bench's vic is 1.30 V there),
none at ss -40 C 1.35 V and none at sf -40 C 1.35 V. The lvt pfet's VSG at IC = 1
spans 0.182 V (fs 125C) to 0.733 V (sf -40C): two pfet
VSG in one stack cannot fit 1.35 V cold and stay saturated hot.

**The output reset switch is a mid-rail transmission gate of standard-VT
devices.** At vco = VDD/2 both halves sit in weak inversion: its resistance
at vco is 0.187 Mohm at tt 27 C 1.5 V, 15 Mohm at fs -40 C
1.35 V. Integrated over the 1 us reset (each output relaxing through the
switch's voltage-dependent conductance), the row keeps 21 % of
the row before at tt 27 C 1.5 V and 43 % at fs -40 C 1.35 V:
gain errors of 25.8 % and 75.9 %. The same resistance,
with the OTA open loop behind it in reset, sets the reset part of the noise
(286 of 339 uVrms at tt 27 C 1.5 V, against
158 uVrms of switch kT/C) and multiplies the offset: the
OTA's offset current into the switch holds 6.5 x Vos on Cf.

**Noise.** Of the OTA's white noise power at tt 27 C 1.5 V the level
shifters make 74 % and the output devices 18 %;
the amplify phase alone is 182 uVrms.

**Offset.** The OTA's own offset is 8.94 mV sigma at tt 27 C 1.5 V
(Pelgrom, the table's coefficients); without offset storage the CDS output
holds (Cs + Cf)/Cf Vos from the amplify phase plus what the reset leaves:
3.87 x Vos, 34.6 mV after CDS. Even a perfect reset
leaves (Cs + Cf)/Cs Vos = 11.18 mV, over the 2 mV row.

## 2. The decision

Keep Castello & Gray's cross-coupled class-A/B quad, its cascoded mirrors
and the SC CMFB; change what does not fit:

1. **Capacitor level shifters on all four gates** (Castello & Gray,
   "Low-Power Low-Voltage High Performance Switched-Capacitor Filter",
   section 3.1: the batteries made constant). Each gate is coupled to its virtual ground by a
   268 fF MIM and refreshed in the first part of reset (phi1a):
   the n gates to vbn, the p gates to vgp, from a replica path at Iref. The
   battery costs no headroom and no noise, and the gates' levels are free of
   the virtual grounds' level.
2. **Auto-zero in the reset phase.** After the refresh (phi1b) each output
   is tied to its virtual ground by a transmission gate of lvt devices (W
   8 um: at mid-rail and 1.35 V the standard-VT pair does not
   conduct); Cf's output plate is held at vco. The OTA settles in unity
   feedback through the shift caps; its offset and 1/f noise stay on the
   virtual grounds and cancel in the amplify phase. The output reset switch
   of the built column is gone: the OTA itself drives its outputs to the
   virtual grounds, so no row leaves a residue; Cf's output plate reaches
   vco through the same kind of gate, with a time constant of at most
   0.771 ns (ss -40C 1.35V) against the 1 us reset. Without auto-zero the
   offset after CDS would be 8.1 mV (fs -40C 1.35V), over the row; with it
   the hand leaves 0.55 mV (sf -40C 1.35V), of which 0.55 mV is the
   auto-zero switch's channel-charge mismatch. The price is the sampled
   white noise of phi1b: 155 uVrms (fs 125C 1.35V) against 88 uVrms
   of the amplify phase (the OTA's white noise power is 3.36 x its input
   quad's, ff -40C 1.35V); without auto-zero the shift caps' own refresh
   kT/C would stay instead, and the noise would be 256 uVrms against
   239 uVrms with it.
3. **Low-voltage mirrors.** The paths' mirrors take their input at a
   flipped-voltage-follower node held VDSAT + 100 mV from the
   rail, whatever the diode's VSG; the top mirror devices are the
   standard-VT pfet_01v8, whose VSG leaves the follower's cascode room at
   fs 125 C where the lvt pfet's VT is near zero. The output cascodes share
   the followers' cascode bias: the mirror devices at the outputs sit at the
   same VDSAT + 100 mV.
4. **The input nfets in an isolated p-well** (deep n-well), bulk on the
   common source: no body effect in the quad.

With these the paths' common source has a window of at least 365 mV
(sf -40C 1.35V) inside which every quad device keeps 50 mV, and
every device of the OTA keeps at least 67 mV of VDS - VDSAT at all 45
points (least: MNO at sf 125C 1.35V); the replica's devices keep
52 mV (MRS at ss -40C 1.35V). The peak class-A/B current of a
path (Castello & Gray, section 3.1.1: until M1 or M4 leaves saturation) is at least
41 x the quiescent current (fs 125C 1.35V).

## 3. Sizing

- Caps: kT/C may take half the noise power at 125 C:
  Cs >= 477 fF; Cs = 4 units of 8 um x 8 um MIM, 536 fF,
  Cf 134 fF (today 413 fF).
- Settling: 2000 ns over a margin of 1.5
  and ln 1000 gives tau = 193 ns, a loop UGF of 825 kHz;
  beta = 0.200, C_eff = 1.215 pF per output.
- Path current: the least multiple of Iref/4 (Iref 0.25 uA) whose
  loop UGF reaches that at every point: Ip = 1.063 uA (the slowest point
  fs 125C 1.35V, 831 kHz); follower loops 0.2656 uA, fixed
  sources and CMFB sinks 0.2656 uA.
- The quad (L 0.5 um, >= 0.35): M1 nfet_01v8_lvt W 17.9 um in
  4 fingers at IC 0.03, M4 pfet_01v8_lvt W 13.6 um in
  3 fingers at IC 0.3 (tt 27 C); the gates keep at
  least 0.911 of the signal through the shift caps. Every device is
  drawn in fingers of about the device table's 4 um (the kit's VGS steps
  with the finger width).
- Mirrors: MPA/MPO pfet_01v8 W 5.3 L 0.5 at IC
  1, MNA/MNO nfet_01v8_lvt W 1.4 L 2 at IC
  3; cascodes MPC W 20.4 L 0.5, MNC W 2.7
  L 0.5.

## 4. The table, fixed

Every binding row is met on paper at all 45 points, with the margin the
analysis prints (limit over worst, worst over limit for a min row):

| row | limit | hand worst | where | margin |
|---|---|---|---|---|
| supply current | <= 10 uA | 7.66 uA | tt -40C 1.35V | x1.31 |
| gain error | <= 1 % | 0.19 % | ff 125C 1.35V | x5.13 |
| settling to 0.1 % | <= 2000 ns | 1322 ns | fs 125C 1.35V | x1.51 |
| input noise | <= 300 uVrms | 239 uVrms | fs 125C 1.35V | x1.25 |
| offset sigma | <= 2 mV | 0.55 mV | sf -40C 1.35V | x3.66 |
| PSRR 100 kHz (CM path) | >= 40 dB | 54.0 dB | ff -40C 1.35V | +14.0 dB |

So every row is confirmed at the specification's figure. No limit moves,
ever: `tests/spec_history.test` holds every version of `spec/spec.tcl` in
the git history against the specification's figures.

## 5. What the hand does not settle (issue 8 checks it in simulation)

- PSRR: the hand carries one path (the CMFB switches' charge into the CMFB
  node); the differential PSRR under mismatch is the Monte Carlo's. The
  loop's gain at 100 kHz is at least 831 kHz / 100 kHz, against the built
  column's 895 kHz at sf -40 C 1.35 V.
- The auto-zero switch: its R against the phi1b loop (worst ratio
  0.15 of the loop's time constant, at ss -40C 1.35V), its charge injection
  beyond the VT mismatch.
- The followers' local loops and the replica's loop: stability and their
  settling within phi1a.
- 1/f noise: left out here; auto-zero cancels it below the row rate.

## 6. How far the hand is trusted

`make hand` and `tests/hand.test` hold each figure below, at the hand's
worst point among the points where its model holds, against the sweep at
the same point; outside its tolerance the hand fails. Each tolerance is the
analysis's stated model error, from what the model leaves out:

| figure | sweep plan, column | worst taken | tolerance (hand against sweep) | what the model leaves out |
|---|---|---|---|---|
| supply_current_ua | sc_gain, supply_current_ua | max | hand/sim within 1/1.3 .. 1.3 | mirrors by W/L at their VDS (the table's VA); the paths' current from the battery balance |
| headroom_mv | headroom, margin_mv | min | abs(hand - sim) <= 40 mV | node voltages from the table's VGS with body and finger-width effects; a device short of room sits at VDS 0 |
| lg_dm_ugf_khz | loopgain, lg_dm_ugf_khz | min | hand/sim within 1/1.5 .. 1.5 | UGF = beta 4 G/(2 pi C_eff), G the path's transconductance (body of M1, follower gain of M5); Cin and the output junctions left out |
| settle_0p1pct_ns | sc_gain, settle_0p1pct_ns | max | hand/sim within 1/1.5 .. 1.5 | single-pole settling tau ln 1000 at the hand UGF; no slewing, no doublet, no residue of the reset |
| gain_error_pct | sc_gain, gain_error_pct | max | hand/sim within 1/2 .. 2 | each output relaxing alone through the mid-rail TG (weak inversion: 20 mV of VT is 2x in R) for the reset time, one residue r for both histories (4/(1+r) alternating, 4/(1-r) steady); static error 1/T0 |
| noise_in_uvrms | noise, noise_in_uvrms | max | hand/sim within 1/2 .. 2 | white noise only (4kT n gamma gm), single-pole bands; the reset part through the TG's R at vco; referred by the hand's running gain 4 (1 - 1/T0)/(1 + r); the OTA's 1/f noise (corner about 6 kHz at tt) and its coherent part in the reset charge and the sample, which the bench adds, left out |
| offset_sigma_mv | mc_sc_gain, offset_mv | max of the Monte Carlo sigma | hand/sim within 1/1.5 .. 1.5 | the table's Pelgrom figures per device with the hand referrals; the reset's gain 4 G R_rst and residue |
| psrr_100k_db | sc_gain, psrr_cm_db | min | abs(hand - sim) <= 10 dB | one coupling path (the CMFB phi2 switches' channel charge into the CMFB node) with Cox W L / 2 per device: a factor of 3; the ripple the reset samples onto Cf and the CMFB caps as the stage runs left out |
