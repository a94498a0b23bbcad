# case: a limit moved by more than a factor of 2 from the brief
row supply_current_ua {
    unit uA kind binding dir max brief 10 limit 25 reason "bias needs it" bench sc_gain
    stat each sample "" brief_row ""
    what "supply current"
}
