* startup_op_control: replaces the control section of a scratch copy of
* bench/startup.spice (tests/signoff.test): an operating point of the same
* deck at each set point. `op` takes each source's dc value: the full
* supply, the full reference current, the sequence in reset (phi0, phi1e,
* phi1 on): the powered circuit in its reset, which the transients reach
* at the end of the first reset after the ramp. It prints its supply
* current (reference included) under the name of the bench's figure,
* startup_i_min_ua, for tests/signoff.test to hold one against the other.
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
  let startup_i_min_ua = -i(vdd) * 1e6
  echo "vdd_applied_v = $&vdd_applied_v"
  echo "startup_i_min_ua = $&startup_i_min_ua"
  echo "end point"
  let k = k + 1
end
quit
.endc
.end
