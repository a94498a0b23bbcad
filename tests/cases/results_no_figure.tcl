# case: the bench ran (one of its figures is here) but gain_error_pct is absent
view sch corner tt temp_c 27 vdd_v 1.5 figures {supply_current_ua 6.0 settle_0p1pct_ns 2800}
