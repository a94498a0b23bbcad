# Specification table of the eddy-readout column: the ONE place a limit is
# typed. tcl/spec.tcl reads it for the check, the unmet list and the report.
#
# row NAME {field value ...}
#   unit    unit of the measured figure and of the limits
#   kind    binding (gates CI and release) | stretch (printed, gates nothing)
#   dir     max (figure <= limit) | min (figure >= limit) | none (print only)
#   brief   the brief's figure (../shared/BRIEF.md), never edited
#   brief_row  the row's text in the brief's table ("" for a row the brief
#           names only in prose); tests/spec.test parses the brief with it
#   limit   the limit in force; differs from brief only with a reason, once,
#           by a factor of 2 at most (6 dB, 10 deg of phase margin)
#   reason  the written engineering reason for a revised limit, else ""
#   bench   bench that measures it (bench/NAME.spice), "" if none yet
#   stat    how the row's figure is formed from the figures files:
#             each        every point, and every Monte Carlo sample, is held
#                         against the limit
#             nominal mean3sigma   every nominal point; per Monte Carlo
#                         point, mean + 3 sigma (mean - 3 sigma, min row)
#             sigma       per Monte Carlo point, the sample sigma (n - 1) of
#                         the figure named in `sample`
#   sample  the per-sample figure of a sigma row, else ""
#   what    one line: what the row means

row supply_current_ua {
    unit uA kind binding dir max brief 10 limit 10 reason "" bench sc_gain
    stat {nominal mean3sigma} sample ""
    brief_row "supply current incl. CMFB"
    what "supply current per column, CMFB and bias reference included (mean over the last CDS row)"
}
row gain_error_pct {
    unit % kind binding dir max brief 1 limit 1 reason "" bench sc_gain
    stat each sample ""
    brief_row "CDS gain 4, gain error"
    what "CDS gain 4 (Cs/Cf): |gain/4 - 1|, gain from the last two rows (steps +-dvin) in periodic operation"
}
row settle_0p1pct_ns {
    unit ns kind binding dir max brief 2000 limit 2000 reason "" bench sc_gain
    stat each sample ""
    brief_row "settling to 0.1 % into 1 pF"
    what "settling of the last row to 0.1 % of its output step, from the step, 1 pF per output; not settled in the flat window = the window (a miss)"
}
row noise_in_uvrms {
    unit uVrms kind binding dir max brief 300 limit 300 reason "" bench ""
    stat each sample ""
    brief_row "input-referred noise after CDS"
    what "input-referred noise after CDS"
}
row offset_sigma_mv {
    unit mV kind binding dir max brief 2 limit 2 reason "" bench sc_gain
    stat sigma sample offset_mv
    brief_row "column offset after CDS (MC sigma)"
    what "column offset after CDS, Monte Carlo sigma per point: output with no input step, referred to the input by the sample's gain"
}
row psrr_100k_db {
    unit dB kind binding dir min brief 40 limit 40 reason "" bench ""
    stat each sample ""
    brief_row "PSRR at 100 kHz"
    what "power-supply rejection at 100 kHz"
}
row swing_vppd {
    unit Vppd kind stretch dir min brief 1.2 limit 1.2 reason "" bench ""
    stat each sample ""
    brief_row ""
    what "differential output swing at THD <= -60 dB"
}
row column_pitch_um {
    unit um kind stretch dir none brief "" limit "" reason "" bench ""
    stat each sample ""
    brief_row ""
    what "column pitch of the laid-out column"
}
row cmfb_recovery_ns {
    unit ns kind stretch dir none brief "" limit "" reason "" bench ""
    stat each sample ""
    brief_row ""
    what "CMFB recovery time after a common-mode step"
}

# Figures a bench prints beside the rows (columns of figures.csv that are
# not rows): per-sample figures of sigma rows, and the figures a designer
# reads a miss by.
#
# figure NAME {unit U bench B what W}
figure offset_mv {
    unit mV bench sc_gain
    what "column offset after CDS of one Monte Carlo sample (offset_sigma_mv is its sigma)"
}
figure gain {
    unit V/V bench sc_gain
    what "CDS gain of the last two rows (ideal 4)"
}
figure settled {
    unit 1/0 bench sc_gain
    what "1 when the output moved by less than the 0.1 % band in the flat window"
}
figure settle_residual_pct {
    unit % bench sc_gain
    what "how far the output still moves in the flat window, in % of its step"
}
figure vdd_applied_v {
    unit V bench *
    what "the supply the deck really applied, read back"
}
figure gain_ac {
    unit V/V bench sc_gain_ac
    what "CDS gain in the amplify phase by .ac at 10 Hz (independent check of gain)"
}

# Corner sets: points {model-corner temp_C vdd_V}. One ngspice process (one
# model load) per model corner; it loops over its points.
#   corners NAME -cross {{corners} {temps} {supplies}}   every combination
#   corners NAME -points {{corner temp vdd} ...}
# full: the brief's 45 points. quick: the extremes that matter for this
# column. mc: the Monte Carlo points.
corners full  -cross {{tt ss ff sf fs} {-40 27 125} {1.35 1.5 1.65}}
corners quick -points {{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}}
corners mc    -points {{tt 27 1.5} {ss -40 1.35} {fs 125 1.65}}

# What a complete set of figures holds: every plan, each point of its
# corner set, view and bench as named. samples 0 = the nominal circuit
# (seed 0); samples N = Monte Carlo seeds 1..M with M >= N at every point.
#   plan NAME {view V bench B set S samples N}
plan sweep {view sch bench sc_gain set full  samples 0}
plan pex   {view pex bench sc_gain set quick samples 0}
plan mc    {view sch bench sc_gain set mc    samples 40}
