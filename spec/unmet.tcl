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
unmet gain_error_pct -worst 53.29 -at "sch sf -40C 1.35V seed 21" -why {
    periodic operation: the 0.42/0.5 um output reset switch (a TG at mid-rail)
    barely conducts at low VDD and cold, so the previous row stays on Cf; the
    cross-coupled stage has no input common-mode room at 1.35 V, -40 C (loop
    gain 37.6 dB at sf -40 C 1.35 V: 1.3 % static error alone); the first row
    after start-up misses at 1.35 V too (reset CM drifts, the CMFB stores it)}
unmet settle_0p1pct_ns -worst 4000 -at "sch sf -40C 1.35V" -why {
    not settled in the flat window (make check prints how far it still moves):
    the differential loop's UGF falls to 63 kHz at sf -40 C 1.35 V (tau about
    2.5 us against the 0.29 us that 2 us to 0.1 % needs)}
unmet noise_in_uvrms -worst 4088 -at "sch fs -40C 1.35V" -why {
    the reset sample dominates: the mid-rail output reset TG holds the outputs
    through about 0.5 Mohm (tt), far more when cold at 1.35 V, and the OTA's
    open-loop noise into it sits on Cf when phi1e opens (281 uV at tt 27 C
    1.5 V against 162 uV of switch kT/C); the level-shifter sinks XMB7/XMB8
    make 59 % of the amplify-phase noise. Where the output switch's time
    constant (20-45 us at ss/fs -40 C 1.35 V) exceeds the 1 us reset the
    stationary .noise overstates the sample: those figures flag the miss}
unmet offset_sigma_mv -worst 156.3 -at "sch ss -40C 1.35V sigma" -why {
    no offset storage: the OTA offset reaches the output times (1 + Cs/Cf); at
    ss -40 C 1.35 V the stage is out of its input window and the gain collapses}
unmet psrr_100k_db -worst 4.611 -at "sch sf -40C 1.35V seed 18" -why {
    differential PSRR under mismatch at the starved cold points: at sf -40 C
    1.35 V the closed-loop bandwidth is about 65 kHz (gain 2.14 at 100 kHz),
    so the loop rejects almost nothing there, and output-mirror mismatch turns
    the supply ripple differential (all 40 samples under 40 dB at sf, 30 at
    ss -40 C 1.35 V); the common-mode figure misses at sf -40 C (32.5 dB)}
