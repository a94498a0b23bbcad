# case: a limit moved without a written reason
row supply_current_ua {
    unit uA kind binding dir max brief 10 limit 12 reason "" bench sc_gain
    stat each sample "" brief_row ""
    what "supply current"
}
