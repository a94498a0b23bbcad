# case: a dB limit moved by 6 dB (allowed) and one by 7 dB (refused)
row psrr_100k_db {
    unit dB kind binding dir min brief 40 limit 34 reason "one stage, no cascode on the mirror" bench ""
    stat each sample "" brief_row ""
    what "PSRR"
}
row psrr_1m_db {
    unit dB kind binding dir min brief 40 limit 33 reason "too far" bench ""
    stat each sample "" brief_row ""
    what "PSRR"
}
