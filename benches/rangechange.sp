orisrd range changes

.param range_hi=0 vdd=3.3 vin=1.3
.param fc=25k
.param bias_squares=1808
.param t_main=300u
.csparam fc={fc}
.csparam t_main={t_main}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../netlist/orisrd.spice
.include nodeset.inc

* power and control the filter
vsup vdd 0 {vdd}

* switch up, then down after in has moved, twice
vrange range 0 pwl(0 0 {t_main} 0 {t_main+1u} {vdd} {t_main+400u} {vdd} {t_main+401u} 0
+ {t_main+600u} 0 {t_main+601u} {vdd} {t_main+1000u} {vdd} {t_main+1001u} 0)
ven en 0 {vdd}

* drive in through 10 kOhm with a 20 mV pulse, then move it 0.2 V in the high range
vdrive drive 0 dc {vin} pwl(0 {vin} {0.5/fc} {vin} {0.5/fc+200n} {vin+0.02} {3/fc} {vin+0.02} {3/fc+200n} {vin}
+ {t_main+100u} {vin} {t_main+110u} {vin+0.2} {t_main+700u} {vin+0.2} {t_main+710u} {vin})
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
save in out nb1 nb2 xdut.xbias.nr xdut.v1 xdut.v2 xdut.v3
setplot const
let t_step = 0.5/fc
let t_check = 2.5/fc
let t_stop = t_main+1200u
let t_max = 0.5u
let changes = vector(4)
let changes[0] = t_main
let changes[1] = t_main+400u
let changes[2] = t_main+600u
let changes[3] = t_main+1000u
let windows = vector(4)
let windows[0] = 100u
let windows[1] = 200u
let windows[2] = 100u
let windows[3] = 200u
let taus = vector(4)
let taus[0] = 1/(2*pi*100k)
let taus[1] = 1/(2*pi*25k)
let taus[2] = 1/(2*pi*100k)
let taus[3] = 1/(2*pi*25k)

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
  let difference = v(out)-v(in)
  let index = 0
  repeat 4
    let t_change = changes[index]
    let t_end = changes[index]+windows[index]
    echo "range change at $&t_change s"

    * find the largest move of each state
    foreach state xdut.v1 xdut.v2 xdut.v3
      meas tran level_before find v($state) at=$&t_change
      let move = abs(v($state)-level_before)
      meas tran move_max max move from=$&t_change to=$&t_end
      let state_step_mv = 1000*move_max
      print state_step_mv
    end

    * find when out - in last leaves 5 mV about its level before
    meas tran e_before find difference at=$&t_change
    let deviation = abs(difference-e_before)
    meas tran deviation_max max deviation from=$&t_change to=$&t_end
    meas tran deviation_end find deviation at=$&t_end
    let settle_tau = 0
    if deviation_max gt 0.005
      meas tran t_settled when deviation=0.005 cross=last from=$&t_change to=$&t_end
      let settle_tau = (t_settled-t_change)/taus[index]
    end
    if deviation_end lt 0.005
      print settle_tau
    else
      echo "out has not settled by the end of the window"
      echo "settle_tau = nan"
    end
    let index = index+1
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
