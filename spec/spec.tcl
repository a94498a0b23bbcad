# Specification table of the eddy-readout column: the ONE place a limit is
# typed. tcl/spec.tcl reads it for the check, the unmet list and the report.
#
# row NAME {field value ...}
#   unit    unit of the measured figure and of the limit
#   kind    binding (gates CI and release) | stretch (printed, gates nothing)
#   dir     max (figure <= limit) | min (figure >= limit) | none (print only)
#   limit   the specification's figure (../shared/SPECIFICATION.md), in
#           `unit`; it never moves: tests/spec.test holds it against the
#           specification, tests/spec_history.test every committed version
#   spec_row  the row's text in the specification's table ("" for a row the
#           specification names only in prose); tests/spec.test finds the
#           row by it
#   bench   bench(es) that measure it (bench/NAME.spice), "" if none yet;
#           a row with two benches is held on the worst of both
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
    unit uA kind binding dir max limit 10 bench sc_gain
    stat {nominal mean3sigma} sample ""
    spec_row "supply current incl. CMFB"
    what "supply current per column, CMFB and bias reference included (mean over the last CDS row)"
}
row gain_error_pct {
    unit % kind binding dir max limit 1 bench {sc_gain startup}
    stat each sample ""
    spec_row "CDS gain 4, gain error"
    what "CDS gain 4 (Cs/Cf): |gain/4 - 1|; sc_gain: the worse of two input histories (alternating steps; a steady step against no step) in the converged periodic state (rows until two agree within 0.01 % of the step; not converged = 100 %, a miss); a Monte Carlo sample: the alternating history of fixed rows; startup: the first CDS row after each supply ramp"
}
row settle_0p1pct_ns {
    unit ns kind binding dir max limit 2000 bench sc_gain
    stat each sample ""
    spec_row "settling to 0.1 % into 1 pF"
    what "settling of the last row to 0.1 % of its output step, from the step, 1 pF per output; not settled in the flat window = the window (a miss)"
}
row noise_in_uvrms {
    unit uVrms kind binding dir max limit 300 bench noise
    stat each sample ""
    spec_row "input-referred noise after CDS"
    what "input-referred noise after CDS, one output sample: .noise of the reset charge (at the opening of phi1e) and of the amplify sample (at the read instant), each at the periodic state's levels of that instant, the OTA's part of both combined coherently through the CDS delay, the rest in power; referred by the periodic gain"
}
row offset_sigma_mv {
    unit mV kind binding dir max limit 2 bench sc_gain
    stat sigma sample offset_mv
    spec_row "column offset after CDS (MC sigma)"
    what "column offset after CDS, Monte Carlo sigma per point: output with no input step, referred to the input by the sample's gain"
}
row psrr_100k_db {
    unit dB kind binding dir min limit 40 bench sc_gain
    stat each sample ""
    spec_row "PSRR at 100 kHz"
    what "power-supply rejection at 100 kHz of the stage as it runs: 100 kHz ripple on VDD, wells and clock high levels, the output sampled once per row where the CDS output is read, the ripple's part fitted after subtracting a ripple-free run of the same sample, referred by that run's gain; the worse of the common-mode figure (every point) and the differential one (Monte Carlo samples)"
}
row swing_vppd {
    unit Vppd kind stretch dir min limit 1.2 bench swing
    stat each sample ""
    spec_row ""
    what "differential output swing at THD <= -60 dB"
}
row column_pitch_um {
    unit um kind stretch dir none limit "" bench ""
    stat each sample ""
    spec_row ""
    what "column pitch of the laid-out column"
}
row cmfb_recovery_ns {
    unit ns kind stretch dir none limit "" bench cmfb
    stat each sample ""
    spec_row ""
    what "CMFB recovery time after a common-mode step"
}

# Figures a bench prints beside the rows (columns of figures.csv that are
# not rows): per-sample figures of sigma rows, and the figures a designer
# reads a miss by. A bench owes each of its figures at every point (when
# each) or at every Monte Carlo sample only (when mc).
#
# figure NAME {unit U bench B when each|mc what W}
figure offset_mv {
    unit mV bench sc_gain when mc
    what "column offset after CDS of one Monte Carlo sample (offset_sigma_mv is its sigma)"
}
figure offset_draw_ppm {
    unit ppm bench sc_gain when mc
    what "the no-step run (the offset's) against the alternating run (the gain's) of one Monte Carlo sample: relative difference of the mean supply current of the first reset, before any pixel step; 0 when both runs saw the same mismatch draw; tcl/bench.tcl refuses a sample past its tolerance"
}
figure gain_alt {
    unit V/V bench sc_gain when each
    what "CDS gain, alternating history: (out(k) - out(k-1)) / (in(k) - in(k-1)) of the last two rows, signed (ideal 4); the gain the offset and the PSRR are referred by"
}
figure gain_steady {
    unit V/V bench sc_gain when nominal
    what "CDS gain, steady history: (out of a run with +dvin every row - out of a run with no step) / dvin, last rows, signed (ideal 4)"
}
figure gain_converged {
    unit 1/0 bench sc_gain when nominal
    what "1 when each run (alternating, steady, no step) reached two rows that agree within 0.01 % of the step before its row limit; 0: gain_error_pct is 100 (a miss)"
}
figure rows_alt {
    unit rows bench sc_gain when each
    what "rows the alternating run took (nominal: to converge; a Monte Carlo sample: its fixed count)"
}
figure rows_zero {
    unit rows bench sc_gain when nominal
    what "rows the no-step run took to converge"
}
figure rows_steady {
    unit rows bench sc_gain when nominal
    what "rows the steady-step run took to converge"
}
figure conv_alt_pct {
    unit % bench sc_gain when nominal
    what "alternating run: its last two rows of one sign differ by this, in % of the step (converged at 0.01)"
}
figure conv_zero_pct {
    unit % bench sc_gain when nominal
    what "no-step run: its last two rows differ by this, in % of the step"
}
figure conv_steady_pct {
    unit % bench sc_gain when nominal
    what "steady-step run: its last two rows differ by this, in % of the step"
}
figure settled {
    unit 1/0 bench sc_gain when each
    what "1 when the output moved by less than the 0.1 % band in the flat window"
}
figure settle_residual_pct {
    unit % bench sc_gain when each
    what "how far the output still moves in the flat window, in % of its step"
}
figure vdd_applied_v {
    unit V bench * when each
    what "the supply the deck really applied, read back"
}
figure gain_ac {
    unit V/V bench sc_gain_ac when each
    what "CDS gain in the amplify phase by .ac at 10 Hz (independent check of gain)"
}
# loop gain of the closed CDS loop, amplify phase, Tian probe at the outputs
figure lg_dm_dc_db {
    unit dB bench loopgain when each
    what "differential loop gain at 10 Hz"
}
figure lg_dm_ugf_khz {
    unit kHz bench loopgain when each
    what "differential loop: unity-gain frequency"
}
figure lg_dm_pm_deg {
    unit deg bench loopgain when each
    what "differential loop: phase margin (180 + phase at the unity-gain frequency)"
}
figure lg_dm_gm_db {
    unit dB bench loopgain when each
    what "differential loop: gain margin (-|T| in dB where the phase crosses -180; at the top of the sweep if it never does)"
}
figure lg_cm_dc_db {
    unit dB bench loopgain when each
    what "common-mode (CMFB) loop gain at 10 Hz"
}
figure lg_cm_ugf_khz {
    unit kHz bench loopgain when each
    what "common-mode (CMFB) loop: unity-gain frequency"
}
figure lg_cm_pm_deg {
    unit deg bench loopgain when each
    what "common-mode (CMFB) loop: phase margin"
}
figure lg_cm_gm_db {
    unit dB bench loopgain when each
    what "common-mode (CMFB) loop: gain margin"
}
figure lg_dm_ugf_found {
    unit 1/0 bench loopgain when each
    what "1 when |T| of the differential loop falls through 1 inside the sweep; 0: lg_dm_ugf_khz is an end of the sweep"
}
figure lg_dm_gm_found {
    unit 1/0 bench loopgain when each
    what "1 when the phase of the differential loop falls through -180 deg inside the sweep; 0: lg_dm_gm_db is read at the top of the sweep"
}
figure lg_cm_ugf_found {
    unit 1/0 bench loopgain when each
    what "1 when |T| of the CMFB loop falls through 1 inside the sweep; 0: lg_cm_ugf_khz is an end of the sweep"
}
figure lg_cm_gm_found {
    unit 1/0 bench loopgain when each
    what "1 when the phase of the CMFB loop falls through -180 deg inside the sweep; 0: lg_cm_gm_db is read at the top of the sweep"
}
# noise: the parts of the noise row, and the trnoise size
figure noise_ota_in_uvrms {
    unit uVrms bench noise when each
    what "the OTA's part of the sample, both instants coherently (the reset charge and the amplify sample), input-referred by gain_noise"
}
figure noise_ktc_in_uvrms {
    unit uVrms bench noise when each
    what "the gn/gp reset switches' part of the charge frozen when phi1e opens (kT/C), input-referred"
}
figure noise_rst_in_uvrms {
    unit uVrms bench noise when each
    what "all the charge the reset leaves on gn/gp when phi1e opens (.noise of the reset phase at the periodic levels of that instant, charge probe), at the output through Kq, input-referred by gain_noise"
}
figure noise_amp_in_uvrms {
    unit uVrms bench noise when each
    what "the amplify phase's part of the sample (all sources), input-referred"
}
figure noise_osw_in_uvrms {
    unit uVrms bench noise when each
    what "the output reset switches' part of the reset charge, input-referred"
}
figure noise_cmfb_in_uvrms {
    unit uVrms bench noise when each
    what "the CMFB switches' part, both instants, input-referred"
}
figure noise_corr_in_uvrms {
    unit uVrms bench noise when each
    what "the OTA's cross term of the two instants, signed: noise_in^2 = amp^2 + rst^2 + corr |corr| (adding the two in power would leave it out)"
}
figure noise_tran_out_uvrms {
    unit uVrms bench noise_tran when each
    what "static transient-noise check: rms of v(outp,outn) (mean removed) of a transient of the held amplify phase with vtrn (white, trrandom) sized from trn_en_nv; tests/noise.test holds it against noise_ota_out_uvrms"
}
figure noise_ktc_hand_uvrms {
    unit uVrms bench noise when each
    what "hand kT/C of the caps in use, sqrt(2 kT (Cs + Cf)) / Cs, printed beside the simulated one"
}
figure noise_ota_out_uvrms {
    unit uVrms bench noise when each
    what "the amplify phase's output noise at the read instant's periodic levels (.noise, all sources): the static trnoise check holds a transient against it"
}
figure trn_en_nv {
    unit nV/rtHz bench noise when each
    what "white density at vtrn (the OTA input) giving noise_ota_out_uvrms: the size of the static check's source"
}
figure trn_ew_nv {
    unit nV/rtHz bench noise when each
    what "the OTA devices' input-referred white density in the amplify phase (at 1 MHz)"
}
figure trn_fc_hz {
    unit Hz bench noise when each
    what "its 1/f at 1 kHz as a corner: S = ew^2 (1 + fc/f (1k/f)^(af - 1))"
}
figure trn_af {
    unit 1 bench noise when each
    what "slope of that 1/f between 10 Hz and 1 kHz"
}
figure trn_krw {
    unit 1 bench noise when each
    what "the OTA's input noise amplitude in the reset phase over the amplify phase's, white (100 kHz)"
}
figure trn_krl {
    unit 1 bench noise when each
    what "the same at 1 kHz (1/f)"
}
figure noise_h0 {
    unit V/V bench noise when each
    what "DC transfer from the OTA input (vtrn) to the sample, both instants (real part at 100 Hz)"
}
figure noise_h0a {
    unit V/V bench noise when each
    what "the amplify phase's part of noise_h0"
}
figure gsw_g_us {
    unit uS bench noise when each
    what "gds (nfet + pfet) of the gn reset switch at the opening of phi1e (periodic levels)"
}
figure gsw_o_us {
    unit uS bench noise when each
    what "the same of the outp reset switch"
}
figure gain_noise {
    unit V/V bench noise when each
    what "the periodic gain the noise is referred by: sc_gain's run A (gain_alt), in the noise deck"
}
figure gain_held {
    unit V/V bench noise when each
    what "the .ac gain of the held amplify phase at 10 Hz, at the periodic read levels"
}
figure psrr_held_cm_db {
    unit dB bench noise when each
    what "diagnostic, never the row: VDD (OTA supply, n-wells) to the output common mode at 100 kHz by .ac of the held amplify phase at the periodic read levels, quiet clock levels, input-referred by gain_noise"
}
figure psrr_held_dm_db {
    unit dB bench noise when mc
    what "diagnostic, never the row: the same to the differential output (Monte Carlo samples), the amplify phase's ripple at the read instant plus the one the reset phase leaves in the frozen charge, as phasors"
}
figure psrr_held_dma_db {
    unit dB bench noise when mc
    what "diagnostic: the amplify phase's part of psrr_held_dm_db alone (a held transient ripple of the same phase checks it, tests/noise.test)"
}
figure noise_rows_alt {
    unit rows bench noise when each
    what "rows of the noise deck's alternating run (rows by count, as sc_gain's run A)"
}
figure noise_rows_zero {
    unit rows bench noise when each
    what "rows of its no-step run, whose last row gives the held levels"
}
figure noise_conv_alt_pct {
    unit % bench noise when each
    what "how far the alternating run's last rows of one sign still differ, in % of the step"
}
figure noise_conv_zero_pct {
    unit % bench noise when each
    what "how far the no-step run's last rows still differ, in % of the step"
}
# PSRR of the running stage: the two figures the row is the worse of
figure psrr_cm_db {
    unit dB bench sc_gain when each
    what "100 kHz ripple to the output common mode, sampled once per row, referred to the input by gain_alt"
}
figure psrr_dm_db {
    unit dB bench sc_gain when mc
    what "100 kHz ripple to the differential output, sampled once per row, referred to the input by gain_alt (Monte Carlo samples: a matched circuit rejects it by symmetry)"
}
# CMFB step
figure cmfb_error_mv {
    unit mV bench cmfb when each
    what "output common mode after the CMFB has settled from the step, minus the reference vco"
}
figure cmfb_recovered {
    unit 1/0 bench cmfb when each
    what "1 when both step responses moved by less than the 1 % band in the flat window (else cmfb_recovery_ns is the window, a miss)"
}
figure cmfb_residual_pct {
    unit % bench cmfb when each
    what "how far the step response still moves in the flat window, in % of the step (the worse polarity)"
}
figure cmfb_recovery_up_ns {
    unit ns bench cmfb when each
    what "recovery after a CM step up (charge into both outputs; the CMFB sinks pull down)"
}
figure cmfb_recovery_dn_ns {
    unit ns bench cmfb when each
    what "recovery after a CM step down (charge out of both outputs; the fixed sources pull up)"
}
figure cmfb_step_mv {
    unit mV bench cmfb when each
    what "the output CM step the injected charge made (step up), against which the 1 % band is taken"
}
# swing
figure swing_thd_1p2_db {
    unit dB bench swing when each
    what "THD of the differential output at 1.2 Vppd (the specification's swing)"
}
figure swing_capped {
    unit 1/0 bench swing when each
    what "1 when every amplitude of the grid meets -60 dB: swing_vppd is then the top of the grid, a lower bound"
}
# start-up: the first CDS row after each ramp, and the current once up
figure startup_gerr_100ns_pct {
    unit % bench startup when each
    what "gain error of the first CDS row after a 100 ns supply ramp"
}
figure startup_gerr_10us_pct {
    unit % bench startup when each
    what "gain error of the first CDS row after a 10 us supply ramp"
}
figure startup_gerr_1ms_pct {
    unit % bench startup when each
    what "gain error of the first CDS row after a 1 ms supply ramp"
}
figure startup_i_min_ua {
    unit uA bench startup when each
    what "the smallest supply current, over the three ramps, at the end of the first reset after the ramp (a stuck bias reads near 0)"
}

# Corner sets: points {model-corner temp_C vdd_V}. One ngspice process (one
# model load) per model corner; it loops over its points.
#   corners NAME -cross {{corners} {temps} {supplies}}   every combination
#   corners NAME -points {{corner temp vdd} ...}
# full: the specification's 45 points. quick: the extremes that matter for this
# column. mc: the Monte Carlo points.
corners full  -cross {{tt ss ff sf fs} {-40 27 125} {1.35 1.5 1.65}}
corners quick -points {{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}}
corners mc    -points {{tt 27 1.5} {ss -40 1.35} {sf -40 1.35} {fs 125 1.65}}
# the Monte Carlo points of the short form CI runs: where the current (fs
# 125 C 1.65 V) and the differential PSRR (tt 27 C 1.5 V) are worst under
# mismatch; the offset misses at both (its worst, ss -40 C 1.35 V, in make mc)
corners mc_ci -points {{tt 27 1.5} {fs 125 1.65}}
# the extracted running-state benches in the short form: tt (an extracted
# point of sc_gain costs 3 to 6 minutes of ngspice, of noise 2; the quick
# set in make pex and make signoff)
corners pex_ci -points {{tt 27 1.5}}

# What a complete set of figures holds: every plan, each point of its
# corner set, view and bench as named. samples 0 = the nominal circuit
# (seed 0); samples N = Monte Carlo seeds 1..M with M >= N at every point.
#   plan NAME {view V bench B set S samples N}
# A plan's figures live in RUNS/<plan>/figures.csv (tcl/bench.tcl -plans).
plan sc_gain      {view sch bench sc_gain  set full  ci quick samples 0}
plan loopgain     {view sch bench loopgain set full  ci quick samples 0}
plan noise        {view sch bench noise    set full  ci quick samples 0}
plan cmfb         {view sch bench cmfb     set full  ci quick samples 0}
plan swing        {view sch bench swing    set full  ci quick samples 0}
plan startup      {view sch bench startup  set full  samples 0}
plan pex_sc_gain  {view pex bench sc_gain  set quick ci pex_ci samples 0}
plan pex_loopgain {view pex bench loopgain set quick samples 0}
plan pex_noise    {view pex bench noise    set quick ci pex_ci samples 0}
plan pex_cmfb     {view pex bench cmfb     set quick samples 0}
plan pex_swing    {view pex bench swing    set quick samples 0}
plan pex_startup  {view pex bench startup  set quick samples 0}
plan mc_sc_gain   {view sch bench sc_gain  set mc    ci mc_ci samples 40}

