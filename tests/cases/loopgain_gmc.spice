* loopgain_gmc: a linear fully differential gm-C stand-in for the OTA, for
* tests only (ideal elements: never a signed-off block). Same pins as
* cells/ota.spice. tests/loopgain.test runs bench/loopgain.spice on it and
* holds the figures against the loop gain computed by hand:
*   differential: vid = v(inp) - v(inn) -> gain a_dm, poles fd1, fd2 (two
*     gm-R-C stages) -> vod of the two output sources (outp follows inp);
*     plus kdm a_dm vid flat beside them (0: none);
*   common mode: v(vcmfb) - v(ibias) -> gain -a_cm (vcmfb up pulls the
*     outputs down, as the real CMFB sinks do), pole fc1, plus -kcm a_cm
*     (v(vcmfb) - v(ibias)) flat beside it -> output CM;
*   each output source drives its pin through ro: with the network's
*     capacitance per side it makes one more pole;
*   cin at each input and cvc at vcmfb (to vss): large known caps, so that
*     the feedback factors are set by known capacitors and the femtofarads
*     of the switches (and the leakage of the open ones) stay below 0.01 dB.
* The stand-in is unilateral and reads no input common mode: the bench's
* T must equal a beta H(s) / (1 + s ro C) exactly (tests/loopgain.test,
* proc gmc_expected). Parameters (the test sets them with .param lines):
* a_dm fd1 fd2 kdm a_cm fc1 kcm ro cin cvc.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path of the reference current the bench drives into ibias
rb ibias vss 2meg
* the input capacitances that set the feedback factors
cip inp vss {cin}
cin inn vss {cin}
cvc vcmfb vss {cvc}
* differential path: two gm-R-C stages, g x 1 MEG / (1 + s RC) each,
* C = 1 / (2 pi f 1 MEG)
gd1 vss xd1 inp inn {a_dm * 1e-6}
rd1 xd1 vss 1meg
cd1 xd1 vss {1 / (6.283185307179586e6 * fd1)}
gd2 vss xd2 xd1 vss 1e-6
rd2 xd2 vss 1meg
cd2 xd2 vss {1 / (6.283185307179586e6 * fd2)}
* common-mode path from the CMFB node, sign inverted: one gm-R-C stage
gc1 xc1 vss vcmfb ibias {a_cm * 1e-6}
rc1 xc1 vss 1meg
cc1 xc1 vss {1 / (6.283185307179586e6 * fc1)}
* output sources at mid-supply; kdm, kcm: a flat path beside the poles
* (kdm a_dm vid, -kcm a_cm vcm: a zero; |T| stays up at the top)
bop xop vss v = 0.5 * v(vdd, vss) + 0.5 * v(xd2, vss) + {0.5 * kdm * a_dm} * v(inp, inn)
+ + v(xc1, vss) - {kcm * a_cm} * v(vcmfb, ibias)
bon xon vss v = 0.5 * v(vdd, vss) - 0.5 * v(xd2, vss) - {0.5 * kdm * a_dm} * v(inp, inn)
+ + v(xc1, vss) - {kcm * a_cm} * v(vcmfb, ibias)
rop xop outp {ro}
ron xon outn {ro}
.ends ota
