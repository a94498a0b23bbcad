# case: every bench figure met at three corners (settling too)
view sch corner tt temp_c 27 vdd_v 1.5 figures {supply_current_ua 6.0 gain_error_pct 0.3 settle_0p1pct_ns 1200}
view sch corner ss temp_c -40 vdd_v 1.35 figures {supply_current_ua 4.0 gain_error_pct 0.8 settle_0p1pct_ns 1900}
view sch corner ff temp_c 125 vdd_v 1.65 figures {supply_current_ua 8.0 gain_error_pct 0.3 settle_0p1pct_ns 1100}
