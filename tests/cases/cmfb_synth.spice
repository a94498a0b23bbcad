* cmfb_synth: a synthetic stand-in for the OTA, for tests/cmfb.test only
* (ideal elements: never a signed-off block). Each output is a node with a
* capacitance syn_c to vss and a conductance to its target vco + syn_err;
* above the target the conductance is 1/syn_rup, below it 1/syn_rdn. So in
* the amplify phase of bench/cmfb.spice (switches open) the output common
* mode relaxes to vco + syn_err as exp(-t / tau), tau = R (syn_c + Cb), Cb
* the bench's own load on an output (1 pF plus Cf in series with Cs, about
* 0.09 pF): a charge into both outputs (step up) decays with syn_rup, a
* charge out of them (step down) with syn_rdn. No differential input, no
* differential output. vcmfb is left to the bench's caps.
* Parameters: syn_c syn_rup syn_rdn syn_err (the test sets them with .param).
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path the bench's reference current expects of a real OTA
rb ibias vss 2meg
vt tgt vss {vco + syn_err}
cp outp vss {syn_c}
cn outn vss {syn_c}
* the current is continuous at the target: only its slope changes there
bp outp tgt i = (v(outp) - v(tgt)) * ((v(outp) > v(tgt)) / syn_rup + (v(outp) <= v(tgt)) / syn_rdn)
bn outn tgt i = (v(outn) - v(tgt)) * ((v(outn) > v(tgt)) / syn_rup + (v(outn) <= v(tgt)) / syn_rdn)
.ends ota
