* noise_rows: the tail spliced by tests/noise.test (noise-6) onto a copy of
* bench/sc_gain.spice cut before its control section: periodic operation
* with no pixel step (dvin = 0) and white noise of density trn_en at vtrn,
* the output sampled once per row in the middle of its flat window, rows
* 1 .. ncyc-1 (row 0 holds the first-reset init); prints the rms of the
* samples over the rows (mean removed). One set point, seed 1.
.csparam trn_dt={trn_dt}
.control
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let t_now = temps_c
let v_now = vdds_v
set tnow = "$&t_now"
set vnow = "$&v_now"
alterparam vddv = $vnow
setseed 1
reset
option temp = $tnow
let t_stop = ncyc * tcyc
tran $&trn_dt $&t_stop 0 $&trn_dt
let vod = v(outp) - v(outn)
meas tran vdd_applied_v find v(vdd) at=$&tcyc
let n = 0
let s1 = 0
let s2 = 0
let kk = 1
while kk < ncyc
  let tk = kk * tcyc + tres + tsig + twin - tflat / 2
  meas tran vk find vod at=$&tk
  let s1 = s1 + vk
  let s2 = s2 + vk^2
  let n = n + 1
  let kk = kk + 1
end
let m = s1 / n
let rows_rms_uvrms = sqrt((s2 - n * m^2) / (n - 1)) * 1e6
echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
echo "vdd_applied_v = $&vdd_applied_v"
echo "rows_rms_uvrms = $&rows_rms_uvrms"
echo "rows = $&n"
echo "end point"
quit
.endc
.end
