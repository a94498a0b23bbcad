# case: one row typed twice
row gain_error_pct {unit % kind binding dir max brief 1 limit 1 reason "" bench sc_gain stat each sample "" brief_row "" what "a"}
row gain_error_pct {unit % kind binding dir max brief 1 limit 1 reason "" bench sc_gain stat each sample "" brief_row "" what "b"}
