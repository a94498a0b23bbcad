* ota_synth: a synthetic stand-in for the OTA, for tests only (ideal
* elements: never a signed-off block). Its outputs follow a known waveform
* in every row of every run of bench/sc_gain.spice, whatever the caps
* around it. Row k (k = 0, 1, ... from the start of the run) carries the
* bench's CDS input in(k) = dve (even k) or dvo (odd k); its settled output
*   y(k) = gsyn in(k) + esyn y(k-1),  y(-1) = 0
* a reset that leaves the fraction esyn of the previous row's output on Cf
* (the residue adds to the next row with its own sign). Closed form, for the
* B source: y(k) = gsyn [in(k) (1 - e^(2 n1)) + e in'(k) (1 - e^(2 n2))] /
* (1 - e^2), in' the other parity's input, n1 = floor(k/2) + 1, n2 = k -
* floor(k/2) (the even and odd terms of sum_j e^(k-j) in(j)). Alternating
* steps (+d, -d) converge to +-gsyn d / (1 + e), so the bench's gain_alt ->
* gsyn / (1 + e) (reads low for e > 0); a steady step converges to gsyn d /
* (1 - e) against 0 with no step: gain_steady -> gsyn / (1 - e) (reads high).
* Within row k, vod (the differential output) is:
*   reset, before the step: from the previous row's end value to the
*       residue esyn y(k-1), in 20 ns (no jump: ngspice would stall)
*   after the step (tsig into the row): y(k) + (esyn y(k-1) - y(k))
*       exp(-(t - t_step) / tau_syn): the row's step gsyn in(k) settles with
*       tau_syn, so settling to 0.1 % reads tau_syn ln(1000)
* plus a drift w(k) = wsyn qw_syn^k (per row, the same level all row) that
* makes a run's rows converge slowly on purpose, chosen by the run's CDS
* inputs: wa_syn when dve != dvo (alternating, A), ws_syn when dve = dvo !=
* 0 (steady, S), wz_syn when dve = dvo = 0 (no step, Z; and R, which runs
* Z's inputs with the ripple, so that R - Z holds the ripple alone); plus
* osyn, a differential output offset in every phase (the no-step run of a
* Monte Carlo sample reads osyn / gain at the input). The supply ripple of
* run R reaches the outputs as kcm_syn (v(vdd) - vddv) on both (common mode)
* and kdm_syn of it differentially: psrr_cm_db = 20 log10(gain_alt /
* kcm_syn), psrr_dm_db = 20 log10(gain_alt / kdm_syn) (a finite number:
* the bench owes them). The supply draws isyn (plus the bench's reference).
* Parameters (the test writes them as .param lines in front of this file):
*   gsyn esyn tau_syn isyn osyn wa_syn ws_syn wz_syn qw_syn kcm_syn kdm_syn
* The bench's own: tcyc tstep0 dve dvo vco vddv.
* (Each branch of a ?: in parentheses: ngspice 45 expands a .func call in
* an unbracketed branch wrongly, "no such function".)
* row index, time in the row, parity, the row's CDS input and the other one
.func krow(t) {floor(t / tcyc)}
.func tin(t) {t - krow(t) * tcyc}
.func par(k) {k - 2 * floor(k / 2)}
.func vin(k) {par(k) > 0.5 ? (dvo) : (dve)}
.func voth(k) {par(k) > 0.5 ? (dve) : (dvo)}
* settled output of row k (0 before the first row)
.func ysyn(k) {k < -0.5 ? (0) : (gsyn * (vin(k) * (1 - pow(esyn * esyn, floor(k / 2) + 1)) + esyn * voth(k) * (1 - pow(esyn * esyn, k - floor(k / 2)))) / (1 - esyn * esyn))}
* the drift of this run, and its level in row k
.param wsyn={dve == dvo ? (dve == 0 ? wz_syn : ws_syn) : wa_syn}
.func wrow(k) {wsyn * pow(qw_syn, k)}
* the residue the reset leaves in row k, and the level row k ends at
.func rsyn(k) {esyn * ysyn(k - 1)}
.func vend(k) {k < -0.5 ? (wrow(0)) : (ysyn(k) + wrow(k) + (rsyn(k) - ysyn(k)) * exp(-(tcyc - tstep0) / tau_syn))}
.func vrow(k, x) {x > tstep0 ? (ysyn(k) + wrow(k) + (rsyn(k) - ysyn(k)) * exp(-(x - tstep0) / tau_syn)) : (rsyn(k) + wrow(k) + (vend(k - 1) - rsyn(k) - wrow(k)) * exp(-x / 20n))}
.func vsyn(t) {vrow(krow(t), tin(t)) + osyn}
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC paths the bench's switches expect of a real OTA
rb ibias vss 2meg
* the supply current
isup vdd vss {isyn}
bp outp vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) + 0.5 * (vsyn(time) + kdm_syn * (v(vdd) - {vddv}))
bn outn vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) - 0.5 * (vsyn(time) + kdm_syn * (v(vdd) - {vddv}))
.ends ota
