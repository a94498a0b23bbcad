# case: one row typed twice
row gain_error_pct {unit % kind binding dir max limit 1 spec_row "" bench sc_gain stat each sample "" what "a"}
row gain_error_pct {unit % kind binding dir max limit 1 spec_row "" bench sc_gain stat each sample "" what "b"}
