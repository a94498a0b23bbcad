# case: the unmet list names a stretch row
unmet swing_vppd {not yet measured}
