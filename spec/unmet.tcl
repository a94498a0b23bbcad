# The ONE list of binding figures not yet met. CI prints it. A binding row
# that misses and is not here fails CI; a row here that is now met fails CI
# (stale list). No release while this list holds a row.
#
# unmet ROW {why, with the measured value where there is one}
unmet noise_in_uvrms  {not yet measured: no .noise bench and no trnoise yet}
unmet offset_sigma_mv {not yet measured: no Monte Carlo run yet}
unmet psrr_100k_db    {not yet measured: no PSRR bench yet}
unmet settle_0p1pct_ns {miss: 2835 ns schematic, 2894 ns extracted, at ss -40 C 1.35 V (tt 1203 ns, ff 125 C 1126 ns): the cold slow corner starves the level shifters (input CM window about 30 mV) and the CMFB recovers slowly; next: wider pfet level shifters, faster CMFB}
