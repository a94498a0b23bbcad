* ota_synth_psrr: a synthetic stand-in for the OTA in bench/psrr.spice,
* for tests only (ideal elements: never a signed-off block). Its supply
* coupling is set by two parameters, so that each PSRR figure of the deck
* lands where a test wants it (tests/psrr.test):
* - output common mode forced: (outp + outn)/2 = vco + kcm_syn (v(vdd) -
*   vddv), whatever the network around it, so |vocm| = kcm_syn per volt of
*   ripple and psrr_cm_db = 20 log10(gain_dm / kcm_syn);
* - differential: a gain of a_syn from its inputs (the CDS loop closes
*   through Cf: gain_dm = Cs/Cf = 4), and a charge kd_syn Cu per volt of
*   ripple into each input through a unit cap Cu (the column's 7 um unit), opposite
*   signs. The virtual grounds hold, so the charge leaves through Cf = Cu:
*   |vod| = 2 kd_syn, psrr_diff_db = 20 log10(gain_dm / (2 kd_syn)),
*   whatever the parasitics at the virtual grounds (a charge injected at
*   the output would be cancelled by the loop, a voltage at the input
*   would be multiplied by the noise gain, parasitics included).
* The deck's own supply paths (switch gates and wells tied to vdd) reach
* the forced common mode through the 1 ohm outputs only, and the
* differential output only through mismatch: far under the figures set.
* Under Monte Carlo the unit caps carry the kit's MIM mismatch (about 0.07 %
* each): the figures move by about 0.01 dB.
* Parameters: kcm_syn kd_syn a_syn (.param lines the test writes in front
* of this file); vco and vddv are the deck's.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
* DC path the bench's reference current expects of a real OTA
rb ibias vss 2meg
* outputs: forced common mode plus the differential gain, through 1 ohm
* (the deck's inductors tie the outputs to vco at DC: no source loop)
bop op vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) + 0.5 * a_syn * (v(inp) - v(inn))
bon on vss v = {vco} + kcm_syn * (v(vdd) - {vddv}) - 0.5 * a_syn * (v(inp) - v(inn))
rop op outp 1
ron on outn 1
* differential ripple: kd_syn of the ripple, opposite signs, into each
* input through a unit cap (outp feeds inn through Cf, outn feeds inp)
bxp xp vss v = kd_syn * (v(vdd) - {vddv})
bxn xn vss v = -kd_syn * (v(vdd) - {vddv})
xcxp xp inn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcxn xn inp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
.ends ota
