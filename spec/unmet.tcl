# The ONE list of binding figures not yet met. CI prints it. A binding row
# that misses and is not here fails CI; a row here that is now met fails CI
# (stale list); a row here whose named point does not miss, or whose worst
# value is off the measured worst by more than 25 %, fails CI (out of date).
# No release while this list holds a row.
#
# unmet ROW -worst VALUE|none -at POINT -why TEXT
#   VALUE and POINT as `make check` prints them for the CI form (MC_N=40);
#   none: not measured
unmet supply_current_ua -worst 10.76 -at "sch fs 125C 1.65V mean+3sigma" -why {
    the nominal points meet it; under mismatch the bias and output mirrors
    spread the current, and mean + 3 sigma at the fast-n hot corner is over}
unmet gain_error_pct -worst 47.47 -at "pex sf -40C 1.35V" -why {
    periodic operation: the 0.42/0.5 um output reset switch (a TG at mid-rail)
    barely conducts at low VDD and cold, so the previous row stays on Cf; and the
    cross-coupled stage has no input common-mode room at 1.35 V, -40 C}
unmet settle_0p1pct_ns -worst 4000 -at "sch sf -40C 1.35V" -why {
    not settled in the flat window (make check prints how far it still moves):
    the level shifters starve and the CMFB recovers slowly at sf/ss -40 C 1.35 V}
unmet offset_sigma_mv -worst 156.3 -at "sch ss -40C 1.35V sigma" -why {
    no offset storage: the OTA offset reaches the output times (1 + Cs/Cf); at
    ss -40 C 1.35 V the stage is out of its input window and the gain collapses}
unmet noise_in_uvrms -worst none -at "" -why {not yet measured: no .noise bench and no trnoise yet}
unmet psrr_100k_db   -worst none -at "" -why {not yet measured: no PSRR bench yet}
