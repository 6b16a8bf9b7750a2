orisrd bandwidth ratio

.param range_hi=1 vdd=3.3 vin=1.3
.param fc={range_hi ? 100k : 25k}
.param bias_squares=2112
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice
.include nodeset.inc

* power and control the filter
vsup vdd 0 {vdd}
vrange range 0 {range_hi*vdd}
ven en 0 {vdd}

* drive in through 10 kOhm with a 20 mV step
vdrive drive 0 dc {vin} ac 1 pwl(0 {vin} {0.5/fc} {vin} {0.5/fc+200n} {vin+0.02})
rdrive drive in 10k

xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u

* replicate the unit device
ib1 0 nb1 0.3u
ib2 0 nb2 1.2u
xb1 nb1 nb1 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xb2 nb2 nb2 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

.control
save in out nb1 nb2 xdut.xbias.nr
setplot const
let alive = 1
let corner = vector(2)

* measure each range in turn, high first
foreach range 1 0
  alterparam range_hi=$range
  reset
  setplot const
  let fc = 25k + 75k*$range
  let t_step = 0.5/fc
  let t_check = 2.5/fc
  let t_stop = 2.6/fc
  let t_max = 0.02/fc

  * check the bias current
  op
  let beta = 2*(sqrt(1.2u)-sqrt(0.3u))^2/(v(nb2)-v(nb1))^2
  let ratio_now = 2*beta*r_bias*v(xdut.xbias.nr)
  set found = "$&ratio_now"
  setplot const
  let alive_iref_ratio = $found
  print alive_iref_ratio
  let alive = alive and alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5

  * find f-3dB
  ac dec 100 1 10meg
  meas ac gain_low find vdb(out) at=1
  let level = gain_low-3
  meas ac corner_freq when vdb(out)=$&level fall=1
  set found = "$&corner_freq"
  setplot const
  let corner[$range] = $found

  * check that out follows in
  tran $&t_max $&t_stop 0 $&t_max
  meas tran out_before find v(out) at=$&t_step
  meas tran out_after find v(out) at=$&t_check
  meas tran in_before find v(in) at=$&t_step
  meas tran in_after find v(in) at=$&t_check
  let step_now = (out_after-out_before)/(in_after-in_before)
  set found = "$&step_now"
  setplot const
  let alive_step_ratio = $found
  print alive_step_ratio
  let alive = alive and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5
end

if alive
  let bw_ratio = corner[1]/corner[0]
  print bw_ratio
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
