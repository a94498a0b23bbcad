# case: the unmet list names a stretch row
unmet swing_vppd -worst none -at "" -why {not yet measured}
