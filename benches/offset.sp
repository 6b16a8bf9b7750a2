orisrd DC offset

.param range_hi=1 vdd=3.3 vin=1.3 inject=0
.param fc={range_hi ? 100k : 25k}
.param bias_squares=1808
.param t_en=20u t_window={range_hi ? 100u : 200u}
.param t_read={range_hi ? 400u : 800u}
.param t_step={t_en+t_read+t_window}
.csparam fc={fc}
.csparam t_en={t_en}
.csparam t_read={t_read}
.csparam t_window={t_window}
.csparam t_step={t_step}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice

* power the filter up with en low, then raise en
* The run starts from zero with uic, so no operating point is solved and none can fall back to a transient one.
vsup vdd 0 pwl(0 0 1u {vdd})
vrange range 0 pwl(0 0 1u {range_hi*vdd})
ven en 0 pwl(0 0 {t_en} 0 {t_en+1u} {vdd})

* drive in through 10 kOhm, stepping 20 mV once settled
vdrive drive 0 dc {vin} pwl(0 {vin} {t_step} {vin} {t_step+200n} {vin+0.02})
rdrive drive in 10k

xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u

* add a path offset of inject volts as a current into V1, for checks of the servo's range
.param gm_typical={range_hi ? 1.88u : 0.94u} path_offset={inject}
iinject 0 xdut.v1 {path_offset*gm_typical}

* replicate the unit device
ib1 0 nb1 0.3u
ib2 0 nb2 1.2u
xb1 nb1 nb1 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xb2 nb2 nb2 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

.options method=gear reltol=1e-4

.control
save in out nb1 nb2 xdut.xbias.nr
setplot const
let t_start = t_en+t_read
let t_check = t_step+2/fc
let t_stop = t_step+2.1/fc
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max uic

* check the bias current
meas tran vb1 find v(nb1) at=$&t_step
meas tran vb2 find v(nb2) at=$&t_step
meas tran vnr find v(xdut.xbias.nr) at=$&t_step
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

* average out - in once the servo has settled
let difference = v(out)-v(in)
meas tran difference_mean avg difference from=$&t_start to=$&t_step

* find when out last leaves 15 mV about in
let distance = abs(difference)
meas tran distance_max max distance from=$&t_start to=$&t_step

if alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5
  let offset_mv = 1000*difference_mean
  let transfer_mv = offset_mv
  print offset_mv
  print transfer_mv
  if distance_max lt 0.015
    meas tran t_settled when distance=0.015 cross=last from=$&t_en to=$&t_start
    let start_us = 1e6*(t_settled-t_en)
    print start_us
  else
    echo "out is still outside the band at the end of the window"
    echo "start_us = nan"
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
