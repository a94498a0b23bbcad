* headroom_direct: replaces the control section of a scratch copy of
* bench/headroom.spice (tests/headroom.test): the same operating point, and
* for one nfet and one pfet of the OTA their VDS and VDSAT read directly
* (print @m...[vds], [vdsat]) beside VD - VS from the node voltages: the
* independent margin |VD - VS| - |VDSAT|, and the sign ngspice gives a
* pfet's vds. The test fills in @NDEV@ @ND@ @NS@ (the nfet: instance,
* drain and source node) and @PDEV@ @PD@ @PS@ (the pfet) from the netlist.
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
  let vdd_op = v(vdd)
  let n_vd_vs = v(@ND@) - v(@NS@)
  let p_vd_vs = v(@PD@) - v(@PS@)
  echo "point temp_c = $tnow vdd_v = $vnow seed = 0"
  echo "vdd_applied_v = $&vdd_op"
  print @NDEV@[vds] @NDEV@[vdsat] @PDEV@[vds] @PDEV@[vdsat]
  print n_vd_vs p_vd_vs
  echo "end point"
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
