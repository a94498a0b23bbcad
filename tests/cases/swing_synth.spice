* swing_synth: a synthetic stand-in for the OTA, for tests/swing.test only
* (ideal elements: never a signed-off block). Its differential output is a
* known polynomial of the CDS input x of bench/swing.spice:
*   vod = syn_a1 x + syn_a2 x^2 + syn_a3 x^3 - syn_d3 (3 u - 4 u^3)
* with u the unit sine of the segment (sin(3 theta) = 3 u - 4 u^3: a third
* harmonic of fixed size syn_d3, in phase with that of a positive syn_a3).
* x is computed here from the bench's parameters (tseg tsin0 tper fsin
* vppd_lo vppd_step gnom), not from the bench's own functions: in segment
* j, x = A_j u with A_j = (vppd_lo + j vppd_step) / (2 gnom), u = sin(2 pi
* fsin (t - tsin0)) for 1.5 periods from tsin0 after the segment starts,
* else 0. For u = sin(theta), x = A u:
*   fundamental  syn_a1 A + 3/4 syn_a3 A^3
*   2nd          syn_a2 A^2 / 2
*   3rd          syn_a3 A^3 / 4 + syn_d3
* Parameters: syn_a1 syn_a2 syn_a3 syn_d3 (the test sets them with .param).
.func syn_j(t) {floor(t / tseg)}
.func syn_tin(t) {t - syn_j(t) * tseg}
.func syn_u(t) {(syn_tin(t) > tsin0) * (syn_tin(t) < tsin0 + 1.5 * tper) * sin(2 * pi * fsin * (syn_tin(t) - tsin0))}
.func syn_x(t) {(vppd_lo + syn_j(t) * vppd_step) / (2 * gnom) * syn_u(t)}
.func syn_y(t) {syn_a1 * syn_x(t) + syn_a2 * syn_x(t) * syn_x(t) + syn_a3 * syn_x(t) * syn_x(t) * syn_x(t) - syn_d3 * (3 * syn_u(t) - 4 * syn_u(t) * syn_u(t) * syn_u(t))}
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path the bench's reference current expects of a real OTA
rb ibias vss 2meg
bp outp vss v = {vco} + 0.5 * syn_y(time)
bn outn vss v = {vco} - 0.5 * syn_y(time)
.ends ota
