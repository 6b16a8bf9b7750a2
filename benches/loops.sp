orisrd local loops

.param range_hi=1 vdd=3.3 vin=1.3
.param fc={range_hi ? 100k : 25k}
.param bias_squares=2112
.param servo_step={range_hi ? 6n : 3n}
.param t_main={7.5/fc}
.csparam fc={fc}
.csparam t_main={t_main}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice
.include nodeset.inc

* power and control the filter
vsup vdd 0 {vdd}
vrange range 0 {range_hi*vdd}
ven en 0 {vdd}

* drive in through 10 kOhm with a 20 mV pulse
vdrive drive 0 dc {vin} pwl(0 {vin} {0.5/fc} {vin} {0.5/fc+200n} {vin+0.02} {3/fc} {vin+0.02} {3/fc+200n} {vin})
rdrive drive in 10k

xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u

* step the offset as a current into V1
iservo 0 xdut.v1 pwl(0 0 {t_main} 0 {t_main+1u} {servo_step})

* bias the mirrors from the bench
venb en_b 0 0
iref vdd iref 0.57u
xlsb vdd 0 en en_b iref vn1 vn2 vp1 vp2 vlim ls_bias

* step the NMOS mirror into a state level
imirn vdd mirn pwl(0 2.5u 2u 2.5u 2.1u 3.0u)
xmirn vdd 0 mirn casn outn vn1 vn2 vp1 en_b ls_mirror_n
voutn outn 0 1.3

* step the PMOS mirror into a cell gate
imirp mirp 0 pwl(0 1.0u 2u 1.0u 2.1u 1.2u)
xmirp vdd 0 mirp outp vdd vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
voutp outp 0 {vdd-1.2}

* step the Ix input of a square-root cell, whose MA-MB follower loop is local
icellx vdd cellg pwl(0 0.6u 2u 0.6u 2.1u 0.72u)
icell0 cellda 0 0.4u
xcell vdd 0 cellg cellda cellx celly vdd celly2 vdd en sqrt_cell
vcellx cellx 0 0.6
vcelly celly 0 0.6
vcelly2 celly2 0 1.3

* replicate the unit device
ib1 0 nb1 0.3u
ib2 0 nb2 1.2u
xb1 nb1 nb1 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xb2 nb2 nb2 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

.options method=gear reltol=1e-4

.control
save in out nb1 nb2 xdut.xbias.nr voutn#branch voutp#branch vcelly2#branch
setplot const
let t_step = 0.5/fc
let t_check = 2.5/fc
let t_late = t_main+10/fc
let t_stop = t_main+110/fc
let t_max = 0.1/fc

tran 10n $&t_stop 0 $&t_max

* check the bias current
meas tran vb1 find v(nb1) at=$&t_main
meas tran vb2 find v(nb2) at=$&t_main
meas tran vnr find v(xdut.xbias.nr) at=$&t_main
let beta = 2*(sqrt(1.2u)-sqrt(0.3u))^2/(vb2-vb1)^2
let alive_iref_ratio = 2*beta*r_bias*vnr
print alive_iref_ratio

* check that out follows in
meas tran out_before find v(out) at=$&t_step
meas tran out_after find v(out) at=$&t_check
meas tran in_before find v(in) at=$&t_step
meas tran in_after find v(in) at=$&t_check
let alive_step_ratio = (out_after-out_before)/(in_after-in_before)
print alive_step_ratio

* measure the NMOS mirror
let sink = -i(voutn)
meas tran n_before find sink at=2u
meas tran n_peak max sink from=2u to=10u
meas tran n_after find sink at=10u
let alive_mirror_n_ratio = n_before/2.5u
print alive_mirror_n_ratio
let overshoot_n = 100*(n_peak-n_after)/(n_after-n_before)

* measure the PMOS mirror
let source = i(voutp)
meas tran p_before find source at=2u
meas tran p_peak max source from=2u to=10u
meas tran p_after find source at=10u
let alive_mirror_p_ratio = p_before/1.0u
print alive_mirror_p_ratio
let overshoot_p = 100*(p_peak-p_after)/(p_after-p_before)

* measure the square-root cell's loop on its 2 Iy output
let cell_out = i(vcelly2)
meas tran c_before find cell_out at=2u
meas tran c_peak max cell_out from=2u to=10u
meas tran c_after find cell_out at=10u
let overshoot_c = 100*(c_peak-c_after)/(c_after-c_before)

* measure the servo: out - in moves by the step over gm, then the servo pulls it back
let difference = v(out)-v(in)
meas tran e_before find difference at=$&t_main
let deviation = difference-e_before
meas tran e_max max deviation from=$&t_main to=$&t_stop
meas tran e_min min deviation from=$&t_main to=$&t_stop
let servo_seen = abs(e_max) gt 0.5m or abs(e_min) gt 0.5m
let overshoot_servo = 0
if servo_seen
  if abs(e_max) ge abs(e_min)
    let overshoot_servo = 100*(-e_min)/e_max
  else
    let overshoot_servo = 100*e_max/(-e_min)
  end
end

let alive = 0
let alive = servo_seen and alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5 and alive_mirror_n_ratio gt 0.5 and alive_mirror_n_ratio lt 1.5 and alive_mirror_p_ratio gt 0.5 and alive_mirror_p_ratio lt 1.5
if alive
  echo "loop ls_mirror_n"
  let overshoot_pct = overshoot_n
  print overshoot_pct
  echo "loop ls_mirror_p"
  let overshoot_pct = overshoot_p
  print overshoot_pct
  echo "loop sqrt_cell"
  let overshoot_pct = overshoot_c
  print overshoot_pct
  echo "loop dc_servo"
  let overshoot_pct = overshoot_servo
  print overshoot_pct
else
  echo "orisrd or a mirror is not alive, so no figure is printed"
end
.endc

.end
