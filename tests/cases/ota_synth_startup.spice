* ota_synth_startup: a synthetic stand-in for the OTA in bench/startup.spice,
* for tests only (ideal elements: never a signed-off block). Its outputs
* follow a known waveform in the first row after each ramp, whatever the
* caps and switches around it:
*   before the pixel step (bench parameter tstep): vod = 0
*   after it: vod = g * dvin * (1 - exp(-(t - tstep) / tau_syn))
* so the bench must read a first-row gain of g (tau_syn << twin) and a gain
* error |g/4 - 1|. g and the supply current depend on the run's ramp
* (bench parameter tramp), so that each ramp's figure, the worst of the
* three and the smallest current are told apart (tests/startup.test):
*   tramp < 1 us: gsyn_a, isyn_a; < 100 us: gsyn_b, isyn_b; else gsyn_c, isyn_c
* The supply draws isyn_x (plus the bench's own reference current).
* Parameters: gsyn_a gsyn_b gsyn_c isyn_a isyn_b isyn_c tau_syn (.param
* lines the test writes in front of this file).
.param gsyn={tramp < 1u ? gsyn_a : (tramp < 100u ? gsyn_b : gsyn_c)}
.param isyn={tramp < 1u ? isyn_a : (tramp < 100u ? isyn_b : isyn_c)}
.func vsyn(t) {t > tstep ? gsyn * dvin * (1 - exp(-(t - tstep) / tau_syn)) : 0}
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path the bench's reference current expects of a real OTA
rb ibias vss 2meg
* the supply current
isup vdd vss {isyn}
bp outp vss v = {vco} + 0.5 * vsyn(time)
bn outn vss v = {vco} - 0.5 * vsyn(time)
.ends ota
