* psrr_synth_ota: a synthetic stand-in for the OTA in bench/sc_gain.spice
* (the running stage), for tests only (ideal elements: never a signed-off
* block). Its outputs are forced, whatever the caps and switches around
* them, to the waveform of tests/cases/ota_synth.spice plus a set supply
* coupling:
*   vod = vsyn(t) + kdm_syn (v(vdd) - vddv)
*   vocm = vco + kcm_syn (v(vdd) - vddv)
* vsyn: 0 in reset and before the step, then gsyn s_k dvin (1 - exp(-(t -
* t_step) / tau_syn)) with s_k = +1 in even rows, -1 in odd ones (the
* bench's alternating CDS input). The bench reads gain_alt = gsyn (1 -
* exp(-twin / tau_syn)) (= gsyn to 2e-9 at tau_syn = 200 ns), and every
* row's R - A difference is the ripple times kcm_syn (common mode) and
* kdm_syn (differential) at the row's read instant, whatever the row
* count, the ripple's phase or amplitude: psrr_cm_db = 20 log10(gsyn /
* kcm_syn), psrr_dm_db = 20 log10(gsyn / kdm_syn) exactly
* (tests/psrr.test). The supply draws nothing but the bench's reference.
* Parameters: gsyn tau_syn kcm_syn kdm_syn (.param lines the test writes in
* front of this file); tcyc, tstep0, dvin, vco, vddv are the deck's.
* row index, time in the row, sign of the row's step
.func krow(t) {floor(t / tcyc)}
.func tin(t) {t - krow(t) * tcyc}
.func srow(t) {1 - 2 * (krow(t) - 2 * floor(krow(t) / 2))}
* in reset the previous row decays with 20 ns (no jump: ngspice would stall)
.func vprev(t) {krow(t) > 0 ? -gsyn * srow(t) * dvin * exp(-tin(t) / 20n) : 0}
.func vsyn(t) {tin(t) > tstep0 ? gsyn * srow(t) * dvin * (1 - exp(-(tin(t) - tstep0) / tau_syn)) : vprev(t)}
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path the bench's reference current expects of a real OTA
rb ibias vss 2meg
bp outp vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) + 0.5 * (vsyn(time) + kdm_syn * (v(vdd) - {vddv}))
bn outn vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) - 0.5 * (vsyn(time) + kdm_syn * (v(vdd) - {vddv}))
.ends ota
