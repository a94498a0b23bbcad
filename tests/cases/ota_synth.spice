* ota_synth: a synthetic stand-in for the OTA, for tests only (ideal
* elements: never a signed-off block). Its outputs follow a known waveform
* in every row of bench/sc_gain.spice, whatever the caps around it:
*   reset and before the step: vod = 0 (the previous row decays in 20 ns)
*   after the step of row k:   vod = gsyn * s_k * dvin * (1 - exp(-(t - t_step) / tau_syn))
* with s_k = +1 in even rows, -1 in odd rows (the bench's CDS input), so
* the bench must read gain = gsyn * (1 - exp(-twin/tau)) (window mean) and
* settling = tau * ln(1000 / ...) from the step (tests/bench.test). The
* supply draws isyn (plus the bench's own reference current). osyn is a
* differential output offset in every phase: the offset run of a Monte
* Carlo sample must read osyn / gsyn at the input.
* Parameters: gsyn tau_syn isyn osyn (the test sets them with .param lines).
* row index, time in the row, sign of the row's step (bench parameters)
.func krow(t) {floor(t / tcyc)}
.func tin(t) {t - krow(t) * tcyc}
.func srow(t) {1 - 2 * (krow(t) - 2 * floor(krow(t) / 2))}
* in reset the previous row decays with 20 ns (no jump: ngspice would stall)
.func vprev(t) {krow(t) > 0 ? -gsyn * srow(t) * dvin * exp(-tin(t) / 20n) : 0}
.func vsyn(t) {tin(t) > tstep0 ? gsyn * srow(t) * dvin * (1 - exp(-(tin(t) - tstep0) / tau_syn)) : vprev(t)}
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC paths the bench's switches expect of a real OTA
rb ibias vss 2meg
* the supply current
isup vdd vss {isyn}
bp outp vss v = {vco} + 0.5 * (vsyn(time) + osyn)
bn outn vss v = {vco} - 0.5 * (vsyn(time) + osyn)
.ends ota
