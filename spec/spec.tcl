# Specification table of the eddy-readout column: the ONE place a limit is
# typed. tcl/spec.tcl reads it for the check, the unmet list and the report.
#
# row NAME {field value ...}
#   unit    unit of the measured figure and of the limits
#   kind    binding (gates CI and release) | stretch (printed, gates nothing)
#   dir     max (figure <= limit) | min (figure >= limit) | none (print only)
#   brief   the brief's figure (../shared/BRIEF.md), never edited
#   limit   the limit in force; differs from brief only with a reason, once,
#           by a factor of 2 at most (6 dB, 10 deg of phase margin)
#   reason  the written engineering reason for a revised limit, else ""
#   bench   bench that measures it (bench/NAME.spice), "" if none yet
#   what    one line: what the row means

row supply_current_ua {
    unit uA kind binding dir max brief 10 limit 10 reason "" bench sc_gain
    what "supply current per column, CMFB and bias reference included (mean over a CDS cycle)"
}
row gain_error_pct {
    unit % kind binding dir max brief 1 limit 1 reason "" bench sc_gain
    what "CDS gain 4 (Cs/Cf): |gain/4 - 1| across the reset-to-signal step"
}
row settle_0p1pct_ns {
    unit ns kind binding dir max brief 2000 limit 2000 reason "" bench sc_gain
    what "settling to 0.1 % of the final differential output into 1 pF per output"
}
row noise_in_uvrms {
    unit uVrms kind binding dir max brief 300 limit 300 reason "" bench ""
    what "input-referred noise after CDS"
}
row offset_sigma_mv {
    unit mV kind binding dir max brief 2 limit 2 reason "" bench ""
    what "column offset after CDS, Monte Carlo sigma"
}
row psrr_100k_db {
    unit dB kind binding dir min brief 40 limit 40 reason "" bench ""
    what "power-supply rejection at 100 kHz"
}
row swing_vppd {
    unit Vppd kind stretch dir min brief 1.2 limit 1.2 reason "" bench ""
    what "differential output swing at THD <= -60 dB"
}
row column_pitch_um {
    unit um kind stretch dir none brief "" limit "" reason "" bench ""
    what "column pitch of the laid-out column"
}
row cmfb_recovery_ns {
    unit ns kind stretch dir none brief "" limit "" reason "" bench ""
    what "CMFB recovery time after a common-mode step"
}

# Corner sets: {model-corner {temperatures C} {supplies V}}, points paired
# in order. One ngspice process (one model load) per corner.
corners ci {
    {tt {27}  {1.5}}
    {ss {-40} {1.35}}
    {ff {125} {1.65}}
}
