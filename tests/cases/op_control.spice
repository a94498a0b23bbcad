* op_control: replaces the control section of a scratch copy of
* bench/sc_gain.spice (tests/signoff.test): the supply current by an
* operating point of the same deck (reset phase, t = 0) at each set point,
* an independent figure for the periodic average the bench reports.
.control
compose temps_c values 27
compose vdds_v values 1.5
compose seeds values 0
let npt = length(temps_c)
let k = 0
while k < npt
  setplot const
  if npt = 1
    let t_now = temps_c
    let v_now = vdds_v
  else
    let t_now = temps_c[k]
    let v_now = vdds_v[k]
  end
  set tnow = "$&t_now"
  set vnow = "$&v_now"
  alterparam vddv = $vnow
  reset
  option temp = $tnow
  op
  echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
  let vdd_applied_v = v(vdd)
  let supply_current_ua = -i(vdd) * 1e6
  echo "vdd_applied_v = $&vdd_applied_v"
  echo "supply_current_ua = $&supply_current_ua"
  echo "end point"
  let k = k + 1
end
quit
.endc
.end
