# case: a dB limit moved by 6 dB with a reason (allowed)
row psrr_100k_db {
    unit dB kind binding dir min brief 40 limit 34 reason "one stage, no cascode on the mirror" bench ""
    stat each sample "" brief_row ""
    what "PSRR"
}
