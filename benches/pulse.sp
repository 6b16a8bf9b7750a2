orisrd mean error with a pulsed input

.param range_hi=0 vdd=3.3 vin=1.2
.param fc=25k
.param bias_squares=1808
.param t_main={7.5/fc}
.csparam fc={fc}
.csparam t_main={t_main}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice
.include nodeset.inc

* power and control the filter
vsup vdd 0 {vdd}
vrange range 0 0
ven en 0 {vdd}

* drive in through 10 kOhm with a 20 mV pulse, then the 250 kHz pulse train
* The train sits at 1.5 V for 20 % of each period, edges included, so its mean is 1.26 V.
vdrive drive pulse dc 1.2 pwl(0 1.2 {0.5/fc} 1.2 {0.5/fc+200n} 1.22 {3/fc} 1.22 {3/fc+200n} 1.2)
vpulse pulse 0 dc 0 pulse(0 0.3 {t_main} 100n 100n 700n 4u)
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
let t_window = t_main+0.8m
let t_stop = t_main+1.2m
let t_max = 0.4u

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

* average over the last 100 periods
meas tran out_mean avg v(out) from=$&t_window to=$&t_stop
meas tran in_mean avg v(in) from=$&t_window to=$&t_stop
print in_mean
let mean_error_mv = 1000*(out_mean-in_mean)

if alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5
  print mean_error_mv
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
