* ota_synth_cells: ideal stand-ins for the kit devices of the column, for
* the synthetic-OTA runs of tests/bench.test only (never a signed-off
* block): the transmission gate (cells/tg.spice) and the MIM capacitor the
* column and the CMFB instantiate (sky130_fd_pr__cap_mim_m3_1, about
* 2 fF/um^2). The synthetic OTA forces its outputs whatever the network
* around it, so these change no figure of those runs; with them the runs
* need no model library (the test drops the bench's `.include corner.inc`
* in its scratch copy). A synthetic point (28 rows) took here 18.6 s with
* the kit's devices, 8.8 s with ideal switches (8.3 s of it the model
* load), 1.1 s with both stand-ins and no library; the figures agreed to
* the digits printed (gain_alt 3.80952, gain_steady 4.21053, settling
* 1381.62 ns; the current 5.25002 against 5.25 uA: the kit switches' wells).
* tg: on when ph is high (the clock drivers' levels are 0 and VDD); phb,
* vdd and vss unused.
.subckt tg a b ph phb vdd vss
s1 a b ph vss swtg
.model swtg sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends tg
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
c1 c0 c1 {2e-15 * W * L}
.ends sky130_fd_pr__cap_mim_m3_1
