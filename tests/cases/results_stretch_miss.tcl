# case: a stretch figure misses badly, every binding bench figure as today
view sch corner tt temp_c 27 vdd_v 1.5 figures {supply_current_ua 6.0 gain_error_pct 0.3 settle_0p1pct_ns 2800 swing_vppd 0.2}
