orisrd overload recovery

.param range_hi=1 vdd=3.3 vin=1.3
.param fc={range_hi ? 100k : 25k}
.param bias_squares=1808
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

* drive in through 10 kOhm with a 20 mV pulse, then hold it at vss and at vdd
vdrive drive 0 dc {vin} pwl(0 {vin} {0.5/fc} {vin} {0.5/fc+200n} {vin+0.02} {3/fc} {vin+0.02} {3/fc+200n} {vin}
+ {t_main} {vin} {t_main+1u} 0 {t_main+1m} 0 {t_main+1m+1u} {vin}
+ {t_main+1.3m} {vin} {t_main+1.3m+1u} {vdd} {t_main+2.3m} {vdd} {t_main+2.3m+1u} {vin})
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
let t_step = 0.5/fc
let t_check = 2.5/fc
let t_stop = t_main+2.6m
let t_max = 0.25/fc
let returns = vector(2)
let returns[0] = t_main+1m+1u
let returns[1] = t_main+2.3m+1u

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

if alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5
  let distance = abs(v(out)-v(in))
  let index = 0
  repeat 2
    let t_return = returns[index]
    let t_end = returns[index]+290u

    * find when out last leaves the band
    meas tran distance_end find distance at=$&t_end
    if distance_end lt 0.015
      meas tran t_settled when distance=0.015 cross=last from=$&t_return to=$&t_end
      let recover_us = 1e6*(t_settled-t_return)
      print recover_us
    else
      echo "out is still outside the band 290 us after the input returned"
      echo "recover_us = nan"
    end
    let index = index+1
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
