# The ONE list of binding figures not yet met. CI prints it. A binding row
# that misses and is not here fails CI; a row here that is now met fails CI
# (stale list); a row here whose named point does not miss, or whose worst
# value is off the measured worst by more than 25 % (1.94 dB for a dB
# row), fails CI (out of date).
# No release while this list holds a row.
#
# unmet ROW -worst VALUE|none -at POINT -why TEXT
#   VALUE and POINT as `make check` prints them for the CI form (MC_N=40);
#   none: not measured
unmet supply_current_ua -worst 10.76 -at "sch fs 125C 1.65V mean+3sigma" -why {
    the nominal points meet it; under mismatch the bias and output mirrors
    spread the current, and mean + 3 sigma at the fast-n hot corner is over}
unmet gain_error_pct -worst 100 -at "sch ss -40C 1.35V" -why {
    periodic operation: the 0.42/0.5 um output reset switch (a TG at mid-rail)
    barely conducts at low VDD and cold, so the reset leaves part of a row in
    the next: the alternating history reads low and the steady one high
    (tt -40 C 1.35 V: 2.48 and 6.35 against 4; sf -40 C 1.35 V: 2.13 and
    4.17); at ss and fs -40 C 1.35 V the alternating rows still differ by
    0.05 and 0.12 % of the step after 24 rows: not converged, a miss. The
    cross-coupled stage has no input common-mode room at 1.35 V, -40 C; the
    first row after start-up misses at 1.35 V too (reset CM drifts, the CMFB
    stores it)}
unmet settle_0p1pct_ns -worst 4000 -at "sch ss -40C 1.35V" -why {
    not settled in the flat window (make check prints how far it still moves):
    the differential loop's UGF falls to 63 kHz at sf -40 C 1.35 V (tau about
    2.5 us against the 0.29 us that 2 us to 0.1 % needs); ss -40 C 1.35 V
    likewise}
unmet noise_in_uvrms -worst 11633 -at "sch fs -40C 1.35V" -why {
    the stage as it runs: the reset charge dominates (tt 27 C 1.5 V: 345 of
    413 uVrms): the mid-rail output reset TG holds the outputs through about
    0.3 Mohm (tt), far more when cold at 1.35 V, and the OTA's noise into it
    sits on Cf when phi1e opens; the OTA's part enters the reset charge and
    the sample with one sign (+94 uVrms of cross term at tt); the periodic
    gain (3.67 at tt, 2.13 at sf -40 C 1.35 V) refers it up. Where the
    output switch barely conducts (ss and fs -40 C 1.35 V, fs -40 C 1.5 V,
    fs 27 C 1.35 V) the no-step run does not settle in 24 rows: those
    figures flag the miss}
unmet offset_sigma_mv -worst 168.4 -at "sch ss -40C 1.35V sigma" -why {
    no offset storage: the OTA offset reaches the output times (1 + Cs/Cf); at
    ss -40 C 1.35 V the stage is out of its input window and the gain collapses}
unmet psrr_100k_db -worst 4.37 -at "sch tt 27C 1.5V seed 5" -why {
    the stage as it runs samples the supply ripple into the outputs during
    reset: the switches' gates swing from the rippling clock rail, and the
    mismatched switches' charge goes onto Cf and out with the row, which a
    held amplify phase cannot see (tt 27 C 1.5 V sample 1: differential
    53.5 dB with quiet clock levels, the held .ac 53.0; median of 40
    samples 9.6 dB with the clock levels rippling). The common mode misses
    at sf -40 C 1.35 V (31.0 dB; 48.5 dB at tt); 159 of the 160 Monte
    Carlo samples miss. Besides, the gain moves with the clock level (about
    2.4 % per 10 mV at tt): a signal times ripple error the row leaves out}
