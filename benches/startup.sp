orisrd start-up

.param range_hi=1 vdd=3.3 vin=1.3 supply_ramp=0
.param fc={range_hi ? 100k : 25k}
.param bias_squares=1808
.param t_start=10u t_alive={t_start+400u}
.csparam fc={fc}
.csparam t_start={t_start}
.csparam t_alive={t_alive}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice

* raise en, or ramp the supply with en tied to it
vsup vdd 0 pwl(0 {vdd*(1-supply_ramp)} {t_start} {vdd*(1-supply_ramp)} {t_start+1u} {vdd})
vrange range 0 pwl(0 {range_hi*vdd*(1-supply_ramp)} {t_start} {range_hi*vdd*(1-supply_ramp)} {t_start+1u} {range_hi*vdd})
ven en 0 pwl(0 0 {t_start} 0 {t_start+1u} {vdd})

* drive in through 10 kOhm, stepping 20 mV once settled
vdrive drive 0 dc {vin} pwl(0 {vin} {t_alive} {vin} {t_alive+200n} {vin+0.02})
rdrive drive in 10k

xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u

* replicate the unit device
ib1 0 nb1 0.3u
ib2 0 nb2 1.2u
xb1 nb1 nb1 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xb2 nb2 nb2 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

.options method=gear reltol=1e-4

.control
save in out nb1 nb2 xdut.xbias.nr
setplot const
let t_check = t_alive+2/fc
let t_stop = t_alive+2.1/fc
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max

* check the bias current
meas tran vb1 find v(nb1) at=$&t_alive
meas tran vb2 find v(nb2) at=$&t_alive
meas tran vnr find v(xdut.xbias.nr) at=$&t_alive
let beta = 2*(sqrt(1.2u)-sqrt(0.3u))^2/(vb2-vb1)^2
let alive_iref_ratio = 2*beta*r_bias*vnr
print alive_iref_ratio

* check that out follows in
meas tran out_before find v(out) at=$&t_alive
meas tran out_after find v(out) at=$&t_check
meas tran in_before find v(in) at=$&t_alive
meas tran in_after find v(in) at=$&t_check
let alive_step_ratio = (out_after-out_before)/(in_after-in_before)
print alive_step_ratio

* find when out last leaves the band
let distance = abs(v(out)-v(in))
meas tran distance_end find distance at=$&t_alive

if alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5
  if distance_end lt 0.015
    meas tran t_settled when distance=0.015 cross=last from=0 to=$&t_alive
    let start_us = 1e6*(t_settled-t_start)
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
